"""The kit and its model sections, as the sign-off command loads them."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from char import corners, spice
from char.errors import CharError

ROOT = Path(__file__).resolve().parent.parent


def test_wrong_kit_is_refused():
    with pytest.raises(CharError, match="'nokit' is not supported"):
        spice.kit_folder("nokit")
    with pytest.raises(CharError, match="nokit"):
        spice.header(corners.corner("tt"), kit="nokit")


def test_wrong_kit_is_refused_on_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "char.run", "--kit", "nokit", "--out", str(tmp_path), "--work", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "nokit" in done.stderr
    assert not list(tmp_path.iterdir())


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CharError, match="PDK_ROOT"):
        spice.kit_folder()


@pytest.mark.parametrize("name, sections", [
    ("tt", ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]),
    ("ss", ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"]),
])
def test_model_sections_of_each_corner(name, sections):
    lines = spice.models(corners.corner(name))
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    assert [line.split()[2] for line in lines[:-1]] == sections
    assert [Path(line.split()[1]).name for line in lines[:-1]] == [f"corner{part}.lib" for part in ("MOSlv", "MOShv", "RES", "CAP", "HBT", "DIO")]
    assert all(Path(line.split()[1]).parent == folder and Path(line.split()[1]).is_file() for line in lines)


def test_header_states_temperature_and_supply():
    text = spice.header(corners.corner("ss"))
    assert ".temp 125.0" in text and ".param vdd=1.08" in text


def test_startup_file_runs_one_thread_and_loads_the_kit_models():
    lines = spice.startup().split("\n")
    assert lines[0] == "set num_threads=1"
    assert any(line.endswith("psp103.osdi") for line in lines)
