"""The pre-layout benches' own reading and judging: a missing or garbled input fails, never reads as zero."""

import pytest

from char.errors import CharError
from study.latch_prelayout import bench, function, margin, match, retention

VDD = 1.2
NAMES = ["q", "n1"]
HEADER = " time            v(q)            v(xdut.n1)\n"


def waves_file(tmp_path, body, header=HEADER):
    path = tmp_path / "waves.txt"
    path.write_text(header + body)
    return path


def test_waves_are_read(tmp_path):
    path = waves_file(tmp_path, " 0 0 1.2\n 1e-9 0.6 0.6\n 2e-9 1.2 0\n")
    waves = bench.read_waves(path, NAMES)
    assert waves["q"] == ([0, 1e-9, 2e-9], [0, 0.6, 1.2])
    assert bench.crossings(*waves["q"], 0.3) == [pytest.approx(0.5e-9)]
    assert bench.at(*waves["n1"], 1.5e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("body, header, why", [
    (" 0 0 1.2\n 1e-9 0.6 0.6\n", " time v(q) v(xdut.n2)\n", "columns"),
    (" 0 0 1.2\n 1e-9 0.6\n 2e-9 1 1\n", HEADER, "has 2 columns"),
    (" 0 0 1.2\n 1e-9 0.6 x\n 2e-9 1 1\n", HEADER, "not all numbers"),
    (" 0 0 1.2\n 1e-9 nan 0.6\n 2e-9 1 1\n", HEADER, "not finite"),
    (" 0 0 1.2\n", HEADER, "fewer than two"),
    (" 0 0 1.2\n 2e-9 0.6 0.6\n 1e-9 1 1\n", HEADER, "time goes back"),
])
def test_garbled_waves_fail(tmp_path, body, header, why):
    with pytest.raises(CharError, match=why):
        bench.read_waves(waves_file(tmp_path, body, header), NAMES)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(CharError, match="missing"):
        bench.read_waves(tmp_path / "none.txt", NAMES)


def test_time_outside_a_wave_fails():
    with pytest.raises(CharError, match="outside"):
        bench.at([0, 1e-9], [0, 1], 2e-9)


def test_stimulus_is_checked():
    assert bench.points(0, [(1e-9, 1)], VDD) == "0 0 9.16667e-10 0 1.08333e-09 1.2"
    with pytest.raises(CharError, match="overlaps"):
        bench.points(0, [(1e-9, 1), (1.1e-9, 0)], VDD)
    with pytest.raises(CharError, match="0 or 1"):
        bench.points(0, [(1e-9, 2)], VDD)
    with pytest.raises(CharError, match="0 or 1"):
        bench.levels(None)


def test_variants():
    text = bench.schematic()
    assert "XKEEP" in text and "XKEEP" not in bench.variant("no_keeper")
    assert "XG3D1 GATE g3d1" in bench.variant("late_tg3")
    with pytest.raises(CharError, match="unknown variant"):
        bench.variant("faster")
    with pytest.raises(CharError, match="exactly one"):
        bench.without(text, "XNOTHERE")


def test_schematic_with_other_ports_fails(tmp_path):
    wrong = tmp_path / "sfg_dlhq_1.spice"
    wrong.write_text(bench.schematic().replace(".subckt sfg_dlhq_1 D GATE Q VDD VSS", ".subckt sfg_dlhq_1 GATE D Q VDD VSS"))
    with pytest.raises(CharError, match="does not define"):
        bench.schematic(wrong)
    with pytest.raises(CharError, match="missing"):
        bench.schematic(tmp_path / "none.spice")


def rows(new, outcomes):
    """Window rows from (offset in ps, value stored, clean)."""
    return [(new, offset * 1e-12, value, tidy) for offset, value, tidy in outcomes]


def test_window_is_judged():
    found = function.judge(rows(1, [(-100, 1, True), (-80, 1, False), (-60, None, False), (-40, 0, False),
                                    (-20, 0, True), (0, 0, True)]))
    assert found["setup"] == pytest.approx(100e-12)
    assert found["setup_captured"] == pytest.approx(80e-12)
    assert found["hold"] == pytest.approx(-20e-12)
    assert found["disagreements"] == 1


@pytest.mark.parametrize("outcomes, why", [
    ([(-100, 0, True), (0, 0, True)], "earliest"),
    ([(-100, 1, True), (0, 1, True)], "latest"),
    ([(-100, 1, True)], "at least two"),
])
def test_window_too_narrow_fails(outcomes, why):
    with pytest.raises(CharError, match=why):
        function.judge(rows(1, outcomes))


def test_refined_steps_only_where_needed():
    coarse = rows(0, [(-40, 0, True), (-20, 0, True), (0, None, False), (20, 1, True), (40, 1, True)])
    assert [round(offset * 1e12) for offset in function.refined(coarse)] == [-15, -10, -5, 5, 10, 15]


def test_pulse_on_q_is_not_clean():
    times = [0, 1, 2, 3, 4]
    assert function.clean(times, [0, 0.6, 1.2, 1.2, 1.2], 0, 1, VDD)
    assert not function.clean(times, [0, 1.2, 0.4, 1.2, 1.2], 0, 1, VDD)
    assert not function.clean(times, [0, 0.3, 0, 0, 0], 0, 0, VDD)


def test_sequence_check_reports_a_wrong_q():
    times = [0.0, 30e-9]
    waves = {node: (times, [0.0, 0.0]) for node in ["q", "d", "gate", *bench.STORAGE]}
    failed = function.check_sequence(waves, VDD)
    assert any(line.startswith("Q is") for line in failed)
    assert any("crosses mid-rail 0 times" in line for line in failed)


def test_margin_needs_every_figure():
    values = {f"d_{node}_{edge}": 1e-10 for node in ("n1", "n2", "n3", "n3b") for edge in ("rise", "fall")}
    values |= {"t_g1": 1e-10, "t_g2": 1e-10, "t_g3a": 5e-10, "t_g3": 1e-10, "t_g1_10": 1.2e-10, "t_g2_10": 1.2e-10}
    with pytest.raises(KeyError):
        margin.figures(values)
    values["t_g3a_90"] = 4.8e-10
    assert margin.figures(values)["margin"] == pytest.approx(4e-10)


def test_mismatch():
    assert match.mismatch(101e-12, 99e-12) == pytest.approx(2.0)


def test_nodesets_must_hold_the_latch(tmp_path):
    with pytest.raises(CharError, match="missing"):
        retention.nodesets(tmp_path / "none.ic")
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(q) = 1.2\n")
    with pytest.raises(CharError, match="latch"):
        retention.nodesets(path)
    path.write_text(".ic v(q) = 1.2\n.ic v(xdut.n3b) = 0\n")
    assert retention.nodesets(path) == [".nodeset v(q) = 1.2", ".nodeset v(xdut.n3b) = 0"]


def test_retention_distance_from_rail():
    values = {f"level_{node}": level * VDD for node, level in (bench.levels(1) | {"q": 1}).items()}
    values["level_n3b"] = 0.06
    distance = retention.distances(values, 1, VDD)
    assert distance["n3b"] == pytest.approx(5.0)
    del values["level_qb"]
    with pytest.raises(KeyError):
        retention.distances(values, 1, VDD)
