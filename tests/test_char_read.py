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
    figures = measure.reduce_trial(chosen[1], values, 1, 1.2)
    assert figures["delay"] == pytest.approx(74.43843e-12, abs=0)
    assert figures["capacitance"] == pytest.approx(3.749e-15, rel=1e-3, abs=0)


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
