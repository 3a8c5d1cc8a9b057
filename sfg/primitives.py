"""Primitive stages as slot lists, and PCells that draw each one alone with its terminals as pins.

Every stage starts with its rail contact slot on the left; flipped() mirrors it, so that two
stages can share a rail contact when joined.
"""

from . import route, stack
from .pcell import Param, SfgCell
from .stack import contact, gate

RAIL = ("VSS", "VDD")


def inverter(a, y, wn, wp):
    return [contact(*RAIL), gate(a, a, wn, wp), contact(y, y)]


def transmission_gate(a, b, gn, gp, wn, wp):
    """NMOS gate gn and PMOS gate gp between a and b."""
    return [contact(a, a), gate(gn, gp, wn, wp), contact(b, b)]


def clocked_inverter(a, y, on_n, on_p, wn, wp):
    """Inverter a -> y through a second series device on each side: NMOS gate on_n, PMOS gate on_p, next to y."""
    return [contact(*RAIL), gate(a, a, wn, wp), gate(on_n, on_p, wn, wp), contact(y, y)]


def c_element(inputs, y, wn, wp):
    """Inverting Muller C-element: the inputs in series on both sides, the first next to the rails."""
    return [contact(*RAIL)] + [gate(a, a, wn, wp) for a in inputs] + [contact(y, y)]


def slow_rise(a, y, wn, wp, series=3):
    """Inverter whose PMOS is several devices in series (VDD, a, ..., a, y on top), with one NMOS below the second."""
    through = stack.THROUGH
    return ([contact(None, "VDD"), gate(None, a, 0, wp), contact("VSS", through), gate(a, a, wn, wp), contact(y, through)]
            + [gate(None, a, 0, wp) for _ in range(series - 2)] + [contact(None, y)])


def slow_fall(a, y, wn, wp, series=3):
    """Inverter whose NMOS is several devices in series, with one PMOS above the second."""
    through = stack.THROUGH
    return ([contact("VSS", None), gate(a, None, wn, 0), contact(through, "VDD"), gate(a, a, wn, wp), contact(through, y)]
            + [gate(a, None, wn, 0) for _ in range(series - 2)] + [contact(y, None)])


def keeper(a, y, w, length):
    return [contact(*RAIL), gate(a, a, w, w, length=length), contact(y, y)]


def flipped(slots):
    return [stack.Slot(slot.kind, slot.n, slot.p, slot.length, slot.wn, slot.wp, slot.pin) for slot in reversed(slots)]


def joined(*parts):
    """Stages in a row; neighbouring contact slots on the same nets become one."""
    row = []
    for part in parts:
        for index, slot in enumerate(part):
            if row and slot.kind == row[-1].kind == "contact" and (slot.n, slot.p) == (row[-1].n, row[-1].p):
                before = row[-2] if len(row) > 1 else None
                after = part[index + 1] if index + 1 < len(part) else None
                if not (before and after and before.kind == after.kind == "gate") or (before.wn, before.wp) == (after.wn, after.wp):
                    continue
            row.append(slot)
    return row


def compile_row(canvas, slots, joined_nets=(), labels=(), own_tracks=None, layers=(2,), apart=()):
    """Place, route and draw a row; labels lists the nets whose bars become pins, layers the band's metals, and apart
    the (victim, aggressors) pairs whose wires the router keeps from running side by side."""
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    routes = route.route(slots, geometry, joined_nets, own_tracks, layers, apart)
    return stack.draw(canvas, slots, routes, labels=labels)


class Primitive(SfgCell):
    """A stage drawn alone, with every terminal as a Metal1 pin."""

    PINS = {}
    LEF_CLASS = "CORE"
    SCHEMATIC_WIDTHS = {}
    TERMINALS = ()

    @classmethod
    def slots(cls, **nm):
        raise NotImplementedError

    @classmethod
    def draw(cls, canvas, **nm):
        slots = cls.slots(**nm)
        compile_row(canvas, slots, labels=cls.TERMINALS)


WN = Param("wn", "NMOS width", 0.50, 0.30, 0.74)
WP = Param("wp", "PMOS width", 0.76, 0.30, 1.12)


class TransmissionGate(Primitive):
    NAME = "sfg_prim_tg"
    PARAMS = (WN, WP)
    TERMINALS = ("A", "B", "GN", "GP")

    @classmethod
    def slots(cls, wn, wp):
        return transmission_gate("A", "B", "GN", "GP", wn, wp)


class ClockedInverter(Primitive):
    NAME = "sfg_prim_cginv"
    PARAMS = (WN, WP)
    TERMINALS = ("A", "Y", "EN", "ENB")

    @classmethod
    def slots(cls, wn, wp):
        return clocked_inverter("A", "Y", "EN", "ENB", wn, wp)


class CElement2(Primitive):
    NAME = "sfg_prim_c2"
    PARAMS = (WN, WP)
    TERMINALS = ("A", "B", "Y")

    @classmethod
    def slots(cls, wn, wp):
        return c_element(("A", "B"), "Y", wn, wp)


class CElement3(Primitive):
    NAME = "sfg_prim_c3"
    PARAMS = (WN, WP)
    TERMINALS = ("A", "B", "C", "Y")

    @classmethod
    def slots(cls, wn, wp):
        return c_element(("A", "B", "C"), "Y", wn, wp)


class Keeper(Primitive):
    NAME = "sfg_prim_keeper"
    PARAMS = (Param("w", "NMOS and PMOS width", 0.30, 0.30, 0.74), Param("l", "channel length", 1.00, 0.13, 2.00))
    TERMINALS = ("A", "Y")

    @classmethod
    def slots(cls, w, l):
        return keeper("A", "Y", w, l)


PRIMITIVES = {cls.NAME: cls for cls in (TransmissionGate, ClockedInverter, CElement2, CElement3, Keeper)}
