import pytest

from sfg.stack import contact, gate
from study import floorplan


def row(*nets):
    """A contact slot on each net in turn."""
    return [contact(net, net) for net in nets]


def test_crossing_counts_the_busiest_cut():
    # a spans slots 0 to 3 and c 2 to 4, so the cut after slot 2 has both; b has one slot and crosses nothing
    assert floorplan.crossing(row("a", "b", "c", "a", "c")) == (2, 2)


@pytest.mark.parametrize("nets, wanted", [(("a", "b", "c", "a", "b", "c", "d", "e", "d", "e"), (3, 2)),
                                          (("d", "e", "d", "e", "a", "b", "c", "a", "b", "c"), (3, 6))])
def test_the_greater_crossing_wins_in_either_order(nets, wanted):
    assert floorplan.crossing(row(*nets)) == wanted


def test_pin_pieces_count_as_their_pin():
    assert floorplan.crossing(row("D", "x", "D#2")) == (1, 0)


def test_both_nets_of_a_contact_slot_count():
    slots = [contact("a", "b"), gate("g", "h", 500, 760), contact("a", "b")]
    assert floorplan.crossing(slots) == (2, 0)


def test_counted_nets_only():
    slots = row("a", "b", "c", "a", "c", "b")
    assert floorplan.crossing(slots) == (3, 2)
    assert floorplan.crossing(slots, lambda net: net != "b") == (2, 2)
    assert floorplan.crossing(slots, lambda net: net == "b") == (1, 1)


def test_a_spine_that_the_cell_lacks_fails():
    assert floorplan.main(["--seeds", "1", "--moves", "1", "--spines", "CLK,no_such_net"]) == 2


def test_an_empty_row_or_no_move_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.crossing([])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.search({"a": row("x")}, 1, 0)


def test_search_is_fixed_by_its_seed():
    groups = {"one": row("a", "b"), "two": row("b", "c"), "three": row("a", "c")}
    assert floorplan.search(groups, 3, 50) == floorplan.search(groups, 3, 50)
    assert floorplan.search(groups, 3, 50, ("b",)) == floorplan.search(groups, 3, 50, ("b",))
