"""The SFG library of PCells for KLayout's editor: load this file as a macro, or import sfg.library."""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db

from sfg.cells import CELLS
from sfg.primitives import PRIMITIVES

NAME = "SFG"


class SfgLibrary(db.Library):
    def __init__(self):
        self.description = "snowfield-guard hardened cells for SG13G2"
        for name, cls in (CELLS | PRIMITIVES).items():
            self.layout().register_pcell(name, cls())
        self.register(NAME)


def register():
    """The SFG library, registered once per process."""
    found = db.Library.library_by_name(NAME)
    return found if found is not None else SfgLibrary()


LIBRARY = register()
