"""Writes a Verilog model of every cell in a Liberty file, with specify delays read from its tables.

    python -m char.verilog build/lib/sfg_typ_1p20V_25C.lib build/verilog

Each path delay is the entry of cell_rise and cell_fall at the reference point, input slew 0.1 ns and load 0.01 pF,
and each setup, hold and pulse width is the entry at 0.1 ns on both pins; these are points of the indices, so no value
is interpolated. A latch keeps its state in a reg that a timing violation sets to x. A cell without signal pins (a
tap) becomes a module with no ports, as the kit writes its fill and decap cells.
"""

import sys
from pathlib import Path

import numpy as np

from . import cells, liberty
from .errors import CharError

GENERATOR = "char/verilog.py"
REFERENCE_SLEW_NS = 0.1
REFERENCE_LOAD_PF = 0.01
EDGE_WORDS = {"rising": "posedge", "falling": "negedge"}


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
    """{(input, output): (timing_type, rise ns, fall ns)} for the delay arcs of an output pin."""
    found = {}
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "combinational")
        if kind not in ("combinational", "rising_edge", "falling_edge"):
            raise CharError(f"pin {pin.name} has a {kind} arc, which this generator does not write")
        related = timing.attributes.get("related_pin", "").split()
        if len(related) != 1:
            raise CharError(f"a timing group of pin {pin.name} names {len(related)} related pins")
        if "when" in timing.attributes:
            raise CharError(f"the arc from {related[0]} to {pin.name} has a when condition, which this generator does not write")
        found[related[0], pin.name] = (kind, entry(timing.one("cell_rise")), entry(timing.one("cell_fall")))
    return found


def _limits(pin):
    """[(kind, data pin, data edge, clock pin, clock edge, ns)] of an input's setup, hold and pulse-width groups;
    an edge is posedge or negedge."""
    found = []
    for timing in pin.all("timing"):
        kind = timing.attributes.get("timing_type", "")
        if not kind.startswith(("setup_", "hold_", "min_pulse_width")):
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


def _storage(cell):
    """(the state's name, its inverse's name, its data pin, the always blocks) of a latch group, or None."""
    latches = cell.all("latch")
    if not latches:
        if cell.all("ff") or cell.all("statetable"):
            raise CharError(f"{cell.name} has storage that this generator does not write")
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
    return state, inverse, cells.names(data)[0], lines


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
        state, inverse, data, blocks = storage
        shown = {name for pin in outputs for name in cells.names(pins[pin].attributes.get("function", "0"))}
        lines += [f"  reg {state};", "  reg notifier;"] + [f"  wire {inverse} = ~{state};"] * (inverse in shown) + ["", *blocks, ""]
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
            lines += [f"    specparam rise_{related}_{output} = {rise:.6g};", f"    specparam fall_{related}_{output} = {fall:.6g};"]
        for kind, pin, edge, _, _, value in limits:
            lines.append(f"    specparam {kind}_{edge}_{pin} = {value:.6g};")
        for (related, output), (kind, _, _) in delays.items():
            if kind == "combinational":
                lines.append(f"    ({related} => {output}) = (rise_{related}_{output}, fall_{related}_{output});")
            elif storage:
                edge = EDGE_WORDS[kind.split("_")[0]]
                lines.append(f"    ({edge} {related} => ({output} : {data})) = (rise_{related}_{output}, fall_{related}_{output});")
            else:
                raise CharError(f"{cell.name}: the {kind} arc from {related} to {output} needs storage")
        lines += _checks(limits)
        lines.append("  endspecify")
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def _checks(limits):
    """$setuphold where a setup and a hold share their edges, else $setup or $hold, and $width."""
    lines, paired = [], {}
    for kind, data, data_edge, clock, clock_edge, _ in limits:
        if kind != "width":
            paired.setdefault((data, data_edge, clock, clock_edge), set()).add(kind)
    for (data, data_edge, clock, clock_edge), kinds in paired.items():
        if kinds == {"setup", "hold"}:
            lines.append(f"    $setuphold({clock_edge} {clock}, {data_edge} {data}, setup_{data_edge}_{data}, hold_{data_edge}_{data}, notifier);")
        elif kinds == {"setup"}:
            lines.append(f"    $setup({data_edge} {data}, {clock_edge} {clock}, setup_{data_edge}_{data}, notifier);")
        else:
            lines.append(f"    $hold({clock_edge} {clock}, {data_edge} {data}, hold_{data_edge}_{data}, notifier);")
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
