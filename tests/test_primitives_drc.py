import klayout.db as db
import klayout.rdb as rdb
import pytest

from sfg import primitives_drc


def report(folder, name, counts):
    database = rdb.ReportDatabase("drc")
    cell = database.create_cell("top")
    for rule, count in counts.items():
        category = database.create_category(rule)
        for number in range(count):
            database.create_item(cell.rdb_id(), category.rdb_id()).add_value(db.DBox(0, 0, 1, 1))
    database.save(str(folder / name))


def test_no_report_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no report"):
        primitives_drc.markers(tmp_path)


def test_markers_are_counted_over_reports(tmp_path):
    report(tmp_path, "main.lyrdb", {"M1.b": 2, "Cnt.f": 0})
    report(tmp_path, "extra.lyrdb", {"M1.b": 1})
    assert primitives_drc.markers(tmp_path) == {"M1.b": 3}


def test_a_clean_report_gives_no_marker(tmp_path):
    report(tmp_path, "main.lyrdb", {"M1.b": 0})
    assert primitives_drc.markers(tmp_path) == {}


def test_the_layout_holds_every_primitive_at_both_ends_and_the_odd_values_next_to_them(tmp_path):
    names = primitives_drc.layout(tmp_path / "p.gds")
    assert len(names) == 4 * len(primitives_drc.PRIMITIVES)
    for name in primitives_drc.PRIMITIVES:
        assert {f"{name}_{end}" for end in ("low", "high", "odd_low", "odd_high")} <= set(names)
    layout = db.Layout()
    layout.read(str(tmp_path / "p.gds"))
    keeper = layout.cell("sfg_prim_keeper_odd_high")
    poly = db.Region(keeper.begin_shapes_rec(layout.layer(5, 0))) & db.Region(keeper.begin_shapes_rec(layout.layer(1, 0)))
    assert {gate.bbox().width() for gate in poly.merged().each()} == {1995}
