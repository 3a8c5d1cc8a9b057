import pytest

from study import edge

VDD = 1.2


def held(n1_high=True):
    """Storage nodes of one consistent stored value."""
    return {node: (VDD if (node in edge.SAME) == n1_high else 0.0) for node in edge.NODES}


def printed(steps):
    lines = []
    for step, values in enumerate(steps):
        lines += [f"s{step}_{node} = {value:.6e}" for node, value in values.items()]
    return "\n".join(lines) + "\n"


def test_consistent_copies_agree_for_both_values():
    assert not edge.disagrees(held(True), VDD)
    assert not edge.disagrees(held(False), VDD)


@pytest.mark.parametrize("node", edge.NODES[1:])
def test_one_node_just_past_ten_percent_disagrees(node):
    values = held(True)
    values[node] = values[node] + (-1 if values[node] else 1) * 0.1005 * VDD
    assert edge.disagrees(values, VDD)


def test_one_node_just_inside_ten_percent_agrees():
    values = held(False)
    values["qb"] = VDD * 0.905
    assert not edge.disagrees(values, VDD)


def test_count_adds_both_directions_in_either_order(monkeypatch):
    monkeypatch.setattr(edge, "offsets", lambda: [-10, -5, 0])
    bad = held(True) | {"n3b": 0.0}
    good = held(True)
    first = edge.count({"rise": [good, bad, good], "fall": [bad, good, good]}, VDD)
    second = edge.count({"fall": [bad, good, good], "rise": [good, bad, good]}, VDD)
    assert first[0] == second[0] == 2
    assert sorted(first[1]) == sorted(second[1]) == [("fall", -10), ("rise", -5)]


def test_read_takes_every_step():
    table = edge.read(printed([held(True), held(False)]), 2)
    assert table[1]["n1"] == 0.0 and table[0]["n1"] == VDD


def test_a_missing_node_fails():
    text = printed([held(True)]).replace("s0_qb", "s0_qx")
    with pytest.raises(edge.EdgeError, match="no value at step 0 for qb"):
        edge.read(text, 1)


def test_a_missing_step_fails():
    with pytest.raises(edge.EdgeError, match="step 1"):
        edge.read(printed([held(True)]), 2)


def test_a_garbled_value_fails():
    text = printed([held(True)]).replace("s0_n3 = 0.000000e+00", "s0_n3 = nan(x)")
    with pytest.raises(edge.EdgeError, match="garbled"):
        edge.read(text, 1)


def test_the_deck_moves_the_d_edge_over_every_offset():
    text = edge.deck("header.spice", "cells.spice", VDD, rising=True)
    assert text.count("alterparam toff=") == len(edge.offsets())
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "vd d 0 pwl(0 0 " in text
