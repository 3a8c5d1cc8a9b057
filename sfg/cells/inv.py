"""sfg_inv_1: one NMOS and one PMOS on a shared gate, A on the left and Y on the right."""

from ..draw import column_span, diffusion, frame
from ..pcell import Param, SfgCell
from ..rules import RULES
from ..template import TEMPLATE


class Inv(SfgCell):
    NAME = "sfg_inv_1"
    PARAMS = (
        Param("wn", "NMOS width", 0.74, 0.30, 1.50),
        Param("wp", "PMOS width", 1.12, 0.30, 1.56),
    )
    PINS = {"A": "input", "Y": "output"}
    LEF_CLASS = "CORE"
    SCHEMATIC_WIDTHS = {"XN": "wn", "XP": "wp"}  # device in cells/sfg_inv_1.spice: its width parameter
    WIDTH = 3  # sites
    GATE_X = 720
    PIN_TRACK = 5  # Metal1 track of the A and Y pads

    @staticmethod
    def draw(canvas, wn, wp):
        t, r = TEMPLATE, RULES
        width, length, gate = Inv.WIDTH * t.site_width, r["Gat.a"], Inv.GATE_X
        frame(canvas, width)

        # devices
        n0, n1 = t.nmos_bottom, t.nmos_bottom + wn
        p0, p1 = t.pmos_top - wp, t.pmos_top
        source, drain = diffusion(canvas, [gate], n0, n1, length)
        diffusion(canvas, [gate], p0, p1, length)
        canvas.box("GatPoly", gate - length // 2, n0 - r["Gat.c"], gate + length // 2, p1 + r["Gat.c"])
        strip = r["M1.a"] + 2 * 20
        n_low, n_high = column_span(n0, n1)
        p_low, p_high = column_span(p0, p1)

        # sources to the rails
        canvas.box("Metal1", source - 20, -t.rail_width // 2, source - 20 + strip, n_high + r["M1.c1"])
        canvas.box("Metal1", source - 20, p_low - r["M1.c1"], source - 20 + strip, t.height + t.rail_width // 2)

        # input A: poly pad on the pin track, left of the gate
        track = t.m1_track(Inv.PIN_TRACK)
        pad = r["Cnt.a"] + 2 * r["Cnt.d"]
        contact_x = t.m2_track(0) + 50
        canvas.box("GatPoly", contact_x - r["Cnt.d"], track - pad // 2, gate + length // 2, track + pad // 2)
        canvas.contact(contact_x, track - r["Cnt.a"] // 2)
        via_reach = r["V1.a"] // 2 + r["V1.c1"]
        canvas.pin("A", 130, track - via_reach, contact_x + r["Cnt.a"] + r["Cnt.d"], track + via_reach)

        # output Y: both drains, with a pad over the Metal2 track right of the gate
        canvas.box("Metal1", drain - 20, n_low - r["M1.c1"], drain - 20 + strip, p_high + r["M1.c1"])
        y_right = t.m2_track(2) + r["V1.a"] // 2 + r["V1.c"]
        canvas.pin("Y", drain - 20, track - via_reach, y_right, track + via_reach)

