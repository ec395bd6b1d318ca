import json
import os
from argparse import Namespace

import numpy as np
import pytest

from nadir_load import cli, config, input_stamp
from nadir_load.engine import inputs
from nadir_load.engine.cache import Cache
from nadir_load.engine.inputs import StaleError
from nadir_load.limits.currents import write_probed
from nadir_load.pads.tables import TableError, check_rising

from conftest import MODEL, edit

CELL = "sg13g2_IOPadOut16mA"
CORNER = "typ_1p2V_3p3V_25C"
KIT_HOME = os.environ["PDK_ROOT"]


# TABLES THAT FALL WITH LOAD

SLEWS = [0.1, 0.5]
LOADS = [1.0, 2.0, 4.0]


def test_rising_table_passes():
    check_rising(SLEWS, LOADS, {"cell_rise": [[1.0, 2.0, 3.0], [4.0, 5.0, 7.0]]})


def test_flat_table_passes():
    check_rising(SLEWS, LOADS, {"cell_rise": [[1.0, 1.0, 1.0], [4.0, 4.0, 7.0]]})


def test_fall_just_past_in_last_interval():
    table = [[1.0, 2.0, 3.0], [4.0, 5.0, 4.999999]]
    with pytest.raises(TableError, match=r"fall_transition falls from 5 to 4.999999 ns between 2 and 4 pF at 0.5 ns"):
        check_rising(SLEWS, LOADS, {"cell_rise": [[1.0, 2.0, 3.0], [4.0, 5.0, 7.0]], "fall_transition": table})


def test_fall_in_first_interval_named():
    with pytest.raises(TableError, match=r"cell_fall falls from 2 to 1.5 ns between 1 and 2 pF at 0.1 ns"):
        check_rising(SLEWS, LOADS, {"cell_fall": [[2.0, 1.5, 3.0], [4.0, 5.0, 7.0]]})


def test_slew_direction_may_fall():
    check_rising(SLEWS, LOADS, {"rise_transition": [[4.0, 5.0, 7.0], [1.0, 2.0, 3.0]]})


# INPUTS OF A TABLES FILE

def entries_in(folder, figures):
    cache = Cache(folder / "cache")
    found = []
    for index, value in enumerate(figures):
        key = f"{index:02d}" + "0" * 62
        found.append(f"{key}:{cache.put(key, {'cell_rise': value})}")
    return found


@pytest.fixture
def made(tmp_path):
    files = [tmp_path / "cells.toml", tmp_path / "arc.sp"]
    for path in files:
        path.write_text(f"* {path.name}\n")
    return files, inputs.record(files, entries_in(tmp_path, [2.2, 2.3]))


def test_unchanged_inputs(tmp_path, made):
    files, sources = made
    assert inputs.changes(sources, files, tmp_path / "cache") == []


def test_changed_file(tmp_path, made):
    files, sources = made
    files[1].write_text("* arc.sp, edited\n")
    assert inputs.changes(sources, files, tmp_path / "cache") == [f"{files[1]} changed"]


def test_new_and_gone_file(tmp_path, made):
    files, sources = made
    extra = tmp_path / "grids.toml"
    extra.write_text("[refine]\n")
    assert inputs.changes(sources, files + [extra], tmp_path / "cache") == [f"{extra} is new"]
    files[0].unlink()
    assert inputs.changes(sources, files, tmp_path / "cache") == [f"{files[0]} is gone"]


def test_entry_with_other_figures(tmp_path, made):
    files, sources = made
    key = sources["entries"][0].split(":")[0]
    Cache(tmp_path / "cache").put(key, {"cell_rise": 22.0})
    assert inputs.changes(sources, files, tmp_path / "cache") == ["1 of its 2 cache entries hold other figures"]


def test_entry_gone(tmp_path, made):
    files, sources = made
    for path in (tmp_path / "cache").rglob("*.json"):
        path.unlink()
        break
    assert inputs.changes(sources, files, tmp_path / "cache") == ["1 of its 2 cache entries are gone"]


def test_edited_entry_counts_as_gone(tmp_path, made):
    files, sources = made
    path = next((tmp_path / "cache").rglob("*.json"))
    entry = json.loads(path.read_text())
    entry["figures"]["cell_rise"] *= 10
    path.write_text(json.dumps(entry))
    found = inputs.changes(sources, files, tmp_path / "cache")
    assert found[-1] == "1 of its 2 cache entries are gone"
    assert str(path) in found[0] and "do not match its digest" in found[0]


@pytest.mark.parametrize("sources", [None, {}, {"files": {}, "entries": []}, {"entries": ["a:b"]}])
def test_no_recorded_inputs(tmp_path, sources):
    assert inputs.changes(sources, [], tmp_path / "cache") == ["it records no inputs"]


@pytest.mark.parametrize("entries", [[], ["no-digest"]])
def test_record_needs_entries(tmp_path, entries):
    with pytest.raises(StaleError, match="cache entry of every figure"):
        inputs.record([], entries)


# CLI LIBERTY FROM build/tables

@pytest.fixture
def tables_file(tmp_path, monkeypatch, view_folder):
    from nadir_load.pads import decks
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(decks, "NETLISTS", view_folder)
    written = []
    monkeypatch.setattr(cli, "write_liberty", lambda corner, cell, record: written.append(record))
    cell = config.cell(CELL)
    write_probed(cell, view_folder)
    files = input_stamp.input_files(cell, config.corner(CORNER))
    record = {"cell": CELL, "corner": CORNER, "arcs": [], "capacitance_pf": {},
              "sources": inputs.record(files, entries_in(tmp_path, [2.2, 2.3]))}
    path = cli.tables_path(CORNER, CELL)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    return path, written


def liberty(capsys):
    status = cli.main(["liberty", "--corner", CORNER, "--cell", CELL])
    return status, capsys.readouterr().err


def test_liberty_from_current_tables(tables_file, capsys):
    path, written = tables_file
    assert liberty(capsys) == (0, "")
    assert written[0]["cell"] == CELL


def test_liberty_after_entry_restored(tables_file, tmp_path, capsys):
    path, written = tables_file
    record = json.loads(path.read_text())
    key = record["sources"]["entries"][1].split(":")[0]
    Cache(tmp_path / "cache").put(key, {"cell_rise": 23.0})
    status, said = liberty(capsys)
    assert status == 2 and written == []
    assert f"{path}: made from other inputs" in said and "hold other figures" in said and "run make lib" in said


def test_liberty_from_tables_without_inputs(tables_file, capsys):
    path, written = tables_file
    record = json.loads(path.read_text())
    del record["sources"]
    path.write_text(json.dumps(record))
    status, said = liberty(capsys)
    assert status == 2 and "records no inputs" in said and written == []


def test_liberty_from_garbled_tables(tables_file, capsys):
    path, written = tables_file
    path.write_text('{"cell": ')
    status, said = liberty(capsys)
    assert status == 2 and f"{path}: garbled" in said and written == []


# CLI LIBERTY AFTER A KIT EDIT

@pytest.mark.parametrize("relative, old, new", [
    (MODEL, b"sg13g2_hv_nmos_mueo   = 1.0780", b"sg13g2_hv_nmos_mueo   = 1.0790"),
    ("libs.tech/ngspice/models/sg13g2_esd.lib", b".ends diodevss_4kv", b".ENDS diodevss_4kv"),
    ("libs.tech/ngspice/.spiceinit", b"* add OSDI", b"* add the OSDI"),
    ("libs.tech/ngspice/osdi/psp103.osdi", b"\x00", b"\x01"),
])
def test_liberty_after_a_kit_edit(kit_copy, tables_file, capsys, relative, old, new):
    path, written = tables_file
    edit(kit_copy / relative, old, new)
    status, said = liberty(capsys)
    assert status == 2 and written == []
    assert f"{path}: made from other inputs than today's (<kit>/{relative} changed)" in said


def test_liberty_with_the_same_kit_elsewhere(kit_copy, tables_file, monkeypatch, capsys):
    path, written = tables_file
    monkeypatch.setenv("PDK_ROOT", str(KIT_HOME))
    assert liberty(capsys) == (0, "")


def test_liberty_with_a_kit_file_missing(kit_copy, tables_file, capsys):
    path, written = tables_file
    (kit_copy / "libs.tech/ngspice/models/sg13g2_esd.lib").unlink()
    status, said = liberty(capsys)
    assert status == 2 and written == []
    assert "input file missing: <kit>/libs.tech/ngspice/models/sg13g2_esd.lib" in said
