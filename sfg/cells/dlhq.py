"""sfg_dlhq_1: the hardened latch, as one row of stages between tie bars, with the n3b cluster at the left end and
C3, which drives qb, at the right end.

The stage builders take the latch's net names from a Nets record, so that a flip-flop can draw its master and slave
from the same stages with its own names and clocks. D and GATE enter their stages through pin pieces that the row
joins on Metal2 spines of their own.
"""

import dataclasses

from ..pcell import Param, SfgCell
from ..primitives import c_element, clocked_inverter, compile_row, flipped, inverter, joined, transmission_gate
from ..stack import THROUGH, contact, gate, tie

# device widths in nm, as in cells/sfg_dlhq_1.spice
MAIN = (500, 760)        # input inverters, TG1 to TG3, CE_A, CE_B, CE_C, cg-inv2, the late clock's two inverters
SMALL = (300, 460)       # clock inverters, n1b and n2b, cg-inv1, C3, the inverter before the late clock's slow stage
INPUT_3 = (390, 760)     # branch 3's input inverter
KEEPER = (300, 460)
LATE_P = 760             # PMOS of the late clock's slow stage, which rises fast
LATE_CAP = (300, 1500)   # the MOS capacitor on the slow node, width and length, which sets the late close with the long NMOS
LATE_CAP_BESIDE = (500, 900)   # the same beside the inverter of the slow node, where it takes that inverter's width


@dataclasses.dataclass(frozen=True)
class Nets:
    """The net names of one latch: its storage nodes, its data and clock inputs, and its late clock."""

    n1: str = "n1"
    n2: str = "n2"
    n3: str = "n3"
    n1b: str = "n1b"
    n2b: str = "n2b"
    n3b: str = "n3b"
    qb: str = "qb"
    qs: str = "qs"
    late: str = "g3a"      # high while the latch is open and for a window after it closes
    late_b: str = "g3ab"
    prefix: str = ""       # of the inner nodes of the stacks

    def inner(self, name):
        return f"{self.prefix}{name}"


def _pin(slots, net):
    for slot in slots:
        if slot.kind in ("gate", "contact") and net in (slot.n, slot.p):
            slot.pin = "top"
    return slots


def front(data, clock, clock_b, di, out, size=MAIN, input_size=MAIN):
    """A branch's clock inverter, its input inverter and its write TG: data -> di -> out while clock is high."""
    return joined(flipped(inverter(clock, clock_b, *SMALL)), inverter(data, di, *input_size),
                  transmission_gate(di, out, clock, clock_b, *size))


def ce_a(nets):
    """CE_A (n1, n2 -> n3), whose n2 devices the late clock bridges; the bridge shares the inner node's second contact."""
    middle = (nets.inner("xcea_nm"), nets.inner("xcea_pm"))
    return [contact("VSS", "VDD"), gate(nets.n1, nets.n1, *MAIN), contact(*middle), gate(nets.n2, nets.n2, *MAIN),
            contact(nets.n3, nets.n3), gate(nets.late, nets.late_b, *MAIN), contact(*middle)]


def ce_held(a, b, y, enable, enable_b, inner, bridge=None):
    """An inverting C-element of a and b that drives y only while enable is high and enable_b low (in hold); a's
    devices are next to y.

    The two clock devices stand in slots of their own, so that each gate's bar spans the band: enable_b is a pin
    (GATE) that runs on the band's lowest track. With bridge = (on, on_b), devices on those nets bridge a's, so it
    acts as an inverter of b while on is high; the bridge shares the inner nodes' second contact.
    """
    clocked, middle = inner + "_nm1", (inner + "_nm2", inner + "_pm2")
    slots = [contact("VSS", None), gate(enable, None, MAIN[0], 0), contact(clocked, "VDD"), gate(None, enable_b, 0, MAIN[1]),
             contact(clocked, THROUGH), gate(b, b, *MAIN)]
    slots += [contact(*middle)] if bridge else []
    slots += [gate(a, a, *MAIN), contact(y, y)]
    if bridge:
        slots += [gate(*bridge, *MAIN), contact(*middle)]
    return slots


def held_inverter(a, y, hold, late, inner, hold_inside=False):
    """cg-inv2: an inverter of a into y behind two series devices on each side, on in hold (hold = (g3b, GATE)) and
    once the late clock has closed (late = (g3ab, g3a), next to y). As in ce_held, the hold devices stand in slots of
    their own, so that the GATE bar spans the band and reaches GATE's own track.

    The hold devices stand at the rails, or with hold_inside between a's devices and the late devices. Then the edges
    that close TG3 (GATE falling, g3b rising) move the node next to each late device the same way as they move y,
    which floats until the late clock closes. The GATE slot comes first, so that the inner net joined around it is
    nm1, between a's NMOS and the hold NMOS, and not a node next to a late device."""
    if hold_inside:
        nm1, pm2 = inner + "_nm1", inner + "_pm2"
        return [contact("VSS", "VDD"), gate(a, a, *MAIN), contact(nm1, THROUGH), gate(None, hold[1], 0, MAIN[1]),
                contact(nm1, pm2), gate(hold[0], None, MAIN[0], 0), contact(THROUGH, pm2), gate(*late, *MAIN), contact(y, y)]
    clocked = inner + "_nm1"
    return [contact("VSS", None), gate(hold[0], None, MAIN[0], 0), contact(clocked, "VDD"), gate(None, hold[1], 0, MAIN[1]),
            contact(clocked, THROUGH), gate(a, a, *MAIN), gate(*late, *MAIN), contact(y, y)]


def keeper(nets, length):
    """The n3b keeper: an inverting C-element of n3 and qb behind a long device on each side next to n3b, which the
    late clock turns on in hold."""
    return [contact("VSS", "VDD"), gate(nets.n3, nets.n3, *KEEPER), gate(nets.qb, nets.qb, *KEEPER),
            gate(nets.late_b, nets.late, *KEEPER, length=length), contact(nets.n3b, nets.n3b)]


def late_clock(clock, clock_b, early, slow, late, late_b, length, early_size=SMALL, series=None, beside=False):
    """slow rises at once through a PMOS on clock_b and falls late through a short NMOS on early = !clock in series
    with a long NMOS whose gate is tied to VDD, against an NMOS capacitor on slow; late_b = !slow and late = !late_b
    give the late clock sharp edges. The flip-flop sizes early apart and puts a PMOS on series between the PMOS on
    clock_b and VDD.

    The long device is always on, so that no channel charge of its own moves at a clock edge: a long gate that
    switched would push that charge into slow while neither device holds it, past the rails. The capacitor keeps the
    delay to the cell's own devices rather than to slow's wiring. It stands ahead of the long NMOS in the latch, whose
    row was measured so, and beside the inverter of slow (beside) in the flip-flop, whose row the router joins only so.
    """
    rise = [gate(None, clock_b, 0, LATE_P)]
    if series is not None:
        rise += [contact(None, THROUGH), gate(None, series, 0, LATE_P)]
    # a wider inverter of early ends its diffusion at its own VSS contact, since a run has one width
    own = [contact("VSS", None)] if early_size != SMALL else []
    fall = [gate("VDD", None, SMALL[0], 0, length=length), gate(early, None, SMALL[0], 0), contact(slow, slow), *rise,
            contact("VSS", "VDD")]
    if beside:
        width, cap_length = LATE_CAP_BESIDE
        stage = [*own, *fall, gate(slow, None, width, 0, length=cap_length), contact("VSS", "VDD")]
    else:
        width, cap_length = LATE_CAP
        stage = [*own, gate(slow, None, width, 0, length=cap_length), contact("VSS", None), *fall]
    return joined(flipped(inverter(clock, early, *early_size)), stage + [gate(slow, slow, *MAIN), contact(late_b, late_b)],
                  inverter(late_b, late, *MAIN))


def slots(wn_out, wp_out, l_keeper, l_delay):
    """The latch's row of slots; sizes in nm.

    The n3b cluster has tie bars of its own at the left end, C3 (qb) has its own in the middle, and the resilient
    cell shares its ring with branch 2's front at the right end. The output stage stands left of the fronts, where
    its pin's access track is clear of the D spine.
    """
    nets = Nets()
    n3b_cluster = joined(keeper(nets, l_keeper), flipped(clocked_inverter(nets.n3, nets.n3b, nets.late, nets.late_b, *SMALL)))
    clock = late_clock("GATE", "g3b", "g3e", "g3d", nets.late, nets.late_b, l_delay)
    output = [contact("VSS", "VDD"), gate(nets.qs, nets.qs, wn_out, wp_out), contact("Q", "Q", pin="top")]
    front3 = joined(front("D", "GATE", "g3b", "di3", nets.qs, input_size=INPUT_3),
                    flipped(held_inverter(nets.qb, nets.qs, ("g3b", "GATE"), (nets.late_b, nets.late), nets.inner("xcginv2"),
                                          hold_inside=True)))
    qb_cluster = c_element((nets.n1, nets.n2, nets.n3b), nets.qb, *SMALL)
    resilient = joined(
        ce_held(nets.n1b, nets.n3, nets.n2, "g2b", "GATE", "xcec"),
        inverter(nets.n1, nets.n1b, *SMALL), flipped(inverter(nets.n2, nets.n2b, *SMALL)),
        ce_held(nets.n2b, nets.n3, nets.n1, "g1b", "GATE", "xceb", bridge=(nets.late, nets.late_b)), flipped(ce_a(nets)))
    return joined([tie()], n3b_cluster, [tie()], clock, output, front3, front("D", "GATE", "g1b", "di1", nets.n1), [tie()],
                  qb_cluster, [tie()], front("D", "GATE", "g2b", "di2", nets.n2), resilient, [tie()])


# D and GATE reach their branches along Metal2 spines at the band's top and bottom tracks, which are part of the pins
PIN_SPINES = {"D": (10,), "GATE": (1,)}


class Dlhq(SfgCell):
    NAME = "sfg_dlhq_1"
    PARAMS = (
        Param("wn_out", "NMOS width of the output stage", 1.00, 0.30, 1.50),
        Param("wp_out", "PMOS width of the output stage", 1.52, 0.30, 1.56),
        Param("l_keeper", "channel length of the n3b keeper's two long devices", 1.00, 0.50, 2.00),
        Param("l_delay", "channel length of the late clock's long NMOS", 3.00, 3.00, 8.00),
    )
    PINS = {"D": "input", "GATE": "input", "Q": "output"}
    LEF_CLASS = "CORE"
    SCHEMATIC_WIDTHS = {"XQN": "wn_out", "XQP": "wp_out"}
    SCHEMATIC_LENGTHS = {"sfg_dlhq_1_keeper/XPL": "l_keeper", "sfg_dlhq_1_keeper/XNL": "l_keeper", "XG3DN": "l_delay"}

    @classmethod
    def draw(cls, canvas, wn_out, wp_out, l_keeper, l_delay):
        compile_row(canvas, slots(wn_out, wp_out, l_keeper, l_delay), labels=("D", "GATE", "Q"), own_tracks=PIN_SPINES)
