import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from nadir_load import config, input_stamp
from nadir_load.config import ROOT
from nadir_load.engine.cache import included_files
from nadir_load.engine.inputs import file_name
from nadir_load.kit import KIT, KitError
from nadir_load.kit.netlist_view import write_view
from nadir_load.limits.currents import charge_job
from nadir_load.pads.arcs import arc_job
from nadir_load.pads.capacitance import pincap_ac_job, pincap_job

from conftest import MODEL, TYPICAL, edit

CELL = "sg13g2_IOPadOut16mA"


# MEASUREMENT SOURCES

SMALL = {
    "nadir_load/__init__.py": "",
    "nadir_load/produce.py": "from nadir_load.pads import tables\n",
    "nadir_load/pads/__init__.py": "",
    "nadir_load/pads/tables.py": "import numpy\nfrom nadir_load.engine.pool import run_all\n",
    "nadir_load/pads/arcs.py": "ARC = 1\n",
    "nadir_load/engine/__init__.py": "",
    "nadir_load/engine/pool.py": 'KINDS = {"arc": "nadir_load.pads.arcs:ARC"}\n\n\ndef run_all():\n    pass\n',
    "nadir_load/liberty/__init__.py": "",
    "nadir_load/liberty/writer.py": "from nadir_load.pads import tables\n",
}


def sources(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return {path.relative_to(root).as_posix() for path in input_stamp.measurement_sources(root)}


def test_sources_of_a_small_package(tmp_path):
    assert sources(tmp_path, SMALL) == {
        "nadir_load/__init__.py", "nadir_load/produce.py", "nadir_load/pads/__init__.py", "nadir_load/pads/tables.py",
        "nadir_load/pads/arcs.py", "nadir_load/engine/__init__.py", "nadir_load/engine/pool.py"}


def test_new_module_of_a_measurement_module_found(tmp_path):
    files = dict(SMALL)
    files["nadir_load/pads/tables.py"] += "from nadir_load.pads.edges import settle\n"
    files["nadir_load/pads/edges.py"] = "def settle():\n    pass\n"
    assert "nadir_load/pads/edges.py" in sources(tmp_path, files)


def test_module_imported_inside_a_function_found(tmp_path):
    files = dict(SMALL)
    files["nadir_load/pads/arcs.py"] = "def measure():\n    from nadir_load.limits import clean\n    return clean\n"
    files["nadir_load/limits/__init__.py"] = ""
    files["nadir_load/limits/clean.py"] = ""
    assert {"nadir_load/limits/__init__.py", "nadir_load/limits/clean.py"} <= sources(tmp_path, files)


def test_relative_import_found(tmp_path):
    files = dict(SMALL)
    files["nadir_load/pads/tables.py"] += "from . import edges\nfrom ..engine import session\n"
    files["nadir_load/pads/edges.py"] = ""
    files["nadir_load/engine/session.py"] = ""
    assert {"nadir_load/pads/edges.py", "nadir_load/engine/session.py"} <= sources(tmp_path, files)


@pytest.mark.parametrize("pool", ["", 'KINDS = {"arc": "nadir_load.pads.gone:ARC"}\n'])
def test_pool_without_its_kinds_fails(tmp_path, pool):
    with pytest.raises(KitError, match="KINDS|nadir_load.pads.gone"):
        sources(tmp_path, SMALL | {"nadir_load/engine/pool.py": pool})


def test_sources_of_the_producer():
    found = {file_name(path) for path in input_stamp.measurement_sources()}
    # the hand list that this replaced
    assert {"nadir_load/pads/arcs.py", "nadir_load/pads/capacitance.py", "nadir_load/pads/decks.py",
            "nadir_load/pads/tables.py", "nadir_load/pads/waveform.py", "nadir_load/engine/pool.py",
            "nadir_load/engine/session.py", "nadir_load/limits/bisection.py", "nadir_load/limits/clean.py",
            "nadir_load/limits/transition.py", "nadir_load/limits/rules.py", "nadir_load/limits/currents.py",
            "nadir_load/limits/conductors.py", "nadir_load/produce.py"} <= found
    # a changed writer or merge rewrites the Liberty from the tables, with no simulation
    assert not {name for name in found if name.startswith("nadir_load/liberty/")}
    assert not {"nadir_load/cli.py", "nadir_load/kit/header.py"} & found


# FILES THAT THE DECKS REACH

@pytest.fixture(scope="session")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    for name in config.load_cells():
        write_view(name, folder)
    return folder


def build_decks(cell, corner, folder):
    jobs = [arc_job(cell, corner, arc, [(0.1, 1.0)], netlist_folder=folder) for arc in cell.arcs]
    for pin in cell.capacitance_pins():
        jobs += [pincap_job(cell, corner, pin, folder), pincap_ac_job(cell, corner, pin, folder)]
    if input_stamp.has_branches(cell):
        jobs.append(charge_job(cell, corner, [0.5, 1.0], folder))
    return [job.deck for job in jobs]


@pytest.mark.parametrize("name", list(config.load_cells()))
def test_files_of_every_deck_of_the_build(name, views, tmp_path):
    cell, corner = config.cell(name), config.corner(TYPICAL)
    keyed = set()
    for deck in build_decks(cell, corner, views):
        keyed |= set(included_files(deck, tmp_path))
    files = {str(path.resolve()) for path in input_stamp.input_files(cell, corner, views)}
    reached = {path for path in files if "/models/" in path or path.startswith(str(views))}
    assert reached == keyed
    assert str(input_stamp.spiceinit().resolve()) in files
    assert any(path.endswith("osdi/psp103.osdi") for path in files)


def test_names_of_input_files(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / KIT
    assert file_name(kit / MODEL) == f"<kit>/{MODEL}"
    assert file_name(ROOT / "config" / "cells.toml") == "config/cells.toml"
    assert file_name(ROOT / "build" / ".." / "decks" / "arc.sp") == "decks/arc.sp"
    assert file_name(tmp_path / "x.sp") == str(tmp_path / "x.sp")


# MISSING KIT FILES

@pytest.mark.parametrize("relative", ["libs.tech/ngspice/models/sg13g2_esd.lib", "libs.tech/ngspice/osdi/psp103.osdi"])
def test_missing_kit_file_named(kit_copy, views, relative):
    (kit_copy / relative).unlink()
    with pytest.raises(KitError, match=f"input file missing: <kit>/{relative}"):
        input_stamp.input_files(config.cell(CELL), config.corner(TYPICAL), views)


# STAMPS

def stamp(out, *targets):
    return input_stamp.main(["--out", str(out), "--netlist", *targets])


def test_unchanged_kit_leaves_the_stamp_alone(kit_copy, tmp_path):
    target = f"{TYPICAL}/{CELL}"
    assert stamp(tmp_path / "stamp", target) == 0
    path = tmp_path / "stamp" / TYPICAL / f"{CELL}.inputs"
    text = path.read_text()
    assert text.startswith("# written by python -m nadir_load.input_stamp")
    assert f"  <kit>/{MODEL}\n" in text and "  <kit>/libs.tech/ngspice/.spiceinit\n" in text
    assert "  nadir_load/produce.py\n" in text and "  config/limits.toml\n" in text
    assert not [line for line in text.splitlines()[1:] if "  build/" in line]
    os.utime(path, (1000, 1000))
    assert stamp(tmp_path / "stamp", target) == 0
    assert path.stat().st_mtime == 1000 and path.read_text() == text

    edit(kit_copy / MODEL, b"sg13g2_hv_nmos_mueo   = 1.0780", b"sg13g2_hv_nmos_mueo   = 1.0790")
    assert stamp(tmp_path / "stamp", target) == 0
    assert path.stat().st_mtime > 1000 and path.read_text() != text


def test_netlist_stamp(kit_copy, tmp_path):
    assert stamp(tmp_path / "stamp") == 0
    path = tmp_path / "stamp" / "netlist.inputs"
    lines = path.read_text().splitlines()[1:]
    assert [line.split("  ")[1] for line in lines] == [
        "<kit>/libs.ref/sg13g2_io/spice/sg13g2_io.spi", "<kit>/libs.tech/ngspice/models/diodes.lib",
        "nadir_load/kit/netlist_view.py"]
    os.utime(path, (1000, 1000))
    edit(kit_copy / "libs.tech/ngspice/models/diodes.lib", b"tt", b"tt ")
    assert stamp(tmp_path / "stamp") == 0
    assert path.stat().st_mtime > 1000


def test_stamp_of_a_missing_kit_file(kit_copy, tmp_path, capsys):
    (kit_copy / "libs.tech/ngspice/models/sg13g2_esd.lib").unlink()
    assert stamp(tmp_path / "stamp", f"{TYPICAL}/{CELL}") == 2
    assert "input file missing: <kit>/libs.tech/ngspice/models/sg13g2_esd.lib" in capsys.readouterr().err
    assert not (tmp_path / "stamp" / TYPICAL).exists()


def test_stamp_of_an_unknown_cell(tmp_path, capsys):
    assert stamp(tmp_path / "stamp", f"{TYPICAL}/sg13g2_IOPadOut99mA") == 2
    assert "not a configured CORNER/CELL" in capsys.readouterr().err


def test_stamp_command_needs_the_standard_library_only():
    # make runs it with the machine's python3 before any virtual environment exists
    program = ("import sys, nadir_load.input_stamp\n"
               "print(sorted({name.split('.')[0] for name in sys.modules} - set(sys.stdlib_module_names)))")
    said = subprocess.run(["/usr/bin/python3", "-S", "-c", program], env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True, check=True, cwd=ROOT)
    assert said.stdout.strip() == "['__main__', 'nadir_load']"


# MAKE

@pytest.fixture
def checkout(tmp_path, kit_copy):
    """A copy of the checkout with a netlist view and a cell Liberty that make takes as up to date."""
    root = tmp_path / "checkout"
    for part in ("nadir_load", "config", "decks"):
        shutil.copytree(ROOT / part, root / part, ignore=shutil.ignore_patterns("__pycache__"))
    for part in ("Makefile", "requirements.txt"):
        shutil.copy2(ROOT / part, root / part)
    now = time.time()
    for path in root.rglob("*"):
        os.utime(path, (now - 1000, now - 1000))
    # older than the virtual environment, which make would otherwise remake
    os.utime(root / "requirements.txt", (0, 0))
    library = root / "build" / "lib" / TYPICAL / f"{CELL}.lib"
    view = root / "build" / "netlist" / f"{CELL}.sp"
    library.parent.mkdir(parents=True)
    view.parent.mkdir(parents=True)
    make_q(root, library)
    for path in (root / "build" / "stamp").rglob("*.inputs"):
        os.utime(path, (now - 100, now - 100))
    for age, path in ((50, view), (40, library)):
        path.write_text("* made by the test\n")
        os.utime(path, (now - age, now - age))
    return root, library


def make_q(root, target):
    return subprocess.run(["make", "-q", f"NADIR_VENV={Path(sys.prefix)}", str(target.relative_to(root))], cwd=root,
                          capture_output=True, text=True)


def test_make_follows_an_edited_model_file(checkout, kit_copy):
    root, library = checkout
    path = root / "build" / "stamp" / TYPICAL / f"{CELL}.inputs"
    written = path.stat().st_mtime
    assert make_q(root, library).returncode == 0
    assert path.stat().st_mtime == written
    edit(kit_copy / MODEL, b"sg13g2_hv_nmos_mueo   = 1.0780", b"sg13g2_hv_nmos_mueo   = 1.0790")
    assert make_q(root, library).returncode == 1
    assert path.stat().st_mtime > written


def test_make_follows_the_kit_netlist(checkout, kit_copy):
    root, library = checkout
    edit(kit_copy / "libs.ref/sg13g2_io/spice/sg13g2_io.spi", b".ends", b".ENDS")
    said = subprocess.run(["make", "-q", f"NADIR_VENV={Path(sys.prefix)}", f"build/netlist/{CELL}.sp"], cwd=root,
                          capture_output=True, text=True)
    assert said.returncode == 1


def test_make_stops_on_a_missing_kit_file(checkout, kit_copy):
    root, library = checkout
    (kit_copy / "libs.tech/ngspice/models/sg13g2_esd.lib").unlink()
    said = make_q(root, library)
    assert said.returncode == 2
    assert "input file missing: <kit>/libs.tech/ngspice/models/sg13g2_esd.lib" in said.stderr


def test_make_clean_needs_no_kit(checkout, monkeypatch):
    root, library = checkout
    monkeypatch.delenv("PDK_ROOT")
    said = subprocess.run(["make", "-n", "clean", "test"], cwd=root, capture_output=True, text=True)
    assert said.returncode == 0, said.stderr
