import klayout.db as db
import pytest

import sfg.library  # noqa: F401  registers SFG
from sfg.cells import CELLS
from sfg.layers import layer
from sfg.pcell import ParameterError
from sfg.primitives import PRIMITIVES

EVERY = CELLS | PRIMITIVES
CASES = [(name, param) for name, cls in EVERY.items() for param in cls.PARAMS]


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.mark.parametrize("name,param", CASES, ids=[f"{n}.{p.name}" for n, p in CASES])
@pytest.mark.parametrize("end", ["low", "high"])
def test_parameter_at_its_limit_builds(name, param, end):
    layout = fresh()
    cell = EVERY[name].build(layout, **{param.name: getattr(param, end)})
    assert not cell.bbox().empty()
    assert cell.name == name


@pytest.mark.parametrize("name,param", CASES, ids=[f"{n}.{p.name}" for n, p in CASES])
@pytest.mark.parametrize("end,sign", [("low", -1), ("high", 1)])
def test_parameter_just_past_its_limit_fails_and_draws_nothing(name, param, end, sign):
    layout = fresh()
    value = getattr(param, end) + sign * param.step
    with pytest.raises(ParameterError) as error:
        EVERY[name].build(layout, **{param.name: value})
    assert param.name in str(error.value)
    assert f"{param.low:g} to {param.high:g}" in str(error.value)
    assert layout.cells() == 0


def test_off_grid_width_fails():
    with pytest.raises(ParameterError, match="multiple of 0.005"):
        CELLS["sfg_inv_1"].build(fresh(), wn=0.7412)
    with pytest.raises(ParameterError, match="multiple of 0.48"):
        CELLS["sfg_tap_1"].build(fresh(), width=1.2)


@pytest.mark.parametrize("value", ["wide", None, float("nan")])
def test_garbled_parameter_fails(value):
    with pytest.raises(ParameterError, match="wn"):
        CELLS["sfg_inv_1"].build(fresh(), wn=value)


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError, match="no parameter wx"):
        CELLS["sfg_inv_1"].build(fresh(), wx=1.0)


def test_library_places_a_cell_with_other_parameters():
    layout = fresh()
    narrow = layout.create_cell("sfg_inv_1", "SFG", {"wn": 0.5, "wp": 0.8})
    wide = layout.create_cell("sfg_inv_1", "SFG", {"wn": 1.0, "wp": 1.5})
    activ = layout.layer(*layer("Activ"))
    area = [db.Region(cell.begin_shapes_rec(activ)).area() for cell in (narrow, wide)]
    assert area[0] < area[1]


def test_library_gives_no_layout_out_of_range():
    layout = fresh()
    cell = layout.create_cell("sfg_inv_1", "SFG", {"wn": 5.0})
    assert all(cell.shapes(index).is_empty() for index in layout.layer_indexes())


def test_unknown_layer_is_refused():
    with pytest.raises(KeyError, match="Metal9"):
        layer("Metal9")


@pytest.mark.parametrize("name", sorted(CELLS))
def test_width_is_whole_sites_and_height_is_the_template(name):
    layout = fresh()
    cell = CELLS[name].build(layout)
    boundary = cell.bbox_per_layer(layout.layer(*layer("prBoundary")))
    assert boundary.height() == 5040
    assert boundary.width() % 480 == 0
