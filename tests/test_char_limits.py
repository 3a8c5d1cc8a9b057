"""Each limit of the characteriser, just inside and just past."""

import numpy as np
import pytest

from char import cells, corners, liberty, measure, run
from char.errors import CharError

VDD = 1.2


@pytest.mark.parametrize("wanted", [0.0, VDD])
@pytest.mark.parametrize("sign", [1, -1])
def test_settled_output(wanted, sign):
    inside, past = 0.999 * measure.SETTLED * VDD, 1.001 * measure.SETTLED * VDD
    measure.settled(wanted + sign * inside, wanted, VDD, "Y")
    with pytest.raises(CharError, match="Y is at"):
        measure.settled(wanted + sign * past, wanted, VDD, "Y")


@pytest.mark.parametrize("level", [0, 1])
def test_held_output_in_a_leakage_state(level):
    towards = 1 if level == 0 else -1
    measure.held(VDD * level + towards * 0.999 * measure.HELD * VDD, level, VDD, "Y")
    with pytest.raises(CharError, match="more than 10%"):
        measure.held(VDD * level + towards * 1.001 * measure.HELD * VDD, level, VDD, "Y")


def test_workers_past_the_cores_are_refused():
    assert run.most_workers(8, 8, 20) == 8
    with pytest.raises(CharError, match="more than the 8 cores"):
        run.most_workers(9, 8, 20)
    with pytest.raises(CharError, match="at least one"):
        run.most_workers(0, 8, 20)


def test_trial_that_ends_unsettled_fails():
    arc = next(arc for arc in cells.arcs(cells.cell("sfg_inv_1")) if arc.output_edge == 1)
    trial = measure.Trial(arc, 0.1e-9, 0.01e-12)
    values = {"first0": 0.0, "last0": VDD * (1 - 1.001 * measure.SETTLED), "delay0": 1e-11, "slew0": 1e-11}
    delivered = dict.fromkeys(("vdd", "vss", "a"), 0.0)
    with pytest.raises(CharError, match="end of trial 0"):
        measure.reduce_trial(trial, values, 0, VDD, delivered)
    values["last0"] = VDD * (1 - 0.999 * measure.SETTLED)
    assert measure.reduce_trial(trial, values, 0, VDD, delivered)["delay"] == 1e-11


def test_table_must_be_five_by_five():
    good = np.ones((5, 5))
    assert len(liberty._table("cell_rise", "delay_5x5", good, 1e9, 0)) == 11
    with pytest.raises(CharError, match="5 by 6"):
        liberty._table("cell_rise", "delay_5x5", np.ones((5, 6)), 1e9, 0)
    with pytest.raises(CharError, match="not finite"):
        liberty._table("cell_rise", "delay_5x5", np.where(np.eye(5) > 0, np.nan, 1.0), 1e9, 0)


def test_corner_outside_the_table_is_refused():
    with pytest.raises(CharError, match="ff"):
        corners.corner("ff")
