import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from sfg import stack
from sfg.cells import dlhq
from sfg.layers import layer
from sfg.rules import RULES
from study import spacing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spacing_cells.spice"
LATCH_GDS = ROOT / "build" / "gds" / "sfg_dlhq_1.gds"
LATCH_EXTRACTED = ROOT / "build" / "extracted" / "sfg_dlhq_1.spice"

# small NMOS cells in nm: Activ rows, gates with a poly pad above, a Metal2 track per net
ACTIV = (480, 980)
PAD = (1160, 1460)
TRACK_BASE, TRACK_PITCH = 2000, 500


def island(x, *pieces):
    """(x, pieces): a diffusion piece is ("d", net or None, length), a gate ("g", net, length)."""
    return x, pieces


def draw(path, name, islands, pins, reverse=False, width=ACTIV[1] - ACTIV[0]):
    """One flat cell of NMOS islands, a ptap to VSS, and the pins labelled on their Metal2 tracks."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer_name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer(layer_name))).insert(db.Box(x0, y0, x1, y1))

    bars = {}
    bottom, top = ACTIV[0], ACTIV[0] + width
    for x, pieces in (reversed(islands) if reverse else islands):
        box("Activ", x, bottom, x + sum(length for _, _, length in pieces), top)
        for kind, net, length in pieces:
            centre = x + length // 2
            if kind == "g":
                box("GatPoly", x, bottom - 180, x + length, PAD[0])
                box("GatPoly", centre - 150, PAD[0], centre + 150, PAD[1])
                box("Cont", centre - 80, PAD[0] + 70, centre + 80, PAD[0] + 230)
                bars.setdefault(net, []).append((centre, PAD[0] + 70))
            elif net:
                box("Cont", centre - 80, bottom + 170, centre + 80, bottom + 330)
                bars.setdefault(net, []).append((centre, bottom + 170))
            x += length

    # ptap
    box("Activ", -1000, bottom, -500, top)
    box("pSD", -1100, bottom - 100, -400, top + 100)
    box("Cont", -830, bottom + 170, -670, bottom + 330)
    bars.setdefault("VSS", []).append((-750, bottom + 170))

    for number, (net, ends) in enumerate(sorted(bars.items())):
        y = TRACK_BASE + TRACK_PITCH * number
        for x, y0 in ends:
            box("Metal1", x - 80, y0, x + 80, y + 150)
            box("Via1", x - 95, y - 95, x + 95, y + 95)
        xs = [x for x, _ in ends]
        box("Metal2", min(xs) - 150, y - 100, max(xs) + 150, y + 100)
        if net in pins:
            cell.shapes(layout.layer(*layer("Metal2.text"))).insert(db.Text(net, db.Trans(min(xs), y)))
    layout.write(str(path))
    return path


def two(gap):
    """a's drain ends at 1130 nm; b's drain starts gap nm later."""
    return [island(0, ("d", "VSS", 500), ("g", "GA", 130), ("d", "a", 500)),
            island(1130 + gap, ("d", "b", 500), ("g", "GB", 130), ("d", "VSS", 500))]


def three(left, right):
    """a on both sides of the b island, left and right nm away."""
    middle = 1130 + left
    last = middle + 500 + 130 + 500 + 130 + 500 + right
    return [island(0, ("d", "VSS", 500), ("g", "GA", 130), ("d", "a", 500)),
            island(middle, ("d", "b", 500), ("g", "GB", 130), ("d", "VSS", 500), ("g", "GB", 130), ("d", "b", 500)),
            island(last, ("d", "a", 500), ("g", "GC", 130), ("d", "VSS", 500))]


def measured(path, cell, first, second):
    return spacing.Spacing(path, CASES, cell).distance(first, second)


# Distances

@pytest.mark.parametrize("gap, over", [(1990, False), (2010, True)])
def test_a_gap_either_side_of_two_um(tmp_path, gap, over):
    path = draw(tmp_path / "two.gds", "spacing_two", two(gap), {"GA", "GB", "VSS"})
    distance = measured(path, "spacing_two", "a", "b")
    assert distance == pytest.approx(gap / 1000, abs=0.002)
    assert (distance > 2.0) == over


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("left, right", [(1500, 2500), (2500, 1500)])
def test_the_nearer_of_two_diffusions_wins(tmp_path, left, right, reverse):
    path = draw(tmp_path / "three.gds", "spacing_three", three(left, right), {"GA", "GB", "GC", "VSS"}, reverse=reverse)
    assert measured(path, "spacing_three", "a", "b") == pytest.approx(1.5, abs=0.002)
    assert measured(path, "spacing_three", "b", "a") == pytest.approx(1.5, abs=0.002)


def test_a_corner_to_corner_gap_is_euclidean():
    first = db.Region(db.Box(0, 0, 1000, 500))
    second = db.Region(db.Box(1300, 900, 2000, 1400))
    assert spacing.least_distance(first, second) == pytest.approx(500, abs=1e-9)
    assert spacing.least_distance(second, first) == pytest.approx(500, abs=1e-9)


def test_a_gate_between_diffusions_of_one_island_counts(tmp_path):
    stacked = [island(0, ("d", "VSS", 500), ("g", "GA", 130), ("d", None, 300), ("g", "GB", 130), ("d", "Y", 500))]
    path = draw(tmp_path / "stack.gds", "spacing_stack", stacked, {"GA", "GB", "Y", "VSS"})
    bench = spacing.Spacing(path, CASES, "spacing_stack")
    assert bench.distance("xs_m", "Y") == pytest.approx(0.13, abs=1e-9)
    assert bench.distance("VSS", "xs_m") == pytest.approx(0.13, abs=1e-9)


# Names

def test_a_net_that_the_layout_lacks_fails(tmp_path):
    path = draw(tmp_path / "two.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"})
    with pytest.raises(spacing.SpacingError, match="nothere"):
        measured(path, "spacing_two", "a", "nothere")


def test_a_net_without_diffusion_fails(tmp_path):
    path = draw(tmp_path / "two.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"})
    with pytest.raises(spacing.SpacingError, match="net GA of spacing_two has no source or drain diffusion"):
        measured(path, "spacing_two", "GA", "b")


def test_nets_that_only_an_arbitrary_pick_tells_apart_fail(tmp_path):
    twins = [island(0, ("d", "VSS", 500), ("g", "G", 130), ("d", "a", 500)),
             island(3000, ("d", "b", 500), ("g", "G", 130), ("d", "VSS", 500))]
    path = draw(tmp_path / "twin.gds", "spacing_twin", twins, {"G", "VSS"})
    with pytest.raises(spacing.SpacingError, match="net a of spacing_twin matches only among equal candidates"):
        measured(path, "spacing_twin", "a", "VSS")


def test_a_name_that_two_nets_would_take_fails(tmp_path):
    clash = tmp_path / "clash.spice"
    clash.write_text("* clash\n.subckt spacing_clash GA GB Y VSS\nXS GA GB xs_m VSS spacing_series\n"
                     "XT Y GB xs_m VSS sg13_lv_nmos w=0.5u l=0.13u\n.ends\n" + CASES.read_text())
    with pytest.raises(spacing.SpacingError, match="more than one net the name xs_m"):
        spacing.read_schematic(clash, "spacing_clash")


def test_inner_nets_take_signoffs_names():
    assert spacing.signoff_name(["XCEA"], "pm") == "xcea_pm"
    assert spacing.signoff_name(["XU", "Xone"], "p1") == "xu_xone_p1"


# Missing and garbled inputs

def test_no_gds_fails(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no layout"):
        measured(tmp_path / "none.gds", "spacing_two", "a", "b")


def test_a_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n")
    with pytest.raises(spacing.SpacingError, match="can't read the layout"):
        measured(path, "spacing_two", "a", "b")


def test_a_gds_without_the_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", "other", two(2000), {"GA", "GB", "VSS"})
    with pytest.raises(spacing.SpacingError, match="no cell spacing_two"):
        measured(path, "spacing_two", "a", "b")


def test_no_schematic_fails(tmp_path):
    path = draw(tmp_path / "two.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"})
    with pytest.raises(spacing.SpacingError, match="no schematic"):
        spacing.Spacing(path, tmp_path / "none.spice", "spacing_two")


@pytest.mark.parametrize("text, reason", [
    ("XA a GA VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n", "ends inside a subcircuit"),
    ("XA a GA sg13_lv_nmos w=0.5u l=0.13u\n.ends\n", "device XA has 2 terminals"),
    ("XA a GA VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=2\n.ends\n", "device XA has m = 2"),
])
def test_a_garbled_schematic_fails(tmp_path, text, reason):
    path = draw(tmp_path / "two.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"})
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* garbled\n.subckt spacing_two GA GB VSS\nXB b GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n" + text)
    with pytest.raises(spacing.SpacingError, match=reason):
        spacing.Spacing(path, garbled, "spacing_two")


def test_a_schematic_without_the_cell_fails(tmp_path):
    path = draw(tmp_path / "two.gds", "spacing_nocell", two(2000), {"GA", "GB", "VSS"})
    with pytest.raises(spacing.SpacingError, match="no subcircuit spacing_nocell"):
        spacing.Spacing(path, CASES, "spacing_nocell")


def test_a_layout_with_another_circuit_fails(tmp_path):
    path = draw(tmp_path / "three.gds", "spacing_two", three(2000, 2000), {"GA", "GB", "GC", "VSS"})
    with pytest.raises(spacing.SpacingError, match="does not match"):
        measured(path, "spacing_two", "a", "b")


def test_a_layout_with_other_widths_fails(tmp_path):
    path = draw(tmp_path / "narrow.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"}, width=400)
    with pytest.raises(spacing.SpacingError, match="does not match"):
        measured(path, "spacing_two", "a", "b")


# Command line and bench

def test_the_command_line_prints_each_pair(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    path = draw(tmp_path / "two.gds", "spacing_two", two(2010), {"GA", "GB", "VSS"})
    spacing.main(["--gds", str(path), "--schematic", str(CASES), "--cell", "spacing_two", "--pair", "a,b", "--prefix", "two"])
    assert capsys.readouterr().out == "two_a_b_um = 2.01\n"


def extracted(path, nets="a b"):
    """A netlist as signoff's extraction writes one, with a continuation line."""
    path.write_text(f"* spacing_two, extracted\n.subckt spacing_two GA GB VSS\nX0 {nets.split()[0]} GA VSS VSS sg13_lv_nmos w=0.5u\n"
                    f"+ l=0.13u\nX1 {nets.split()[1]} GB VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nCw0 GA VSS 1e-16\n.ends spacing_two\n")
    return path


def test_signoffs_extraction_names_the_nets(tmp_path):
    names = spacing.extracted_nets(extracted(tmp_path / "cells.spice"), "spacing_two")
    assert names == {"a", "b", "ga", "gb", "vss"}


@pytest.mark.parametrize("text, reason", [
    (None, "no extracted netlist"),
    ("* cut short\n.subckt spacing_two GA GB VSS\nX0 a GA VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n", "no complete subcircuit spacing_two"),
    ("* another cell\n.subckt other A\n.ends other\n", "no complete subcircuit spacing_two"),
])
def test_a_missing_or_garbled_extraction_fails(tmp_path, text, reason):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spacing.SpacingError, match=reason):
        spacing.extracted_nets(path, "spacing_two")


def test_a_pair_that_signoff_names_otherwise_fails(tmp_path):
    path = draw(tmp_path / "two.gds", "spacing_two", two(2000), {"GA", "GB", "VSS"})
    target = spacing.Target("two", "spacing_two", str(path), str(CASES), (("a", "b"),))
    assert spacing.figures(target, extracted=extracted(tmp_path / "same.spice"))["two_a_b_um"] == pytest.approx(2.0, abs=0.002)
    with pytest.raises(spacing.SpacingError, match="has no net b"):
        spacing.figures(target, extracted=extracted(tmp_path / "other.spice", "a net_7"))


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_the_bench_without_its_environment_fails(tmp_path, monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted(tmp_path / "cells.spice")))
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR and SIGNOFF_NETLIST"):
        spacing.main([])


def test_the_bench_fails_on_a_missing_layout(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted(tmp_path / "cells.spice")))
    monkeypatch.setattr(spacing, "TARGETS", (spacing.Target("two", "spacing_two", str(tmp_path / "none.gds"), str(CASES), (("a", "b"),)),))
    with pytest.raises(SystemExit, match="no layout"):
        spacing.main([])


# The latch

def compiler_boxes(slots, geometry, net):
    """Diffusion boxes of net as the row compiler places them: a contact slot's diffusion reaches the neighbouring gate
    of its island, or the contact's Activ enclosure at an island end."""
    boxes = []
    for index, slot in enumerate(slots):
        for side in "np":
            if slot.kind != "contact" or getattr(slot, side) != net:
                continue
            run = geometry.run_of[side, index]
            before = slots[index - 1] if index > run.first else None
            after = slots[index + 1] if index < run.last else None
            left = before.x + before.reach if before else slot.x - RULES["Cnt.a"] // 2 - RULES["Cnt.c"]
            right = after.x - after.half if after else slot.x + RULES["Cnt.a"] // 2 + RULES["Cnt.c"]
            bottom, top = geometry.activ(side, index)
            boxes.append((left, bottom, right, top))
    return boxes


def box_gap(a, b):
    return math.hypot(max(0, b[0] - a[2], a[0] - b[2]), max(0, b[1] - a[3], a[1] - b[3]))


def built():
    for path in (LATCH_GDS, LATCH_EXTRACTED):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is made by make; run make gds extract before the tests")


def test_the_latch_figures_agree_with_the_row_compiler(monkeypatch):
    """The latch is one row of slots, so each storage node's diffusions lie between known x positions. The bench's
    figures must equal the least gap between those boxes, which the compiler gives without any extraction."""
    built()
    monkeypatch.chdir(ROOT)
    target = spacing.TARGETS[0]
    found = spacing.figures(target, extracted=LATCH_EXTRACTED)

    defaults = {param.name: round(param.default * 1000) for param in dlhq.Dlhq.PARAMS}
    slots = dlhq.slots(**defaults)
    geometry = stack.Geometry(slots, stack.place(slots))
    for first, second in target.pairs:
        expected = min(box_gap(a, b) for a in compiler_boxes(slots, geometry, first) for b in compiler_boxes(slots, geometry, second))
        assert found[f"dlhq_{first}_{second}_um"] == pytest.approx(expected / 1000, abs=1e-6), (first, second)


def test_the_latch_bench_runs_as_signoff_runs_it(tmp_path):
    built()
    done = subprocess.run([sys.executable, "-m", "study.spacing"], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(LATCH_EXTRACTED)})
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == [f"dlhq_{first}_{second}_um" for first, second in spacing.LATCH_PAIRS]
    assert (tmp_path / "sfg_dlhq_1_layout.spice").is_file()
