"""How many nets cross the busiest cut of a one-row stage order, and the least that a search of orders finds.

The row compiler joins each net's bars on the band's Metal2 tracks, so no order of stages can be wired when more nets
cross one cut between two slots than the band has tracks. The search is simulated annealing over the order of the
stage groups, with fixed seeds and a fixed count of moves.

    python -m study.floorplan [--seeds 4] [--moves 6000]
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


def crossing(slots):
    """(the most nets that cross one cut between neighbouring slots, the slot before that cut)."""
    if not slots:
        raise FloorplanError("an empty row has no cuts")
    found = spans(slots)
    worst, where = 0, 0
    for index in range(len(slots) - 1):
        count = sum(1 for first, last in found.values() if first <= index < last)
        if count > worst:
            worst, where = count, index
    return worst, where


def cost(groups, order):
    slots = joined(*(groups[name] for name in order))
    worst, _ = crossing(slots)
    return worst * 100000 + sum(last - first for first, last in spans(slots).values()), worst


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
    args = parser.parse_args(argv)
    groups = dfrbq.stages()
    results = [search(groups, seed, args.moves) for seed in range(1, args.seeds + 1)]
    for seed, (worst, order) in enumerate(results, 1):
        print(f"seed {seed}: {worst} nets cross the busiest cut, order {','.join(order)}")
    least = min(worst for worst, _ in results)
    print(f"sfg_dfrbq_1: {least} nets cross the busiest cut of the best order found, against {len(TRACKS)} tracks")
    return 0 if least <= len(TRACKS) else 1


if __name__ == "__main__":
    sys.exit(main())
