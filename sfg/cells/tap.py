"""sfg_tap_1: a ptap bar up from the VSS strip and an ntap bar down from the VDD strip, no logic.

It is the row's end cap. It leaves out the pSD band, so the ntap bar can reach down to the
NWell edge, and keeps its pSD 0.30 um clear of both sides for the neighbours' NMOS.
"""

from ..draw import contact_column, frame
from ..pcell import Param, SfgCell
from ..rules import RULES
from ..template import TEMPLATE


class Tap(SfgCell):
    NAME = "sfg_tap_1"
    PARAMS = (Param("width", "cell width, a multiple of the site width", 0.96, 0.96, 4.80, step=0.48),)
    PINS = {}
    LEF_CLASS = "CORE WELLTAP"
    SCHEMATIC_WIDTHS = {}
    BAR = 300  # Activ width of each bar

    @staticmethod
    def draw(canvas, width):
        t, r = TEMPLATE, RULES
        frame(canvas, width, psd_band=False)
        centre = width // 2
        left, right = centre - Tap.BAR // 2, centre + Tap.BAR // 2
        side = (r["M1.a"] + 40 - r["Cnt.a"]) // 2
        contact_x = centre - r["Cnt.a"] // 2

        # ptap bar, up to NW.f below the NWell
        ptap_top = t.nwell_bottom - r["NW.f"]
        canvas.box("Activ", left, t.vss_strip[0], right, ptap_top)
        canvas.box("pSD", left - r["pSD.c1"], t.psd_strip[0], right + r["pSD.c1"], ptap_top + r["pSD.c1"])
        clear = r["Cnt.a"] // 2 + r["Cnt.b"] - r["Cnt.c"]  # Cnt.b from the strip contacts on the rail
        low, high = contact_column(canvas, contact_x, clear, ptap_top)
        canvas.box("Metal1", contact_x - side, 0, contact_x + r["Cnt.a"] + side, high + r["M1.c1"])

        # ntap bar, down to NW.e above the NWell edge
        ntap_bottom = t.nwell_bottom + r["NW.e"]
        canvas.box("Activ", left, ntap_bottom, right, t.vdd_strip[1])
        low, high = contact_column(canvas, contact_x, ntap_bottom, t.height - clear)
        canvas.box("Metal1", contact_x - side, low - r["M1.c1"], contact_x + r["Cnt.a"] + side, t.height)
