"""Every choice of a greatest or least value, with unequal values in both orders."""

import pytest

from char import cells, measure, run
from char.errors import CharError

SLEW, LOAD = 0.1e-9, 0.01e-12


def test_side_states_that_let_an_input_through():
    cell = cells.Cell("mux", ("A", "B", "S"), (("Y", "(A&!S)|(B&S)"),))
    rising = [arc for arc in cells.arcs(cell) if arc.input == "A" and arc.output_edge == 1]
    assert [dict(arc.side) for arc in rising] == [{"B": 0, "S": 0}, {"B": 1, "S": 0}]


@pytest.mark.parametrize("order", [(10e-12, 30e-12), (30e-12, 10e-12)])
def test_slowest_side_state_is_taken(order):
    slow = cells.Arc("A", "Y", 1, 1, (("B", 0),))
    fast = cells.Arc("A", "Y", 1, 1, (("B", 1),))
    figures = {(slow, SLEW, LOAD): {"delay": max(order), "transition": 5e-12},
               (fast, SLEW, LOAD): {"delay": min(order), "transition": 7e-12}}
    arcs_found = [slow, fast] if order[0] > order[1] else [fast, slow]
    chosen = measure.slowest(figures, arcs_found, SLEW, LOAD)
    assert chosen["delay"] == 30e-12
    assert chosen["transition"] == 5e-12


def test_slowest_needs_a_side_state():
    with pytest.raises(CharError):
        measure.slowest({}, [], SLEW, LOAD)


@pytest.mark.parametrize("asked, cores, tasks, expected", [
    (3, 8, 5, 3), (5, 8, 3, 3),   # asked against tasks
    (8, 8, 2, 2), (2, 8, 8, 2),
    (4, 4, 9, 4), (4, 6, 9, 4),   # asked at and under the cores
])
def test_workers_are_the_least_of_asked_cores_and_tasks(asked, cores, tasks, expected):
    assert run.most_workers(asked, cores, tasks) == expected


@pytest.mark.parametrize("functions, expected", [
    ("!A", "negative_unate"), ("A", "positive_unate"), ("A^B", "non_unate"), ("!(A^B)", "non_unate")])
def test_sense_of_an_arc(functions, expected):
    inputs = ("A", "B") if "B" in functions else ("A",)
    cell = cells.Cell("x", inputs, (("Y", functions),))
    found = cells.arcs(cell)
    assert cells.senses(cell, found)["A", "Y"] == expected
    assert cells.senses(cell, found[::-1])["A", "Y"] == expected
