"""Compares sfg_dlhq_1 with the kit's sg13g2_dlhq_1, both extracted by signoff and characterised by char/.

The figures are read from the figures.json that char.run wrote for each cell at the bench's corner, and each cell's
record must carry the fingerprint of the netlist that signoff hands the bench, so that no figure of another layout
is compared. The areas come from the two LEF files. Prints the raw figures of both cells and every ratio, ours over
the kit's.
"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from char import cells, spice
from char.errors import CharError

OURS, KIT = "sfg_dlhq_1", "sg13g2_dlhq_1"
PREFIXES = {OURS: "sfg", KIT: "kit"}
SLEW, LOAD = 100e-12, 10e-15
SETUP = "D setup_falling GATE"
PULSE = "GATE min_pulse_width GATE"
PINS = ("D", "GATE")
STORED = ("!D&!GATE&!Q", "!D&!GATE&Q", "D&!GATE&!Q", "D&!GATE&Q")
OUR_FIGURES = "build/char/{corner}/figures.json"
KIT_FIGURES = "build/kit/char/{corner}/figures.json"
OUR_LEF = "lef/sfg_dlhq_1.lef"
KIT_LEF = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


class KitError(RuntimeError):
    pass


# Reading

def load(path, cell):
    """The record of one cell in a figures.json."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} is missing, so {cell} has no figures; char.run writes it")
    try:
        every = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise KitError(f"{path} is not readable JSON ({error})") from None
    if not isinstance(every, dict) or not isinstance(every.get(cell), dict):
        raise KitError(f"{path} holds no record of {cell}")
    return every[cell]


def entry(record, *keys, what):
    """The entry under keys, raising with what names it where any key is missing."""
    found = record
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise KitError(f"{what}: no {' / '.join(map(str, keys))} in the record")
        found = found[key]
    return found


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{what} is not a finite number: {value!r}")
    return float(value)


def numbers(value, shape, what):
    """A list (or a list of lists) of finite numbers of the given shape."""
    if not isinstance(value, list) or len(value) != shape[0]:
        raise KitError(f"{what} does not hold {shape[0]} entries: {value!r}")
    if len(shape) == 1:
        return [number(item, f"{what}[{at}]") for at, item in enumerate(value)]
    return [numbers(item, shape[1:], f"{what}[{at}]") for at, item in enumerate(value)]


def grid(record, key, label):
    """A non-empty axis of the tables, such as the input slews."""
    value = entry(record, key, what=label)
    if not isinstance(value, list) or not value:
        raise KitError(f"{label}: {key} is not a list of numbers: {value!r}")
    return numbers(value, (len(value),), f"{label} {key}")


def index(axis, wanted, what):
    """The place of wanted on an axis of slews or loads."""
    for at, value in enumerate(axis):
        if math.isclose(value, wanted, rel_tol=1e-6):
            return at
    raise KitError(f"{what} has no point at {wanted:g}: {axis}")


def check_source(record, cell, netlist_text, corner, label):
    """Raise unless the record was made from this netlist at this corner."""
    recorded = record.get("netlist_sha256")
    if not isinstance(recorded, str) or len(recorded) != 64:
        raise KitError(f"{label}: the record carries no netlist fingerprint (netlist_sha256); characterise it again with char.run")
    try:
        now = spice.fingerprint(netlist_text, cell)
    except CharError as error:
        raise KitError(f"{label}: the netlist that signoff gives the bench has no {cell} ({error})") from None
    if recorded != now:
        raise KitError(f"{label}: the figures were made from another netlist of {cell} than signoff simulates; "
                       f"characterise it again")
    if (name := entry(record, "corner", "name", what=label)) != corner["name"]:
        raise KitError(f"{label}: the figures are for the corner {name!r}, not {corner['name']!r}")
    for key, want in (("vdd_v", corner["vdd"]), ("temp_c", corner["temp"])):
        have = number(entry(record, "corner", key, what=label), f"{label} corner {key}")
        if not math.isclose(have, want, abs_tol=1e-9):
            raise KitError(f"{label}: the figures are for {key} {have:g}, not {want:g}")


# Figures of one cell

def figures(record, label):
    """The raw figures of one cell in SI units, from its record."""
    slews, loads = grid(record, "slews_s", label), grid(record, "loads_f", label)
    steps = len(grid(record, "constraint_slews_s", label))
    row, column = index(slews, SLEW, f"{label} slews_s"), index(loads, LOAD, f"{label} loads_f")
    found = {}

    setup = entry(record, "constraints_s", SETUP, what=label)
    found["setup"] = worst([value for table in ("rise_constraint", "fall_constraint")
                            for line in numbers(entry(setup, table, what=f"{label} {SETUP}"), (steps, steps), f"{label} {SETUP} {table}")
                            for value in line])
    found["min_pulse"] = worst(numbers(entry(record, "constraints_s", PULSE, "rise_constraint", what=label), (steps,), f"{label} {PULSE}"))

    for pin in PINS:
        both = [number(entry(record, "capacitance_f", pin, kind, what=label), f"{label} {pin} {kind}")
                for kind in ("rise_capacitance", "fall_capacitance")]
        found[f"{pin.lower()}_cap"] = worst(both)

    shape = (len(slews), len(loads))
    for arc, name in (("GATE->Q", "gq"), ("D->Q", "dq")):
        for edge in ("rise", "fall"):
            table = numbers(entry(record, "tables", arc, f"cell_{edge}", what=label), shape, f"{label} {arc} cell_{edge}")
            found[f"{name}_{edge}"] = table[row][column]
        found[name] = worst([found[f"{name}_rise"], found[f"{name}_fall"]])

    found["energy"] = cycle_energy(record, label, row, column, shape)

    for state in STORED:
        found[f"leak {state}"] = number(entry(record, "leakage_w", state, what=label), f"{label} leakage in {state}")
    return found


def cycle_energy(record, label, row, column, shape):
    """Energy of one GATE cycle in which D toggles, at SLEW and LOAD, less the load's own CV2/2.

    D moves while the latch is closed, GATE opens it and Q follows, and GATE closes it with D equal to Q. Two such
    cycles hold one edge of each kind, so one cycle is half their sum.
    """
    opening = [numbers(entry(record, "tables", "GATE->Q", f"{edge}_power", what=label), shape, f"{label} GATE->Q {edge}_power")[row][column]
               for edge in ("rise", "fall")]
    quiet = {}
    for pin in PINS:
        for edge in ("rise", "fall"):
            values = numbers(entry(record, "quiet_j", pin, f"{edge}_power", what=label), (shape[0],), f"{label} quiet {pin} {edge}_power")
            quiet[pin, edge] = values[row]
    return (sum(opening) + quiet["D", "rise"] + quiet["D", "fall"]) / 2 + quiet["GATE", "fall"]


def worst(values):
    """The greatest of the values, for the slower edge, the longer setup or the larger pin."""
    if not values:
        raise KitError("no value to choose the worst from")
    return max(values)


def ratio(ours, kit, what):
    """Ours over the kit's; the kit's must be a positive finite number."""
    ours, kit = number(ours, f"{what} of {OURS}"), number(kit, f"{what} of {KIT}")
    if kit <= 0:
        raise KitError(f"{what} of {KIT} is {kit:g}, so no ratio can be taken")
    return ours / kit


def ratios(ours, kit, areas):
    """{name: ours over the kit's} of every compared figure."""
    return {
        "dlhq_setup_ratio": ratio(ours["setup"], kit["setup"], "the worst setup time"),
        "dlhq_min_pulse_ratio": ratio(ours["min_pulse"], kit["min_pulse"], "the least GATE pulse"),
        "dlhq_pin_cap_ratio": worst([ratio(ours[f"{pin.lower()}_cap"], kit[f"{pin.lower()}_cap"], f"the {pin} capacitance") for pin in PINS]),
        "dlhq_gq_ratio": ratio(ours["gq"], kit["gq"], "GATE to Q"),
        "dlhq_dq_ratio": ratio(ours["dq"], kit["dq"], "D to Q"),
        "dlhq_energy_ratio": ratio(ours["energy"], kit["energy"], "the energy of a GATE cycle"),
        "dlhq_leakage_ratio": worst([ratio(ours[f"leak {state}"], kit[f"leak {state}"], f"the leakage in {state}") for state in STORED]),
        "dlhq_area_ratio": ratio(areas[OURS], areas[KIT], "the area"),
    }


# Printing

def state_name(state):
    """!D&!GATE&Q as d0_q1."""
    levels = dict((term.lstrip("!"), int(not term.startswith("!"))) for term in state.split("&"))
    return f"d{levels['D']}_q{levels['Q']}"


def report(raw, areas, found):
    out = []
    for cell, values in raw.items():
        prefix = PREFIXES[cell]
        out += [f"{prefix}_setup_ps = {values['setup'] * 1e12:.6g}", f"{prefix}_min_pulse_ps = {values['min_pulse'] * 1e12:.6g}"]
        out += [f"{prefix}_{pin.lower()}_cap_ff = {values[f'{pin.lower()}_cap'] * 1e15:.6g}" for pin in PINS]
        out += [f"{prefix}_{name}_{edge}_ps = {values[f'{name}_{edge}'] * 1e12:.6g}" for name in ("gq", "dq") for edge in ("rise", "fall")]
        out += [f"{prefix}_energy_fj = {values['energy'] * 1e15:.6g}"]
        out += [f"{prefix}_leak_{state_name(state)}_nw = {values[f'leak {state}'] * 1e9:.6g}" for state in STORED]
        out += [f"{prefix}_area_um2 = {areas[cell]:.6g}"]
    out += [f"{name} = {value:.6g}" for name, value in found.items()]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.kit", description="Compare sfg_dlhq_1 with sg13g2_dlhq_1.")
    parser.add_argument("--ours", default=OUR_FIGURES, help="figures.json of sfg_dlhq_1, {corner} for the corner")
    parser.add_argument("--kit", default=KIT_FIGURES, help="figures.json of sg13g2_dlhq_1, {corner} for the corner")
    parser.add_argument("--our-lef", default=OUR_LEF)
    parser.add_argument("--kit-lef", default=KIT_LEF)
    args = parser.parse_args(argv)
    try:
        try:
            corner = {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except (KeyError, ValueError) as error:
            raise KitError(f"the bench needs SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_NETLIST ({error})") from None
        if not netlist.is_file():
            raise KitError(f"the netlist {netlist} is missing")
        text = netlist.read_text(errors="replace")
        raw = {}
        for cell, pattern in ((OURS, args.ours), (KIT, args.kit)):
            path = Path(pattern.format(corner=corner["name"]))
            label = f"{cell} in {path}"
            record = load(path, cell)
            check_source(record, cell, text, corner, label)
            raw[cell] = figures(record, label)
        areas = {}
        for cell, lef in ((OURS, args.our_lef), (KIT, args.kit_lef)):
            if "$PDK_ROOT" in lef and not os.environ.get("PDK_ROOT"):
                raise KitError("PDK_ROOT is not set, so the kit's LEF can't be found")
            try:
                areas[cell] = cells.lef_area(os.path.expandvars(lef), cell)
            except CharError as error:
                raise KitError(str(error)) from None
        found = ratios(raw[OURS], raw[KIT], areas)
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(raw, areas, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
