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


LATCH = cells.cell("sfg_dlhq_1")


def test_latch_arcs():
    found = [(arc.input, arc.input_edge, arc.output_edge, arc.kind, dict(arc.side), dict(arc.stored)) for arc in cells.arcs(LATCH)]
    assert found == [("D", 1, 1, "combinational", {"GATE": 1}, {"Q": 0}), ("D", 0, 0, "combinational", {"GATE": 1}, {"Q": 1}),
                     ("GATE", 1, 1, "rising_edge", {"D": 1}, {"Q": 0}), ("GATE", 1, 0, "rising_edge", {"D": 0}, {"Q": 1})]
    assert cells.senses(LATCH, cells.arcs(LATCH)) == {("D", "Q"): "positive_unate", ("GATE", "Q"): "non_unate"}
    assert cells.kinds(LATCH) == {("D", "Q"): "combinational", ("GATE", "Q"): "rising_edge"}


def test_quiet_edges_move_no_output():
    for arc in cells.quiet_edges(LATCH):
        side, stored = dict(arc.side), dict(arc.stored)
        if arc.input == "D":
            assert side == {"GATE": 0}
        else:
            assert stored["Q"] == side["D"]
    assert len(cells.quiet_edges(LATCH)) == 8
    assert cells.quiet_edges(cells.cell("sfg_inv_1")) == []
    assert cells.quiet_when(LATCH, "D") == "!GATE"
    assert cells.quiet_when(LATCH, "GATE") == "(D&Q)|(!D&!Q)"


def test_a_closed_latch_is_written_first():
    rising = next(arc for arc in cells.arcs(LATCH) if arc.input == "GATE" and arc.output_edge == 1)
    assert cells.approach(LATCH, rising) == [{"D": 0, "GATE": 1}, {"D": 0, "GATE": 0}, {"D": 1, "GATE": 0}]
    transparent = next(arc for arc in cells.arcs(LATCH) if arc.input == "D")
    assert cells.approach(LATCH, transparent) == [{"D": 0, "GATE": 1}]
    assert cells.route(LATCH, {"D": 0, "GATE": 0}, {"Q": 0}) == [{"D": 0, "GATE": 1}, {"D": 0, "GATE": 0}]
    assert cells.route(cells.cell("sfg_inv_1"), {"A": 1}, {}) == [{"A": 1}]


def test_stored_states_name_the_stored_level():
    assert [cells.when(levels) for levels in cells.stored_states(LATCH)] == [
        "!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
    assert cells.stored_states(cells.cell("sfg_inv_1")) == [{"A": 0}, {"A": 1}]


def test_latch_output_must_show_the_state():
    odd = cells.Cell("odd", ("D", "GATE"), (("Q", "D&GATE"),), latch=cells.Latch("GATE", "D"))
    with pytest.raises(CharError, match="IQ or IQN"):
        cells.arcs(odd)


def test_library_cells_from_the_configuration(tmp_path):
    config = tmp_path / "library.toml"
    config.write_text('[library]\ncells = ["sfg_inv_1", "sfg_dlhq_1"]\n')
    assert [cell.name for cell in cells.listed(config)] == ["sfg_inv_1", "sfg_dlhq_1"]
    config.write_text('[library]\ncells = ["sfg_inv_1", "sfg_nand2_1"]\n')
    with pytest.raises(CharError, match="sfg_nand2_1 is not in the cell table"):
        cells.listed(config)
    config.write_text('[library]\nlayout = "x"\n')
    with pytest.raises(CharError, match="no list of cells"):
        cells.listed(config)
    with pytest.raises(CharError, match="missing"):
        cells.listed(tmp_path / "none.toml")


def test_names_in_order_of_use():
    assert cells.names("!(GATE&D)|GATE") == ["GATE", "D"]
