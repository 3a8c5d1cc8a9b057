"""The characterisation benches: one ngspice deck for every timing task and one for leakage.

A timing task covers every arc that makes one output edge (or, for a latch or a flip-flop, every input edge that
moves no output), at every input slew and load of the grid, one transient run each, in one ngspice session. Each run
starts from the operating point, first writing a closed latch or a flip-flop by quick edges seven nanoseconds apart,
then ramps one input straight from rail to rail, as the sign-off command's arcs check does, and lets the output
settle. Leakage is the DC power of every input state and stored level.
"""

import dataclasses
import itertools
import re
from pathlib import Path

import numpy as np

from . import cells, spice
from .errors import CharError

SLEWS = (0.01e-9, 0.03e-9, 0.1e-9, 0.3e-9, 1.0e-9)
LOADS = (0.0005e-12, 0.002e-12, 0.01e-12, 0.04e-12, 0.1e-12)
MIDDLE, LOWER, UPPER = 0.5, 0.2, 0.8
LEAD = 20e-12
SETTLED = 0.01  # of the supply, at the start and the end of a run
HELD = 0.1  # of the supply, for an output in a leakage state
TIMING_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10"
LEAKAGE_OPTIONS = "klu abstol=1e-9 vntol=1e-5 itl1=1000"
TIMING_OHMS, LEAKAGE_OHMS = 0.05, 1
# Between the vectors that lead up to an edge: the late clock of sfg_dlhq_1, extracted, ramps down slowly after GATE
# falls and leaves the supply quiet about 6.5 ns later at the slow corner.
PRELUDE_STEP = 7e-9
QUICK = 50e-12  # the slew of those edges
QUIET = 0.2e-6  # amperes from the supply at the start or end of a run's window, beyond which the cell is still settling
# The late clock of sfg_dlhq_1 still ramps 5 ns after GATE falls at the slow corner.
SETTLE_AFTER = 7e-9


@dataclasses.dataclass(frozen=True)
class Trial:
    arc: cells.Arc
    slew: float
    load: float
    vectors: tuple = ()  # input vectors from the operating point to the edge, each as ((pin, level), ...)

    @property
    def route(self):
        return [dict(vector) for vector in self.vectors] or [dict(self.arc.side) | {self.arc.input: 1 - self.arc.input_edge}]

    @property
    def ramp(self):
        return self.slew / (UPPER - LOWER)

    @property
    def begin(self):
        """When the measures start: the prelude is over, and the edge starts LEAD later."""
        return (len(self.route) - 1) * PRELUDE_STEP

    @property
    def event(self):
        """When the input crosses the delay threshold."""
        return self.begin + LEAD + self.ramp * MIDDLE

    @property
    def end(self):
        # Settling takes SETTLE_AFTER plus 40 ps for each fF, which covers the heaviest load and the late clock of
        # sfg_dlhq_1 at the slow corner; an output that has not settled by then fails the run, and a supply that still
        # draws current fails the energy.
        return self.begin + LEAD + self.ramp + SETTLE_AFTER + 40 * self.load / 1e-12 * 1e-9

    @property
    def step(self):
        """The longest time step; the solver takes shorter ones at every edge."""
        return 50e-12

    @property
    def output(self):
        """The output that is watched: the arc's, or for a quiet edge the one that holds its level."""
        return self.arc.output or self.arc.stored[0][0]

    @property
    def levels(self):
        """The watched output's level before and after the edge."""
        if self.arc.output_edge is None:
            return (dict(self.arc.stored)[self.output],) * 2
        return 1 - self.arc.output_edge, self.arc.output_edge

    def edges(self, pin):
        """(time of the 50% crossing, ramp) of every edge of an input, prelude and measured edge alike."""
        found = [(at * PRELUDE_STEP - PRELUDE_STEP + LEAD + QUICK / (UPPER - LOWER) * MIDDLE, QUICK / (UPPER - LOWER))
                 for at in range(1, len(self.route)) if self.route[at][pin] != self.route[at - 1][pin]]
        return found + [(self.event, self.ramp)] * (pin == self.arc.input)


def trials(cell, output_edge):
    """Every trial of a timing task, slew by slew and load by load. An output_edge of None gives the quiet edges,
    at the lightest load."""
    if output_edge is None:
        return [Trial(arc, slew, LOADS[0], tuple(tuple(vector.items()) for vector in cells.approach(cell, arc)))
                for arc in cells.quiet_edges(cell) for slew in SLEWS]
    return [Trial(arc, slew, load, tuple(tuple(vector.items()) for vector in cells.approach(cell, arc)))
            for arc in cells.arcs(cell) if arc.output_edge == output_edge for slew, load in itertools.product(SLEWS, LOADS)]


def waveform(level, edges, vdd):
    """PWL points of an input that starts at level (0 or 1) and turns over at each edge (time of its 50% crossing,
    ramp). Overlapping edges add up and are clipped at the rails, so a pulse shorter than its ramps stops short."""
    shapes = []
    for at, (middle, ramp) in enumerate(sorted(edges)):
        shapes.append((middle - ramp * MIDDLE, middle + ramp * (1 - MIDDLE), 1 if (level + at) % 2 == 0 else -1))
    times = sorted({0.0, 1e-3, *(time for start, end, _ in shapes for time in (start, end))})
    if times[0] < 0:
        raise CharError(f"an input edge starts at {times[0]:.4g} s, before the run does")

    def share(time):
        moved = sum(sign * min(1.0, max(0.0, (time - start) / (end - start))) for start, end, sign in shapes)
        return min(1.0, max(0.0, level + moved))

    return [(time, vdd * share(time)) for time in times]


def check_ports(cell, ports):
    """Raise unless every port is a pin or a supply of the cell, and every pin and supply a port."""
    known = {*cell.inputs, *cell.outputs, *cells.SUPPLIES}
    if stray := [port for port in ports if port not in known]:
        raise CharError(f"the netlist of {cell.name} has ports that the cell table does not know: {' '.join(stray)}")
    if missing := sorted(known - set(ports)):
        raise CharError(f"the netlist of {cell.name} lacks the ports {' '.join(missing)}")


def circuit(cell, netlist, ports):
    """The cell and its supplies."""
    check_ports(cell, ports)
    return [f".include {netlist.name}", f"xdut {' '.join(map(spice.node, ports))} {cell.name}"]


def _pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def sources(trial):
    """The sources whose charge a trial's figures need: the supply, the ground and the moving input."""
    return ("vdd", "vss", spice.node(trial.arc.input))


def timing_deck(cell, corner, netlist, ports, chosen, title):
    """(the deck, the names it prints). Each run also writes its sources' currents to currents{k}.txt."""
    vdd = corner.vdd
    lines = [f"* {title}", spice.header(corner).rstrip(), *circuit(cell, netlist, ports),
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cl_{spice.node(pin)} {spice.node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option {TIMING_OPTIONS}", ".control", "set wr_singlescale"]
    names = []
    way = ("fall", "rise")
    for k, trial in enumerate(chosen):
        arc = trial.arc
        for pin in cell.inputs:
            lines.append(f"alter @v{spice.node(pin)}[pwl] = [ {_pwl(waveform(trial.route[0][pin], trial.edges(pin), vdd))} ]")
        lines += [f"alter cl_{spice.node(pin)} = {trial.load:.6g}" for pin in cell.outputs]
        lines.append(f"tran {trial.step:.4g} {trial.end + 2 * trial.step:.6g} 0 {trial.step:.4g}")
        into, out = f"v({spice.node(arc.input)})", f"v({spice.node(trial.output)})"
        after = f" td={trial.begin:.6g}" * bool(trial.begin)
        measures = {}
        if arc.output_edge is not None:
            first, second = (UPPER, LOWER) if arc.output_edge == 0 else (LOWER, UPPER)
            measures |= {
                f"delay{k}": f"trig {into} val={MIDDLE * vdd:.6g}{after} {way[arc.input_edge]}=1 targ {out} val={MIDDLE * vdd:.6g}{after} {way[arc.output_edge]}=1",
                f"slew{k}": f"trig {out} val={first * vdd:.6g}{after} {way[arc.output_edge]}=1 targ {out} val={second * vdd:.6g}{after} {way[arc.output_edge]}=1",
            }
        measures |= {f"first{k}": f"find {out} at={trial.begin:.6g}", f"last{k}": f"find {out} at={trial.end:.6g}"}
        lines += [f"meas tran {name} {text}" for name, text in measures.items()]
        lines += [f"wrdata currents{k}.txt {' '.join(f'i(v{source})' for source in sources(trial))}"]
        lines += [f"echo @@trial {k}", "destroy all"]
        names += list(measures)
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def charges(path, trial):
    """{source: the charge it delivers from the trial's begin to its end, less its standing current before and
    after the edge}, from the currents that ngspice wrote.

    The trapezoids are summed here, since ngspice's integ measure goes wrong where its from= falls inside a long step.
    """
    path = Path(path)
    names = sources(trial)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharError(f"the currents of a run are missing or unreadable: {path.name} ({error})") from None
    if data.shape[1] != 1 + len(names) or len(data) < 2 or not np.isfinite(data).all():
        raise CharError(f"{path.name} does not hold {len(names)} finite currents at each time")
    time = data[:, 0]
    if (np.diff(time) <= 0).any() or time[0] > trial.begin or time[-1] < trial.end:
        raise CharError(f"{path.name} does not cover the trial from {trial.begin:.4g} s to {trial.end:.4g} s in rising time")
    inside = (time > trial.begin) & (time < trial.end)
    times = np.concatenate([[trial.begin], time[inside], [trial.end]])
    if abs(drawn := float(np.interp(trial.begin, time, data[:, 1]))) > QUIET:
        raise CharError(f"the supply still gives {drawn * 1e6:.3g} uA when the edge of {path.stem} is due, more than "
                        f"{QUIET * 1e6:g} uA, so the cell has not settled {PRELUDE_STEP * 1e9:g} ns after the edges before it")
    if abs(drawn := float(np.interp(trial.end, time, data[:, 1]))) > QUIET:
        raise CharError(f"the supply still gives {drawn * 1e6:.3g} uA at the end of {path.stem}, more than {QUIET * 1e6:g} uA, "
                        f"so the cell has not settled {SETTLE_AFTER * 1e9:g} ns after the edge and its energy is unknown")
    found = {}
    for column, source in enumerate(names, 1):
        current = np.interp(times, time, data[:, column])
        standing = current[0] * (trial.event - trial.begin) + current[-1] * (trial.end - trial.event)
        found[source] = -(float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))) - standing)
    return found


def settled(volts, wanted, vdd, what):
    """Raise unless volts lies within SETTLED of the supply from wanted."""
    if abs(volts - wanted) > SETTLED * vdd:
        raise CharError(f"{what} is at {volts:.4g} V, more than {100 * SETTLED:g}% of the supply from {wanted:g} V")


def reduce_trial(trial, values, k, vdd, delivered):
    """The figures of one run, in seconds, joules and farads, from its measures and the charges that each source
    delivered.

    The energy of an edge is the mean of what the supply delivers and what the ground takes back, less half the
    load's CV2 where the output switches, so that rise_power plus fall_power is the cell's own energy in one whole
    cycle. Where one edge turns over several outputs, each loaded alike, each takes an equal share of it.
    """
    arc, (before, after) = trial.arc, trial.levels
    settled(values[f"first{k}"], vdd * before, vdd, f"{trial.output} before trial {k}")
    settled(values[f"last{k}"], vdd * after, vdd, f"{trial.output} at the end of trial {k}")
    energy = (vdd * (delivered["vdd"] - delivered["vss"]) / 2 - arc.together * trial.load * vdd ** 2 / 2 * (before != after)) / arc.together
    found = {"energy": energy, "capacitance": abs(delivered[spice.node(arc.input)]) / vdd}
    if arc.output_edge is not None:
        found |= {"delay": values[f"delay{k}"], "transition": values[f"slew{k}"]}
    return found


def timing(cell, corner, netlist, folder, output_edge, kit=spice.KIT, chosen=None):
    """{(arc, slew, load): figures} of one timing task, and the processor seconds it took. An output_edge of None
    is the quiet task."""
    folder = Path(folder)
    chosen = trials(cell, output_edge) if chosen is None else chosen
    what = "quiet edges" if output_edge is None else f"output {('fall', 'rise')[output_edge]}"
    if not chosen:
        raise CharError(f"{cell.name} has no arc that makes an {what}")
    copy, ports = spice.prepared(netlist, cell.name, folder, TIMING_OHMS)
    title = f"{cell.name} {'quiet edges' if output_edge is None else ('fall', 'rise')[output_edge] + ' tables'} at {corner.name}"
    deck, names = timing_deck(cell, corner, copy, ports, chosen, title)
    for stale in folder.glob("currents*.txt"):
        stale.unlink()
    text, seconds = spice.run(deck, folder, "timing", kit)
    values = spice.read(text, names, folder / "timing.out")
    return {(trial.arc, trial.slew, trial.load): reduce_trial(trial, values, k, corner.vdd, charges(folder / f"currents{k}.txt", trial))
            for k, trial in enumerate(chosen)}, seconds


def leakage_deck(cell, corner, netlist, ports, title):
    vdd = corner.vdd
    lines = [f"* {title}", spice.header(corner).rstrip(), *circuit(cell, netlist, ports),
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{spice.node(pin)} {spice.node(pin)} 0 dc 0" for pin in cell.inputs]
    lines += [f".option {LEAKAGE_OPTIONS}", ".control"]
    names = []
    for k, levels in enumerate(cells.states(cell)):
        volts = {"vdd": vdd, "vss": 0.0} | {spice.node(pin): vdd * level for pin, level in levels.items()}
        lines += [f"alter v{spice.node(pin)} dc = {vdd * level:.6g}" for pin, level in levels.items()]
        lines += ["op", f"let leak{k} = -(" + " + ".join(f"{value:.6g} * i(v{source})" for source, value in volts.items()) + ")", f"print leak{k}"]
        names.append(f"leak{k}")
        for pin in cell.outputs:
            lines += [f"let out{k}_{spice.node(pin)} = v({spice.node(pin)})", f"print out{k}_{spice.node(pin)}"]
            names.append(f"out{k}_{spice.node(pin)}")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def leakage(cell, corner, netlist, folder, kit=spice.KIT):
    """[(when, watts)] for every state, and the processor seconds it took."""
    if cells.storage(cell):
        return stored_leakage(cell, corner, netlist, folder, kit)
    copy, ports = spice.prepared(netlist, cell.name, folder, LEAKAGE_OHMS)
    deck, names = leakage_deck(cell, corner, copy, ports, f"{cell.name} leakage at {corner.name}")
    text, seconds = spice.run(deck, folder, "leakage", kit)
    values = spice.read(text, names, folder / "leakage.out")
    found = []
    for k, levels in enumerate(cells.states(cell)):
        for pin, function in cell.functions:
            held(values[f"out{k}_{spice.node(pin)}"], cells.evaluate(function, levels), corner.vdd, f"{pin} in state {cells.when(levels) or 'of the cell'}")
        found.append((cells.when(levels), values[f"leak{k}"]))
    return found, seconds


def _copies(cell, ports, count):
    """One copy of the cell for each state, each on its own supplies and inputs, so that each has its own power."""
    check_ports(cell, ports)
    return [f"x{k} {' '.join(f'{spice.node(port)}_{k}' for port in ports)} {cell.name}" for k in range(count)]


def stored_leakage(cell, corner, netlist, folder, kit=spice.KIT):
    """Leakage of every state of a latch or a flip-flop, stored levels included.

    A transient run writes each state into its own copy and saves every node; the DC run then starts each copy from
    those node voltages, so that it settles in the written state rather than in either one.
    """
    vdd, folder = corner.vdd, Path(folder)
    copy, ports = spice.prepared(netlist, cell.name, folder, LEAKAGE_OHMS)
    chosen = cells.stored_states(cell)
    routes = [cells.route(cell, {pin: levels[pin] for pin in cell.inputs}, levels) for levels in chosen]
    circuit_lines = [f".include {copy.name}", *_copies(cell, ports, len(chosen))]
    for k in range(len(chosen)):
        circuit_lines += [f"vvdd_{k} vdd_{k} 0 {vdd}", f"vvss_{k} vss_{k} 0 0"]
    ramp = QUICK / (UPPER - LOWER)
    written = []
    for k, route in enumerate(routes):
        for pin in cell.inputs:
            edges = [((at - 1) * PRELUDE_STEP + LEAD + ramp * MIDDLE, ramp) for at in range(1, len(route)) if route[at][pin] != route[at - 1][pin]]
            written.append(f"v{spice.node(pin)}_{k} {spice.node(pin)}_{k} 0 pwl({_pwl(waveform(route[0][pin], edges, vdd))})")
        written += [f"cl_{spice.node(pin)}_{k} {spice.node(pin)}_{k} 0 {LOADS[0]:.6g}" for pin in cell.outputs]
    end = max(len(route) for route in routes) * PRELUDE_STEP
    writing = [f"* {cell.name} states written for leakage at {corner.name}", spice.header(corner).rstrip(), *circuit_lines, *written,
               f".option {TIMING_OPTIONS}", ".control", f"tran 10p {end:.6g}", "wrnodev written.ic", f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    saved = folder / "written.ic"
    saved.unlink(missing_ok=True)
    text, seconds = spice.run("\n".join(writing), folder, "writing", kit)
    spice.read(text, [], folder / "writing.out")
    nodesets = [f".nodeset v({node})={volts}" for node, volts in re.findall(r"(?m)^\.ic v\((\S+)\) = (\S+)$", saved.read_text())] if saved.is_file() else []
    if not nodesets:
        raise CharError(f"ngspice saved no node voltages after writing the states; see {folder / 'writing.out'}")

    lines = [f"* {cell.name} leakage of every stored state at {corner.name}", spice.header(corner).rstrip(), *circuit_lines]
    names = []
    for k, levels in enumerate(chosen):
        lines += [f"v{spice.node(pin)}_{k} {spice.node(pin)}_{k} 0 {vdd * levels[pin]:.6g}" for pin in cell.inputs]
    lines += [*nodesets, f".option {LEAKAGE_OPTIONS}", ".control", "op"]
    for k, levels in enumerate(chosen):
        volts = {f"vdd_{k}": vdd} | {f"{spice.node(pin)}_{k}": vdd * levels[pin] for pin in cell.inputs}
        lines += [f"let leak{k} = -(" + " + ".join(f"{value:.6g} * i(v{source})" for source, value in volts.items()) + ")", f"print leak{k}"]
        names.append(f"leak{k}")
        for pin in cell.outputs:
            lines += [f"let out{k}_{spice.node(pin)} = v({spice.node(pin)}_{k})", f"print out{k}_{spice.node(pin)}"]
            names.append(f"out{k}_{spice.node(pin)}")
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    text, more = spice.run("\n".join(lines), folder, "leakage", kit)
    values = spice.read(text, names, folder / "leakage.out")
    found = []
    for k, levels in enumerate(chosen):
        for pin in cell.outputs:
            held(values[f"out{k}_{spice.node(pin)}"], levels[pin], vdd, f"{pin} in state {cells.when(levels)}")
        found.append((cells.when(levels), values[f"leak{k}"]))
    return found, seconds + more


def held(volts, level, vdd, what):
    """Raise unless an output in a DC state lies within HELD of the supply from its rail."""
    if abs(volts - vdd * level) > HELD * vdd:
        raise CharError(f"{what} is at {volts:.4g} V, more than {100 * HELD:g}% of the supply from its level {level}")


# Tables

def slowest(figures, arcs_found, slew, load):
    """The figures of the side state whose delay is greatest at this point."""
    candidates = [figures[arc, slew, load] for arc in arcs_found]
    if not candidates:
        raise CharError("no side state to choose from")
    return max(candidates, key=lambda found: found["delay"])


def tables(cell, figures):
    """{(input, output): {table name: array [slew][load]}}, each point from its slowest side state, and
    {input: {rise_capacitance, fall_capacitance}} as the mean charge over swing of every run of that edge."""
    found = {}
    for pin, output in cells.senses(cell, cells.arcs(cell)):
        arc_tables = {}
        for edge, name in ((1, "rise"), (0, "fall")):
            group = [arc for arc in cells.arcs(cell) if (arc.input, arc.output, arc.output_edge) == (pin, output, edge)]
            if not group:
                continue
            chosen = [[slowest(figures, group, slew, load) for load in LOADS] for slew in SLEWS]
            arc_tables[f"cell_{name}"] = np.array([[point["delay"] for point in row] for row in chosen])
            arc_tables[f"{name}_transition"] = np.array([[point["transition"] for point in row] for row in chosen])
            arc_tables[f"{name}_power"] = np.array([[point["energy"] for point in row] for row in chosen])
        found[pin, output] = arc_tables
    capacitance = {}
    for pin in cell.inputs:
        for edge, name in ((1, "rise_capacitance"), (0, "fall_capacitance")):
            values = [point["capacitance"] for (arc, _, _), point in figures.items() if arc.input == pin and arc.input_edge == edge]
            if not values:
                raise CharError(f"no run of {cell.name} moves {pin} {name.split('_')[0]}ing, so it has no {name}")
            capacitance.setdefault(pin, {})[name] = float(np.mean(values))
    return found, capacitance


def quiet_tables(cell, figures):
    """{input: {when, rise_power, fall_power}} of a latch's quiet edges, each power by input slew as the mean over
    the side states and stored levels. For a flip-flop, {input: [{when, rise_power, fall_power}, ...]}, one for
    each state, with the power of each edge that moves no output there."""
    found = {}
    for pin, groups in cells.quiet_groups(cell).items():
        entries = []
        for condition, group in groups:
            entry = {"when": condition}
            for edge, name in ((1, "rise_power"), (0, "fall_power")):
                arcs_found = [arc for arc in group if arc.input_edge == edge]
                if not arcs_found:
                    continue
                if missing := [arc for arc in arcs_found for slew in SLEWS if (arc, slew, LOADS[0]) not in figures]:
                    raise CharError(f"{cell.name} lacks the quiet run of {missing[0].input} {name.split('_')[0]}ing with {dict(missing[0].side)}")
                entry[name] = np.array([np.mean([figures[arc, slew, LOADS[0]]["energy"] for arc in arcs_found]) for slew in SLEWS])
            entries.append(entry)
        found[pin] = entries if cell.flop else entries[0]
    return found
