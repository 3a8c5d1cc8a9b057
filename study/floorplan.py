"""How many nets cross the busiest cut of a one-row stage order, and the least that a search of orders finds.

The row compiler joins each net's bars on the band's Metal2 tracks, so no order of stages can be wired when more nets
cross one cut between two slots than the band has tracks. The search is simulated annealing over the order of the
stage groups, with fixed seeds and a fixed count of moves. With --spines, the named nets are counted apart, as if each
ran on a horizontal Metal3 track of its own (the proposed change of doc/template.rst), and the order is searched for
the fewest Metal2 nets at the busiest cut, then the fewest Metal3 nets.

    python -m study.floorplan [--seeds 4] [--moves 6000] [--spines CLK,cb1,...]
"""

import argparse
import math
import random
import sys

from sfg.cells import dfrbq
from sfg.primitives import joined
from sfg.stack import PIECE, TRACKS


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


def crossing(slots, counted=None):
    """(the most nets that cross one cut between neighbouring slots, the slot before that cut), counting only the
    nets for which counted(net) is true, or every net."""
    if not slots:
        raise FloorplanError("an empty row has no cuts")
    found = spans(slots)
    worst, where = 0, 0
    for index in range(len(slots) - 1):
        count = sum(1 for net, (first, last) in found.items() if first <= index < last and (counted is None or counted(net)))
        if count > worst:
            worst, where = count, index
    return worst, where


def cost(groups, order, spines=()):
    """(a score to minimise, (Metal2 nets at the busiest cut, Metal3 nets at theirs)) of an order."""
    slots = joined(*(groups[name] for name in order))
    metal2, _ = crossing(slots, lambda net: net not in spines)
    metal3, _ = crossing(slots, lambda net: net in spines)
    length = sum(last - first for net, (first, last) in spans(slots).items() if net not in spines)
    return metal2 * 100000 + metal3 * 1000 + length, (metal2, metal3)


def search(groups, seed, moves, spines=()):
    """(the least (Metal2, Metal3) crossing found, its order) from one seed."""
    if moves < 1:
        raise FloorplanError("the search needs at least one move")
    shuffle = random.Random(seed)
    order = sorted(groups)
    shuffle.shuffle(order)
    score, worst = cost(groups, order, spines)
    best = (score, worst, order[:])
    temperature = 3000.0
    for _ in range(moves):
        first, second = shuffle.sample(range(len(order)), 2)
        trial = order[:]
        if shuffle.random() < 0.5:
            trial[first], trial[second] = trial[second], trial[first]
        else:
            trial.insert(second, trial.pop(first))
        trial_score, trial_worst = cost(groups, trial, spines)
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
    parser.add_argument("--spines", default="", help="nets on Metal3 tracks of their own, by commas")
    args = parser.parse_args(argv)
    groups = dfrbq.stages()
    spines = tuple(net for net in args.spines.split(",") if net)
    known = {net for slots in groups.values() for slot in slots for net in slot.nets()}
    if unknown := [net for net in spines if net not in known]:
        print(f"floorplan: sfg_dfrbq_1 has no net {', '.join(unknown)}", file=sys.stderr)
        return 2
    results = [search(groups, seed, args.moves, spines) for seed in range(1, args.seeds + 1)]
    for seed, ((metal2, metal3), order) in enumerate(results, 1):
        print(f"seed {seed}: {metal2} Metal2 nets and {metal3} Metal3 spines cross the busiest cuts, order {','.join(order)}")
    metal2, metal3 = min(worst for worst, _ in results)
    print(f"sfg_dfrbq_1: {metal2} Metal2 nets cross the busiest cut of the best order found, against {len(TRACKS)} tracks"
          + (f", and {metal3} Metal3 spines" if spines else ""))
    return 0 if metal2 <= len(TRACKS) and metal3 <= len(TRACKS) else 1


if __name__ == "__main__":
    sys.exit(main())
