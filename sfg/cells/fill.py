"""sfg_fill_1 and sfg_fill_2: the template's rails, tie strips, NWell and pSD band, and nothing else."""

from ..draw import frame
from ..pcell import SfgCell
from ..template import TEMPLATE


class Fill(SfgCell):
    PARAMS = ()
    PINS = {}
    LEF_CLASS = "CORE SPACER"
    SCHEMATIC_WIDTHS = {}
    SITES = 1

    @classmethod
    def draw(cls, canvas):
        frame(canvas, cls.SITES * TEMPLATE.site_width)


class Fill1(Fill):
    NAME = "sfg_fill_1"
    SITES = 1


class Fill2(Fill):
    NAME = "sfg_fill_2"
    SITES = 2
