"""Device stacks: a row of slots (diffusion contacts, gates, gaps and tie bars) drawn on the template.

A cell with many devices is described as one row of slots from left to right. A contact slot
holds an NMOS and a PMOS contact column, each on a net; a gate slot holds an NMOS and a PMOS
gate, shared (one poly line) or split (two nets, one on each side). Diffusion runs between the
contact slots that bound it, so adjacent gates form a series stack. Every signal net gets one
vertical Metal1 bar in its slot, and route.py joins the bars with horizontal Metal2 on the
band's tracks (TRACKS).
"""

import dataclasses

from .draw import column_span, frame
from .rules import RULES
from .template import TEMPLATE

RAILS = ("VDD", "VSS")
THROUGH = "="      # a contact slot's side where diffusion runs on without a contact
PIECE = "#"        # D#2 is the second piece of pin D: routed on its own, labelled D
BAR = 210          # width of every vertical Metal1 bar and via pad
MIN_BAR = -(-RULES["M1.d"] // BAR // RULES["grid"]) * RULES["grid"]   # least length of a bar, for M1.d
PAD_HALF = 145     # via pad reach along a bar: V1.a / 2 + V1.c1
SLOT_PITCH = 410   # least distance between slot centres: two vias of one net on a track keep V1.b
TIE_CLEAR = 600    # a tie bar's distance to any device slot
EDGE = 300         # least distance from the cell side to the first slot centre
TIE_EDGE = 400     # the same for a tie bar: its pSD keeps pSD.b from a mirrored neighbour's
TRACKS = range(1, 11)  # Metal2 tracks of the band
PIN_ACCESS = (10,)     # track kept clear over a pin's bar, where the block's router lands its via


class StackError(ValueError):
    pass


@dataclasses.dataclass
class Slot:
    kind: str                 # contact, gate, gap or tie
    n: str = None             # contact: the NMOS contact's net; gate: the NMOS gate's net
    p: str = None
    length: int = 130         # gate length in nm
    wn: int = 0               # NMOS width of a gate slot
    wp: int = 0
    pin: str = ""             # "top" if the slot's net is a pin reached from above
    x: int = 0
    pads: dict = dataclasses.field(default_factory=dict)   # side -> contact bottom y of the poly pad
    cut: tuple = ()           # split slot: (top of the NMOS net's bar, bottom of the PMOS net's bar), set by the router

    @property
    def half(self):
        """Reach left of the slot centre. A gate of odd length reaches one grid step further right, so both its edges
        stay on the grid when the centre is."""
        if self.kind != "gate":
            return RULES["Cnt.a"] // 2
        return self.length // 2 // RULES["grid"] * RULES["grid"]

    @property
    def reach(self):
        """Reach right of the slot centre."""
        return self.length - self.half if self.kind == "gate" else RULES["Cnt.a"] // 2

    def nets(self):
        return [net for net in (self.n, self.p) if net and net not in RAILS and net != THROUGH]


def contact(n=None, p=None, pin=""):
    return Slot("contact", n, p, pin=pin)


def gate(n=None, p=None, wn=0, wp=0, length=130, pin=""):
    """A gate slot. A gate on a rail (an always-on device) takes a bar from its pad to that rail, so it can't be split."""
    if n and not wn or p and not wp:
        raise StackError(f"gate {n}/{p} needs a width for each device it has")
    if {n, p} & set(RAILS) and len({n, p} - {None}) > 1:
        raise StackError(f"gate {n}/{p} ties a split slot to a rail")
    return Slot("gate", n, p, length=length, wn=wn if n else 0, wp=wp if p else 0, pin=pin)


def gap():
    return Slot("gap")


def tie():
    return Slot("tie")


def track_y(k):
    return TEMPLATE.m1_track(k)


@dataclasses.dataclass
class Island:
    side: str   # n or p
    first: int
    last: int
    width: int


def islands(slots):
    """Diffusion runs on each side: from a contact slot, through gates, to a contact slot."""
    found = []
    for side in ("n", "p"):
        run = []
        for index, slot in enumerate(slots + [gap()]):
            present = slot.kind in ("contact", "gate") and getattr(slot, side)
            if present and not (run and slot.kind == "contact" and slots[run[-1]].kind == "contact"):
                run.append(index)
                continue
            if run:
                found.append(_island(slots, side, run))
                run = [index] if present else []
    return found


def _island(slots, side, run):
    first, last = run[0], run[-1]
    if any(slots[end].kind != "contact" or getattr(slots[end], side) == THROUGH for end in (first, last)):
        raise StackError(f"{side.upper()} diffusion from slot {first} to {last} must start and end with a contact")
    widths = {getattr(slots[i], f"w{side}") for i in run if slots[i].kind == "gate"}
    if len(widths) != 1:
        raise StackError(f"{side.upper()} diffusion from slot {first} to {last} has gates of widths {sorted(widths)}; one width per run")
    return Island(side, first, last, widths.pop())


def place(slots):
    """Give each slot its x, from the least spacings, island gaps, tie clearances and pin alignment."""
    runs = islands(slots)
    ends = {side: {run.last: run for run in runs if run.side == side} for side in "np"}
    starts = {side: {run.first: run for run in runs if run.side == side} for side in "np"}
    x, last_end = (TIE_EDGE if slots[0].kind == "tie" else EDGE), {"n": None, "p": None}
    for index, slot in enumerate(slots):
        if index:
            before = slots[index - 1]
            if slot.kind == before.kind == "tie":
                raise StackError(f"tie bars at slots {index - 1} and {index} with no device between them")
            least = SLOT_PITCH
            kinds = {before.kind, slot.kind}
            if kinds == {"gate", "contact"}:
                least = max(least, before.reach + RULES["Cnt.f"] + slot.half)
            elif kinds == {"gate"}:
                least = max(least, before.reach + RULES["Gat.b"] + slot.half)
            x = slots[index - 1].x + least
        for side in "np":
            if index in starts[side] and last_end[side] is not None:
                x = max(x, slots[last_end[side]].x + 2 * (RULES["Cnt.a"] // 2 + RULES["Cnt.c"]) + RULES["Act.b"])
        if slot.kind == "tie":
            for back in range(index - 1, -1, -1):
                if slots[back].kind in ("contact", "gate"):
                    x = max(x, slots[back].x + TIE_CLEAR)
                    break
        tie_before = _after_tie(slots, index) if slot.kind in ("contact", "gate") else None
        if tie_before is not None:
            x = max(x, tie_before + TIE_CLEAR)
        if slot.pin:
            x = TEMPLATE.m2_track(-(-(x - TEMPLATE.m2_offset) // TEMPLATE.m2_pitch))
        slot.x = x
        for side in "np":
            if index in ends[side]:
                last_end[side] = index
    return runs


def _after_tie(slots, index):
    """x of the tie bar that comes after the last device slot before index, or None."""
    for back in range(index - 1, -1, -1):
        if slots[back].kind == "tie":
            return slots[back].x
        if slots[back].kind in ("contact", "gate"):
            return None
    return None


def width_of(slots):
    right = slots[-1].x + (TIE_EDGE if slots[-1].kind == "tie" else EDGE)
    site = TEMPLATE.site_width
    return -(-right // site) * site


# Geometry of each slot

class Geometry:
    """The y extents that a compiled row needs: contacts, pads, bars and free ranges."""

    def __init__(self, slots, runs):
        self.slots, self.runs = slots, runs
        self.run_of = {}
        for run in runs:
            for index in range(run.first, run.last + 1):
                self.run_of[run.side, index] = run

    def activ(self, side, index):
        run = self.run_of.get((side, index))
        if not run:
            return None
        if side == "n":
            return TEMPLATE.nmos_bottom, TEMPLATE.nmos_bottom + run.width
        return TEMPLATE.pmos_top - run.width, TEMPLATE.pmos_top

    def contacts(self, side, index):
        y0, y1 = self.activ(side, index)
        return column_span(y0, y1)

    def band(self):
        return track_y(TRACKS[0]) - PAD_HALF, track_y(TRACKS[-1]) + PAD_HALF

    def metal(self, index):
        """[(net, y0, y1)] of the vertical Metal1 in a slot, rails' stubs included."""
        slot, (low, high) = self.slots[index], self.band()
        pieces = []
        if slot.kind == "contact":
            n, p = (None if net == THROUGH else net for net in (slot.n, slot.p))
            n_span = self.contacts("n", index) if n else None
            p_span = self.contacts("p", index) if p else None
            if n == "VSS":
                pieces.append(("VSS", 0, n_span[1] + RULES["M1.c1"]))
            if p == "VDD":
                pieces.append(("VDD", p_span[0] - RULES["M1.c1"], TEMPLATE.height))
            bottom_free = pieces[0][2] + RULES["M1.b"] if n == "VSS" else low
            top_free = (p_span[0] - RULES["M1.c1"] - RULES["M1.b"]) if p == "VDD" else high
            signals = slot.nets()
            if len(signals) == 2 and signals[0] != signals[1]:
                n_top, p_bottom = self.cut_of(index, *self.least_cut(index))
                pieces.append((n, min(n_span[0] - RULES["M1.c1"], low), n_top))
                pieces.append((p, p_bottom, max(p_span[1] + RULES["M1.c1"], high)))
            elif signals:
                y0 = n_span[0] - RULES["M1.c1"] if n and n not in RAILS else bottom_free
                y1 = p_span[1] + RULES["M1.c1"] if p and p not in RAILS else top_free
                pieces.append((signals[0], min(y0, low) if n and n not in RAILS else y0, max(y1, high) if p and p not in RAILS else y1))
        elif slot.kind == "gate":
            if slot.n and slot.p and slot.n != slot.p:
                n_top, p_bottom = self.cut_of(index, *self.least_cut(index))
                pieces.append((slot.n, low, n_top))
                pieces.append((slot.p, p_bottom, high))
            elif slot.nets():
                pieces.append((slot.nets()[0], low, high))
            elif (slot.n or slot.p) == "VDD":
                pieces.append(("VDD", slot.pads["g"] - RULES["M1.c1"], TEMPLATE.height))
            elif (slot.n or slot.p) == "VSS":
                pieces.append(("VSS", 0, slot.pads["g"] + RULES["Cnt.a"] + RULES["M1.c1"]))
        for number, (net, y0, y1) in enumerate(pieces):
            if slot.pin == "top" and net == (slot.p or slot.n) and net not in RAILS:
                pieces[number] = (net, y0, max(y1, TEMPLATE.m1_track(10) + PAD_HALF))
        return pieces

    def cut_of(self, index, n_least, p_least):
        """A split slot's NMOS bar top and PMOS bar bottom: as routed, or the most each may take before routing.

        n_least is the top that the NMOS net's contacts or pad need, p_least the bottom that the PMOS net's need.
        """
        slot = self.slots[index]
        if slot.cut:
            return max(slot.cut[0], n_least), min(slot.cut[1], p_least)
        return p_least - RULES["M1.b"], n_least + RULES["M1.b"]

    def least_cut(self, index):
        """(n_least, p_least) of a split slot, as cut_of takes them: what the contacts or pad of each net need, and
        at least MIN_BAR of bar on each side."""
        slot, (low, high) = self.slots[index], self.band()
        if slot.kind == "gate":
            n_least, p_least = slot.pads["n"] + RULES["Cnt.a"] + RULES["M1.c1"], slot.pads["p"] - RULES["M1.c1"]
            return max(n_least, low + MIN_BAR), min(p_least, high - MIN_BAR)
        n_span, p_span = self.contacts("n", index), self.contacts("p", index)
        n_bottom, p_top = min(n_span[0] - RULES["M1.c1"], low), max(p_span[1] + RULES["M1.c1"], high)
        return (max(n_span[1] + RULES["M1.c1"], n_bottom + MIN_BAR), min(p_span[0] - RULES["M1.c1"], p_top - MIN_BAR))

    def split(self, index):
        """(NMOS net, PMOS net) of a slot whose two sides carry different signals, or None."""
        slot = self.slots[index]
        nets = [None if net == THROUGH else net for net in (slot.n, slot.p)]
        if slot.kind in ("gate", "contact") and all(net and net not in RAILS for net in nets) and nets[0] != nets[1]:
            return tuple(nets)
        return None

    def free(self, index):
        """(y0, y1) of the slot where a Metal1 jumper of any net may run, or None."""
        slot, (low, high) = self.slots[index], self.band()
        if slot.kind == "gap":
            return low, high
        if slot.kind == "contact" and not slot.nets():
            pieces = self.metal(index)
            y0 = max([y1 for net, _, y1 in pieces if net == "VSS"] + [low - RULES["M1.b"]]) + RULES["M1.b"]
            y1 = min([y0 for net, y0, _ in pieces if net == "VDD"] + [high + RULES["M1.b"]]) - RULES["M1.b"]
            return (y0, y1) if y1 > y0 else None
        return None

    def tracks(self, index, net):
        """Tracks at which net's bar in this slot can take a via."""
        found = []
        for name, y0, y1 in self.metal(index):
            if name == net:
                found += [k for k in TRACKS if y0 <= track_y(k) - PAD_HALF and track_y(k) + PAD_HALF <= y1]
        return sorted(set(found))


# Drawing

def pad_levels(slots, geometry):
    """Pick the contact bottom of every poly pad: in the band, clear of Activ, staggered from the neighbours'."""
    step = 300 + RULES["Gat.b"]
    for index, slot in enumerate(slots):
        if slot.kind != "gate":
            continue
        n_top = geometry.activ("n", index)[1] if slot.n else TEMPLATE.nmos_bottom
        p_bottom = geometry.activ("p", index)[0] if slot.p else TEMPLATE.pmos_top
        band_low, band_high = geometry.band()
        floor = max(n_top + RULES["Cnt.e"], band_low + RULES["M1.c1"])
        ceiling = min(p_bottom - RULES["Cnt.e"], band_high - RULES["M1.c1"]) - RULES["Cnt.a"]
        neighbours = [other.pads[side] for other in (slots[index - 1] if index else None,)
                      if other and other.kind == "gate" and _pad_edges(slot)[0] - _pad_edges(other)[1] < RULES["Gat.b"]
                      for side in other.pads]
        split = slot.n and slot.p and slot.n != slot.p
        sides = (("n", floor, ceiling), ("p", floor, ceiling)) if split else (("g", floor, ceiling),)
        for side, low, high in sides:
            candidates = list(range(low, high + 1, RULES["grid"])) if side != "p" else list(range(high, low - 1, -RULES["grid"]))
            choice = next((y for y in candidates if all(abs(y - other) >= step for other in neighbours)), None)
            if choice is None:
                raise StackError(f"no room for the poly pad of gate slot {index} ({slot.n}/{slot.p})")
            slot.pads[side] = choice
            neighbours.append(choice)


def _pad_edges(slot):
    """(left, right) of a gate slot's poly pads, which are as wide as the gate where it is longer than the pad."""
    reach = RULES["Cnt.a"] // 2 + RULES["Cnt.d"]
    return min(slot.x - slot.half, slot.x - reach), max(slot.x + slot.reach, slot.x + reach)


def draw(canvas, slots, routes=None, width=None, labels=()):
    """Draw the compiled row: frame, diffusion, poly, contacts, Metal1 bars and the routed Metal2."""
    t, r = TEMPLATE, RULES
    runs = place(slots)
    geometry = Geometry(slots, runs)
    width = width or width_of(slots)
    ties = [slot for slot in slots if slot.kind == "tie"]
    frame(canvas, width, psd_band=False)
    _psd_band(canvas, width, [slot.x for slot in ties])

    # diffusion
    half = r["Cnt.a"] // 2 + r["Cnt.c"]
    for run in runs:
        y0, y1 = geometry.activ(run.side, run.first)
        canvas.box("Activ", slots[run.first].x - half, y0, slots[run.last].x + half, y1)
    for index, slot in enumerate(slots):
        if slot.kind != "contact":
            continue
        for side in "np":
            if getattr(slot, side) and getattr(slot, side) != THROUGH:
                y0, y1 = geometry.activ(side, index)
                for y in range(*_contact_range(y0, y1)):
                    canvas.contact(slot.x - r["Cnt.a"] // 2, y)

    # gates
    if not all(slot.pads for slot in slots if slot.kind == "gate"):
        pad_levels(slots, geometry)
    for index, slot in enumerate(slots):
        if slot.kind != "gate":
            continue
        left, right = slot.x - slot.half, slot.x + slot.reach
        n = geometry.activ("n", index) if slot.n else None
        p = geometry.activ("p", index) if slot.p else None
        for side, y in slot.pads.items():
            pad_left, pad_right = _pad_edges(slot)
            canvas.box("GatPoly", pad_left, y - r["Cnt.d"], pad_right, y + r["Cnt.a"] + r["Cnt.d"])
            canvas.contact(slot.x - r["Cnt.a"] // 2, y)
            if side in ("g", "n") and n:
                canvas.box("GatPoly", left, n[0] - r["Gat.c"], right, y)
            if side in ("g", "p") and p:
                canvas.box("GatPoly", left, y + r["Cnt.a"], right, p[1] + r["Gat.c"])

    # Metal1 bars and rail stubs
    for index, slot in enumerate(slots):
        for net, y0, y1 in geometry.metal(index):
            if net in RAILS:
                canvas.box("Metal1", slot.x - BAR // 2, y0, slot.x + BAR // 2, y1)
            else:
                shape = (slot.x - BAR // 2, y0, slot.x + BAR // 2, y1)
                if net.split(PIECE)[0] in labels:
                    canvas.pin(net.split(PIECE)[0], *shape)
                else:
                    canvas.box("Metal1", *shape)

    # tie bars
    for slot in ties:
        _tie(canvas, slot.x)

    if routes:
        routes.draw(canvas, slots)
    return width, geometry


def _contact_range(y0, y1):
    low, high = column_span(y0, y1)
    return low, high, RULES["Cnt.a"] + RULES["Cnt.b"]


def _psd_band(canvas, width, ties):
    t, r = TEMPLATE, RULES
    clear = 150 + r["pSD.d1"]
    edges = [-t.psd_overhang]
    for x in sorted(ties):
        edges += [x - clear, x + clear]
    edges.append(width + t.psd_overhang)
    for x0, x1 in zip(edges[::2], edges[1::2]):
        if x1 - x0 >= r["pSD.a"]:
            canvas.box("pSD", x0, t.psd_band[0], x1, t.psd_band[1])


def _tie(canvas, x):
    """A ptap bar up from the VSS strip and an ntap bar down from the VDD strip, centred on x."""
    t, r = TEMPLATE, RULES
    left, right = x - 150, x + 150
    ptap_top = t.nwell_bottom - r["NW.f"]
    ntap_bottom = t.nwell_bottom + r["NW.e"]
    clear = r["Cnt.a"] // 2 + r["Cnt.b"] - r["Cnt.c"]
    canvas.box("Activ", left, t.vss_strip[0], right, ptap_top)
    canvas.box("pSD", left - r["pSD.c1"], t.psd_strip[0], right + r["pSD.c1"], ptap_top + r["pSD.c1"])
    low, high = column_span(clear, ptap_top)
    for y in range(low, high, r["Cnt.a"] + r["Cnt.b"]):
        canvas.contact(x - r["Cnt.a"] // 2, y)
    canvas.box("Metal1", x - BAR // 2, 0, x + BAR // 2, high + r["M1.c1"])
    canvas.box("Activ", left, ntap_bottom, right, t.vdd_strip[1])
    low, high = column_span(ntap_bottom, t.height - clear)
    for y in range(low, high, r["Cnt.a"] + r["Cnt.b"]):
        canvas.contact(x - r["Cnt.a"] // 2, y)
    canvas.box("Metal1", x - BAR // 2, low - r["M1.c1"], x + BAR // 2, t.height)

