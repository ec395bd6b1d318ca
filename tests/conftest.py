import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from nadir_load import config  # noqa: E402
from nadir_load.engine import pool  # noqa: E402
from nadir_load.kit import KIT, io_netlist, models_dir, spiceinit  # noqa: E402
from nadir_load.liberty.writer import cell_lines, write_library  # noqa: E402
from nadir_load.pads.arcs import TABLES  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = "typ_1p2V_3p3V_25C"
MODEL = "libs.tech/ngspice/models/cornerMOShv.lib"

HEADER = {
    "time_unit": "1ns",
    "voltage_unit": "1V",
    "current_unit": "1uA",
    "pulling_resistance_unit": "1kohm",
    "leakage_power_unit": "1pW",
    "capacitive_load_unit": [1, "pf"],
    "input_threshold_pct_rise": 50,
    "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50,
    "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 10,
    "slew_lower_threshold_pct_fall": 10,
    "slew_upper_threshold_pct_rise": 90,
    "slew_upper_threshold_pct_fall": 90,
    "slew_derate_from_library": 1,
}


def arc_record(cell_name, slews=(0.1, 1.0), loads=(0.1, 2.0, 20.0)):
    table = [[1.0 + index + 0.25 * column for column in range(len(loads))] for index in range(len(slews))]
    return {
        "cell": cell_name, "corner": TYPICAL, "related": "c2p", "pin": "pad",
        "timing_type": "combinational", "timing_sense": "positive_unate",
        "input_slew_ns": list(slews), "load_pf": list(loads),
        "tables": {name: [list(row) for row in table] for name in TABLES},
    }


# FIXTURES

@pytest.fixture
def typical():
    return config.corner(TYPICAL)


@pytest.fixture
def pad16():
    return config.cell("sg13g2_IOPadOut16mA")


@pytest.fixture
def write_cell(typical):
    """Write a one-cell library of ours, with a small synthetic arc."""

    def write(path, cell_name, corner=None):
        corner = corner or typical
        cell = config.cell(cell_name)
        group = cell_lines(cell, corner, [arc_record(cell_name)], {"c2p": (2.0, 2.2)}, 14400)
        return write_library(Path(path), corner, HEADER, f"written by the tests for {cell_name}", [group])

    return write


@pytest.fixture(scope="session")
def kit_texts():
    return io_netlist().read_text(), (models_dir() / "diodes.lib").read_text()


@pytest.fixture(scope="session")
def view_folder(tmp_path_factory):
    from nadir_load.kit.netlist_view import write_view
    folder = tmp_path_factory.mktemp("netlist")
    write_view("sg13g2_IOPadOut16mA", folder)
    return folder


@pytest.fixture
def ngspice_folder(tmp_path, monkeypatch):
    # libngspice reads .spiceinit (and so the OSDI models) from the folder it starts in
    shutil.copy(spiceinit(), tmp_path / ".spiceinit")
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def fresh_worker(tmp_path, monkeypatch):
    # run_job keeps its folder and session in a module dict and changes the working folder
    monkeypatch.setattr(pool, "_worker", {})
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit's ngspice folder and sg13g2_io views in a copy, with their 1970 dates, as PDK_ROOT."""
    root = tmp_path / "pdk"
    for part in ("libs.tech/ngspice", "libs.ref/sg13g2_io/spice", "libs.ref/sg13g2_io/lib", "libs.ref/sg13g2_io/lef"):
        shutil.copytree(Path(os.environ["PDK_ROOT"]) / KIT / part, root / KIT / part, symlinks=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root / KIT


def edit(path, old, new):
    """Edit a kit file and give it back its old time, as a reinstalled kit would."""
    before = path.stat()
    text = path.read_bytes()
    assert old in text
    path.write_bytes(text.replace(old, new, 1))
    os.utime(path, ns=(before.st_atime_ns, before.st_mtime_ns))
    assert path.stat().st_mtime == before.st_mtime < 86400
