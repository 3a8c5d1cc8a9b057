"""Setup, hold and minimum pulse width of a latch, and setup, hold, recovery, removal and minimum pulse widths of a
flip-flop, each as the least offset at which the cell still works.

A table is one ngspice session whose deck holds COPIES copies of the cell, each on its own input sources, so that
one transient run tries a different offset on every copy; the first run at each point also carries a reference copy
far from the boundary, against whose delay and level the others are judged. The search starts from the neighbouring
point's result, moves its window until it holds a failing and a working offset, and narrows that bracket a fixed
number of times. The working end of the bracket is published.
"""

import dataclasses
from pathlib import Path

import numpy as np

from . import cells, measure, spice
from .errors import CharError

SLEWS = (0.03e-9, 0.1e-9, 0.3e-9)
COPIES = 4
SEARCHES = 6  # runs that may move the window before the bracket must be found
NARROWINGS = 2  # runs that narrow the bracket, each by COPIES + 1
FIRST_NARROWINGS = 3  # at the first point of a table, whose window is wide
PUSHOUT = 0.1  # of the reference's delay: an output that switches later than this has failed
GLITCH = 0.1  # of the supply, beyond the reference's own: an output that must stand and strays further has failed
ENDED = 0.1  # of the supply: an output that ends further from its level has failed
FAR = 1e-9  # the reference's offset beyond the first window
# After the last edge of a run: sfg_dlhq_1 drives qs from qb again only when its late clock closes, 3.4 ns after GATE
# falls at ss, so a capture that the resilient cell loses shows on Q only then. With D rising 680 ps ahead of the GATE
# fall at ss, Q turned back 3.81 ns after the fall (tests/test_dlhq_long_runs.py's deck, 2026-12-20); 3.5 ns missed that.
SETTLE = 6e-9
FIRST_WINDOW = {"setup": (0.0, 0.4e-9), "hold": (0.0, 0.4e-9), "recovery": (0.0, 0.4e-9), "removal": (0.0, 0.4e-9),
                "pulse": (0.4e-9, 0.4e-9)}  # centre, half-width
# The window around the neighbouring point's result: 20 ps, and a quarter of the change in the longer ramp.
NEAR, NEAR_SHARE = 20e-12, 0.25
MAX_STEP = 100e-12
# Looser than the delay tables' options: the boundary moves by about a picosecond, and a run takes half the time.
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=7 abstol=1e-10"
ATTEMPTS = 3  # at each point; each places the reference twice as far beyond the window, or beyond a boundary found near it


class ReferenceFailed(CharError):
    """The reference copy did not do what the cell must do far from the boundary."""


@dataclasses.dataclass(frozen=True)
class Constraint:
    """A setup or hold of a latch's data against its enable falling, or the least width of an enable pulse. For a
    flip-flop, a setup or hold of data or a recovery or removal of clear, each against the rising clock, or the least
    width of a clock pulse, high or low, or of a clear pulse."""

    kind: str  # setup, hold, recovery, removal or pulse
    pin: str  # the constrained pin
    related: str
    edge: int  # the constrained pin's edge, the first of a pulse: 1 for rise_constraint, 0 for fall_constraint
    clock_edge: int = 0  # the related pin's edge that stores: 0 for a latch's enable, 1 for a flip-flop's clock
    label: str = ""  # the task's name, where kind and edge do not tell the cell's constraints apart

    @property
    def timing_type(self):
        return "min_pulse_width" if self.kind == "pulse" else f"{self.kind}_{('falling', 'rising')[self.clock_edge]}"

    @property
    def table(self):
        return f"{('fall', 'rise')[self.edge]}_constraint"

    @property
    def name(self):
        return self.label or f"{self.kind}_{('fall', 'rise')[self.edge]}"


def constraints(cell):
    if cell.flop:
        flop = cell.flop
        return ([Constraint(kind, flop.data, flop.clock, edge, 1) for kind in ("setup", "hold") for edge in (1, 0)]
                + [Constraint(kind, flop.clear, flop.clock, 1, 1) for kind in ("recovery", "removal")]
                + [Constraint("pulse", pin, pin, edge, 1, f"pulse_{pin.lower()}_{('low', 'high')[edge]}")
                   for pin, edge in ((flop.clock, 1), (flop.clock, 0), (flop.clear, 0))])
    if not cell.latch:
        return []
    latch = cell.latch
    return [Constraint(kind, latch.data, latch.enable, edge) for kind in ("setup", "hold") for edge in (1, 0)] + [
        Constraint("pulse", latch.enable, latch.enable, 1, label="pulse")]


def constraint(cell, name):
    found = {item.name: item for item in constraints(cell)}
    if name not in found:
        raise CharError(f"{cell.name} has no constraint {name}")
    return found[name]


@dataclasses.dataclass(frozen=True)
class Race:
    """One copy's stimulus: the inputs' levels at the operating point and their edges, each as (time of the 50%
    crossing, ramp), and the output's level before and the level it must end at."""

    start: dict
    edges: dict
    origin: float  # the delay of a switching output is measured from this edge
    before: int
    after: int
    begin: float = 0.0  # the end of the edges that write the state, from which the output is judged

    @property
    def last(self):
        return max(time + ramp / 2 for edges in self.edges.values() for time, ramp in edges)

    @property
    def shortest(self):
        return min(ramp for edges in self.edges.values() for _, ramp in edges)


def race(cell, item, level, offset, slews):
    """The stimulus of a constraint at an offset, for the level at stake, with slews (constrained, related).

    For setup, the data edge comes offset before the enable falls and the output must take the new level; for hold,
    it comes offset after and the output must keep the old one. For a pulse, the latch is written with the other
    level, the data moves to level, and the enable is high for offset; the output must take level.
    """
    if cell.flop:
        return _flop_race(cell, item, level, offset, slews)
    latch, (output, inverted) = cell.latch, cells.latch_output(cell)
    ramps = {name: slew / (measure.UPPER - measure.LOWER) for name, slew in zip(("data", "enable"), slews)}
    base = measure.LEAD + max(ramps.values())
    if item.kind in ("setup", "hold"):
        old = 1 - item.edge
        first, second = ("data", "enable") if item.kind == "setup" else ("enable", "data")
        times = {first: base + max(0.0, -offset)}
        times[second] = times[first] + offset
        edges = {latch.data: [(times["data"], ramps["data"])], latch.enable: [(times["enable"], ramps["enable"])]}
        after = item.edge if item.kind == "setup" else old
        return Race({latch.data: old, latch.enable: 1}, edges, times["data"], old ^ inverted, after ^ inverted)
    quick = measure.QUICK / (measure.UPPER - measure.LOWER)
    opening = base + 2 * measure.PRELUDE_STEP
    edges = {latch.data: [(measure.LEAD + measure.PRELUDE_STEP + quick / 2, quick)],
             latch.enable: [(measure.LEAD + quick / 2, quick), (opening, ramps["enable"]), (opening + offset, ramps["enable"])]}
    return Race({latch.data: 1 - level, latch.enable: 1}, edges, opening, (1 - level) ^ inverted, level ^ inverted)


def _flop_race(cell, item, level, offset, slews):
    """The stimulus of a flip-flop's constraint, after the quick edges that write the state it starts from.

    For setup, data moves offset before the clock rises, and the output must take the new level; for hold, data
    moves offset after, and the output, which stored the new level before, must take the old one. For recovery,
    clear rises offset before the clock with data high, and the output must take 1; for removal, offset after, and it
    must stay at 0. A clock pulse, high or low, must capture data at level into a state that stored the other level,
    and a low clear pulse must clear a stored 1 with the clock at level.
    """
    flop, (output, inverted) = cell.flop, cells.watched(cell)
    old, new = 1 - item.edge, item.edge
    if item.kind == "pulse" and item.pin == flop.clock:
        start, state, after = {flop.clock: old, flop.data: level, flop.clear: 1}, 1 - level, level
    elif item.kind == "pulse":
        start, state, after = {flop.clock: level, flop.data: 1, flop.clear: 1}, 1, 0
    elif item.kind in ("setup", "hold"):
        start, (state, after) = {flop.clock: 0, flop.data: old, flop.clear: 1}, ((old, new) if item.kind == "setup" else (new, old))
    else:
        start, (state, after) = {flop.clock: 0, flop.data: 1, flop.clear: 0}, ((0, 1) if item.kind == "recovery" else (0, 0))
    vectors = cells.route(cell, start, {output: state ^ inverted})
    quick = measure.QUICK / (measure.UPPER - measure.LOWER)
    edges = {pin: [((at - 1) * measure.PRELUDE_STEP + measure.LEAD + quick / 2, quick)
                   for at in range(1, len(vectors)) if vectors[at][pin] != vectors[at - 1][pin]] for pin in cell.inputs}
    begin = (len(vectors) - 1) * measure.PRELUDE_STEP
    ramps = [slew / (measure.UPPER - measure.LOWER) for slew in slews]
    base = begin + measure.LEAD + max(ramps)
    if item.kind == "pulse":
        edges[item.pin] += [(base, ramps[1]), (base + offset, ramps[1])]
        origin = base + offset if item.pin == flop.clock and not item.edge else base
    else:
        first, second = (item.pin, flop.clock) if item.kind in ("setup", "recovery") else (flop.clock, item.pin)
        times = {first: base + max(0.0, -offset)}
        times[second] = times[first] + offset
        edges[item.pin].append((times[item.pin], ramps[0]))
        edges[flop.clock].append((times[flop.clock], ramps[1]))
        origin = times[flop.clock]
    return Race(vectors[0], {pin: found for pin, found in edges.items() if found}, origin, state ^ inverted, after ^ inverted, begin)


def levels_at_stake(item):
    """The levels that a constraint is found for: the edge's own for setup and hold, and for recovery and removal;
    both data levels for a pulse of a latch's enable or a flip-flop's clock, and both clock levels for a clear pulse."""
    return (1, 0) if item.kind == "pulse" else (item.edge,)


def outcome(time, volts, item_race, vdd):
    """(the delay from the race's origin to the output's last crossing of half the supply towards the level it
    must end at, or inf where it never crosses; the most it strays from its level before, as a share of the supply;
    whether it ends within ENDED of the supply from the level it must end at)."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    judged = time >= item_race.begin
    time, volts = time[judged], volts[judged]
    ends = abs(volts[-1] - vdd * item_race.after) <= ENDED * vdd
    glitch = float(np.max(np.abs(volts - vdd * item_race.before))) / vdd
    over = (volts - vdd / 2) * (1 if item_race.after else -1)
    crossings = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if item_race.before == item_race.after or not len(crossings):
        return np.inf, glitch, ends
    at = crossings[-1]
    crossed = time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])
    return float(crossed - item_race.origin), glitch, bool(ends)


def works(found, reference, item_race):
    """Whether a copy works, judged against the reference copy's outcome."""
    delay, glitch, ends = found
    if item_race.before != item_race.after:
        return bool(ends and delay <= (1 + PUSHOUT) * reference[0])
    return bool(ends and glitch <= reference[1] + GLITCH)


def check_reference(found, item_race, what, offset):
    """Raise unless the reference copy did what the cell must do far from the boundary."""
    delay, glitch, ends = found
    if item_race.before != item_race.after and not (ends and np.isfinite(delay) and delay > 0):
        how = "takes its new level but does not keep it" if np.isfinite(delay) else "never takes its new level"
        raise ReferenceFailed(f"{what}: the output {how}, even at an offset of {offset * 1e9:.4g} ns, so there is no boundary to find")
    if item_race.before == item_race.after and not (ends and glitch < GLITCH):
        raise ReferenceFailed(f"{what}: the output does not keep its level, even at an offset of {offset * 1e9:.4g} ns")


def check_boundary(working, far, what):
    """Raise where the boundary lies within FAR / 2 of the reference's offset, which must be far from it."""
    if working > far - FAR / 2:
        raise CharError(f"{what}: the boundary lies at {working * 1e9:.4g} ns, too near the reference at {far * 1e9:.4g} ns")


def bisect(judge, centre, half, searches=SEARCHES, narrowings=NARROWINGS, first=COPIES - 1, rest=COPIES):
    """(the least offset seen to work, the greatest seen to fail, the number of runs).

    judge(offsets) says whether the cell works at each offset. The first run spreads first offsets over
    centre - half to centre + half; while every offset works (or fails), the window moves down (or up) and doubles,
    for at most searches runs in all. Then each of the narrowings runs puts rest offsets evenly inside the bracket.
    A working offset below a failing one is not trusted, so the bracket always keeps the greatest failure.
    """
    runs, failing, working = 0, None, None
    offsets = list(np.linspace(centre - half, centre + half, first))
    seen = []
    while True:
        if runs == searches:
            low, high = min(seen), max(seen)
            verdict = "fails" if working is None else "works"
            raise CharError(f"no boundary found in {searches} runs: the cell {verdict} at every offset tried, "
                            f"from {low * 1e12:.4g} to {high * 1e12:.4g} ps")
        results = judge(offsets)
        runs += 1
        if len(results) != len(offsets):
            raise CharError(f"{len(results)} results for {len(offsets)} offsets")
        seen += offsets
        failing, working = _bracket(offsets, results, failing, working)
        if failing is not None and working is not None:
            break
        width = max(offsets) - min(offsets)
        if failing is None:
            offsets = list(np.linspace(working - 2 * width, working, rest + 1)[:-1])
        else:
            offsets = list(np.linspace(failing, failing + 2 * width, rest + 1)[1:])
    for _ in range(narrowings):
        offsets = list(failing + (working - failing) * np.arange(1, rest + 1) / (rest + 1))
        results = judge(offsets)
        runs += 1
        if len(results) != len(offsets):
            raise CharError(f"{len(results)} results for {len(offsets)} offsets")
        failing, working = _bracket(offsets, results, failing, working)
    return working, failing, runs


def _bracket(offsets, results, failing, working):
    """The greatest failing offset, and the least working one above it (None where there is none)."""
    fails = [offset for offset, ok in zip(offsets, results) if not ok]
    if fails:
        failing = max(fails) if failing is None else max(failing, *fails)
    above = [offset for offset, ok in zip(offsets, results) if ok and (failing is None or offset > failing)]
    if working is not None and (failing is None or working > failing):
        above.append(working)
    return failing, min(above) if above else None


def greatest(values):
    """The greatest of the values found for the levels at stake, which must serve for storing either."""
    if not values:
        raise CharError("no level at stake to choose from")
    return max(values)


# ngspice

def deck(cell, corner, netlist, ports, title):
    """COPIES copies of the cell on shared supplies, each with its own input sources and load."""
    measure.check_ports(cell, ports)
    lines = [f"* {title}", spice.header(corner).rstrip(), f".include {netlist.name}"]
    for k in range(COPIES):
        nodes = [spice.node(port) if port in cells.SUPPLIES else f"{spice.node(port)}_{k}" for port in ports]
        lines.append(f"x{k} {' '.join(nodes)} {cell.name}")
        lines += [f"v{spice.node(pin)}_{k} {spice.node(pin)}_{k} 0 pwl(0 0 1 0)" for pin in cell.inputs]
        lines += [f"cl_{spice.node(pin)}_{k} {spice.node(pin)}_{k} 0 {measure.LOADS[0]:.6g}" for pin in cell.outputs]
    lines += [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f".option noinit {OPTIONS}", ".end", ""]
    return "\n".join(lines)


def simulate(session, cell, races, vdd):
    """The output's time and volts on every copy, in one transient run."""
    if len(races) > COPIES:
        raise CharError(f"{len(races)} races for {COPIES} copies")
    output = cells.watched(cell)[0]
    commands = []
    for k in range(COPIES):
        for pin in cell.inputs:
            if k < len(races):
                points = measure.waveform(races[k].start[pin], races[k].edges.get(pin, []), vdd)
            else:
                points = [(0.0, 0.0), (1e-3, 0.0)]
            commands.append(f"alter @v{spice.node(pin)}_{k}[pwl] = [ {' '.join(f'{time:.9g} {volts:.6g}' for time, volts in points)} ]")
    end = max(item.last for item in races) + SETTLE
    step = min(max(min(item.shortest for item in races) / 10, 1e-12), MAX_STEP)
    saved = session.folder / "run.txt"
    saved.unlink(missing_ok=True)
    commands += [f"tran {step:.4g} {end:.9g} 0 {MAX_STEP:.4g}",
                 f"wrdata {saved.name} {' '.join(f'v({spice.node(output)}_{k})' for k in range(COPIES))}", "destroy all"]
    session.ask(commands)
    try:
        data = np.loadtxt(saved, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharError(f"ngspice wrote no readable waves ({error}); see {session.log_path}") from None
    if data.shape[1] != COPIES + 1 or len(data) < 2 or not np.isfinite(data).all() or data[-1, 0] < end * (1 - 1e-6):
        raise CharError(f"the waves of a run are cut off or not finite; see {session.log_path}")
    return data[:, 0], [data[:, 1 + k] for k in range(len(races))]


def grid_order(rows, columns):
    """Every point of a grid, each next to the one before: row by row, every other row backwards."""
    return [(row, column) for row in range(rows) for column in (range(columns) if row % 2 == 0 else reversed(range(columns)))]


def table(cell, corner, netlist, folder, item, kit=spice.KIT, slews=SLEWS):
    """(the table in seconds, [constrained slew][related slew] for setup and hold, [related slew] for a pulse;
    the record of every point; the processor seconds of the session)."""
    if not cells.storage(cell):
        raise CharError(f"{cell.name} is neither a latch nor a flip-flop, so it has no {item.kind}")
    folder = Path(folder)
    copy, ports = spice.prepared(netlist, cell.name, folder, measure.TIMING_OHMS)
    vdd, levels = corner.vdd, levels_at_stake(item)
    title = f"{cell.name} {item.kind} of {item.pin} {('falling', 'rising')[item.edge]} against {item.related} at {corner.name}"
    pulse = item.kind == "pulse"
    rows, columns = (len(levels), len(slews)) if pulse else (len(slews), len(slews))
    found, record = {}, []
    with spice.Session(deck(cell, corner, copy, ports, title), folder, "constraint", kit) as session:
        session.ask(["set wr_singlescale"])
        previous = None
        for row, column in grid_order(rows, columns):
            level = levels[row] if pulse else levels[0]
            pair = (slews[column], slews[column]) if pulse else (slews[row], slews[column])
            what = f"{cell.name} {item.kind} of {item.pin} {('falling', 'rising')[item.edge]} at slews {pair[0] * 1e9:g} and {pair[1] * 1e9:g} ns, {corner.name}"
            if previous is None:
                centre, half = FIRST_WINDOW[item.kind]
            else:
                moved = max(abs(now - before) for now, before in zip(pair, previous[1])) / (measure.UPPER - measure.LOWER)
                centre, half = previous[0], NEAR + NEAR_SHARE * moved
            runs, beyond = 0, FAR
            # A cell that is slow to settle fails its reference, and a boundary that the search found far beyond its
            # window lies too near it; the point is then found again with the reference further out.
            for attempt in range(ATTEMPTS):
                far = max(0.0, centre + half) + beyond
                reference = []

                def judge(offsets):
                    races = [race(cell, item, level, offset, pair) for offset in offsets]
                    if not reference:
                        races.insert(0, race(cell, item, level, far, pair))
                    time, waves = simulate(session, cell, races, vdd)
                    outcomes = [outcome(time, volts, one, vdd) for volts, one in zip(waves, races)]
                    if not reference:
                        check_reference(outcomes[0], races[0], what, far)
                        reference.append(outcomes.pop(0))
                        races.pop(0)
                    return [works(found_one, reference[0], one) for found_one, one in zip(outcomes, races)]

                try:
                    working, failing, more = bisect(judge, centre, half, narrowings=NARROWINGS if previous else FIRST_NARROWINGS)
                except ReferenceFailed:
                    runs += 1
                    if attempt == ATTEMPTS - 1:
                        raise
                    beyond *= 2
                    continue
                runs += more
                if attempt == ATTEMPTS - 1 or working <= far - FAR / 2:
                    break
                centre, half = working, NEAR
            check_boundary(working, far, what)
            found[row, column] = working
            previous = (working, pair)
            record.append({"level": level, "slews_s": list(pair), "working_s": working, "failing_s": failing, "runs": runs,
                           "reference_s": far, "reference_delay_s": reference[0][0] if np.isfinite(reference[0][0]) else None,
                           "reference_glitch": reference[0][1]})
    seconds = session.seconds
    if pulse:
        values = np.array([greatest([found[row, column] for row in range(rows)]) for column in range(columns)])
    else:
        values = np.array([[found[row, column] for column in range(columns)] for row in range(rows)])
    return values, record, seconds
