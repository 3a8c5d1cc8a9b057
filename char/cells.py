"""The cells that are characterised, their logic, and their area from LEF."""

import dataclasses
import itertools
import re
from pathlib import Path

from .errors import CharError

SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple = ()
    functions: tuple = ()  # (output, Liberty function)
    footprint: str = ""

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
)}


def cell(name):
    if name not in CELLS:
        raise CharError(f"{name} is not in the cell table of char/cells.py")
    return CELLS[name]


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


def states(cell):
    """Every input vector, as {pin: level}."""
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(levels):
    """A Liberty condition for a state, such as A&!B."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input edge that turns one output over, with the other inputs held at side."""

    input: str
    output: str
    input_edge: int  # 1 rising, 0 falling
    output_edge: int
    side: tuple = ()  # (pin, level) of the other inputs

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


def arcs(cell):
    """Every arc that the functions allow, for each side state."""
    found = []
    for (output, function), pin in itertools.product(cell.functions, cell.inputs):
        for side in states(dataclasses.replace(cell, inputs=tuple(other for other in cell.inputs if other != pin))):
            for edge in (1, 0):
                before = evaluate(function, side | {pin: 1 - edge})
                after = evaluate(function, side | {pin: edge})
                if before != after:
                    found.append(Arc(pin, output, edge, after, tuple(side.items())))
    return found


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
