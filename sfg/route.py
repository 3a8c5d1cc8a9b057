"""Joins each net's Metal1 bars with horizontal Metal2, and Metal3 where a cell allows it, on the band's tracks.

The grid is the slots by the band's tracks by the layers. A net runs along a track in Metal2 or Metal3, drops to its
bars through Via1 from Metal2, changes layer through Via2, and changes track along one of its own bars or through a
Metal1 jumper in a slot that has no signal bar (a gap, or a contact slot with rails only). A Via2 whose wire on either
layer would reach no other slot takes the next slot on that track and layer as well, for M2.d and M3.d. Nets are
routed by A* with negotiated congestion: every net is routed with costs that grow where nets overlap, and again,
until no two nets share a place or a fixed number of rounds has passed.
"""

import dataclasses
import heapq
import random

from .rules import RULES
from .stack import BAR, PAD_HALF, PIN_ACCESS, TRACKS, StackError, track_y

M2_END = 160      # Metal2 and Metal3 reach past a via centre: V1.a / 2 + M2.c1, so two slots give M2.d and M3.d
M2_WIDTH = 200
VIA = 190
METAL = {2: "Metal2", 3: "Metal3"}
VIA2_COST = 1500  # a layer change costs as much as a jumper
UPPER = 0.7       # Metal3 costs less per length than Metal2, so that long runs leave Metal2 to short ones
START = 400       # congestion charge on a net's starting places, per unit of their crowding
ROUNDS = 300
MIDDLE = 0.1      # long runs lean towards the middle tracks, leaving the outer ones to the split slots' nets
LEAN = 200        # cost per track of a split slot's NMOS net above the lowest track, or PMOS net below the highest
M2_CLEAR = 2 * M2_END + RULES["M2.b"]          # least distance of two nets' vias on one track
M1_CLEAR = 2 * PAD_HALF + RULES["M1.b"]        # least distance of two jumper ends in one slot
VIA_CLEAR = VIA + RULES["V1.b"]


@dataclasses.dataclass
class Net:
    name: str
    segments: list = dataclasses.field(default_factory=list)   # (layer, track, x0, x1)
    vias: set = dataclasses.field(default_factory=set)         # Via1 at (slot, track)
    jumpers: list = dataclasses.field(default_factory=list)    # (slot, low track, high track)
    vias2: set = dataclasses.field(default_factory=set)        # Via2 at (slot, track)

    def wire_nodes(self, slots):
        """(slot, track, layer) places that the net's Metal2 and Metal3 take."""
        nodes = {(index, k, 2) for index, k in self.vias} | {(index, k, layer) for index, k in self.vias2 for layer in (2, 3)}
        for layer, k, x0, x1 in self.segments:
            nodes |= {(index, k, layer) for index, slot in enumerate(slots) if min(x0, x1) <= slot.x <= max(x0, x1)}
        return nodes

    def jump_nodes(self):
        return {(index, k) for index, low, high in self.jumpers for k in range(low, high + 1)}


class Routes:
    def __init__(self, nets):
        self.nets = nets

    def draw(self, canvas, slots):
        for net in self.nets.values():
            for (layer, k), x0, x1 in _merged(net.segments):
                y = track_y(k)
                canvas.box(METAL[layer], x0 - M2_END, y - M2_WIDTH // 2, x1 + M2_END, y + M2_WIDTH // 2)
            for name, vias in (("Via1", net.vias), ("Via2", net.vias2)):
                for index, k in sorted(vias):
                    x, y = slots[index].x, track_y(k)
                    canvas.box(name, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
            for index, low, high in net.jumpers:
                x = slots[index].x
                canvas.box("Metal1", x - BAR // 2, track_y(low) - PAD_HALF, x + BAR // 2, track_y(high) + PAD_HALF)


def _merged(segments):
    by_track = {}
    for layer, k, x0, x1 in segments:
        by_track.setdefault((layer, k), []).append((min(x0, x1), max(x0, x1)))
    for k, pieces in sorted(by_track.items()):
        pieces.sort()
        start, end = pieces[0]
        for x0, x1 in pieces[1:]:
            if x0 <= end:
                end = max(end, x1)
            else:
                yield k, start, end
                start, end = x0, x1
        yield k, start, end


class Grid:
    """The slots, their bars and free ranges, and who uses each place in this round."""

    def __init__(self, slots, geometry, own_tracks=None, layers=(2,), apart=()):
        self.slots, self.geometry, self.layers = slots, geometry, layers
        self.apart = {}   # net -> the nets it must not run beside
        for victim, aggressors in apart:
            for other in aggressors:
                self.apart.setdefault(victim, set()).add(other)
                self.apart.setdefault(other, set()).add(victim)
        own_tracks = own_tracks or {}
        self.allowed = {net: set(tracks) for net, tracks in own_tracks.items()}
        self.common = set(TRACKS)
        self.terminals = {}
        for index in range(len(slots)):
            for net, _, _ in geometry.metal(index):
                self.terminals.setdefault(net, set()).add(index)
        self.own = {(index, net): set(geometry.tracks(index, net)) & self.allowed.get(net, self.common)
                    for net, where in self.terminals.items() for index in where}
        self.kept = {}    # (slot, track) -> the only net that may use it
        for net, tracks in own_tracks.items():
            where = sorted(self.terminals.get(net, ()))
            for index in range(max(where[0] - 2, 0), min(where[-1] + 3, len(slots))) if where else ():
                for k in tracks:
                    self.kept[index, k] = net
        self.free = {index: geometry.free(index) for index in range(len(slots))}
        self.history = {}
        self.wires = {}   # (slot, track, layer) -> {net}
        self.jumps = {}
        self.vias = {}    # (slot, track) -> {net}
        self.splits = {}  # split slot -> (NMOS net, PMOS net, least NMOS top, least PMOS bottom)
        for index in range(len(slots)):
            nets = geometry.split(index)
            if nets:
                self.splits[index] = nets + geometry.least_cut(index)
        for index, slot in enumerate(slots):
            if slot.pin == "top":
                # a two-layer row's LEF makes all its Metal2 OBS, the pin net's own too, so there the access place is
                # kept clear of every net
                net = next(iter(slot.nets())) if len(layers) == 1 else ""
                for k in PIN_ACCESS:
                    for place in self.near_wires(index, k):
                        self.kept[place[:2]] = net

    def near_wires(self, index, k, layer=2):
        """Places on the track and layer whose vias would be closer than M2_CLEAR to this one."""
        x = self.slots[index].x
        found = []
        for other in (index - 2, index - 1, index, index + 1, index + 2):
            if 0 <= other < len(self.slots) and abs(self.slots[other].x - x) < M2_CLEAR:
                found.append((other, k, layer))
        return found

    def beside(self, index, k, layer):
        """Places whose wire would run next to this one: the tracks on either side on its layer, and its track on the
        other layer."""
        found = [(index, other, layer) for other in (k - 1, k + 1) if other in TRACKS]
        return found + [(index, k, other) for other in self.layers if other != layer]

    def intrudes(self, net, node):
        """Whether a wire of net at node takes Metal2 that a pin's access keeps for another."""
        return node[2] == 2 and self.kept.get(node[:2], net) != net

    def wire_cost(self, net, node, pressure):
        crowd = sum(1 for place in self.near_wires(*node) for other in self.wires.get(place, ()) if other != net)
        crowd += 10 if self.intrudes(net, node) else 0
        if net in self.apart:
            kept = self.apart[net]
            crowd += sum(1 for place in self.beside(*node) for other in self.wires.get(place, ()) if other in kept)
        return (1 + self.history.get(("w",) + node, 0)) * (1 + pressure * crowd)

    def landing(self, net, index, k, layer):
        """The neighbouring slot that a Via2's single landing on this track and layer also takes: the less crowded."""
        sides = [other for other in (index + 1, index - 1) if 0 <= other < len(self.slots)]
        return min(sides, key=lambda other: (self.wire_cost(net, (other, k, layer), 1.0), sides.index(other)))

    def cut(self, index, extra=()):
        """(NMOS top, PMOS bottom) of a split slot from the vias taken there, with extra (net, track) vias."""
        n_net, p_net, n_top, p_bottom = self.splits[index]
        for k in TRACKS:
            nets = set(self.vias.get((index, k), ())) | {net for net, track in extra if track == k}
            if n_net in nets:
                n_top = max(n_top, track_y(k) + PAD_HALF)
            if p_net in nets:
                p_bottom = min(p_bottom, track_y(k) - PAD_HALF)
        return n_top, p_bottom

    def split_cost(self, net, index, tracks, pressure):
        """Extra cost of vias of net at a split slot: large where its two bars come closer than M1.b, and a lean
        towards the NMOS net's tracks being low and the PMOS net's high, so that the two leave room for each other."""
        if index not in self.splits or net not in self.splits[index][:2]:
            return 0
        n_top, p_bottom = self.cut(index, [(net, k) for k in tracks])
        low = net == self.splits[index][0]
        lean = sum(LEAN * ((k - TRACKS[0]) if low else (TRACKS[-1] - k)) for k in tracks)
        if p_bottom - n_top >= RULES["M1.b"]:
            return lean
        # on two layers the charge grows with the slot's history, as crowding's does, or a net would keep a cut too
        # close rather than run beside a net it is kept apart from; the Metal2-only routes of sfg_dlhq_1 were signed off
        # without it
        rounds = self.history.get(("s", index), 0) if len(self.layers) > 1 else 0
        return 3000 * pressure * (1 + rounds) + lean

    def jump_allowed(self, index, low, high):
        free = self.free[index]
        return bool(free) and free[0] <= track_y(low) - PAD_HALF and track_y(high) + PAD_HALF <= free[1]

    def jump_cost(self, net, index, low, high, pressure):
        crowd = 0
        for k in range(low - 1, high + 2):
            crowd += sum(1 for other in self.jumps.get((index, k), ()) if other != net)
        return (1 + sum(self.history.get(("j", index, k), 0) for k in range(low, high + 1))) * (1 + pressure * crowd)


def route(slots, geometry, joined=(), own_tracks=None, layers=(2,), apart=()):
    """Routes for every signal net with bars in two or more slots, except joined ones (pins that the level above joins).

    own_tracks gives a net the Metal2 tracks it alone may use (a pin's Metal2 spine at the band's edge); the other nets
    keep to the Metal2 tracks that none of them names. layers is (2,) for Metal2 alone or (2, 3). apart lists
    (victim, aggressors) pairs: in no slot does the victim's wire run on a track beside an aggressor's on the same
    layer, or on an aggressor's track on the other layer. A victim beside an aggressor is a clash, priced as crowding
    is.
    """
    grid = Grid(slots, geometry, own_tracks or {}, layers, apart)
    wanted = sorted(net for net, where in grid.terminals.items() if len(where) > 1 and net not in joined and net not in ("VDD", "VSS"))
    for net in wanted:
        for index in grid.terminals[net]:
            if not grid.own[index, net]:
                raise StackError(f"net {net} has no track its bar in slot {index} can reach")
    order = sorted(wanted, key=lambda net: -_span(slots, grid.terminals[net]))
    shuffle = random.Random(1)
    done = {}
    for round_number in range(ROUNDS):
        pressure = 1.0 + round_number
        if round_number:
            shuffle.shuffle(order)
        for net in order:
            if net in done:
                _release(grid, done.pop(net))
            found = _route_net(grid, net, pressure)
            if found is None:
                raise StackError(f"net {net} can't be routed in the band at all")
            _occupy(grid, found)
            done[net] = found
        clashes = _clashes(grid)
        if not clashes:
            for index in grid.splits:
                slots[index].cut = grid.cut(index)
            return Routes(done)
        for key in clashes:
            grid.history[key] = grid.history.get(key, 0) + 1
    raise StackError(f"the band is still congested after {ROUNDS} rounds at {sorted(clashes)[:4]}")


def _span(slots, where):
    xs = [slots[index].x for index in where]
    return max(xs) - min(xs)


def _occupy(grid, net):
    for node in net.vias:
        grid.vias.setdefault(node, set()).add(net.name)
    for node in net.wire_nodes(grid.slots):
        grid.wires.setdefault(node, set()).add(net.name)
    for node in net.jump_nodes():
        grid.jumps.setdefault(node, set()).add(net.name)


def _release(grid, net):
    for node in net.vias:
        grid.vias[node].discard(net.name)
    for node in net.wire_nodes(grid.slots):
        grid.wires[node].discard(net.name)
    for node in net.jump_nodes():
        grid.jumps[node].discard(net.name)


def _clashes(grid):
    found = set()
    for node, nets in grid.wires.items():
        for place in grid.near_wires(*node):
            if any(a != b for a in nets for b in grid.wires.get(place, ())):
                found.add(("w",) + node)
        if any(grid.intrudes(net, node) for net in nets):
            found.add(("w",) + node)
        for net in nets & grid.apart.keys():
            if any(grid.apart[net] & grid.wires.get(place, set()) for place in grid.beside(*node)):
                found.add(("w",) + node)
    for (index, k), nets in grid.jumps.items():
        for other in (k - 1, k, k + 1):
            if any(a != b for a in nets for b in grid.jumps.get((index, other), ())):
                found.add(("j", index, k))
    for index in grid.splits:
        n_top, p_bottom = grid.cut(index)
        if p_bottom - n_top < RULES["M1.b"]:
            found |= {("w", index, k, 2) for k in TRACKS if grid.vias.get((index, k))} | {("s", index)}
    return found


def _route_net(grid, name, pressure):
    """A tree from the leftmost terminal to each other terminal in turn, or None."""
    slots = grid.slots
    where = sorted(grid.terminals[name], key=lambda index: slots[index].x)
    net = Net(name)
    tree = {(where[0], k, 2) for k in grid.own[where[0], name]}
    first = True
    for target in where[1:]:
        path = _search(grid, name, tree, target, pressure)
        if path is None:
            return None
        if first:
            if len(path) > 1 and path[0][0] == path[1][0] and path[0][2] == path[1][2] == 2:
                path = path[1:]
            net.vias.add(path[0][:2])
            tree = set()
            first = False
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                net.vias2.add(a[:2])
            elif a[1] == b[1]:
                net.segments.append((a[2], a[1], slots[a[0]].x, slots[b[0]].x))
            else:
                if not {a[1], b[1]} <= grid.own.get((a[0], name), set()):
                    net.jumpers.append((a[0], min(a[1], b[1]), max(a[1], b[1])))
                net.vias |= {a[:2], b[:2]}
        net.vias.add(path[-1][:2])
        tree |= set(path)
    _land(grid, net)
    if _too_close(grid, net):
        return None
    return net


def _land(grid, net):
    """Give each Via2 whose wire on a layer reaches no other slot a wire to the neighbouring slot as well."""
    slots = grid.slots
    for index, k in sorted(net.vias2):
        for layer in (2, 3):
            reach = [(min(x0, x1), max(x0, x1)) for lay, track, x0, x1 in net.segments if (lay, track) == (layer, k)]
            if not any(x0 <= slots[index].x <= x1 and x1 > x0 for x0, x1 in reach):
                other = grid.landing(net.name, index, k, layer)
                net.segments.append((layer, k, slots[index].x, slots[other].x))


def _too_close(grid, net):
    """Two of the net's own vias of one kind on one track closer than V1.b (V2.b is the same)."""
    for vias in (net.vias, net.vias2):
        for index, k in vias:
            for other in (index - 1, index + 1):
                if (other, k) in vias and abs(grid.slots[other].x - grid.slots[index].x) < VIA_CLEAR:
                    return True
    return False


def _straightened(path):
    """The path without the middle nodes of two track changes in one slot on Metal2, which would leave a via with no
    Metal2."""
    kept = [path[0]]
    for node, after in zip(path[1:], path[2:] + [None]):
        if after and kept[-1][0] == node[0] == after[0] and kept[-1][2] == node[2] == after[2] == 2 \
                and kept[-1][1] != node[1] != after[1]:
            continue
        kept.append(node)
    return kept


def _search(grid, name, sources, target, pressure):
    slots = grid.slots
    goals = {(target, k, 2) for k in grid.own[target, name]}
    target_x = slots[target].x
    queue, best, back = [], {}, {}
    for node in sources:
        if node[2] == 2 and (grid.kept.get(node[:2], name) != name or node[1] not in grid.allowed.get(name, grid.common)):
            continue
        best[node] = grid.split_cost(name, node[0], [node[1]], pressure)
        if len(grid.layers) > 1:
            # a net that rises through Via2 at its first bar must still pay for the Metal2 it takes there; the
            # Metal2-only routes of sfg_dlhq_1 were signed off without this charge and keep it off
            best[node] += START * (grid.wire_cost(name, node, pressure) - 1)
        heapq.heappush(queue, (best[node] + abs(slots[node[0]].x - target_x), best[node], node))
    while queue:
        _, cost, node = heapq.heappop(queue)
        if cost > best.get(node, float("inf")):
            continue
        if node in goals:
            path = [node]
            while path[-1] in back:
                path.append(back[path[-1]])
            return _straightened(path[::-1])
        index, k, layer = node
        moves = []
        for other in (index - 1, index + 1):
            if 0 <= other < len(slots) and (layer == 3 or grid.kept.get((other, k), name) == name):
                step = abs(slots[other].x - slots[index].x)
                extra = grid.split_cost(name, other, [k], pressure) if (other, k, layer) in goals else 0
                centre = (1 + MIDDLE * abs(k - (TRACKS[0] + TRACKS[-1]) / 2)) * (UPPER if layer == 3 else 1)
                moves.append(((other, k, layer), step * centre * grid.wire_cost(name, (other, k, layer), pressure) + extra))
        if len(grid.layers) > 1 and name not in grid.allowed and not grid.intrudes(name, (index, k, 5 - layer)):
            up = 5 - layer
            moves.append(((index, k, up), VIA2_COST * grid.wire_cost(name, (index, k, up), pressure)))
        own = grid.own.get((index, name), set())
        for k2 in grid.allowed.get(name, grid.common) if layer == 2 else ():
            if k2 == k or grid.kept.get((index, k2), name) != name:
                continue
            low, high = min(k, k2), max(k, k2)
            if k in own and k2 in own:
                moves.append(((index, k2, 2), 300 * (high - low) * grid.wire_cost(name, (index, k2, 2), pressure)
                              + grid.split_cost(name, index, [k, k2], pressure)))
            elif grid.jump_allowed(index, low, high):
                moves.append(((index, k2, 2), (1500 + 300 * (high - low)) * grid.jump_cost(name, index, low, high, pressure)
                              * grid.wire_cost(name, (index, k2, 2), pressure)))
        for nxt, step_cost in moves:
            total = cost + step_cost
            if total < best.get(nxt, float("inf")):
                best[nxt] = total
                back[nxt] = node
                heapq.heappush(queue, (total + abs(slots[nxt[0]].x - target_x), total, nxt))
    return None
