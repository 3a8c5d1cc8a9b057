"""How many nets cross the busiest cut of a one-row stage order, and the least that a search of orders finds.

The row compiler joins each net's bars on the band's horizontal tracks, so no order of stages can be wired when more
nets cross one cut between two slots than the band has places: ten tracks on Metal2, and twenty with Metal3 as a
second layer (the change proposed in doc/template.rst). The search is simulated annealing over the order of the stage
groups, with fixed seeds and a fixed count of moves, for the fewest nets at the busiest cut and then the shortest
wiring, among the orders that keep the diffusions of n3b and qb of each latch at least APART slots apart (the pair that
the paper leaves unprotected, which the spacing rows want 2 um apart). In the wiring, each slot over which a clock net
runs with a net that the router keeps apart from it (WEIGHED, from dfrbq.KEPT_APART) counts BESIDE more, since the router
must keep the two off neighbouring tracks there.

    python -m study.floorplan [--seeds 4] [--moves 6000] [--layers 2]
"""

import argparse
import math
import random
import sys

from sfg.cells import dfrbq
from sfg.primitives import joined
from sfg.stack import PIECE, TRACKS


APART = 7                # slots of at least 0.41 um between the diffusions of n3b and qb
BESIDE = 6               # weight of a slot shared by a victim net and an aggressor, against one slot of any net

# m_qs runs from master TG3 to the slave's three front ends. Of eight seeds weighed with it too, none gave an order
# that the router joined in 300 rounds, so the search leaves it out and the router alone keeps it apart.
WEIGHED = tuple(pair for pair in dfrbq.KEPT_APART if pair[0] != dfrbq.MASTER.qs and pair[1] == dfrbq.CLOCKS)
PAIRS = (("m_n3b", "m_qb"), ("s_n3b", "s_qb"))


class FloorplanError(ValueError):
    pass


def spans(slots):
    """{net: (first slot, last slot)} of every signal net with a bar; pin pieces count as their pin."""
    found = {}
    for index, slot in enumerate(slots):
        for net in slot.nets():
            net = net.split(PIECE)[0]
            first, last = found.get(net, (index, index))
            found[net] = (min(first, index), max(last, index))
    return found


def crossing(slots):
    """(the most nets at one cut between neighbouring slots, the slot before that cut): the nets that cross it, and
    those that end at either slot beside it, since a via there needs its clearance on the track as well."""
    if not slots:
        raise FloorplanError("an empty row has no cuts")
    found = spans(slots)
    worst, where = 0, 0
    for index in range(len(slots) - 1):
        count = sum(1 for net, (first, last) in found.items() if first <= index + 1 and last >= index and last > first)
        if count > worst:
            worst, where = count, index
    return worst, where


def closest(slots, first, second):
    """The fewest slots between a diffusion contact of net first and one of net second, or None if either has none."""
    where = {net: [index for index, slot in enumerate(slots) if slot.kind == "contact" and net in (slot.n, slot.p)]
             for net in (first, second)}
    if not where[first] or not where[second]:
        return None
    return min(abs(a - b) for a in where[first] for b in where[second])


def shared(found, apart):
    """Slots over which a victim net and one of its aggressors both run, summed over the (victim, aggressors) pairs."""
    total = 0
    for victim, aggressors in apart:
        if victim not in found:
            continue
        first, last = found[victim]
        for other in aggressors:
            if other in found:
                total += max(0, min(last, found[other][1]) - max(first, found[other][0]))
    return total


def cost(groups, order, pairs=PAIRS, apart=WEIGHED):
    """(a score to minimise, the nets at the busiest cut) of an order; each pair closer than APART costs more than any
    crossing."""
    slots = joined(*(groups[name] for name in order))
    worst, _ = crossing(slots)
    found = spans(slots)
    length = sum(last - first for first, last in found.values()) + BESIDE * shared(found, apart)
    near = sum(1 for pair in pairs if (gap := closest(slots, *pair)) is not None and gap < APART)
    return near * 10000000 + worst * 100000 + length, worst


def search(groups, seed, moves):
    """(the least crossing found, its order) from one seed."""
    if moves < 1:
        raise FloorplanError("the search needs at least one move")
    shuffle = random.Random(seed)
    order = sorted(groups)
    shuffle.shuffle(order)
    score, worst = cost(groups, order)
    best = (score, worst, order[:])
    temperature = 3000.0
    for _ in range(moves):
        first, second = shuffle.sample(range(len(order)), 2)
        trial = order[:]
        if shuffle.random() < 0.5:
            trial[first], trial[second] = trial[second], trial[first]
        else:
            trial.insert(second, trial.pop(first))
        trial_score, trial_worst = cost(groups, trial)
        if trial_score < score or shuffle.random() < math.exp((score - trial_score) / temperature):
            order, score, worst = trial, trial_score, trial_worst
            if score < best[0]:
                best = (score, worst, order[:])
        temperature *= 0.999
    return best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.floorplan", description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--moves", type=int, default=6000)
    parser.add_argument("--layers", type=int, choices=(1, 2), default=2, help="Metal2 alone, or Metal2 and Metal3")
    args = parser.parse_args(argv)
    groups = dfrbq.stages()
    results = [search(groups, seed, args.moves) for seed in range(1, args.seeds + 1)]
    for seed, (worst, order) in enumerate(results, 1):
        print(f"seed {seed}: {worst} nets cross the busiest cut, order {','.join(order)}")
    worst = min(found for found, _ in results)
    places = len(TRACKS) * args.layers
    print(f"sfg_dfrbq_1: {worst} nets cross the busiest cut of the best order found, against {places} places on "
          f"{args.layers} layer{'s' if args.layers > 1 else ''}")
    return 0 if worst <= places else 1


if __name__ == "__main__":
    sys.exit(main())
