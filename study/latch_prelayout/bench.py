"""What every pre-layout bench of sfg_dlhq_1 shares: the schematic, the storage nodes, the stimulus and the runs.

Each bench is one ngspice session in its own folder under build/latch_prelayout/, set up by char/spice.py as the
characteriser sets up its own. Figures come back through spice.read and waveforms through read_waves, so a figure
that is missing or not a finite number fails the bench instead of reading as zero.
"""

import math
import shutil
from pathlib import Path

from char import corners, measure, spice
from char.errors import CharError

ROOT = spice.ROOT
NETLIST = ROOT / "cells/sfg_dlhq_1.spice"
WORK = ROOT / "build/latch_prelayout"
CELL = "sfg_dlhq_1"
PORTS = ("D", "GATE", "Q", "VDD", "VSS")
STORAGE = ("n1", "n1b", "n2", "n2b", "n3", "n3b", "qb", "qs")
# level of each storage node while the latch holds Q = 1
HOLDING_ONE = {"n1": 0, "n1b": 1, "n2": 0, "n2b": 1, "n3": 1, "n3b": 0, "qb": 1, "qs": 0}
SLEW, LOAD = 0.1e-9, 10e-15


def levels(value):
    """{storage node: 0 or 1} while the latch holds Q = value."""
    if value not in (0, 1):
        raise CharError(f"a stored value is 0 or 1, not {value!r}")
    return {name: level if value else 1 - level for name, level in HOLDING_ONE.items()}


def corner(name):
    return corners.corner(name)


# Stimulus

def ramp(slew=SLEW):
    return slew / (measure.UPPER - measure.LOWER)


def points(start, edges, vdd, slew=SLEW):
    """PWL points that start at level start and ramp rail to rail at each (time of the 50% point, new level)."""
    width = ramp(slew)
    found, level, last = [(0.0, start * vdd)], start, 0.0
    for time, new in sorted(edges):
        if new not in (0, 1):
            raise CharError(f"a level is 0 or 1, not {new!r}")
        if new == level:
            continue
        if time - width / 2 <= last:
            raise CharError(f"the edge at {time:.4g} s overlaps the one before it")
        found += [(time - width / 2, level * vdd), (time + width / 2, new * vdd)]
        level, last = new, time + width / 2
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in found)


def pwl(start, edges, vdd, slew=SLEW):
    return f"pwl({points(start, edges, vdd, slew)})"


def probe(node):
    """The ngspice vector of a pin or of a net inside the cell."""
    return f"v({node.lower()})" if node.upper() in PORTS else f"v(xdut.{node})"


# Decks and runs

def schematic(netlist=NETLIST):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"the schematic {netlist} is missing")
    text = netlist.read_text()
    if spice.subcircuit_ports(text, CELL) != list(PORTS):
        raise CharError(f"{netlist.name} does not define .subckt {CELL} {' '.join(PORTS)}")
    return text


def deck(corner, title, body, load=LOAD):
    lines = [f"* {title}", spice.header(corner).rstrip(), f".include {CELL}.spice",
             f"xdut d gate q vdd vss {CELL}", f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"cload q 0 {load:.6g}",
             *body, f"echo {spice.DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def folder_of(name, corner, work=WORK):
    return Path(work) / f"{name}-{corner.name}"


def simulate(name, corner, text, wanted, netlist_text=None, work=WORK):
    """Run one deck in a fresh folder with its own copy of the schematic. Returns ({figure: value}, folder)."""
    folder = folder_of(name, corner, work)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{CELL}.spice").write_text(schematic() if netlist_text is None else netlist_text)
    log, _ = spice.run(text, folder, name)
    return spice.read(log, wanted, folder / f"{name}.out"), folder


# Waveforms

def read_waves(path, names):
    """{name: (times, values)} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"the waveform file {path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    wanted = ["time", *(probe(name) for name in names)]
    if not rows or [word.lower() for word in rows[0]] != wanted:
        raise CharError(f"{path.name} does not start with the columns {' '.join(wanted)}")
    if len(rows) < 3:
        raise CharError(f"{path.name} holds fewer than two time points")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(wanted):
            raise CharError(f"line {number} of {path.name} has {len(row)} columns, not {len(wanted)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise CharError(f"line {number} of {path.name} is not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise CharError(f"line {number} of {path.name} holds a value that is not finite")
        if table and values[0] < table[-1][0]:
            raise CharError(f"time goes back at line {number} of {path.name}")
        table.append(values)
    times = [row[0] for row in table]
    return {name: (times, [row[k + 1] for row in table]) for k, name in enumerate(names)}


def crossings(times, values, threshold):
    """The times at which a waveform crosses threshold, linearly interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - threshold, values[k] - threshold
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            found.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return found


def at(times, values, time):
    """The waveform's value at a time inside its span, linearly interpolated."""
    if not times[0] <= time <= times[-1]:
        raise CharError(f"{time:.4g} s lies outside the waveform's span")
    for k in range(1, len(times)):
        if times[k] >= time:
            if times[k] == times[k - 1]:
                return values[k]
            share = (time - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]
