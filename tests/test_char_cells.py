"""The cell table, Liberty functions and the area from LEF."""

from pathlib import Path

import pytest

from char import cells
from char.errors import CharError

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("function, levels, expected", [
    ("!A", {"A": 0}, 1), ("!A", {"A": 1}, 0),
    ("A&!B", {"A": 1, "B": 0}, 1), ("!A&B", {"A": 1, "B": 1}, 0),
    ("A B", {"A": 1, "B": 1}, 1), ("A B", {"A": 1, "B": 0}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0), ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)'", {"A": 0, "B": 0}, 1), ("A^B", {"A": 1, "B": 1}, 0), ("!(A^B)", {"A": 1, "B": 0}, 0),
])
def test_functions(function, levels, expected):
    assert cells.evaluate(function, levels) == expected


@pytest.mark.parametrize("function", ["A&", "(A", "A)", "A % B", "Q"])
def test_unreadable_function_is_refused(function):
    with pytest.raises(CharError):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_inverter_arcs():
    found = cells.arcs(cells.cell("sfg_inv_1"))
    assert [(arc.input_edge, arc.output_edge, arc.sense) for arc in found] == [(1, 0, "negative_unate"), (0, 1, "negative_unate")]
    assert cells.arcs(cells.cell("sfg_tap_1")) == []


def test_unknown_cell_is_refused():
    with pytest.raises(CharError, match="sfg_nand2_1"):
        cells.cell("sfg_nand2_1")


def test_area_from_lef():
    assert cells.lef_area(CASES / "sfg_inv_1.lef", "sfg_inv_1") == pytest.approx(1.44 * 5.04)
    assert cells.lef_area(CASES / "sfg_tap_1.lef", "sfg_tap_1") == pytest.approx(0.96 * 5.04)


def test_area_follows_the_lef(tmp_path):
    lef = tmp_path / "sfg_inv_1.lef"
    lef.write_text((CASES / "sfg_inv_1.lef").read_text().replace("SIZE 1.440 BY", "SIZE 1.920 BY"))
    assert cells.lef_area(lef, "sfg_inv_1") == pytest.approx(1.92 * 5.04)


def test_lef_without_size_or_macro_is_refused(tmp_path):
    lef = tmp_path / "sfg_inv_1.lef"
    lef.write_text("\n".join(line for line in (CASES / "sfg_inv_1.lef").read_text().split("\n") if "SIZE" not in line))
    with pytest.raises(CharError, match="no SIZE"):
        cells.lef_area(lef, "sfg_inv_1")
    with pytest.raises(CharError, match="no MACRO sfg_tap_1"):
        cells.lef_area(CASES / "sfg_inv_1.lef", "sfg_tap_1")
    with pytest.raises(CharError, match="missing"):
        cells.lef_area(tmp_path / "none.lef", "sfg_inv_1")
