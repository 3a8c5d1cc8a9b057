import pytest

from sfg.stack import contact, gate
from study import floorplan


def row(*nets):
    """A contact slot on each net in turn."""
    return [contact(net, net) for net in nets]


def test_crossing_counts_the_busiest_cut():
    # a spans slots 0 to 3 and c 2 to 4, so the cuts after slots 1, 2 and 3 have both (c ends at slot 2 beside the
    # first); b has one slot and no wire
    assert floorplan.crossing(row("a", "b", "c", "a", "c")) == (2, 1)


@pytest.mark.parametrize("nets, wanted", [(("a", "b", "c", "a", "b", "c", "d", "e", "d", "e"), (3, 1)),
                                          (("d", "e", "d", "e", "a", "b", "c", "a", "b", "c"), (3, 5))])
def test_the_greater_crossing_wins_in_either_order(nets, wanted):
    assert floorplan.crossing(row(*nets)) == wanted


def test_pin_pieces_count_as_their_pin():
    assert floorplan.crossing(row("D", "x", "D#2")) == (1, 0)


def test_both_nets_of_a_contact_slot_count():
    slots = [contact("a", "b"), gate("g", "h", 500, 760), contact("a", "b")]
    assert floorplan.crossing(slots) == (2, 0)


def test_main_judges_the_best_order_against_the_places_of_its_layers(monkeypatch):
    # 3 nets cross the busiest cut of every order of these groups
    groups = {"one": row("a", "b", "c"), "two": row("a", "b", "c")}
    monkeypatch.setattr(floorplan.dfrbq, "stages", lambda: groups)
    monkeypatch.setattr(floorplan, "TRACKS", range(1, 3))
    assert floorplan.main(["--seeds", "1", "--moves", "5", "--layers", "1"]) == 1
    assert floorplan.main(["--seeds", "1", "--moves", "5", "--layers", "2"]) == 0


def test_an_empty_row_or_no_move_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.crossing([])
    with pytest.raises(floorplan.FloorplanError):
        floorplan.search({"a": row("x")}, 1, 0)


def test_search_is_fixed_by_its_seed():
    groups = {"one": row("a", "b"), "two": row("b", "c"), "three": row("a", "c")}
    assert floorplan.search(groups, 3, 50) == floorplan.search(groups, 3, 50)


def test_closest_counts_diffusion_contacts_only():
    slots = [contact("a", "a"), gate("b", "b", 500, 760), contact("x", "x"), contact("y", "b")]
    assert floorplan.closest(slots, "a", "b") == 3
    assert floorplan.closest(slots, "b", "a") == 3
    assert floorplan.closest(slots, "a", "missing") is None


@pytest.mark.parametrize("gap, near", [(floorplan.APART - 1, True), (floorplan.APART, False)])
def test_a_pair_closer_than_apart_outweighs_any_crossing(gap, near):
    groups = {"one": row("p"), "fill": row(*[f"f{k}" for k in range(gap - 1)]), "two": row("q")}
    score, _ = floorplan.cost(groups, ["one", "fill", "two"], pairs=(("p", "q"),))
    assert (score >= 10000000) == near


def test_the_flip_flop_order_holds_every_group_once_and_keeps_n3b_and_qb_apart():
    assert sorted(floorplan.dfrbq.ORDER) == sorted(floorplan.dfrbq.stages())
    slots = floorplan.dfrbq.slots()
    for pair in floorplan.PAIRS:
        assert floorplan.closest(slots, *pair) >= floorplan.APART


def test_shared_counts_the_slots_of_a_victim_that_each_aggressor_also_runs_over():
    found = floorplan.spans(row("v", "a", "b", "v", "a", "x", "b"))
    assert floorplan.shared(found, (("v", ("a", "b", "missing")),)) == 2 + 1
    assert floorplan.shared(found, (("x", ("a",)),)) == 0


def test_a_victim_that_runs_beside_its_aggressor_costs_beside_for_each_slot():
    # v runs over slots 0 to 2 and a over 1 to 3, so they share one
    groups = {"left": row("v", "a"), "right": row("v", "a")}
    together, _ = floorplan.cost(groups, ["left", "right"], pairs=(), apart=(("v", ("a",)),))
    alone, _ = floorplan.cost(groups, ["left", "right"], pairs=(), apart=())
    assert together - alone == floorplan.BESIDE
