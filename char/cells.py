"""The cells that are characterised, their logic, and their area from LEF."""

import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from .errors import CharError

SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}
LIBRARY = Path(__file__).resolve().parent.parent / "signoff/sfg.toml"


@dataclasses.dataclass(frozen=True)
class Latch:
    """A level-sensitive latch: while enable is high, the state follows data."""

    enable: str
    data: str
    states: tuple = ("IQ", "IQN")


@dataclasses.dataclass(frozen=True)
class FlipFlop:
    """An edge-triggered flip-flop: at each rising clock edge the state takes data, and while clear is low it is 0."""

    clock: str
    data: str
    clear: str  # active low
    states: tuple = ("IQ", "IQN")


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    functions: tuple = ()  # (output, Liberty function)
    footprint: str = ""
    latch: Latch = None
    flop: FlipFlop = None

    @property
    def outputs(self):
        return tuple(pin for pin, _ in self.functions)

    @property
    def logic(self):
        return bool(self.functions)


CELLS = {cell.name: cell for cell in (
    Cell("sfg_inv_1", ("A",), (("Y", "!A"),), "inv"),
    Cell("sfg_tap_1", footprint="tap"),
    Cell("sfg_fill_1", footprint="fill"),
    Cell("sfg_fill_2", footprint="fill"),
    Cell("sfg_dlhq_1", ("D", "GATE"), (("Q", "IQ"),), "dlhq", Latch("GATE", "D")),
    # The kit's own latch, whose netlist is at hand while ours has no layout; it is never part of our library.
    Cell("sg13g2_dlhq_1", ("D", "GATE"), (("Q", "IQ"),), "dlhq", Latch("GATE", "D")),
    Cell("sfg_dfrbq_1", ("CLK", "D", "RESET_B"), (("Q", "IQ"),), "dfrbq", flop=FlipFlop("CLK", "D", "RESET_B")),
    # The kit's flip-flop, characterised from its schematic netlist as the reference for ours; never part of our library.
    Cell("sg13g2_dfrbp_1", ("CLK", "D", "RESET_B"), (("Q", "IQ"), ("Q_N", "IQN")), "dfrbp", flop=FlipFlop("CLK", "D", "RESET_B")),
)}


def storage(cell):
    """The latch or flip-flop of a cell, or None."""
    return cell.latch or cell.flop


def cell(name):
    if name not in CELLS:
        raise CharError(f"{name} is not in the cell table of char/cells.py")
    return CELLS[name]


def listed(path=LIBRARY):
    """The cells of the library, as [library] cells of the sign-off configuration lists them."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path.name} is missing, so the library's cells are unknown")
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharError(f"{path.name} gives no list of cells under [library] ({error})") from None
    if not names or not all(isinstance(name, str) for name in names):
        raise CharError(f"[library] cells of {path.name} is not a list of cell names")
    return [cell(name) for name in names]


# Boolean functions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|(\S))")


def parse(function):
    """A Liberty function as a tree: a pin name, 0 or 1, ("!", a), or (operator, a, b) with operator & | or ^.

    Not is ! before or ' after, and is & * or a space, or is | or +, and ^ is xor, which binds tighter than and.
    """
    tokens = [name or symbol for name, symbol in _TOKEN.findall(function)][::-1]

    def fail():
        raise CharError(f"cannot read the function {function!r}")

    def atom():
        token = tokens.pop() if tokens else fail()
        if token == "!":
            value = ("!", atom())
        elif token == "(":
            value = either()
            if not tokens or tokens.pop() != ")":
                fail()
        elif token in ("0", "1"):
            value = int(token)
        elif re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            value = token
        else:
            fail()
        while tokens and tokens[-1] == "'":
            tokens.pop()
            value = ("!", value)
        return value

    def unequal():
        value = atom()
        while tokens and tokens[-1] == "^":
            tokens.pop()
            value = ("^", value, atom())
        return value

    def both():
        value = unequal()
        while tokens and tokens[-1] not in (")", "|", "+"):
            if tokens[-1] in ("&", "*"):
                tokens.pop()
            value = ("&", value, unequal())
        return value

    def either():
        value = both()
        while tokens and tokens[-1] in ("|", "+"):
            tokens.pop()
            value = ("|", value, both())
        return value

    tree = either()
    if tokens:
        fail()
    return tree


def evaluate(function, levels):
    """The level, 0 or 1, of a Liberty function for {pin: level}."""
    def value(tree):
        if isinstance(tree, tuple):
            parts = [value(part) for part in tree[1:]]
            return 1 - parts[0] if tree[0] == "!" else {"&": min(parts), "|": max(parts), "^": parts[0] ^ parts[1]}[tree[0]]
        if isinstance(tree, str):
            if tree not in levels:
                raise CharError(f"the function {function!r} names {tree}, which has no level")
            return int(bool(levels[tree]))
        return tree

    return value(parse(function))


def names(function):
    """The pin names of a Liberty function, in order of first use."""
    found = []

    def walk(tree):
        if isinstance(tree, tuple):
            for part in tree[1:]:
                walk(part)
        elif isinstance(tree, str) and tree not in found:
            found.append(tree)

    walk(parse(function))
    return found


def states(cell):
    """Every input vector, as {pin: level}."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(levels):
    """A Liberty condition for a state, such as A&!B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input edge, with the other inputs held at side. It turns one output over, or none at all (a quiet edge)."""

    input: str
    output: str
    input_edge: int  # 1 rising, 0 falling
    output_edge: int  # None for a quiet edge
    side: tuple = ()  # (pin, level) of the other inputs
    kind: str = "combinational"  # Liberty's timing_type, or quiet
    stored: tuple = ()  # (output, level) that a state holds before the edge
    together: int = 1  # the outputs that the edge turns over, which share its energy

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


def arcs(cell):
    """Every arc that the functions allow, for each side state."""
    if cell.latch:
        return _latch_arcs(cell)
    if cell.flop:
        return _flop_arcs(cell)
    found = []
    for (output, function), pin in itertools.product(cell.functions, cell.inputs):
        for side in states(dataclasses.replace(cell, inputs=tuple(other for other in cell.inputs if other != pin))):
            for edge in (1, 0):
                before = evaluate(function, side | {pin: 1 - edge})
                after = evaluate(function, side | {pin: edge})
                if before != after:
                    found.append(Arc(pin, output, edge, after, tuple(side.items())))
    return found


def latch_output(cell):
    """(the output, 1 if it shows the inverted state)."""
    latch = cell.latch
    if len(cell.functions) != 1 or cell.functions[0][1] not in latch.states:
        raise CharError(f"{cell.name} must have one output whose function is {latch.states[0]} or {latch.states[1]}")
    output, function = cell.functions[0]
    return output, latch.states.index(function)


def _latch_arcs(cell):
    latch, (output, inverted) = cell.latch, latch_output(cell)
    found = []
    for edge in (1, 0):
        level = edge ^ inverted
        found.append(Arc(latch.data, output, edge, level, ((latch.enable, 1),), "combinational", ((output, 1 - level),)))
    for data in (1, 0):
        level = data ^ inverted
        found.append(Arc(latch.enable, output, 1, level, ((latch.data, data),), "rising_edge", ((output, 1 - level),)))
    return found


def flop_outputs(cell):
    """[(output, 1 if it shows the inverted state)] of a flip-flop, in the cell's order."""
    flop = cell.flop
    if not cell.functions or any(function not in flop.states for _, function in cell.functions):
        raise CharError(f"every output of {cell.name} must have the function {flop.states[0]} or {flop.states[1]}")
    return [(output, flop.states.index(function)) for output, function in cell.functions]


def watched(cell):
    """(the output that shows the stored state, 1 if it shows it inverted): a latch's only output, or the first
    output of a flip-flop that shows the state itself."""
    if cell.latch:
        return latch_output(cell)
    found = flop_outputs(cell)
    return next((pair for pair in found if not pair[1]), found[0])


def _held(cell, state):
    """((output, level), ...) of every output of a flip-flop that holds state."""
    return tuple((output, state ^ inverted) for output, inverted in flop_outputs(cell))


def _side(cell, pin, levels):
    """The other inputs' levels in the cell's order, as an arc's side."""
    return tuple((other, levels[other]) for other in cell.inputs if other != pin)


def _flop_arcs(cell):
    flop, found = cell.flop, []
    for output, inverted in flop_outputs(cell):
        for data in (1, 0):
            found.append(Arc(flop.clock, output, 1, data ^ inverted, _side(cell, flop.clock, {flop.data: data, flop.clear: 1}),
                             "rising_edge", _held(cell, 1 - data), len(cell.outputs)))
        for clock, data in itertools.product((0, 1), (0, 1)):
            found.append(Arc(flop.clear, output, 0, inverted, _side(cell, flop.clear, {flop.clock: clock, flop.data: data}),
                             ("clear", "preset")[inverted], _held(cell, 1), len(cell.outputs)))
    return found


def quiet_edges(cell):
    """The input edges of a latch that move no output: data while it is closed, and enable with data equal to the state.
    Those of a flip-flop: every data edge, clock edges with data equal to the state or with clear low, every falling
    clock edge, and clear edges with the state at 0."""
    if cell.flop:
        return _flop_quiet_edges(cell)
    if not cell.latch:
        return []
    latch, (output, inverted) = cell.latch, latch_output(cell)
    found = [Arc(latch.data, "", edge, None, ((latch.enable, 0),), "quiet", ((output, level),)) for edge in (1, 0) for level in (1, 0)]
    found += [Arc(latch.enable, "", edge, None, ((latch.data, data),), "quiet", ((output, data ^ inverted),))
              for edge in (1, 0) for data in (1, 0)]
    return found


def _flop_quiet_edges(cell):
    flop, found = cell.flop, []
    for clock, clear in itertools.product((1, 0), (1, 0)):
        found += [Arc(flop.data, "", edge, None, _side(cell, flop.data, {flop.clock: clock, flop.clear: clear}), "quiet", _held(cell, state))
                  for edge in (1, 0) for state in ((1, 0) if clear else (0,))]
    for data, clear in itertools.product((1, 0), (1, 0)):
        side = _side(cell, flop.clock, {flop.data: data, flop.clear: clear})
        found += [Arc(flop.clock, "", edge, None, side, "quiet", _held(cell, data * clear)) for edge in (1, 0)]
        # With data unlike the state, the falling clock opens the master on new data; that energy is no output's.
        found += [Arc(flop.clock, "", 0, None, side, "quiet", _held(cell, 1 - data))] * clear
    for clock, data in itertools.product((1, 0), (1, 0)):
        found += [Arc(flop.clear, "", edge, None, _side(cell, flop.clear, {flop.clock: clock, flop.data: data}), "quiet", _held(cell, 0))
                  for edge in (1, 0)]
    return found


def approach(cell, arc):
    """The input vectors from the operating point to the start of the arc's edge."""
    return route(cell, dict(arc.side) | {arc.input: 1 - arc.input_edge}, dict(arc.stored))


def route(cell, start, stored):
    """The input vectors from the operating point to start, with the stored levels of the outputs in place.

    A latch that is closed at the start is first opened to write its stored level, so the operating point is never
    asked to choose between the two states of its loop. One that is open at the start starts at the operating point,
    as after a long open phase. Some inner nodes float to their DC level only over microseconds, so the next edge of a
    latch that opened 2 ns before takes up to 4% less energy (sg13g2_dlhq_1's GATE falling; 0.3% in sfg_dlhq_1).

    A flip-flop starts with clear low, which sets every loop at the operating point. A stored 1 is then written by a
    rising clock edge with data high; a 0 needs only the clear.
    """
    if cell.flop:
        return _flop_route(cell, start, stored)
    if not cell.latch or start[cell.latch.enable]:
        return [start]
    latch, (output, inverted) = cell.latch, latch_output(cell)
    written = start | {latch.enable: 1, latch.data: stored[output] ^ inverted}
    vectors = [written, written | {latch.enable: 0}, start]
    return [vector for at, vector in enumerate(vectors) if at == 0 or vector != vectors[at - 1]]


def _flop_route(cell, start, stored):
    flop, (output, inverted) = cell.flop, watched(cell)
    state = stored[output] ^ inverted
    if not start[flop.clear]:
        if state:
            raise CharError(f"{cell.name} cannot hold {output}={stored[output]} while {flop.clear} is low")
        return [start]
    cleared = start | {flop.clock: 0, flop.data: 1, flop.clear: 0}
    vectors = [cleared, cleared | {flop.clear: 1}, cleared | {flop.clear: 1, flop.clock: 1}] if state else [start | {flop.clear: 0}]
    vectors.append(start)
    return [vector for at, vector in enumerate(vectors) if at == 0 or vector != vectors[at - 1]]


def quiet_when(cell, pin):
    """The Liberty condition under which an edge of pin moves no output of a latch."""
    latch, (output, inverted) = cell.latch, latch_output(cell)
    if pin == latch.data:
        return f"!{latch.enable}"
    same = (f"{latch.data}&{output}", f"!{latch.data}&!{output}") if not inverted else (f"{latch.data}&!{output}", f"!{latch.data}&{output}")
    return f"({same[0]})|({same[1]})"


def quiet_groups(cell):
    """{input: [(when, [arc, ...])]} of the quiet edges: for a latch, one group for each input under quiet_when; for a
    flip-flop, one for each state, whose when names the other inputs and the stored level."""
    found = {}
    if cell.latch:
        for arc in quiet_edges(cell):
            found.setdefault(arc.input, [(quiet_when(cell, arc.input), [])])[0][1].append(arc)
        return found
    if not cell.flop:
        return found
    output = watched(cell)[0]
    groups = {}
    for arc in quiet_edges(cell):
        groups.setdefault((arc.input, when(dict(arc.side) | {output: dict(arc.stored)[output]})), []).append(arc)
    for (pin, condition), arcs_found in groups.items():
        found.setdefault(pin, []).append((condition, arcs_found))
    return found


def stored_states(cell):
    """Every state of the cell as {pin: level}: each input vector, and for a closed latch each stored level too. A
    flip-flop stores either level unless clear is low."""
    if cell.flop:
        return [levels | dict(_held(cell, state)) for levels in states(cell) for state in ((0, 1) if levels[cell.flop.clear] else (0,))]
    if not cell.latch:
        return states(cell)
    output, inverted = latch_output(cell)
    found = []
    for levels in states(cell):
        held = [levels[cell.latch.data] ^ inverted] if levels[cell.latch.enable] else [0, 1]
        found += [levels | {output: level} for level in held]
    return found


def kinds(cell):
    """{(input, output): timing_type}."""
    return {(arc.input, arc.output): arc.kind for arc in arcs(cell)}


def senses(cell, arcs_found):
    """{(input, output): timing_sense}; a pin whose arcs go both ways is non_unate."""
    found = {}
    for arc in arcs_found:
        key = (arc.input, arc.output)
        found[key] = arc.sense if found.get(key, arc.sense) == arc.sense else "non_unate"
    return found


# LEF

def lef_area(path, name):
    """Width times height in um2, from the SIZE line of MACRO name."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"no LEF for {name}: {path} is missing")
    text = path.read_text(errors="replace")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\b", text)
    if not macro:
        raise CharError(f"{path} has no MACRO {name}")
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise CharError(f"MACRO {name} in {path} has no SIZE line")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise CharError(f"the SIZE line of {name} in {path} is not two numbers: {size[0].strip()}") from None
    if width <= 0 or height <= 0:
        raise CharError(f"MACRO {name} in {path} has an empty SIZE")
    return width * height
