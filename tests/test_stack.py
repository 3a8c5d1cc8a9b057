import klayout.db as db
import pytest

from sfg import route, stack
from sfg.draw import Canvas
from sfg.primitives import c_element, compile_row, flipped, inverter, joined, transmission_gate
from sfg.stack import StackError, contact, gate, tie


def compiled(slots, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    width, geometry = compile_row(Canvas(cell), slots, **options)
    return layout, cell, width, geometry


def test_joined_shares_a_rail_contact_only_between_equal_widths():
    same = joined(flipped(inverter("a", "b", 500, 760)), inverter("b", "c", 500, 760))
    other = joined(flipped(inverter("a", "b", 500, 760)), inverter("b", "c", 300, 460))
    assert len(same) == len(other) - 1


def test_a_run_with_two_widths_is_refused():
    slots = [contact("VSS", "VDD"), gate("a", "a", 500, 760), gate("b", "b", 300, 760), contact("y", "y")]
    with pytest.raises(StackError, match="one width per run"):
        stack.place(slots)


def test_a_run_that_ends_on_a_gate_is_refused():
    with pytest.raises(StackError, match="must start and end with a contact"):
        stack.place([contact("VSS", "VDD"), gate("a", "a", 500, 760)])


def test_a_gate_without_a_width_is_refused():
    with pytest.raises(StackError, match="needs a width"):
        gate("a", "a", 500, 0)


def test_a_gate_on_vdd_takes_a_bar_from_its_pad_to_the_rail():
    slots = [contact("VSS", None), gate("VDD", None, 300, 0, length=3000), gate("a", None, 300, 0), contact("y", None)]
    layout, cell, _, geometry = compiled(slots)
    pieces = geometry.metal(1)
    assert [net for net, _, _ in pieces] == ["VDD"]
    assert pieces[0][1] < slots[1].pads["g"] and pieces[0][2] == stack.TEMPLATE.height
    rail = db.Region(cell.begin_shapes_rec(layout.layer(8, 0)))
    bar = db.Box(slots[1].x - stack.BAR // 2, pieces[0][1], slots[1].x + stack.BAR // 2, stack.TEMPLATE.height)
    assert (db.Region(bar) - rail).is_empty()


def test_a_split_slot_on_a_rail_is_refused():
    with pytest.raises(StackError, match="ties a split slot to a rail"):
        gate("VDD", "a", 300, 460)


def test_tie_bars_keep_their_clearance_and_the_cell_is_whole_sites():
    slots = joined(inverter("a", "b", 500, 760), [tie()], inverter("b", "c", 500, 760))
    stack.place(slots)
    ties = [index for index, slot in enumerate(slots) if slot.kind == "tie"]
    for index in ties:
        assert slots[index].x - slots[index - 1].x >= stack.TIE_CLEAR
        assert slots[index + 1].x - slots[index].x >= stack.TIE_CLEAR
    assert stack.width_of(slots) % 480 == 0


def test_two_tie_bars_side_by_side_are_refused():
    with pytest.raises(StackError, match="no device between"):
        stack.place(joined(inverter("a", "b", 500, 760), [tie(), tie()], inverter("b", "c", 500, 760)))


def test_pin_slots_sit_on_a_metal2_track():
    slots = joined(inverter("a", "b", 500, 760), inverter("b", "y", 500, 760))
    slots[-1].pin = "top"
    stack.place(slots)
    assert (slots[-1].x - 240) % 480 == 0


def test_split_gates_get_their_bars_apart_after_routing():
    slots = joined(inverter("g", "gb", 300, 460), transmission_gate("a", "b", "g", "gb", 500, 760), inverter("b", "y", 500, 760))
    compiled(slots)
    split = next(slot for slot in slots if slot.kind == "gate" and slot.n != slot.p)
    assert split.cut and split.cut[1] - split.cut[0] >= 180


def test_every_net_is_joined_by_its_route():
    slots = c_element(("a", "b"), "y", 500, 760) + flipped(c_element(("y", "a"), "z", 500, 760))
    layout, cell, _, geometry = compiled(joined(slots))
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(10, 0)))
    assert not metal2.is_empty()
    assert metal2.width_check(200).is_empty()
    assert metal2.space_check(210).is_empty()


def test_straightened_path_drops_the_middle_of_two_track_changes():
    path = [(1, 2, 2), (2, 2, 2), (2, 5, 2), (2, 7, 2), (3, 7, 2)]
    assert route._straightened(path) == [(1, 2, 2), (2, 2, 2), (2, 7, 2), (3, 7, 2)]


def test_straightened_path_keeps_a_layer_change():
    path = [(1, 2, 2), (2, 2, 2), (2, 2, 3), (2, 5, 3), (3, 5, 3)]
    assert route._straightened(path) == path


def test_a_net_that_no_bar_can_reach_is_refused():
    slots = joined(inverter("a", "b", 500, 760), inverter("b", "c", 500, 760))
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    with pytest.raises(StackError, match="no track"):
        route.route(slots, geometry, own_tracks={"b": (0,)})


def test_an_overfull_band_is_refused_after_its_rounds(monkeypatch):
    monkeypatch.setattr(route, "ROUNDS", 1)
    monkeypatch.setattr(route, "_clashes", lambda grid: {("w", 0, 2)})
    slots = joined(inverter("a", "b", 500, 760), inverter("b", "c", 500, 760))
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    with pytest.raises(StackError, match="still congested after 1 rounds"):
        route.route(slots, geometry)


def test_twelve_nets_across_one_cut_route_on_two_layers():
    """Finding 42: twelve inverters into twelve more in reverse order put twelve nets across the middle, more than the
    band's ten tracks; on Metal2 and Metal3 the row routes, and both metals keep their width and space."""
    first = [inverter(f"a{i}", f"y{i}", 300, 460) for i in range(12)]
    second = [inverter(f"y{i}", f"z{i}", 300, 460) for i in reversed(range(12))]
    slots = joined(*[flipped(part) if i % 2 else part for i, part in enumerate(first + second)])
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    compile_row(Canvas(cell), slots, layers=(2, 3))
    for number in (10, 30):
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
        assert not metal.is_empty()
        assert metal.width_check(200).is_empty()
        assert metal.space_check(210).is_empty()


def routed(slots, **options):
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    return route.route(slots, geometry, **options)


def side_by_side(routes, slots, victim, aggressor):
    """The victim's places with the aggressor's wire on a track beside them, or on their track on the other layer."""
    theirs = routes.nets[aggressor].wire_nodes(slots)
    return sorted((index, k, layer) for index, k, layer in routes.nets[victim].wire_nodes(slots)
                  if {(index, k - 1, layer), (index, k + 1, layer), (index, k, 5 - layer)} & theirs)


def two_parallel_nets():
    """a and b each join an inverter's output to the next inverter but one, so both run over the middle slots."""
    return joined(inverter("p", "a", 300, 460), flipped(inverter("q", "b", 300, 460)), inverter("a", "c", 300, 460),
                  flipped(inverter("b", "d", 300, 460)))


@pytest.mark.parametrize("layers", [(2,), (2, 3)])
def test_nets_kept_apart_take_no_neighbouring_tracks(layers):
    slots = two_parallel_nets()
    routes = routed(slots, layers=layers, apart=(("a", ("b",)),))
    assert not side_by_side(routes, slots, "a", "b")


@pytest.mark.parametrize("layers", [(2,), (2, 3)])
def test_without_the_rule_the_same_nets_run_side_by_side(layers):
    slots = two_parallel_nets()
    routes = routed(slots, layers=layers)
    assert side_by_side(routes, slots, "a", "b")


@pytest.mark.parametrize("apart, clash", [((("a", ("b",)),), True), ((("b", ("a",)),), True), ((), False)])
def test_an_aggressor_over_or_beside_a_victim_is_a_clash_and_costs_more(apart, clash):
    slots = two_parallel_nets()
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    grid = route.Grid(slots, geometry, layers=(2, 3), apart=apart)
    grid.wires[3, 5, 2] = {"a"}
    grid.wires[3, 5, 3] = {"b"}
    assert (("w", 3, 5, 2) in route._clashes(grid)) == clash
    assert (grid.wire_cost("a", (3, 4, 3), 1.0) > grid.wire_cost("c", (3, 4, 3), 1.0)) == clash


@pytest.mark.parametrize("layers, grows", [((2, 3), True), ((2,), False)])
def test_a_split_slot_that_stays_too_close_costs_more_each_round_on_two_layers(layers, grows):
    slots = joined(inverter("g", "gb", 300, 460), transmission_gate("a", "b", "g", "gb", 500, 760),
                   inverter("b", "y", 500, 760))
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    grid = route.Grid(slots, geometry, layers=layers)
    index = next(iter(grid.splits))
    low, high = grid.splits[index][:2]
    grid.vias[index, 5] = {high}
    costs = []
    for rounds in range(3):
        grid.history["s", index] = rounds
        costs.append(grid.split_cost(low, index, [5], 1.0))
    assert costs[2] - costs[1] == costs[1] - costs[0]
    assert (costs[1] > costs[0]) == grows


def pin_row():
    """a is a pin reached from above at its middle bar, and joins bars on both sides of it."""
    slots = joined(inverter("p", "a", 300, 460), flipped(inverter("a", "c", 300, 460)), inverter("a", "d", 300, 460))
    for slot in slots:
        if slot.kind == "gate" and slot.n == "a":
            slot.pin = "top"
            break
    return slots


@pytest.mark.parametrize("layers, owner", [((2,), "a"), ((2, 3), "")])
def test_a_pin_access_place_is_kept_from_every_net_on_two_layers(layers, owner):
    slots = pin_row()
    runs = stack.place(slots)
    geometry = stack.Geometry(slots, runs)
    stack.pad_levels(slots, geometry)
    grid = route.Grid(slots, geometry, layers=layers)
    index = next(index for index, slot in enumerate(slots) if slot.pin == "top")
    assert grid.kept[index, stack.PIN_ACCESS[0]] == owner
    assert grid.intrudes("a", (index, stack.PIN_ACCESS[0], 2)) == (owner != "a")
    assert not grid.intrudes("b", (index, stack.PIN_ACCESS[0], 3))
    if owner != "a":
        grid.wires[index, stack.PIN_ACCESS[0], 2] = {"a"}
        assert ("w", index, stack.PIN_ACCESS[0], 2) in route._clashes(grid)


def test_no_metal2_lands_on_a_pin_access_place_of_a_two_layer_row():
    slots = pin_row()
    routes = routed(slots, layers=(2, 3))
    index = next(index for index, slot in enumerate(slots) if slot.pin == "top")
    grid_places = {(other, k) for other, k, layer in route.Grid(slots, stack.Geometry(slots, stack.place(slots)),
                                                               layers=(2, 3)).near_wires(index, stack.PIN_ACCESS[0])}
    for net in routes.nets.values():
        assert not {node[:2] for node in net.wire_nodes(slots) if node[2] == 2} & grid_places
