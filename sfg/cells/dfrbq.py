"""sfg_dfrbq_1: the hardened reset flip-flop, as one row of stage groups built from the latch's stages with the
master's and slave's net names, between tie bars around each storage cluster.

Its nets need more horizontal wiring than the band's ten Metal2 tracks, so the row is routed on Metal2 and Metal3.
The order of the groups is seed 2 of python -m study.floorplan --seeds 2 --moves 8000 on the rows before the late clocks
took their capacitors, which keeps n3b and qb of each latch apart and the nets kept from the clocks short; the router
joins it on the present rows, where the orders of the present search did not route.
"""

from ..pcell import SfgCell
from ..primitives import c_element, clocked_inverter, compile_row, flipped, inverter, joined
from ..stack import THROUGH, Slot, contact, gap, gate, tie
from . import dlhq
from .dlhq import MAIN, SMALL, Nets

FILTER = (1000, 1520)   # the slave's input filters, twice the TGs' widths
SE = (1000, 1520)       # se = !CLK, which drives the slave's slow stage, slave TG3's series PMOS and cg-inv2's hold NMOS
QO = (800, 380)         # qo = !s_qs, skewed so that CLK to Q rise and fall come together
OUTPUT = (740, 1520)


def latch_nets(prefix):
    return Nets(**{name: f"{prefix}_{name}" for name in ("n1", "n2", "n3", "n1b", "n2b", "n3b", "qb", "qs")},
                late=f"{prefix}g3a", late_b=f"{prefix}g3ab", prefix=f"x{prefix}")


MASTER, SLAVE = latch_nets("m"), latch_nets("s")


def nand(a, rb, y):
    """NAND of a and rb: the NMOS in series (rb at VSS), the PMOS in parallel."""
    return [contact("VSS", "VDD"), gate(rb, rb, *MAIN), contact(THROUGH, y), gate(a, a, *MAIN), contact(y, "VDD")]


def forcing(n_gate, n_node, p_gate, p_node):
    """An NMOS and a PMOS reset device on one split gate slot, each forcing a node of a different latch, so that no
    slot holds two nodes of one latch."""
    return [contact("VSS", "VDD"), gate(n_gate, p_gate, *MAIN), contact(n_node, p_node)]


# The TGs are drawn with their NMOS and PMOS gates in slots of their own, each continuing the diffusion of the stage
# before on its side, so that no slot splits a clock pair between CLK and cbk and every clock bar spans the band.

def master_front(k, node):
    """The NAND of D and rbk into mdik, and TGk from mdik to node, on (cbk, CLK)."""
    data = f"mdi{k}"
    return nand("D", f"rb{k}", data) + [gate(f"cb{k}", None, MAIN[0], 0), contact(node, data), gate(None, "CLK", 0, MAIN[1]),
                                        contact(None, node)]


def master_front3(node):
    """The NAND of D and rb3 into mdi3, and master TG3 to node: each of its devices on (c3m, c3) has a series device on
    (cb3, CLK) next to node."""
    return nand("D", "rb3", "mdi3") + [gate("c3m", None, MAIN[0], 0), gate("cb3", None, MAIN[0], 0), contact(node, "mdi3"),
                                       gate(None, "c3", 0, MAIN[1]), gate(None, "CLK", 0, MAIN[1]), contact(None, node)]


def slave_tg(data, node, clock_b, series=None):
    """A slave TG from data to node: an NMOS on CLK, and a PMOS on clock_b, with a series PMOS on series next to node."""
    pmos = [gate(None, clock_b, 0, MAIN[1])] + ([gate(None, series, 0, MAIN[1])] if series else [])
    return [gate("CLK", None, MAIN[0], 0), contact(node, data)] + pmos + [contact(None, node)]


def n3b_cluster(nets, l_keeper):
    """The keeper and cg-inv1 on n3b. Their clock gates, next to n3b on both sides, want the late clock's two nets in
    opposite orders, so a gap between them gives those nets a slot in which to swap tracks."""
    return joined(dlhq.keeper(nets, l_keeper), [gap()], flipped(clocked_inverter(nets.n3, nets.n3b, nets.late, nets.late_b, *SMALL)))


def resilient(nets, hold_n, hold_p):
    """CE_C, the inverters of n1 and n2, CE_B (bridged by the late clock) and CE_A; hold_n and hold_p are each
    branch's hold devices, as (branch 1, branch 2)."""
    return joined(dlhq.ce_held(nets.n1b, nets.n3, nets.n2, hold_n[1], hold_p[1], nets.inner("cec")),
                  inverter(nets.n1, nets.n1b, *SMALL), flipped(inverter(nets.n2, nets.n2b, *SMALL)),
                  dlhq.ce_held(nets.n2b, nets.n3, nets.n1, hold_n[0], hold_p[0], nets.inner("ceb"), bridge=(nets.late, nets.late_b)),
                  flipped(dlhq.ce_a(nets)))


def stages(l_keeper=1000, l_delay=3000):
    """{name: slots} of every stage group of the flip-flop, in no particular order."""
    m, s = MASTER, SLAVE
    found = {
        "m_n3b": n3b_cluster(m, l_keeper), "s_n3b": n3b_cluster(s, l_keeper),
        "m_late": dlhq.late_clock("ck3", "c3", "me", "mg3d", m.late, m.late_b, l_delay, series="CLK", beside=True),
        "s_late": dlhq.late_clock("CLK", "ck3", "se", "sg3d", s.late, s.late_b, l_delay, early_size=SE, beside=True),
        "m_front3": joined(master_front3(m.qs),
                           flipped(dlhq.held_inverter(m.qb, m.qs, ("CLK", "cb3"), (m.late_b, m.late), "xmcginv2"))),
        "clock3": joined(inverter("CLK", "cb3", *MAIN), flipped(inverter("CLK", "ck3", *SMALL)), inverter("ck3", "c3", *SMALL),
                         flipped(inverter("c3", "c3m", *SMALL))),
        "s_front3": joined(inverter(m.qs, "sdi3", *MAIN) + slave_tg("sdi3", s.qs, "cb3", series="se"),
                           flipped(dlhq.held_inverter(s.qb, s.qs, ("se", "CLK"), (s.late_b, s.late), "xscginv2"))),
        "reset3": joined(inverter("RESET_B", "r3", *SMALL), flipped(inverter("r3", "rb3", *SMALL))),
        "m_qb": c_element((m.n1, m.n2, m.n3b), m.qb, *SMALL), "s_qb": c_element((s.n1, s.n2, s.n3b), s.qb, *SMALL),
        "m_resilient": resilient(m, ("CLK", "CLK"), ("cb1", "cb2")),
        "s_resilient": resilient(s, ("cb1", "cb2"), ("CLK", "CLK")),
        "output": joined(inverter(s.qs, "qo", *QO), flipped(inverter("qo", "Q", *OUTPUT))),
        "force_a": forcing("r3", m.n3, "rb1", s.qb), "force_b": forcing("r1", m.qb, "rb3", s.n3),
        "force_c": forcing("r1", s.n1, "rb2", m.n2), "force_d": forcing("r2", s.n2, "rb1", m.n1),
        "force_e": forcing("r3", s.n3b, "rb3", m.qs), "force_f": forcing("r3", s.qs, "rb3", m.n3b),
    }
    for k, (master_node, other, slave_node) in ((1, (m.n1, m.n2, s.n1)), (2, (m.n2, m.n1, s.n2))):
        found[f"m_front{k}"] = master_front(k, master_node)
        found[f"clock{k}"] = inverter("CLK", f"cb{k}", *SMALL)
        found[f"s_front{k}"] = c_element((m.qs, other, master_node), f"sdi{k}", *FILTER) + [contact(f"sdi{k}", None)] \
            + slave_tg(f"sdi{k}", slave_node, f"cb{k}")
        found[f"reset{k}"] = joined(inverter("RESET_B", f"r{k}", *SMALL), flipped(inverter(f"r{k}", f"rb{k}", *SMALL)))
    return found


ORDER = ("clock1", "clock2", "s_resilient", "s_late", "s_n3b", "s_qb", "s_front3", "force_a", "force_f", "output",
         "force_e", "s_front2", "force_d", "reset3", "reset1", "reset2", "s_front1", "force_c", "m_front2", "m_front1",
         "m_qb", "force_b", "m_front3", "m_n3b", "clock3", "m_late", "m_resilient")
STORAGE = ("m_resilient", "m_n3b", "m_qb", "s_resilient", "s_n3b", "s_qb")

CLOCKS = ("CLK", "cb1", "cb2", "cb3", "ck3", "c3", "c3m", "se", "me", "mg3d", "mg3ab", "mg3a", "sg3d", "sg3ab", "sg3a")

# qb of each latch floats while a capture turns the latch's copies over, and qs from the edge that closes the latch
# until its late clock turns cg-inv2 on. A clock edge coupled into either then pushes it past the rails, so the router
# keeps both off the tracks beside every clock net and off the clock nets' tracks on the other layer. n3b, held by the
# weak keeper alone, is kept from cb3, which runs along the row past both n3b clusters.
KEPT_APART = tuple((net, CLOCKS) for net in (MASTER.qb, SLAVE.qb, MASTER.qs, SLAVE.qs)) \
    + tuple((net, ("cb3",)) for net in (MASTER.n3b, SLAVE.n3b))


# the slot of each pin that the block's router reaches from above, on the access track kept over it
ACCESS = (("clock1", "gate", "CLK"), ("m_front1", "gate", "D"), ("reset1", "gate", "RESET_B"), ("output", "contact", "Q"))


def slots(l_keeper=1000, l_delay=3000):
    """The flip-flop's row: the groups in ORDER, a tie bar at each end and on each side of every storage cluster (one
    between two neighbouring clusters), and one bar of each pin reached from above."""
    groups = stages(l_keeper, l_delay)
    for name, kind, net in ACCESS:
        group = groups[name]
        index = next(index for index, slot in enumerate(group) if slot.kind == kind and slot.n == slot.p == net)
        found = group[index]
        group[index] = Slot(found.kind, found.n, found.p, found.length, found.wn, found.wp, pin="top")
    parts = [[tie()]]
    for name in ORDER:
        if name in STORAGE and parts[-1] != [tie()]:
            parts.append([tie()])
        parts.append(groups[name])
        if name in STORAGE:
            parts.append([tie()])
    if parts[-1] != [tie()]:
        parts.append([tie()])
    return joined(*parts)


class Dfrbq(SfgCell):
    NAME = "sfg_dfrbq_1"
    PARAMS = ()
    PINS = {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"}
    LEF_CLASS = "CORE"
    LEF_WRITE = "-toplayer -pinonly"
    SCHEMATIC_WIDTHS = {}

    @classmethod
    def draw(cls, canvas):
        compile_row(canvas, slots(), labels=("CLK", "D", "RESET_B", "Q"), layers=(2, 3), apart=KEPT_APART)
