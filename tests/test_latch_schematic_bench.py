"""The pre-layout benches' own reading and judging: a missing or garbled input fails, never reads as zero."""

import pytest

from char.errors import CharError
from study.latch_prelayout import bench, capture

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


def test_ways_of_regenerating():
    text = bench.schematic()
    assert capture.way("bridge") == text
    loop = capture.way("loop")
    assert "CKB" in text and not any(line.split()[:1] in (["XNX"], ["XPX"]) for line in loop.splitlines())
    assert text.count("\nX") - loop.count("\nX") == 4
    regenerator = capture.way("regenerator")
    assert "XRGNC n3 g3a" in regenerator and "XNX" not in regenerator
    with pytest.raises(CharError, match="unknown way"):
        capture.way("faster")
    with pytest.raises(CharError, match="four bridge"):
        capture.way("loop", loop)


def test_flattened_names_follow_signoff():
    text = capture.flat(bench.schematic())
    lines = [line.split() for line in text.splitlines() if "sg13_lv" in line]
    assert len(lines) == 76
    names = {net for words in lines for net in words[1:5]}
    assert {"xcea_pm", "xceb_nm2", "xkeep_nm1", "n3b", "qb"} <= names
    assert all(words[0][0].lower() == "x" for words in lines)
    with pytest.raises(CharError, match="no .subckt"):
        capture.flat(bench.schematic(), "other")
    with pytest.raises(CharError, match="does not define"):
        capture.flat(bench.schematic().replace("VSS sfg_dlhq_1_cea\n", "VSS sfg_dlhq_1_nothere\n"))


def test_schematic_with_other_ports_fails(tmp_path):
    wrong = tmp_path / "sfg_dlhq_1.spice"
    wrong.write_text(bench.schematic().replace(".subckt sfg_dlhq_1 D GATE Q VDD VSS", ".subckt sfg_dlhq_1 GATE D Q VDD VSS"))
    with pytest.raises(CharError, match="does not define"):
        bench.schematic(wrong)
    with pytest.raises(CharError, match="missing"):
        bench.schematic(tmp_path / "none.spice")
