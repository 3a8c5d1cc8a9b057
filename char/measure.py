"""The characterisation benches: one ngspice deck for every timing task and one for leakage.

A timing task covers every arc that makes one output edge, at every input slew and load of the grid, one
transient run each, in one ngspice session. Each run starts from the operating point before the edge, ramps one
input straight from rail to rail, and lets the output settle. The inputs are ideal ramps and the load is a plain
capacitor, as in the sign-off command's arcs check. Leakage is the DC power of every input state.
"""

import dataclasses
import itertools

import numpy as np

from . import cells, spice
from .errors import CharError

SLEWS = (0.01e-9, 0.03e-9, 0.1e-9, 0.3e-9, 1.0e-9)
LOADS = (0.0005e-12, 0.002e-12, 0.01e-12, 0.04e-12, 0.1e-12)
MIDDLE, LOWER, UPPER = 0.5, 0.2, 0.8
LEAD = 20e-12
SETTLED = 0.01  # of the supply, at the start and the end of a run
HELD = 0.1  # of the supply, for an output in a leakage state
TIMING_OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15 abstol=1e-10"
LEAKAGE_OPTIONS = "klu abstol=1e-9 vntol=1e-5 itl1=1000"
TIMING_OHMS, LEAKAGE_OHMS = 0.05, 1


@dataclasses.dataclass(frozen=True)
class Trial:
    arc: cells.Arc
    slew: float
    load: float

    @property
    def ramp(self):
        return self.slew / (UPPER - LOWER)

    @property
    def event(self):
        """When the input crosses the delay threshold."""
        return LEAD + self.ramp * MIDDLE

    @property
    def end(self):
        # Settling takes 2 ns plus 150 ps for each fF, which covers the slow corner at the heaviest load.
        return LEAD + self.ramp + 2e-9 + 150 * self.load / 1e-12 * 1e-9

    @property
    def step(self):
        return min(max(self.ramp / 10, 1e-12), 50e-12)


def trials(cell, output_edge):
    """Every trial of a timing task, slew by slew and load by load."""
    return [Trial(arc, slew, load) for arc in cells.arcs(cell) if arc.output_edge == output_edge
            for slew, load in itertools.product(SLEWS, LOADS)]


def circuit(cell, netlist, ports):
    """The cell and its supplies. Every port must be a pin or a supply of the cell."""
    known = {*cell.inputs, *cell.outputs, *cells.SUPPLIES}
    if stray := [port for port in ports if port not in known]:
        raise CharError(f"the netlist of {cell.name} has ports that the cell table does not know: {' '.join(stray)}")
    if missing := sorted(known - set(ports)):
        raise CharError(f"the netlist of {cell.name} lacks the ports {' '.join(missing)}")
    return [f".include {netlist.name}", f"xdut {' '.join(map(spice.node, ports))} {cell.name}"]


def _pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def timing_deck(cell, corner, netlist, ports, chosen, title):
    """(the deck, the names it prints)."""
    vdd = corner.vdd
    lines = [f"* {title}", spice.header(corner).rstrip(), *circuit(cell, netlist, ports),
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{spice.node(pin)} {spice.node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cl_{spice.node(pin)} {spice.node(pin)} 0 1f" for pin in cell.outputs]
    lines += [f".option {TIMING_OPTIONS}", ".control"]
    names = []
    for k, trial in enumerate(chosen):
        arc, levels = trial.arc, dict(trial.arc.side)
        for pin in cell.inputs:
            if pin == arc.input:
                start, finish = vdd * (1 - arc.input_edge), vdd * arc.input_edge
                points = [(0, start), (LEAD, start), (LEAD + trial.ramp, finish), (1e-3, finish)]
            else:
                points = [(0, vdd * levels[pin]), (1e-3, vdd * levels[pin])]
            lines.append(f"alter @v{spice.node(pin)}[pwl] = [ {_pwl(points)} ]")
        lines += [f"alter cl_{spice.node(pin)} = {trial.load:.6g}" for pin in cell.outputs]
        lines.append(f"tran {trial.step:.4g} {trial.end + 2 * trial.step:.6g} 0 {trial.step:.4g}")
        into, out = f"v({spice.node(arc.input)})", f"v({spice.node(arc.output)})"
        way = ("fall", "rise")
        first, second = (UPPER, LOWER) if arc.output_edge == 0 else (LOWER, UPPER)
        measures = {
            f"delay{k}": f"trig {into} val={MIDDLE * vdd:.6g} {way[arc.input_edge]}=1 targ {out} val={MIDDLE * vdd:.6g} {way[arc.output_edge]}=1",
            f"slew{k}": f"trig {out} val={first * vdd:.6g} {way[arc.output_edge]}=1 targ {out} val={second * vdd:.6g} {way[arc.output_edge]}=1",
            f"first{k}": f"find {out} at=0",
            f"last{k}": f"find {out} at={trial.end:.6g}",
        }
        for source in ("vdd", "vss", spice.node(arc.input)):
            current = f"i(v{source})"
            measures |= {f"q{source}{k}": f"integ {current} from=0 to={trial.end:.6g}",
                         f"i{source}before{k}": f"find {current} at=0",
                         f"i{source}after{k}": f"find {current} at={trial.end:.6g}"}
        lines += [f"meas tran {name} {text}" for name, text in measures.items()]
        lines += [f"echo @@trial {k}", "destroy all"]
        names += list(measures)
    lines += [f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def settled(volts, wanted, vdd, what):
    """Raise unless volts lies within SETTLED of the supply from wanted."""
    if abs(volts - wanted) > SETTLED * vdd:
        raise CharError(f"{what} is at {volts:.4g} V, more than {100 * SETTLED:g}% of the supply from {wanted:g} V")


def reduce_trial(trial, values, k, vdd):
    """The figures of one run, in seconds, joules and farads.

    Charges are what each source delivers, less its standing current before and after the edge. The energy of an
    edge is the mean of what the supply delivers and what the ground takes back, less half the load's CV2, so that
    rise_power plus fall_power is the cell's own energy in one whole cycle.
    """
    arc = trial.arc
    settled(values[f"first{k}"], vdd * (1 - arc.output_edge), vdd, f"{arc.output} before trial {k}")
    settled(values[f"last{k}"], vdd * arc.output_edge, vdd, f"{arc.output} at the end of trial {k}")

    def delivered(source):
        standing = values[f"i{source}before{k}"] * trial.event + values[f"i{source}after{k}"] * (trial.end - trial.event)
        return -(values[f"q{source}{k}"] - standing)

    supply, ground = delivered("vdd"), delivered("vss")
    energy = vdd * (supply - ground) / 2 - trial.load * vdd ** 2 / 2
    return {"delay": values[f"delay{k}"], "transition": values[f"slew{k}"], "energy": energy,
            "capacitance": abs(delivered(spice.node(arc.input))) / vdd}


def timing(cell, corner, netlist, folder, output_edge, kit=spice.KIT, chosen=None):
    """{(arc, slew, load): figures} of one timing task, and the processor seconds it took."""
    chosen = trials(cell, output_edge) if chosen is None else chosen
    if not chosen:
        raise CharError(f"{cell.name} has no arc that makes an output {('fall', 'rise')[output_edge]}")
    copy, ports = spice.prepared(netlist, cell.name, folder, TIMING_OHMS)
    title = f"{cell.name} {('fall', 'rise')[output_edge]} tables at {corner.name}"
    deck, names = timing_deck(cell, corner, copy, ports, chosen, title)
    text, seconds = spice.run(deck, folder, "timing", kit)
    values = spice.read(text, names, folder / "timing.out")
    return {(trial.arc, trial.slew, trial.load): reduce_trial(trial, values, k, corner.vdd) for k, trial in enumerate(chosen)}, seconds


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
    """[(when, watts)] for every input state, and the processor seconds it took."""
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
