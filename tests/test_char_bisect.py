"""The search for a constraint's boundary and the judging of each copy, without ngspice."""

from pathlib import Path

import numpy as np
import pytest

import waves
from char import cells, constraints, corners, measure
from char.errors import CharError

LATCH = cells.cell("sfg_dlhq_1")
VDD = 1.2


class Judge:
    """Works at every offset from boundary on, and keeps each call's offsets."""

    def __init__(self, boundary):
        self.boundary, self.calls = boundary, []

    def __call__(self, offsets):
        self.calls.append(list(offsets))
        return [offset >= self.boundary for offset in offsets]


def test_bisection_stops_at_its_fixed_count():
    judge = Judge(37.3e-12)
    working, failing, runs = constraints.bisect(judge, 50e-12, 40e-12)
    assert runs == len(judge.calls) == 1 + constraints.NARROWINGS
    assert [len(call) for call in judge.calls] == [constraints.COPIES - 1] + [constraints.COPIES] * constraints.NARROWINGS
    spacing = 80e-12 / (constraints.COPIES - 2) / (constraints.COPIES + 1) ** constraints.NARROWINGS
    assert failing < 37.3e-12 <= working
    assert working - failing == pytest.approx(spacing, rel=1e-9)


def test_more_narrowings_narrow_further():
    judge = Judge(37.3e-12)
    working, failing, runs = constraints.bisect(judge, 50e-12, 40e-12, narrowings=4)
    assert runs == 5
    assert working - failing == pytest.approx(80e-12 / (constraints.COPIES - 2) / (constraints.COPIES + 1) ** 4, rel=1e-9)


@pytest.mark.parametrize("boundary, moves", [(-30e-12, 1), (-200e-12, 2), (150e-12, 1), (600e-12, 3)])
def test_window_moves_until_it_brackets(boundary, moves):
    judge = Judge(boundary)
    working, failing, runs = constraints.bisect(judge, 50e-12, 40e-12)
    assert runs == 1 + moves + constraints.NARROWINGS
    assert failing < boundary <= working


@pytest.mark.parametrize("verdict", [False, True])
def test_a_cell_that_never_changes_fails_loudly(verdict):
    calls = []

    def judge(offsets):
        calls.append(offsets)
        return [verdict] * len(offsets)

    with pytest.raises(CharError, match=f"no boundary found in {constraints.SEARCHES} runs: the cell {'works' if verdict else 'fails'} at every offset"):
        constraints.bisect(judge, 50e-12, 40e-12)
    assert len(calls) == constraints.SEARCHES


def test_boundary_just_past_the_last_search():
    """A boundary just above the lowest offset that the allowed searches reach is found; one just below it is not."""
    always = Judge(-1.0)
    with pytest.raises(CharError, match="no boundary found"):
        constraints.bisect(always, 50e-12, 40e-12)
    reach = min(min(call) for call in always.calls)
    assert reach < -1e-9
    working, failing, runs = constraints.bisect(Judge(reach * 0.999), 50e-12, 40e-12)
    assert runs == constraints.SEARCHES + constraints.NARROWINGS
    with pytest.raises(CharError, match="no boundary found"):
        constraints.bisect(Judge(reach * 1.001), 50e-12, 40e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_a_working_offset_below_a_failure_is_not_trusted(order):
    offsets = [10e-12, 20e-12, 30e-12, 40e-12][::order]
    results = [False, True, False, True][::order]
    failing, working = constraints._bracket(offsets, results, None, None)
    assert (failing, working) == (30e-12, 40e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_keeps_the_greatest_failure_and_the_least_work_above_it(order):
    offsets = [12e-12, 14e-12, 16e-12, 18e-12][::order]
    results = [False, False, True, True][::order]
    assert constraints._bracket(offsets, results, 10e-12, 20e-12) == (14e-12, 16e-12)
    assert constraints._bracket(offsets, [False] * 4, 10e-12, 20e-12) == (18e-12, 20e-12)
    assert constraints._bracket(offsets, [True] * 4, 10e-12, 20e-12) == (10e-12, 12e-12)


@pytest.mark.parametrize("values", [[120e-12, 80e-12], [80e-12, 120e-12]])
def test_pulse_width_serves_both_levels(values):
    assert constraints.greatest(values) == 120e-12


def test_no_level_to_choose_from():
    with pytest.raises(CharError):
        constraints.greatest([])


# Judging a copy

def ramp_wave(start, crossing, rising, ending=None):
    """An output that moves linearly through half the supply at crossing, from its rail to the other over 40 ps."""
    time = np.linspace(0, 1e-9, 2001)
    share = np.clip((time - crossing) / 40e-12 + 0.5, 0, 1)
    volts = VDD * (share if rising else 1 - share)
    if ending is not None:
        volts[-1] = ending
    return time, volts


def switching(origin=100e-12):
    return constraints.Race({"D": 0, "GATE": 1}, {"D": [(origin, 50e-12)]}, origin, 0, 1)


def standing():
    return constraints.Race({"D": 0, "GATE": 1}, {"GATE": [(100e-12, 50e-12)]}, 100e-12, 0, 0)


def test_delay_by_hand():
    delay, glitch, ends = constraints.outcome(*ramp_wave(0, 300e-12, True), switching(), VDD)
    assert delay == pytest.approx(200e-12, abs=0.01e-12)
    assert ends and glitch == pytest.approx(1.0)


def test_missing_crossing_is_no_delay():
    time = np.linspace(0, 1e-9, 101)
    delay, glitch, ends = constraints.outcome(time, np.full_like(time, 0.01), switching(), VDD)
    assert delay == np.inf and not ends
    assert not constraints.works((delay, glitch, ends), (200e-12, 0.0, True), switching())
    with pytest.raises(CharError, match="never takes its new level"):
        constraints.check_reference((delay, glitch, ends), switching(), "setup", 1e-9)


def test_a_reference_that_takes_the_level_and_loses_it_fails():
    time, volts = ramp_wave(0, 300e-12, True)
    volts = np.where(time > 700e-12, 0.0, volts)
    found = constraints.outcome(time, volts, switching(), VDD)
    assert np.isfinite(found[0]) and not found[2]
    with pytest.raises(CharError, match="takes its new level but does not keep it"):
        constraints.check_reference(found, switching(), "setup", 1e-9)


def test_a_late_crossing_counts_from_the_last_one():
    time, volts = ramp_wave(0, 300e-12, True)
    volts = np.where((time > 500e-12) & (time < 600e-12), 0.0, volts)
    delay, _, ends = constraints.outcome(time, volts, switching(), VDD)
    assert delay == pytest.approx(500e-12, abs=1e-12)
    assert ends


@pytest.mark.parametrize("share, expected", [(0.999, True), (1.001, False)])
def test_pushout_just_inside_and_past(share, expected):
    reference = (200e-12, 0.0, True)
    late = 200e-12 * (1 + constraints.PUSHOUT * share)
    found = constraints.outcome(*ramp_wave(0, 100e-12 + late, True), switching(), VDD)
    assert constraints.works(found, reference, switching()) is expected


@pytest.mark.parametrize("share, expected", [(0.999, True), (1.001, False)])
def test_glitch_just_inside_and_past(share, expected):
    time = np.linspace(0, 1e-9, 1001)
    volts = np.zeros_like(time)
    volts[500] = VDD * (0.02 + constraints.GLITCH * share)
    found = constraints.outcome(time, volts, standing(), VDD)
    assert constraints.works(found, (np.inf, 0.02, True), standing()) is expected


@pytest.mark.parametrize("share, expected", [(0.999, True), (1.001, False)])
def test_end_level_just_inside_and_past(share, expected):
    found = constraints.outcome(*ramp_wave(0, 300e-12, True, VDD * (1 - constraints.ENDED * share)), switching(), VDD)
    assert constraints.works(found, (200e-12, 0.0, True), switching()) is expected


def test_reference_that_loses_its_level_fails():
    time = np.linspace(0, 1e-9, 101)
    volts = np.where(time > 0.5e-9, VDD, 0.0)
    with pytest.raises(CharError, match="does not keep its level"):
        constraints.check_reference(constraints.outcome(time, volts, standing(), VDD), standing(), "hold", 1e-9)


@pytest.mark.parametrize("share, fails", [(0.501, False), (0.499, True)])
def test_boundary_near_the_reference(share, fails):
    far = 2e-9
    working = far - constraints.FAR * share
    if fails:
        with pytest.raises(CharError, match="too near the reference"):
            constraints.check_boundary(working, far, "setup")
    else:
        constraints.check_boundary(working, far, "setup")


# Stimuli

def edge_times(race, pin):
    return [time for time, _ in race.edges[pin]]


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_setup_and_hold_put_the_data_edge_on_its_side(offset):
    slews = (0.1e-9, 0.3e-9)
    setup = constraints.race(LATCH, constraints.constraint(LATCH, "setup_rise"), 1, offset, slews)
    assert edge_times(setup, "GATE")[0] - edge_times(setup, "D")[0] == pytest.approx(offset, abs=1e-18)
    assert (setup.start, setup.before, setup.after, setup.origin) == ({"D": 0, "GATE": 1}, 0, 1, edge_times(setup, "D")[0])
    hold = constraints.race(LATCH, constraints.constraint(LATCH, "hold_fall"), 0, offset, slews)
    assert edge_times(hold, "D")[0] - edge_times(hold, "GATE")[0] == pytest.approx(offset, abs=1e-18)
    assert (hold.start, hold.before, hold.after) == ({"D": 1, "GATE": 1}, 1, 1)
    for race in (setup, hold):
        assert min(time - ramp / 2 for edges in race.edges.values() for time, ramp in edges) >= measure.LEAD


def test_a_pulse_writes_the_other_level_first():
    pulse = constraints.race(LATCH, constraints.constraint(LATCH, "pulse"), 1, 80e-12, (0.03e-9, 0.03e-9))
    opening, closing = edge_times(pulse, "GATE")[1:]
    assert closing - opening == pytest.approx(80e-12, abs=1e-18)
    assert pulse.start == {"D": 0, "GATE": 1} and edge_times(pulse, "D")[0] < opening
    assert edge_times(pulse, "GATE")[0] < edge_times(pulse, "D")[0]
    assert (pulse.before, pulse.after, pulse.origin) == (0, 1, opening)


def test_pulse_shorter_than_its_ramps_stops_short():
    points = measure.waveform(0, [(1e-9, 100e-12), (1.04e-9, 100e-12)], VDD)
    assert max(volts for _, volts in points) == pytest.approx(VDD * 0.4, rel=1e-9)
    assert points[-1][1] == 0


def test_grid_order_walks_to_neighbours():
    order = constraints.grid_order(3, 3)
    assert sorted(order) == [(row, column) for row in range(3) for column in range(3)]
    assert all(abs(a[0] - b[0]) + abs(a[1] - b[1]) == 1 for a, b in zip(order, order[1:]))


# A whole table, with a model of the latch in place of ngspice

CASES = Path(__file__).parent / "cases"


Quiet = waves.Quiet


def model(boundary, kind):
    """simulate() for a latch whose Q takes the new level 100 ps after its origin where the offset reaches
    boundary(level, slews), and never otherwise."""
    def simulate(session, cell, races, vdd):
        end = max(race.last for race in races) + 1e-9
        time = np.linspace(0, end, 20001)
        waves = []
        for race in races:
            gate, data = [at for at, _ in race.edges["GATE"]], [at for at, _ in race.edges["D"]]
            offset = gate[-1] - gate[-2] if kind == "pulse" else (gate[0] - data[0]) * (1 if kind == "setup" else -1)
            ramps = (race.edges["D"][0][1], race.edges["GATE"][-1][1])
            moves = offset >= boundary(race.after if kind != "hold" else 1 - race.before, ramps)
            if race.before == race.after:
                level = np.where(moves, race.before, np.where(time > max(data) + 100e-12, 1 - race.before, race.before))
            else:
                level = np.where(moves & (time > race.origin + 100e-12), race.after, race.before)
            waves.append(VDD * level.astype(float))
        return time, waves
    return simulate


def table(monkeypatch, tmp_path, name, boundary):
    latch = cells.cell("sfg_dlhq_1")
    item = constraints.constraint(latch, name)
    monkeypatch.setattr(constraints.spice, "Session", Quiet)
    monkeypatch.setattr(constraints, "simulate", model(boundary, item.kind))
    return constraints.table(latch, corners.corner("tt"), CASES / "sfg_dlhq_1_stuck.spice", tmp_path, item)


@pytest.mark.parametrize("name", ["setup_rise", "hold_fall"])
def test_table_follows_the_boundary_at_its_fixed_counts(monkeypatch, tmp_path, name):
    def boundary(level, ramps):
        return 40e-12 + 0.2 * ramps[0] - 0.1 * ramps[1]

    values, record, _ = table(monkeypatch, tmp_path, name, boundary)
    ramps = np.array(constraints.SLEWS) / 0.6
    expected = 40e-12 + 0.2 * ramps[:, None] - 0.1 * ramps[None, :]
    assert (values >= expected).all() and (values - expected < 5e-12).all()
    assert [point["runs"] for point in record] == [1 + constraints.FIRST_NARROWINGS] + [1 + constraints.NARROWINGS] * 8
    assert [tuple(point["slews_s"]) for point in record][:4] == [(0.03e-9, 0.03e-9), (0.03e-9, 0.1e-9), (0.03e-9, 0.3e-9), (0.1e-9, 0.3e-9)]


def test_boundary_beyond_the_first_reference_is_found_again(monkeypatch, tmp_path):
    values, record, _ = table(monkeypatch, tmp_path, "setup_rise", lambda level, ramps: 1.2e-9)
    assert values[0, 0] == pytest.approx(1.2e-9, abs=1e-12)
    assert record[0]["reference_s"] > 2e-9
    first = record[0]["runs"]
    assert first > 2 * (1 + constraints.FIRST_NARROWINGS)


@pytest.mark.parametrize("slower", [1, 0])
def test_pulse_width_is_the_greater_of_the_two_levels(monkeypatch, tmp_path, slower):
    def boundary(level, ramps):
        return 120e-12 if level == slower else 80e-12

    values, record, _ = table(monkeypatch, tmp_path, "pulse", boundary)
    assert values.shape == (3,)
    assert (values >= 120e-12).all() and (values < 124e-12).all()
    assert sorted({point["level"] for point in record}) == [0, 1]


def test_reference_moves_out_for_a_slow_cell(monkeypatch, tmp_path):
    """The reference at 1.4 ns fails a cell that needs 1.5 ns; the second attempt places it 2 ns beyond the window."""
    values, record, _ = table(monkeypatch, tmp_path, "setup_fall", lambda level, ramps: 1.5e-9)
    assert values[0, 0] == pytest.approx(1.5e-9, abs=4e-12)
    assert record[0]["reference_s"] == pytest.approx(0.4e-9 + 2 * constraints.FAR)


def test_reference_that_fails_every_attempt_fails_loudly(monkeypatch, tmp_path):
    calls = []
    boundary = 0.4e-9 + 2 ** (constraints.ATTEMPTS - 1) * constraints.FAR * 1.001

    def counted(level, ramps):
        calls.append(level)
        return boundary

    with pytest.raises(constraints.ReferenceFailed, match="never takes its new level"):
        table(monkeypatch, tmp_path, "setup_rise", counted)
    assert len(calls) == constraints.ATTEMPTS * constraints.COPIES
