"""sfg_dlhq_1: the hardened latch, as one row of stages from the n3b cluster on the left to qb on the right.

Tie bars bound each storage cluster. D and GATE enter every branch through its own pin piece,
which the router of the block joins, so no internal net carries D or GATE to two branches.
"""

from ..pcell import Param, SfgCell
from ..primitives import c_element, clocked_inverter, compile_row, flipped, inverter, joined, keeper, slow_fall, slow_rise, transmission_gate
from ..stack import contact, gate, tie

# device widths in nm, as in cells/sfg_dlhq_1.spice
MAIN = (500, 760)        # input inverters, TG1 to TG3, CE_A, cg-inv1 and cg-inv2, C3
SMALL = (300, 460)       # TG4, TG5, CE_B, CE_C, n1b and n2b, the first clock inverters
CLOCK = (400, 600)       # second clock inverters
DELAY = (300, 300)       # slow-rise stage of the late clock
DELAY_LAST = (300, 460)  # slow-fall stage and the last two inverters of the late clock
DELAY_SERIES = 4         # devices in series in the slow-rise and slow-fall stages
INPUT_3 = (390, 760)     # branch 3's input inverter
CLOCK_3 = (300, 760)     # branch 3's second clock inverter


def _inverter(a, y, size, flip=False):
    slots = inverter(a, y, *size)
    return flipped(slots) if flip else slots


def _pin(slots, net):
    for slot in slots:
        if slot.kind in ("gate", "contact") and net in (slot.n, slot.p):
            slot.pin = "top"
    return slots


def _branch_clock(k):
    """GATE -> gkb -> gk."""
    return joined(_inverter("GATE", f"g{k}b", SMALL, flip=True), _inverter(f"g{k}b", f"g{k}", CLOCK_3 if k == 3 else CLOCK))


def _copy(k, other):
    """Branch k: input, TG k, the branch clock, the hold TG back from nka, and the C-element that drives nka.

    The clock inverters sit between the two TGs, so gk and gkb reach each TG's split gate from beside it.
    """
    n, na, gk, gkb = f"n{k}", f"n{k}a", f"g{k}", f"g{k}b"
    return joined(
        _pin(inverter("D", f"di{k}", *MAIN), "D"),
        transmission_gate(f"di{k}", n, gk, gkb, *MAIN),
        _branch_clock(k),
        transmission_gate(n, na, gkb, gk, *SMALL),
        flipped(c_element((f"{other}b", "n3"), na, *SMALL)),
    )


def slots(wn_out, wp_out, l_keeper):
    """The latch's row of slots; sizes in nm."""
    late_clock = joined(
        slow_rise("GATE", "g3a1", *DELAY, DELAY_SERIES), flipped(slow_fall("g3a1", "g3a2", *DELAY_LAST, DELAY_SERIES)),
        _inverter("g3a2", "g3ab", DELAY_LAST), _inverter("g3ab", "g3a", DELAY_LAST, flip=True))
    n3b_cluster = joined(flipped(clocked_inverter("n3", "n3b", "g3a", "g3ab", *MAIN)), keeper("qb", "n3b", 300, l_keeper))
    copy1 = _copy(1, "n2")
    centre = joined(_inverter("n1", "n1b", SMALL, flip=True), c_element(("n1", "n2"), "n3", *MAIN),
                    flipped(_inverter("n2", "n2b", SMALL, flip=True)))
    copy2 = flipped(_copy(2, "n1"))
    output = joined(
        _pin(inverter("D", "di3", *INPUT_3), "D"), transmission_gate("di3", "qs", "g3", "g3b", *MAIN), _branch_clock(3),
        flipped(clocked_inverter("qb", "qs", "g3b", "g3", *MAIN)),
        [contact("VSS", "VDD"), gate("qs", "qs", wn_out, wp_out), contact("Q", "Q", pin="top"), gate("qs", "qs", wn_out, wp_out),
         contact("VSS", "VDD")])
    qb_cluster = c_element(("n1a", "n2a", "n3b"), "qb", *MAIN)
    return joined(late_clock, [tie()], n3b_cluster, [tie()], copy1, [tie()], centre, [tie()], copy2, [tie()], output, [tie()],
                  qb_cluster, [tie()])


# D and GATE reach their branches along Metal2 spines at the band's top and bottom tracks, which are part of the pins
PIN_SPINES = {"D": (10,), "GATE": (1,)}


class Dlhq(SfgCell):
    NAME = "sfg_dlhq_1"
    PARAMS = (
        Param("wn_out", "NMOS width of each of the two output fingers", 0.50, 0.30, 0.74),
        Param("wp_out", "PMOS width of each of the two output fingers", 0.76, 0.30, 1.12),
        Param("l_keeper", "channel length of the n3b keeper", 1.00, 0.50, 2.00),
    )
    PINS = {"D": "input", "GATE": "input", "Q": "output"}
    LEF_CLASS = "CORE"
    SCHEMATIC_WIDTHS = {"XQN1": "wn_out", "XQN2": "wn_out", "XQP1": "wp_out", "XQP2": "wp_out"}
    SCHEMATIC_LENGTHS = {"sfg_dlhq_1_keeper/XP": "l_keeper", "sfg_dlhq_1_keeper/XN": "l_keeper"}

    @classmethod
    def draw(cls, canvas, wn_out, wp_out, l_keeper):
        compile_row(canvas, slots(wn_out, wp_out, l_keeper), labels=("D", "GATE", "Q"), own_tracks=PIN_SPINES)
