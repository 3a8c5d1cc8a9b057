"""Writes a Verilog model of every cell in a Liberty file, with specify delays read from its tables.

    python -m char.verilog build/lib/sfg_typ_1p20V_25C.lib build/verilog

Each path delay is the entry of cell_rise and cell_fall at the reference point, input slew 0.1 ns and load 0.01 pF,
and each setup, hold, recovery, removal and pulse width is the entry at 0.1 ns on both pins; these are points of the
indices, so no value is interpolated. A latch or a flip-flop keeps its state in a reg that a timing violation sets to
x. A cell without signal pins (a tap) becomes a module with no ports, as the kit writes its fill and decap cells.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import cells, liberty
from .errors import CharError

GENERATOR = "char/verilog.py"
REFERENCE_SLEW_NS = 0.1
REFERENCE_LOAD_PF = 0.01
EDGE_WORDS = {"rising": "posedge", "falling": "negedge"}
# The level that an output takes through a clear or a preset arc
FORCED = {"clear": 0, "preset": 1}


def entry(group, slew=REFERENCE_SLEW_NS, load=REFERENCE_LOAD_PF):
    """The value of a two-dimensional table at an index point. A point that is not in the index is refused."""
    slews, loads, values = liberty.table(group)
    rows, columns = np.flatnonzero(np.isclose(slews, slew, rtol=1e-6, atol=0)), np.flatnonzero(np.isclose(loads, load, rtol=1e-6, atol=0))
    if len(rows) != 1 or len(columns) != 1:
        raise CharError(f"the {group.kind} table has no entry at slew {slew:g} and load {load:g}; its index is "
                        f"{' '.join(f'{x:g}' for x in slews)} by {' '.join(f'{x:g}' for x in loads)}")
    return float(values[rows[0], columns[0]])


def limit(group, slew=REFERENCE_SLEW_NS):
    """The entry of a constraint table at slew on every axis (one axis for a pulse width)."""
    if "index_2" in group.attributes:
        return entry(group, slew, slew)
    if "index_1" not in group.attributes or "values" not in group.attributes:
        raise CharError(f"Liberty: the {group.kind} table lacks its own index_1 or values")
    slews, values = liberty.numbers(group.attributes["index_1"]), liberty.numbers(group.attributes["values"])
    rows = np.flatnonzero(np.isclose(slews, slew, rtol=1e-6, atol=0))
    if len(values) != len(slews) or len(rows) != 1:
        raise CharError(f"the {group.kind} table has no entry at slew {slew:g}; its index is {' '.join(f'{x:g}' for x in slews)}")
    return float(values[rows[0]])


def expression(function):
    """A Liberty function in Verilog's operators, with every operation in parentheses but the outermost."""
    def text(tree, outer=True):
        if isinstance(tree, tuple):
            if tree[0] == "!":
                return "~" + text(tree[1], False)
            inner = f" {tree[0]} ".join(text(part, False) for part in tree[1:])
            return inner if outer else f"({inner})"
        return f"1'b{tree}" if isinstance(tree, int) else tree

    return text(cells.parse(function))


def _delays(pin):
    """{(input, output): (timing_type, rise ns, fall ns)} for the delay arcs of an output pin. A clear arc has a fall
    alone, a preset arc a rise alone, and the other is None."""
    found = {}
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        if kind not in ("combinational", "rising_edge", "falling_edge", *FORCED):
            raise CharError(f"pin {pin.name} has a {kind} arc, which this generator does not write")
        related = timing.attributes.get("related_pin", "").split()
        if len(related) != 1:
            raise CharError(f"a timing group of pin {pin.name} names {len(related)} related pins")
        if "when" in timing.attributes:
            raise CharError(f"the arc from {related[0]} to {pin.name} has a when condition, which this generator does not write")
        if kind in FORCED:
            made, never = ("cell_rise", "cell_fall") if FORCED[kind] else ("cell_fall", "cell_rise")
            if timing.all(never):
                raise CharError(f"the {kind} arc from {related[0]} to {pin.name} has a {never}, which a {kind} cannot make")
            value = entry(timing.one(made))
            found[related[0], pin.name] = (kind, value, None) if FORCED[kind] else (kind, None, value)
        else:
            found[related[0], pin.name] = (kind, entry(timing.one("cell_rise")), entry(timing.one("cell_fall")))
    return found


def _limits(pin):
    """[(kind, data pin, data edge, clock pin, clock edge, ns)] of an input's setup, hold, recovery, removal and
    pulse-width groups; an edge is posedge or negedge."""
    found = []
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "")
        if not kind.startswith(("setup_", "hold_", "recovery_", "removal_", "min_pulse_width")):
            continue
        related = timing.attributes.get("related_pin", "").split()
        if len(related) != 1:
            raise CharError(f"a {kind} group of pin {pin.name} names {len(related)} related pins")
        for group in timing.groups:
            edge = {"rise_constraint": "posedge", "fall_constraint": "negedge"}.get(group.kind)
            if edge is None:
                raise CharError(f"the {kind} of pin {pin.name} holds a {group.kind} group, which this generator does not write")
            if kind == "min_pulse_width":
                found.append(("width", pin.name, edge, related[0], edge, limit(group)))
            else:
                found.append((kind.split("_")[0], pin.name, edge, related[0], EDGE_WORDS[kind.split("_")[1]], limit(group)))
    return found


@dataclasses.dataclass
class Storage:
    state: str
    inverse: str
    data: str  # the pin whose level is stored
    lines: list  # the always blocks
    clock: tuple = ()  # (edge, pin) of a flip-flop's clock
    forced: dict = dataclasses.field(default_factory=dict)  # {pin: its edge that clears the state}


def _edge(function, what):
    """(posedge, pin) for a function that is one pin, (negedge, pin) for its inverse."""
    tree = cells.parse(function)
    if isinstance(tree, str):
        return "posedge", tree
    if isinstance(tree, tuple) and tree[0] == "!" and isinstance(tree[1], str):
        return "negedge", tree[1]
    raise CharError(f"{what} is {function!r}, and this generator writes one pin or its inverse only")


def _storage(cell):
    """The Storage of a latch or ff group, or None."""
    latches, flops = cell.all("latch"), cell.all("ff")
    if cell.all("statetable") or latches and flops:
        raise CharError(f"{cell.name} has storage that this generator does not write")
    if flops:
        return _flop(cell, flops)
    if not latches:
        return None
    if len(latches) > 1 or len(latches[0].names) != 2:
        raise CharError(f"{cell.name} must have one latch group with two state names")
    latch = latches[0]
    enable, data = (latch.attributes.get(key, "") for key in ("enable", "data_in"))
    if not enable or not data or set(latch.attributes) - {"enable", "data_in"}:
        raise CharError(f"the latch of {cell.name} must have exactly enable and data_in")
    if len(cells.names(data)) != 1:
        raise CharError(f"the latch of {cell.name} takes its data from {data!r}, and this generator writes one data pin only")
    state, inverse = latch.names
    lines = [f"  always @({' or '.join(dict.fromkeys([*cells.names(enable), *cells.names(data)]))})",
             f"    if ({expression(enable)}) {state} = {expression(data)};",
             "  always @(notifier)",
             f"    {state} = 1'bx;"]
    return Storage(state, inverse, cells.names(data)[0], lines)


def _flop(cell, flops):
    """The Storage of an ff group with clocked_on, next_state and at most a clear, each one pin or its inverse."""
    if len(flops) > 1 or len(flops[0].names) != 2:
        raise CharError(f"{cell.name} must have one ff group with two state names")
    flop = flops[0]
    clocked_on, data, clear = (flop.attributes.get(key, "") for key in ("clocked_on", "next_state", "clear"))
    if not clocked_on or not data or set(flop.attributes) - {"clocked_on", "next_state", "clear"}:
        raise CharError(f"the ff of {cell.name} must have clocked_on and next_state, and at most a clear besides")
    if len(cells.names(data)) != 1:
        raise CharError(f"the ff of {cell.name} takes its data from {data!r}, and this generator writes one data pin only")
    state, inverse = flop.names
    clock = _edge(clocked_on, f"the clocked_on of {cell.name}")
    forced = {}
    if clear:
        edge, pin = _edge(clear, f"the clear of {cell.name}")
        forced[pin] = edge
    events = " or ".join(f"{edge} {pin}" for edge, pin in [clock, *((edge, pin) for pin, edge in forced.items())])
    lines = [f"  always @({events})"]
    if clear:
        lines += [f"    if ({expression(clear)}) {state} <= 1'b0;", f"    else {state} <= {expression(data)};"]
    else:
        lines.append(f"    {state} <= {expression(data)};")
    lines += ["  always @(notifier)", f"    {state} = 1'bx;"]
    return Storage(state, inverse, cells.names(data)[0], lines, clock, forced)


def module(cell, source):
    """The text of one cell's model."""
    pins = {pin.name: pin for pin in cell.all("pin")}
    inputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "input"]
    outputs = [name for name, pin in pins.items() if pin.attributes.get("direction") == "output"]
    if odd := [name for name in pins if name not in inputs + outputs]:
        raise CharError(f"{cell.name}: the pins {' '.join(odd)} are neither input nor output")
    lines = [f"// Generated by {GENERATOR} from {source}; do not edit", "`timescale 1ns/1ps", "`celldefine"]
    if not pins:
        return "\n".join(lines + [f"module {cell.name} ();", "endmodule", "`endcelldefine", ""])
    lines += [f"module {cell.name} ({', '.join(outputs + inputs)});", f"  output {', '.join(outputs)};", f"  input {', '.join(inputs)};", ""]
    storage, limits = _storage(cell), [found for name in inputs for found in _limits(pins[name])]
    if limits and not storage:
        raise CharError(f"{cell.name} has setup, hold or pulse limits but no storage")
    if storage:
        shown = {name for pin in outputs for name in cells.names(pins[pin].attributes.get("function", "0"))}
        lines += [f"  reg {storage.state};", "  reg notifier;"] + [f"  wire {storage.inverse} = ~{storage.state};"] * (storage.inverse in shown)
        lines += ["", *storage.lines, ""]
    delays = {}
    for name in outputs:
        if "function" not in pins[name].attributes:
            raise CharError(f"{cell.name}: the output {name} has no function")
        lines.append(f"  assign {name} = {expression(pins[name].attributes['function'])};")
        delays |= _delays(pins[name])
    if delays or limits:
        lines += ["", "  specify",
                  f"    // cell_rise and cell_fall at input slew {REFERENCE_SLEW_NS:g} ns and load {REFERENCE_LOAD_PF:g} pF"
                  + f"; limits at {REFERENCE_SLEW_NS:g} ns on every pin" * bool(limits)]
        for (related, output), (_, rise, fall) in delays.items():
            lines += [f"    specparam {way}_{related}_{output} = {value:.6g};"
                      for way, value in (("rise", rise), ("fall", fall)) if value is not None]
        for kind, pin, edge, _, _, value in limits:
            lines.append(f"    specparam {kind}_{edge}_{pin} = {value:.6g};")
        for (related, output), (kind, _, _) in delays.items():
            if kind == "combinational":
                lines.append(f"    ({related} => {output}) = (rise_{related}_{output}, fall_{related}_{output});")
            elif kind in FORCED:
                if not storage or related not in storage.forced:
                    raise CharError(f"{cell.name}: the {kind} arc from {related} to {output} needs an ff whose clear is {related}")
                way = ("fall", "rise")[FORCED[kind]]
                lines.append(f"    ({storage.forced[related]} {related} => ({output} : 1'b{FORCED[kind]})) = {way}_{related}_{output};")
            elif storage:
                edge = EDGE_WORDS[kind.split("_")[0]]
                if storage.clock and storage.clock != (edge, related):
                    raise CharError(f"{cell.name}: the {kind} arc from {related} to {output} is not the ff's {' '.join(storage.clock)}")
                lines.append(f"    ({edge} {related} => ({output} : {storage.data})) = (rise_{related}_{output}, fall_{related}_{output});")
            else:
                raise CharError(f"{cell.name}: the {kind} arc from {related} to {output} needs storage")
        lines += _checks(limits)
        lines.append("  endspecify")
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def _checks(limits):
    """$setuphold where a setup and a hold share their edges, else $setup or $hold; $recrem where a recovery and a
    removal do, else $recovery or $removal; and $width. $setuphold and $recrem take negative limits."""
    lines, paired = [], {}
    for kind, data, data_edge, clock, clock_edge, _ in limits:
        if kind != "width":
            paired.setdefault((data, data_edge, clock, clock_edge), set()).add(kind)
    for (data, data_edge, clock, clock_edge), kinds in paired.items():
        if kinds == {"setup", "hold"}:
            lines.append(f"    $setuphold({clock_edge} {clock}, {data_edge} {data}, setup_{data_edge}_{data}, hold_{data_edge}_{data}, notifier);")
        elif kinds == {"setup"}:
            lines.append(f"    $setup({data_edge} {data}, {clock_edge} {clock}, setup_{data_edge}_{data}, notifier);")
        elif kinds == {"hold"}:
            lines.append(f"    $hold({clock_edge} {clock}, {data_edge} {data}, hold_{data_edge}_{data}, notifier);")
        # The asynchronous pin's release is the reference event of each of these, and the clock edge the data event.
        elif kinds == {"recovery", "removal"}:
            lines.append(f"    $recrem({data_edge} {data}, {clock_edge} {clock}, recovery_{data_edge}_{data}, removal_{data_edge}_{data}, notifier);")
        elif len(kinds) == 1 and kinds <= {"recovery", "removal"}:
            kind = next(iter(kinds))
            lines.append(f"    ${kind}({data_edge} {data}, {clock_edge} {clock}, {kind}_{data_edge}_{data}, notifier);")
        else:
            raise CharError(f"{data} has the limits {' and '.join(sorted(kinds))} against the same edge of {clock}, "
                            "which this generator does not pair")
    for kind, data, data_edge, _, _, _ in limits:
        if kind == "width":
            lines.append(f"    $width({data_edge} {data}, width_{data_edge}_{data}, 0, notifier);")
    return lines


def write(library_path, folder):
    library_path, folder = Path(library_path), Path(folder)
    library = liberty.read(library_path)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in library.all("cell"):
        path = folder / f"{cell.name}.v"
        path.write_text(module(cell, library_path.name))
        written.append(path)
    if not written:
        raise CharError(f"{library_path} holds no cell")
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m char.verilog LIBERTY OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        for path in write(*argv):
            print(f"wrote {path}")
    except CharError as error:
        print(f"char.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
