"""Function, delays, and the capture window of sfg_dlhq_1 at one corner."""

from char import measure
from char.errors import CharError

from . import bench

NS = 1e-9
HELD = 0.1  # of the supply, for a node that holds its level

# 50% times in ns: GATE, then D, through transparency, both stored values in hold, and D toggling in hold
GATE_EDGES = [(8, 0), (14, 1), (17, 0), (21, 1)]
D_EDGES = [(2, 1), (4, 0), (6, 1), (10, 0), (11.5, 1), (13, 0), (18, 1), (19, 0), (20, 1)]
END = 24
# (time in ns, Q, whether the latch holds, D) at every check
CHECKS = [(1.9, 0, False, 0), (3.9, 1, False, 1), (5.9, 0, False, 0), (7.9, 1, False, 1), (9.9, 1, True, 1),
          (11.4, 1, True, 0), (12.9, 1, True, 1), (13.9, 1, True, 0), (16.9, 0, False, 0), (17.9, 0, True, 0),
          (18.9, 0, True, 1), (20.9, 0, True, 1), (23.9, 1, False, 1)]
Q_EDGES = [(2, 1), (4, 0), (6, 1), (14, 0), (21, 1)]

# capture window: D moves this long after GATE falls (negative before), first in coarse steps, then in 5 ps steps
# wherever the outcome changes between two coarse steps
COARSE = [step * 20e-12 for step in range(-35, 16)]
# the late TG3 clock lets D through for longer after GATE falls
LATE_COARSE = [step * 20e-12 for step in range(-20, 61)]
FINE = 5e-12
FALL = 1.5e-9
SETTLE = {"tt": 3e-9, "ss": 5e-9}

def sequence_deck(corner):
    vdd = corner.vdd
    half = vdd / 2
    nodes = ["q", "d", "gate", *bench.STORAGE]
    body = [f"vd d 0 {bench.pwl(0, [(time * NS, level) for time, level in D_EDGES], vdd)}",
            f"vgate gate 0 {bench.pwl(1, [(time * NS, level) for time, level in GATE_EDGES], vdd)}",
            f".option {measure.TIMING_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {END}n 0 5p",
            f"meas tran dq_rise trig v(d) val={half} rise=1 td=1n targ v(q) val={half} rise=1 td=1n",
            f"meas tran dq_fall trig v(d) val={half} fall=1 td=3n targ v(q) val={half} fall=1 td=3n",
            f"meas tran gq_fall trig v(gate) val={half} rise=1 td=13n targ v(q) val={half} fall=1 td=13n",
            f"meas tran gq_rise trig v(gate) val={half} rise=1 td=20n targ v(q) val={half} rise=1 td=20n",
            f"wrdata sequence.txt {' '.join(bench.probe(node) for node in nodes)}"]
    return bench.deck(corner, f"sfg_dlhq_1 function at {corner.name}", body), nodes


def check_sequence(waves, vdd):
    """Every failed check of the sequence, as text; an empty list when the latch worked."""
    failed = []
    times, q = waves["q"]
    for time, value, holding, d in CHECKS:
        seen = bench.at(times, q, time * NS)
        if abs(seen - value * vdd) > HELD * vdd:
            failed.append(f"Q is {seen:.3f} V at {time} ns, not {value}")
        if holding:
            for node, level in bench.levels(value).items():
                volts = bench.at(*waves[node], time * NS)
                if abs(volts - level * vdd) > HELD * vdd:
                    failed.append(f"{node} is {volts:.3f} V at {time} ns holding {value} with D = {d}, not {level}")
    edges = bench.crossings(times, q, vdd / 2)
    if len(edges) != len(Q_EDGES):
        failed.append(f"Q crosses mid-rail {len(edges)} times, not {len(Q_EDGES)}")
    else:
        for seen, (time, _) in zip(edges, Q_EDGES):
            if not time * NS < seen < (time + 1.5) * NS:
                failed.append(f"Q crosses mid-rail at {seen / NS:.3f} ns, not within 1.5 ns after {time} ns")
    return failed


def sequence(corner, variant=None, work=bench.WORK):
    text, nodes = sequence_deck(corner)
    name = "function" + (f"-{variant}" if variant else "")
    values, folder = bench.simulate(name, corner, text, ["dq_rise", "dq_fall", "gq_rise", "gq_fall"],
                                    netlist_text=bench.variant(variant), work=work)
    waves = bench.read_waves(folder / "sequence.txt", nodes)
    return {"delays": values, "failed": check_sequence(waves, corner.vdd), "folder": folder}


# Capture window

def window_deck(corner, new, offsets):
    vdd = corner.vdd
    nodes = ["q", *bench.STORAGE]
    body = ["vd d 0 pwl(0 0 1 0)", f"vgate gate 0 {bench.pwl(1, [(FALL, 0)], vdd)}",
            f".option {measure.TIMING_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, offset in enumerate(offsets):
        end = FALL + max(offset, 0) + SETTLE[corner.name]
        body += [f"alter @vd[pwl] = [ {bench.points(1 - new, [(FALL + offset, new)], vdd)} ]",
                 f"tran 1p {end:.6g} 0 5p", f"wrdata window{k}.txt {' '.join(bench.probe(node) for node in nodes)}",
                 "destroy all"]
    title = f"sfg_dlhq_1 capture window at {corner.name}, D {'rising' if new else 'falling'}"
    return bench.deck(corner, title, body), nodes


def stored(waves, vdd):
    """The value that every storage node and Q agree on at the end, or None."""
    for value in (0, 1):
        wanted = bench.levels(value) | {"q": value}
        if all(abs(waves[node][1][-1] - level * vdd) <= HELD * vdd for node, level in wanted.items()):
            return value
    return None


def clean(times, q, start, end_value, vdd):
    """Whether Q went from start to end_value in at most one move, without a pulse past HELD of the supply."""
    if start == end_value:
        return max(abs(volts - start * vdd) for volts in q) <= HELD * vdd
    arrived = next((k for k, volts in enumerate(q) if abs(volts - end_value * vdd) <= HELD * vdd), None)
    return arrived is not None and all(abs(volts - end_value * vdd) <= HELD * vdd for volts in q[arrived:])


def judge(results):
    """Setup and hold in s of one D direction, from [(new value, offset, value stored, clean)], and the disagreements.

    setup is the least time before the falling GATE at which D and every earlier D are captured cleanly, and
    captured the same without asking for a clean Q. hold is the least time after it from which every later D is
    ignored cleanly.
    """
    ordered = sorted(results, key=lambda row: row[1])
    if len(ordered) < 2:
        raise CharError("the capture window needs at least two offsets")
    new = ordered[0][0]
    rising = "rising" if new else "falling"
    if ordered[0][2:] != (new, True):
        raise CharError(f"D {rising} at the earliest offset is not captured cleanly; widen the window")
    if ordered[-1][2:] != (1 - new, True):
        raise CharError(f"D {rising} at the latest offset is not ignored cleanly; widen the window")

    def last_before(failing):
        return next(ordered[k - 1][1] for k, row in enumerate(ordered) if failing(row))

    setup = -last_before(lambda row: row[2:] != (new, True))
    captured = -last_before(lambda row: row[2] != new)
    hold = next(ordered[k + 1][1] for k in range(len(ordered) - 1, -1, -1) if ordered[k][2:] != (1 - new, True))
    return {"setup": setup, "setup_captured": captured, "hold": hold,
            "disagreements": sum(1 for row in ordered if row[2] is None)}


def outcomes(corner, new, offsets, name, variant=None, work=bench.WORK):
    """[(new, offset, value stored or None, clean)] of one session."""
    text, nodes = window_deck(corner, new, offsets)
    _, folder = bench.simulate(name, corner, text, [], netlist_text=bench.variant(variant), work=work)
    found = []
    for k, offset in enumerate(offsets):
        waves = bench.read_waves(folder / f"window{k}.txt", nodes)
        value = stored(waves, corner.vdd)
        found.append((new, offset, value, value is not None and clean(*waves["q"], 1 - new, value, corner.vdd)))
    return found


def refined(coarse):
    """Offsets in FINE steps inside every coarse step across which the outcome changes or the copies disagree."""
    ordered = sorted(coarse, key=lambda row: row[1])
    found = []
    for before, after in zip(ordered, ordered[1:]):
        if before[2:] != after[2:] or None in (before[2], after[2]):
            steps = round((after[1] - before[1]) / FINE)
            found += [before[1] + k * FINE for k in range(1, steps)]
    return found


def window(corner, new, variant=None, work=bench.WORK):
    """Setup, hold and disagreements of one D direction, and the rows they came from."""
    name = f"window-{'rise' if new else 'fall'}" + (f"-{variant}" if variant else "")
    coarse = outcomes(corner, new, LATE_COARSE if variant == "late_tg3" else COARSE, name, variant, work)
    fine = refined(coarse)
    rows = coarse + (outcomes(corner, new, fine, f"{name}-fine", variant, work) if fine else [])
    return judge(rows) | {"rows": sorted(rows, key=lambda row: row[1])}
