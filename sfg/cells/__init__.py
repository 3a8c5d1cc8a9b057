from .inv import Inv
from .tap import Tap

CELLS = {cls.NAME: cls for cls in (Inv, Tap)}
