"""Reading ngspice output: every figure is one finite number, or the run fails with its name."""

from pathlib import Path

import pytest

from char import cells, corners, measure, spice
from char.errors import CharError, MeasurementError

CASES = Path(__file__).parent / "cases"
SAVED = (CASES / "inv_fall_timing.txt").read_text()


def saved_names():
    """The names that the deck behind the saved log asks for: two falling trials of the inverter."""
    cell = cells.cell("sfg_inv_1")
    arc = next(arc for arc in cells.arcs(cell) if arc.output_edge == 0)
    chosen = [measure.Trial(arc, 0.03e-9, 0.002e-12), measure.Trial(arc, 0.1e-9, 0.01e-12)]
    _, names = measure.timing_deck(cell, corners.corner("tt"), Path("sfg_inv_1.spice"), ["A", "Y", "VDD", "VSS"], chosen, "saved")
    return chosen, names


def replaced(line_start, new):
    lines = SAVED.split("\n")
    at = next(k for k, line in enumerate(lines) if line.startswith(line_start))
    return "\n".join(lines[:at] + new + lines[at + 1:])


def test_saved_log_gives_every_figure():
    chosen, names = saved_names()
    values = spice.read(SAVED, names)
    assert values["delay0"] == pytest.approx(2.549545e-11, abs=0)
    assert values["slew1"] == pytest.approx(4.421389e-11, abs=0)
    # By hand: (2 + 1) fC at 1.2 V over two, less 10 fF at 1.2 V squared over two; 4.2 fC over 1.2 V.
    figures = measure.reduce_trial(chosen[1], values, 1, 1.2, {"vdd": 2e-15, "vss": -1e-15, "a": -4.2e-15})
    assert figures["delay"] == pytest.approx(74.43843e-12, abs=0)
    assert figures["energy"] == pytest.approx(1.8e-15 - 7.2e-15, rel=1e-9, abs=0)
    assert figures["capacitance"] == pytest.approx(3.5e-15, rel=1e-9, abs=0)


def write_currents(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_charge_by_hand(tmp_path):
    """1 nA before the edge, 3 nA after, and a pulse of 10 uA for 10 ps in between, sampled by long steps that
    straddle the trial's begin and end: the pulse's charge comes back, the standing currents taken out."""
    cell = cells.cell("sfg_inv_1")
    arc = next(arc for arc in cells.arcs(cell) if arc.output_edge == 0)
    trial = measure.Trial(arc, 0.1e-9, 0.01e-12)
    event, end = trial.event, trial.end
    times = [0.0, event - 5.001e-12, event - 5e-12, event + 5e-12, event + 5.001e-12, end - 0.3e-9, end + 0.2e-9]
    amperes = [1e-9, 1e-9, -1e-5, -1e-5, 3e-9, 3e-9, 3e-9]
    rows = [(time, current, 2 * current, -current) for time, current in zip(times, amperes)]
    found = measure.charges(write_currents(tmp_path / "currents0.txt", rows), trial)
    pulse = 1e-5 * 10e-12
    assert found["vdd"] == pytest.approx(pulse, rel=1e-3, abs=0)
    assert found["vss"] == pytest.approx(2 * pulse, rel=1e-3, abs=0)
    assert found["a"] == pytest.approx(-pulse, rel=1e-3, abs=0)


@pytest.mark.parametrize("share, settled", [(0.999, True), (1.001, False)])
def test_supply_still_moving_at_the_start_fails(tmp_path, share, settled):
    cell = cells.cell("sfg_inv_1")
    trial = measure.Trial(next(arc for arc in cells.arcs(cell) if arc.output_edge == 0), 0.1e-9, 0.01e-12)
    drawn = -measure.QUIET * share
    rows = [(0.0, drawn, 0.0, 0.0), (trial.event, drawn, 0.0, 0.0), (trial.end + 1e-12, drawn * settled, 0.0, 0.0)]
    path = write_currents(tmp_path / "currents0.txt", rows)
    if settled:
        assert measure.charges(path, trial)["vdd"] == pytest.approx(0, abs=1e-24)
    else:
        with pytest.raises(CharError, match="has not settled"):
            measure.charges(path, trial)


@pytest.mark.parametrize("share, settled", [(0.999, True), (1.001, False)])
def test_supply_still_moving_at_the_end_fails(tmp_path, share, settled):
    cell = cells.cell("sfg_inv_1")
    trial = measure.Trial(next(arc for arc in cells.arcs(cell) if arc.output_edge == 0), 0.1e-9, 0.01e-12)
    drawn = -measure.QUIET * share
    rows = [(0.0, 0.0, 0.0, 0.0), (trial.event, 0.0, 0.0, 0.0), (trial.end - 0.1e-9, drawn, 0.0, 0.0), (trial.end + 1e-12, drawn, 0.0, 0.0)]
    path = write_currents(tmp_path / "currents0.txt", rows)
    if settled:
        measure.charges(path, trial)
    else:
        with pytest.raises(CharError, match="energy is unknown"):
            measure.charges(path, trial)


@pytest.mark.parametrize("fault", ["short", "nan", "columns", "backwards"])
def test_currents_that_do_not_cover_the_trial_fail(tmp_path, fault):
    cell = cells.cell("sfg_inv_1")
    trial = measure.Trial(next(arc for arc in cells.arcs(cell) if arc.output_edge == 0), 0.1e-9, 0.01e-12)
    rows = [(0.0, 0.0, 0.0, 0.0), (trial.event, 1e-6, 0.0, 0.0), (trial.end + 1e-12, 0.0, 0.0, 0.0)]
    if fault == "short":
        rows[-1] = (trial.end - 1e-12, 0.0, 0.0, 0.0)
    elif fault == "nan":
        rows[1] = (trial.event, float("nan"), 0.0, 0.0)
    elif fault == "columns":
        rows = [row[:3] for row in rows]
    else:
        rows[1], rows[2] = rows[2], rows[1]
    with pytest.raises(CharError):
        measure.charges(write_currents(tmp_path / "currents0.txt", rows), trial)
    with pytest.raises(CharError, match="missing or unreadable"):
        measure.charges(tmp_path / "none.txt", trial)


def test_missing_measure_is_named():
    _, names = saved_names()
    with pytest.raises(MeasurementError, match="slew1 is missing") as error:
        spice.read(replaced("slew1 ", []), names)
    assert error.value.name == "slew1"


def test_failed_measure_is_named():
    _, names = saved_names()
    text = replaced("delay1 ", ["Error: measure  delay1  trig(TRIG) : out of interval",
                                " meas tran delay1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!"])
    with pytest.raises(MeasurementError, match="delay1 failed"):
        spice.read(text, names)


def test_failed_measure_that_was_not_asked_for_still_fails():
    _, names = saved_names()
    text = SAVED.replace("@@trial 0", "Error: measure  extra0  find(AT) : out of interval\n@@trial 0")
    with pytest.raises(MeasurementError, match="extra0"):
        spice.read(text, names)


@pytest.mark.parametrize("garbled", ["1.2.3e-11", "nan", "inf", "-", "4.4213e-1l"])
def test_garbled_value_is_named_and_not_read_as_zero(garbled):
    _, names = saved_names()
    text = replaced("slew1 ", [f"slew1               =  {garbled} targ=  1.0e-10 trig=  1.0e-10"])
    with pytest.raises(MeasurementError, match="slew1 is not a finite number"):
        spice.read(text, names)


def test_repeated_value_fails():
    _, names = saved_names()
    line = next(line for line in SAVED.split("\n") if line.startswith("first0 "))
    with pytest.raises(MeasurementError, match="first0 was printed 2 times"):
        spice.read(SAVED.replace(line, f"{line}\n{line}"), names)


def test_ngspice_error_fails_the_run():
    _, names = saved_names()
    text = SAVED.replace("@@trial 1", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n@@trial 1")
    with pytest.raises(CharError, match="Timestep too small"):
        spice.read(text, names)


def test_cut_off_log_fails():
    _, names = saved_names()
    with pytest.raises(CharError, match="ends before"):
        spice.read(SAVED.replace(spice.DONE, ""), names)


def test_printed_zero_is_a_value():
    text = f"leak0 = -0.0000000000e+00\n{spice.DONE}\n"
    assert spice.read(text, ["leak0"]) == {"leak0": 0.0}
    with pytest.raises(MeasurementError, match="leak1 is missing"):
        spice.read(text, ["leak0", "leak1"])


def session_deck():
    return "\n".join(["* a divider for the pipe session", "v1 a 0 1.2", "r1 a b 1k", "r2 b 0 2k", ".end", ""])


def test_session_reads_each_batch(tmp_path):
    with spice.Session(session_deck(), tmp_path, "session") as session:
        assert session.ask(["op", "let half = v(b)", "print half"], ["half"]) == {"half": pytest.approx(0.8, rel=1e-9)}
        assert session.ask(["alter r2 = 1k", "op", "let half = v(b)", "print half"], ["half"]) == {"half": pytest.approx(0.6, rel=1e-9)}
    assert session.seconds is not None


def test_session_error_fails_the_batch(tmp_path):
    with pytest.raises(CharError, match="no such command"):
        with spice.Session(session_deck(), tmp_path, "session") as session:
            session.ask(["op", "frobnicate"])
    assert session.process.returncode is not None


def test_session_that_ends_early_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice ended"):
        with spice.Session(session_deck(), tmp_path, "session") as session:
            session.ask(["quit"])


def test_a_gmin_failure_that_source_stepping_mends_is_no_error():
    mended = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n")
    assert spice.errors(mended) == []
    unmended = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                "Error: source stepping failed\n")
    assert spice.errors(unmended)
    # a later operating point whose gmin stepping fails with nothing to mend it
    later = mended + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    assert len(spice.errors(later)) == 1
