"""The flip-flop in the cell table, its arcs, states and constraint races, and its constraint tables with a model of
the cell in place of ngspice."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waves
from char import cells, constraints, corners, measure, run
from char.errors import CharError

CASES = Path(__file__).parent / "cases"
FLOP = cells.cell("sfg_dfrbq_1")
KIT = cells.cell("sg13g2_dfrbp_1")
VDD = 1.2


def next_state(before, after, state):
    """The state of a rising-edge flip-flop with an active-low clear, after its inputs move from before to after."""
    if not after["RESET_B"]:
        return 0
    if not before["CLK"] and after["CLK"]:
        return before["D"]
    return state


# The cell table

def test_table_entries():
    assert (FLOP.inputs, FLOP.outputs, FLOP.footprint) == (("CLK", "D", "RESET_B"), ("Q",), "dfrbq")
    assert (KIT.inputs, KIT.outputs, KIT.footprint) == (("CLK", "D", "RESET_B"), ("Q", "Q_N"), "dfrbp")
    for cell in (FLOP, KIT):
        assert cell.flop == cells.FlipFlop("CLK", "D", "RESET_B") and cell.flop.states == ("IQ", "IQN")
        assert cells.storage(cell) is cell.flop and cell.latch is None
    assert dict(KIT.functions) == {"Q": "IQ", "Q_N": "IQN"}
    assert cells.storage(cells.cell("sfg_inv_1")) is None


def test_output_must_show_the_state():
    odd = cells.Cell("odd", ("CLK", "D", "RESET_B"), (("Q", "IQ"), ("Y", "D&CLK")), flop=cells.FlipFlop("CLK", "D", "RESET_B"))
    with pytest.raises(CharError, match="IQ or IQN"):
        cells.arcs(odd)
    inverted = cells.Cell("inverted", ("CLK", "D", "RESET_B"), (("QN", "IQN"),), flop=cells.FlipFlop("CLK", "D", "RESET_B"))
    assert cells.watched(inverted) == ("QN", 1)
    assert cells.watched(KIT) == ("Q", 0)


def test_flop_arcs():
    found = [(arc.input, arc.output_edge, arc.kind, dict(arc.side), dict(arc.stored)) for arc in cells.arcs(FLOP)]
    assert found == [("CLK", 1, "rising_edge", {"D": 1, "RESET_B": 1}, {"Q": 0}), ("CLK", 0, "rising_edge", {"D": 0, "RESET_B": 1}, {"Q": 1})] + [
        ("RESET_B", 0, "clear", {"CLK": clock, "D": data}, {"Q": 1}) for clock in (0, 1) for data in (0, 1)]
    assert cells.senses(FLOP, cells.arcs(FLOP)) == {("CLK", "Q"): "non_unate", ("RESET_B", "Q"): "positive_unate"}
    assert cells.kinds(FLOP) == {("CLK", "Q"): "rising_edge", ("RESET_B", "Q"): "clear"}
    assert {arc.together for arc in cells.arcs(FLOP)} == {1}


def test_kit_flop_has_an_inverted_output_that_shares_each_edge():
    assert cells.senses(KIT, cells.arcs(KIT)) == {("CLK", "Q"): "non_unate", ("RESET_B", "Q"): "positive_unate",
                                                  ("CLK", "Q_N"): "non_unate", ("RESET_B", "Q_N"): "negative_unate"}
    assert cells.kinds(KIT)["RESET_B", "Q_N"] == "preset"
    assert {arc.together for arc in cells.arcs(KIT)} == {2}
    for arc in cells.arcs(KIT):
        stored = dict(arc.stored)
        assert stored["Q"] == 1 - stored["Q_N"]
        assert stored[arc.output] == 1 - arc.output_edge


@pytest.mark.parametrize("cell", [FLOP, KIT])
def test_every_arc_turns_its_output_and_every_quiet_edge_none(cell):
    """Walked through a model of the flip-flop: each arc's route writes its stored state, and its edge moves the
    output as the arc says; each quiet edge leaves the state as it was."""
    output, inverted = cells.watched(cell)
    for arc in cells.arcs(cell) + cells.quiet_edges(cell):
        route = cells.approach(cell, arc)
        assert not route[0]["RESET_B"], "the operating point must be cleared"
        state = 0
        for before, after in zip(route, route[1:]):
            state = next_state(before, after, state)
        assert state == dict(arc.stored)[output] ^ inverted
        start = route[-1]
        moved = next_state(start, start | {arc.input: arc.input_edge}, state)
        if arc.output_edge is None:
            assert moved == state, arc
        else:
            assert moved ^ dict(cell.functions)[arc.output].endswith("N") == arc.output_edge, arc
    assert len(cells.quiet_edges(cell)) == 30


def test_quiet_groups_are_the_states():
    found = {pin: [(condition, sorted(arc.input_edge for arc in group)) for condition, group in groups]
             for pin, groups in cells.quiet_groups(FLOP).items()}
    assert found == {
        "D": [("CLK&RESET_B&Q", [0, 1]), ("CLK&RESET_B&!Q", [0, 1]), ("CLK&!RESET_B&!Q", [0, 1]),
              ("!CLK&RESET_B&Q", [0, 1]), ("!CLK&RESET_B&!Q", [0, 1]), ("!CLK&!RESET_B&!Q", [0, 1])],
        "CLK": [("D&RESET_B&Q", [0, 1]), ("D&RESET_B&!Q", [0]), ("D&!RESET_B&!Q", [0, 1]),
                ("!D&RESET_B&!Q", [0, 1]), ("!D&RESET_B&Q", [0]), ("!D&!RESET_B&!Q", [0, 1])],
        "RESET_B": [("CLK&D&!Q", [0, 1]), ("CLK&!D&!Q", [0, 1]), ("!CLK&D&!Q", [0, 1]), ("!CLK&!D&!Q", [0, 1])]}
    inverted = cells.Cell("inverted", ("CLK", "D", "RESET_B"), (("QN", "IQN"),), flop=cells.FlipFlop("CLK", "D", "RESET_B"))
    assert cells.quiet_groups(inverted)["RESET_B"][0][0] == "CLK&D&QN"
    assert [condition for condition, _ in cells.quiet_groups(KIT)["D"]][:2] == ["CLK&RESET_B&Q", "CLK&RESET_B&!Q"]
    assert cells.quiet_groups(cells.cell("sfg_inv_1")) == {}


def test_quiet_edges_meet_their_conditions():
    """Each quiet edge's state meets its group's condition, and no other group's of its pin, so that the Liberty's
    when covers exactly what was simulated."""
    for pin, groups in cells.quiet_groups(FLOP).items():
        for condition, group in groups:
            for arc in group:
                levels = dict(arc.side) | dict(arc.stored)
                assert [cells.evaluate(other, levels) for other, _ in groups].count(1) == 1
                assert cells.evaluate(condition, levels) == 1, arc


def test_routes_write_the_state():
    assert cells.route(FLOP, {"CLK": 0, "D": 1, "RESET_B": 1}, {"Q": 0}) == [{"CLK": 0, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1, "RESET_B": 1}]
    assert cells.route(FLOP, {"CLK": 1, "D": 0, "RESET_B": 1}, {"Q": 1}) == [
        {"CLK": 0, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 0, "RESET_B": 1}]
    assert cells.route(FLOP, {"CLK": 1, "D": 1, "RESET_B": 1}, {"Q": 1}) == [
        {"CLK": 0, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1}]
    assert cells.route(FLOP, {"CLK": 1, "D": 1, "RESET_B": 0}, {"Q": 0}) == [{"CLK": 1, "D": 1, "RESET_B": 0}]
    assert cells.route(KIT, {"CLK": 0, "D": 0, "RESET_B": 1}, {"Q": 0, "Q_N": 1}) == [
        {"CLK": 0, "D": 0, "RESET_B": 0}, {"CLK": 0, "D": 0, "RESET_B": 1}]


def test_a_stored_one_under_clear_is_refused():
    with pytest.raises(CharError, match="cannot hold Q=1 while RESET_B is low"):
        cells.route(FLOP, {"CLK": 0, "D": 1, "RESET_B": 0}, {"Q": 1})


def test_stored_states_name_the_stored_level():
    assert [cells.when(levels) for levels in cells.stored_states(FLOP)] == [
        "!CLK&!D&!RESET_B&!Q", "!CLK&!D&RESET_B&!Q", "!CLK&!D&RESET_B&Q", "!CLK&D&!RESET_B&!Q", "!CLK&D&RESET_B&!Q", "!CLK&D&RESET_B&Q",
        "CLK&!D&!RESET_B&!Q", "CLK&!D&RESET_B&!Q", "CLK&!D&RESET_B&Q", "CLK&D&!RESET_B&!Q", "CLK&D&RESET_B&!Q", "CLK&D&RESET_B&Q"]
    assert cells.when(cells.stored_states(KIT)[2]) == "!CLK&!D&RESET_B&Q&!Q_N"


def test_flop_tasks_put_the_constraint_tables_first():
    found = [kind for _, _, kind in run.tasks([corners.corner("tt")], [FLOP])]
    assert found == ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery_rise", "removal_rise",
                     "pulse_clk_high", "pulse_clk_low", "pulse_reset_b_low", "rise", "fall", "quiet", "leakage"]


def test_flop_without_a_netlist_fails_and_writes_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "char.run", "--corner", "tt", "--cell", "sfg_dfrbq_1", "--netlists", str(tmp_path),
                           "--lef", str(CASES), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work")],
                          cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no netlist for sfg_dfrbq_1" in done.stderr
    assert not (tmp_path / "lib").exists() and not (tmp_path / "work").exists()


def test_constraints_of_a_flop():
    found = {item.name: (item.pin, item.related, item.timing_type, item.table) for item in constraints.constraints(FLOP)}
    assert found == {
        "setup_rise": ("D", "CLK", "setup_rising", "rise_constraint"), "setup_fall": ("D", "CLK", "setup_rising", "fall_constraint"),
        "hold_rise": ("D", "CLK", "hold_rising", "rise_constraint"), "hold_fall": ("D", "CLK", "hold_rising", "fall_constraint"),
        "recovery_rise": ("RESET_B", "CLK", "recovery_rising", "rise_constraint"),
        "removal_rise": ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
        "pulse_clk_high": ("CLK", "CLK", "min_pulse_width", "rise_constraint"),
        "pulse_clk_low": ("CLK", "CLK", "min_pulse_width", "fall_constraint"),
        "pulse_reset_b_low": ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")}
    with pytest.raises(CharError, match="has no constraint pulse"):
        constraints.constraint(FLOP, "pulse")
    assert constraints.constraint(cells.cell("sfg_dlhq_1"), "pulse").timing_type == "min_pulse_width"
    assert constraints.constraint(cells.cell("sfg_dlhq_1"), "hold_fall").timing_type == "hold_falling"


# Races

def last_edge(race, pin):
    return race.edges[pin][-1][0]


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
@pytest.mark.parametrize("edge", [1, 0])
def test_setup_and_hold_put_the_data_edge_on_its_side(offset, edge):
    slews = (0.1e-9, 0.3e-9)
    setup = constraints.race(FLOP, constraints.constraint(FLOP, f"setup_{('fall', 'rise')[edge]}"), edge, offset, slews)
    assert last_edge(setup, "CLK") - last_edge(setup, "D") == pytest.approx(offset, abs=1e-18)
    assert (setup.before, setup.after, setup.origin) == (1 - edge, edge, last_edge(setup, "CLK"))
    hold = constraints.race(FLOP, constraints.constraint(FLOP, f"hold_{('fall', 'rise')[edge]}"), edge, offset, slews)
    assert last_edge(hold, "D") - last_edge(hold, "CLK") == pytest.approx(offset, abs=1e-18)
    assert (hold.before, hold.after, hold.origin) == (edge, 1 - edge, last_edge(hold, "CLK"))
    for race in (setup, hold):
        assert race.edges["D"][-1][1] == pytest.approx(0.1e-9 / 0.6) and race.edges["CLK"][-1][1] == pytest.approx(0.3e-9 / 0.6)
        assert min(time - ramp / 2 for time, ramp in (race.edges["D"][-1], race.edges["CLK"][-1])) >= race.begin + measure.LEAD
        assert race.start["RESET_B"] == 0


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_recovery_and_removal_put_the_clear_edge_on_its_side(offset):
    slews = (0.1e-9, 0.03e-9)
    recovery = constraints.race(FLOP, constraints.constraint(FLOP, "recovery_rise"), 1, offset, slews)
    removal = constraints.race(FLOP, constraints.constraint(FLOP, "removal_rise"), 1, offset, slews)
    assert last_edge(recovery, "CLK") - last_edge(recovery, "RESET_B") == pytest.approx(offset, abs=1e-18)
    assert last_edge(removal, "RESET_B") - last_edge(removal, "CLK") == pytest.approx(offset, abs=1e-18)
    for race, after in ((recovery, 1), (removal, 0)):
        assert race.start == {"CLK": 0, "D": 1, "RESET_B": 0} and race.begin == 0 and "D" not in race.edges
        assert (race.before, race.after, race.origin) == (0, after, last_edge(race, "CLK"))


@pytest.mark.parametrize("level", [1, 0])
def test_clock_pulses_capture_the_other_level(level):
    high = constraints.race(FLOP, constraints.constraint(FLOP, "pulse_clk_high"), level, 80e-12, (0.03e-9, 0.03e-9))
    low = constraints.race(FLOP, constraints.constraint(FLOP, "pulse_clk_low"), level, 80e-12, (0.03e-9, 0.03e-9))
    for race, first in ((high, 0), (low, 1)):
        (opening, _), (closing, _) = race.edges["CLK"][-2:]
        assert closing - opening == pytest.approx(80e-12, abs=1e-18)
        assert (race.before, race.after) == (1 - level, level)
        assert opening > race.begin > max(time for time, _ in race.edges.get("D", [(0, 0)]))
    assert high.origin == high.edges["CLK"][-2][0] and low.origin == low.edges["CLK"][-1][0]


@pytest.mark.parametrize("level", [1, 0])
def test_clear_pulse_clears_a_stored_one_with_the_clock_at_level(level):
    race = constraints.race(FLOP, constraints.constraint(FLOP, "pulse_reset_b_low"), level, 90e-12, (0.1e-9, 0.1e-9))
    (falling, _), (rising, _) = race.edges["RESET_B"][-2:]
    assert rising - falling == pytest.approx(90e-12, abs=1e-18)
    assert (race.before, race.after, race.origin) == (1, 0, falling)
    assert len(race.edges["CLK"]) % 2 == level


def test_kit_flop_races_watch_q():
    race = constraints.race(KIT, constraints.constraint(KIT, "setup_fall"), 0, 50e-12, (0.1e-9, 0.1e-9))
    assert (race.before, race.after) == (1, 0)


def test_output_is_judged_after_the_writing_edges():
    """A standing output that moved while its state was written, up to begin, has no glitch; one sample later it has."""
    time = np.linspace(0, 10e-9, 1001)
    volts = np.where(time < 3e-9, VDD, 0.0)
    found = {}
    for begin in (3e-9, 2.99e-9):
        race = constraints.Race({"CLK": 0}, {"CLK": [(8e-9, 50e-12)]}, 8e-9, 0, 0, begin=begin)
        found[begin] = constraints.outcome(time, volts, race, VDD)
    assert found[3e-9][1:] == (0.0, True)
    assert found[2.99e-9][1:] == (1.0, True)


# A whole table, with a model of the flip-flop in place of ngspice

Quiet = waves.Quiet


def model(item, boundary):
    """simulate() for a flip-flop whose Q takes its new level 100 ps after the origin where the race's offset reaches
    boundary(level, slews), and otherwise never does, or for a standing race turns over."""
    def offset_of(race):
        if item.kind == "pulse":
            return race.edges[item.pin][-1][0] - race.edges[item.pin][-2][0]
        pin, clock = last_edge(race, item.pin), last_edge(race, "CLK")
        return clock - pin if item.kind in ("setup", "recovery") else pin - clock

    def simulate(session, cell, races, vdd):
        time = np.linspace(0, max(race.last for race in races) + 1e-9, 40001)
        waves = []
        for race in races:
            clock = (race.start["CLK"] + len(race.edges.get("CLK", []))) % 2
            level = clock if item.pin == "RESET_B" and item.kind == "pulse" else race.after
            ramps = (race.edges[item.pin][-1][1], race.edges["CLK" if item.kind != "pulse" else item.pin][-1][1])
            works = offset_of(race) >= boundary(level, ramps)
            if race.before == race.after:
                wave = np.where(works | (time < race.origin + 100e-12), race.before, 1 - race.before)
            else:
                wave = np.where(works & (time > race.origin + 100e-12), race.after, race.before)
            waves.append(VDD * wave.astype(float))
        return time, waves
    return simulate


def table(monkeypatch, tmp_path, name, boundary):
    item = constraints.constraint(FLOP, name)
    monkeypatch.setattr(constraints.spice, "Session", Quiet)
    monkeypatch.setattr(constraints, "simulate", model(item, boundary))
    return constraints.table(FLOP, corners.corner("tt"), CASES / "sfg_dfrbq_1_stuck.spice", tmp_path, item)


@pytest.mark.parametrize("name", ["setup_fall", "hold_rise", "recovery_rise", "removal_rise"])
def test_table_follows_the_boundary_at_its_fixed_counts(monkeypatch, tmp_path, name):
    def boundary(level, ramps):
        return -30e-12 + 0.2 * ramps[0] - 0.1 * ramps[1]

    values, record, _ = table(monkeypatch, tmp_path, name, boundary)
    ramps = np.array(constraints.SLEWS) / 0.6
    expected = -30e-12 + 0.2 * ramps[:, None] - 0.1 * ramps[None, :]
    assert (values >= expected).all() and (values - expected < 5e-12).all()
    assert [point["runs"] for point in record] == [1 + constraints.FIRST_NARROWINGS] + [1 + constraints.NARROWINGS] * 8


@pytest.mark.parametrize("name", ["pulse_clk_high", "pulse_clk_low", "pulse_reset_b_low"])
@pytest.mark.parametrize("slower", [1, 0])
def test_pulse_width_is_the_greater_of_the_two_levels(monkeypatch, tmp_path, name, slower):
    def boundary(level, ramps):
        return 150e-12 if level == slower else 90e-12

    values, record, _ = table(monkeypatch, tmp_path, name, boundary)
    assert values.shape == (3,)
    assert (values >= 150e-12).all() and (values < 154e-12).all()
    assert sorted({point["level"] for point in record}) == [0, 1]


def test_flop_that_never_captures_fails_its_reference(monkeypatch, tmp_path):
    with pytest.raises(constraints.ReferenceFailed, match="never takes its new level"):
        table(monkeypatch, tmp_path, "recovery_rise", lambda level, ramps: 1.0)


def test_table_of_a_cell_without_storage_is_refused(tmp_path):
    item = constraints.constraint(FLOP, "setup_rise")
    with pytest.raises(CharError, match="neither a latch nor a flip-flop"):
        constraints.table(cells.cell("sfg_inv_1"), corners.corner("tt"), CASES / "sfg_inv_1.spice", tmp_path, item)


# Figures

SLEW, LOAD = 0.1e-9, 0.01e-12


@pytest.mark.parametrize("order", [(300e-12, 200e-12), (200e-12, 300e-12)])
def test_clear_delay_is_that_of_the_slowest_side_state(order):
    clears = [arc for arc in cells.arcs(FLOP) if arc.input == "RESET_B"]
    timing = [arc for arc in cells.arcs(FLOP) if arc.input == "CLK"]
    delays = dict(zip(clears, [order[0], 100e-12, 150e-12, order[1]]))
    figures = {}
    for slew in measure.SLEWS:
        for load in measure.LOADS:
            for arc in clears:
                figures[arc, slew, load] = {"delay": delays[arc], "transition": delays[arc] / 10, "energy": 1e-15, "capacitance": 4e-15}
            for arc in timing:
                figures[arc, slew, load] = {"delay": 150e-12, "transition": 20e-12, "energy": 2e-15, "capacitance": 2e-15}
    for arc in cells.quiet_edges(FLOP):
        figures[arc, SLEW, measure.LOADS[0]] = {"energy": 1e-15, "capacitance": 3e-15}
    found, _ = measure.tables(FLOP, figures)
    assert set(found["RESET_B", "Q"]) == {"cell_fall", "fall_transition", "fall_power"}
    assert found["RESET_B", "Q"]["cell_fall"][2, 2] == 300e-12
    assert found["RESET_B", "Q"]["fall_transition"][2, 2] == 30e-12


def test_energy_is_shared_by_the_outputs_that_an_edge_turns():
    """Two outputs of 10 fF: the supply gives 100 fC and the ground takes 20 fC back at 1.2 V, a mean of 72 fJ, less
    2 x 7.2 fJ for the loads, shared by two."""
    arc = next(arc for arc in cells.arcs(KIT) if arc.input == "CLK" and arc.output == "Q_N")
    trial = measure.Trial(arc, SLEW, LOAD)
    values = {"first0": VDD * (1 - arc.output_edge), "last0": VDD * arc.output_edge, "delay0": 1e-10, "slew0": 2e-11}
    found = measure.reduce_trial(trial, values, 0, VDD, {"vdd": 100e-15, "vss": -20e-15, "clk": -3.6e-15})
    assert found["energy"] == pytest.approx((72e-15 - 14.4e-15) / 2, rel=1e-12, abs=0)
    assert found["capacitance"] == pytest.approx(3e-15, rel=1e-12, abs=0)
    alone = next(arc for arc in cells.arcs(FLOP) if arc.input == "CLK" and arc.output_edge == 0)
    values["first0"], values["last0"] = VDD, 0.0
    assert measure.reduce_trial(measure.Trial(alone, SLEW, LOAD), values, 0, VDD, {"vdd": 100e-15, "vss": -20e-15, "clk": 0.0})["energy"] == \
        pytest.approx(72e-15 - 7.2e-15, rel=1e-12, abs=0)


def test_quiet_energy_of_each_state_by_edge():
    """Every quiet run has its own energy, rising edges twice the falling ones, so that a mix of states or of edges
    shows."""
    figures = {}
    for at, arc in enumerate(cells.quiet_edges(FLOP)):
        for slew in measure.SLEWS:
            figures[arc, slew, measure.LOADS[0]] = {"energy": (at + 1) * 1e-15 * (1 + arc.input_edge), "capacitance": 1e-15}
    found = measure.quiet_tables(FLOP, figures)
    for pin, groups in cells.quiet_groups(FLOP).items():
        assert [entry["when"] for entry in found[pin]] == [condition for condition, _ in groups]
        for entry, (_, group) in zip(found[pin], groups):
            for arc in group:
                name = ("fall_power", "rise_power")[arc.input_edge]
                energy = (cells.quiet_edges(FLOP).index(arc) + 1) * 1e-15 * (1 + arc.input_edge)
                assert entry[name] == pytest.approx(np.full(5, energy), rel=1e-12, abs=0)
    assert "rise_power" not in found["CLK"][1] and found["CLK"][1]["when"] == "D&RESET_B&!Q"
    del figures[cells.quiet_edges(FLOP)[-1], measure.SLEWS[0], measure.LOADS[0]]
    with pytest.raises(CharError, match="lacks the quiet run of RESET_B"):
        measure.quiet_tables(FLOP, figures)


def test_latch_keeps_one_quiet_group_for_each_input():
    latch = cells.cell("sfg_dlhq_1")
    figures = {(arc, slew, measure.LOADS[0]): {"energy": 1e-15 * (at + 1), "capacitance": 1e-15}
               for at, arc in enumerate(cells.quiet_edges(latch)) for slew in measure.SLEWS}
    found = measure.quiet_tables(latch, figures)
    assert {pin: entry["when"] for pin, entry in found.items()} == {"D": "!GATE", "GATE": "(D&Q)|(!D&!Q)"}
    assert found["D"]["rise_power"][0] == pytest.approx(1.5e-15) and found["GATE"]["fall_power"][0] == pytest.approx(7.5e-15)
