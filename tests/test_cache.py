import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nadir_load.config import ROOT
from nadir_load.engine import cache
from nadir_load.engine.cache import Cache, CacheError, included_files, osdi_files, point_key

BASE = {
    "deck": "* deck\n.end\n",
    "alters": ("alter cload = 1p",),
    "stop": 5e-9,
    "includes": {"/kit/a.lib": "0" * 64},
    "spiceinit": "osdi 'psp103.osdi'\n",
    "osdi": {"/kit/psp103.osdi": "1" * 64},
    "version": "ngspice-45",
    "options": "method=gear reltol=1e-4",
    "max_step": 1e-11,
    "measure": "2" * 64,
}

CHANGES = {
    "deck": "* deck\nr1 a 0 1k\n.end\n",
    "alters": ("alter cload = 2p",),
    "stop": 6e-9,
    "includes": {"/kit/a.lib": "3" * 64},
    "spiceinit": "osdi 'psp103_nqs.osdi'\n",
    "osdi": {"/kit/psp103.osdi": "4" * 64},
    "version": "ngspice-46",
    "options": "method=trap reltol=1e-4",
    "max_step": 8e-12,
    "measure": "5" * 64,
}


@pytest.fixture
def includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "models").mkdir()
    (tmp_path / "sub" / "a.sp").write_text(".include c.sp\n")
    (tmp_path / "sub" / "c.sp").write_text("* leaf\n")
    (tmp_path / "models" / "b.lib").write_text(".lib sec\n.include d.sp\n.endl sec\n")
    (tmp_path / "models" / "d.sp").write_text("r1 a b 1\n")
    (tmp_path / "models" / "sec").write_text("* a file named like the section\n")
    return tmp_path


DECK = "* deck\n.include sub/a.sp\n.lib models/b.lib sec\n.end\n"


# KEY

def test_key_is_stable():
    assert point_key(**BASE) == point_key(**dict(BASE))


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_key_ingredient(name):
    assert point_key(**dict(BASE, **{name: CHANGES[name]})) != point_key(**BASE)


# INCLUDED FILES

def test_included_files(includes):
    found = included_files(DECK, includes)
    expected = ["models/b.lib", "models/d.sp", "sub/a.sp", "sub/c.sp"]
    assert sorted(found) == [str((includes / name).resolve()) for name in expected]


def test_lone_lib_header_not_followed(includes):
    assert str((includes / "models" / "sec").resolve()) not in included_files(DECK, includes)


def test_changed_include_changes_digest(includes):
    before = included_files(DECK, includes)
    (includes / "sub" / "c.sp").write_text("* leaf, edited\n")
    after = included_files(DECK, includes)
    assert after != before
    assert sum(before[name] != after[name] for name in before) == 1


def test_same_size_rewrite_changes_digest(includes):
    path = includes / "sub" / "c.sp"
    before = included_files(DECK, includes)
    stamp = path.stat().st_mtime_ns
    path.write_text("* lead\n")
    os.utime(path, ns=(stamp, stamp))
    assert included_files(DECK, includes) != before


def test_environment_in_include(includes, monkeypatch):
    monkeypatch.setenv("NADIR_CASE", str(includes))
    found = included_files(".include $NADIR_CASE/sub/c.sp\n", Path("/"))
    assert list(found) == [str((includes / "sub" / "c.sp").resolve())]


def test_missing_include(tmp_path):
    with pytest.raises(CacheError, match="included file missing"):
        included_files(".include nothere.sp\n", tmp_path)


def test_missing_osdi(tmp_path):
    with pytest.raises(CacheError, match="OSDI file missing"):
        osdi_files(f"osdi '{tmp_path}/nothere.osdi'\n")


# CACHE FOLDER

def test_put_then_get(tmp_path):
    store = Cache(tmp_path)
    store.put("ab" + "0" * 62, {"cell_rise": 1.5})
    assert store.get("ab" + "0" * 62) == {"cell_rise": 1.5}
    assert store.get("cd" + "0" * 62) is None


KEY = "ab" + "0" * 62


def stored(tmp_path, text):
    (tmp_path / "ab").mkdir(exist_ok=True)
    path = tmp_path / "ab" / f"{KEY}.json"
    path.write_text(text)
    return path


def good_entry(figures=None):
    figures = figures or {"cell_rise": 2.197, "rise_transition": 0.41}
    return {"key": KEY, "figures": figures, "digest": cache.entry_digest(KEY, figures)}


@pytest.mark.parametrize("text, reason", [
    ('{"cell_rise": 1.', "garbled JSON"),
    ("{}", "not an entry of key, figures and digest"),
    ('{"cell_rise": 2.197}', "not an entry of key, figures and digest"),
    ("[1, 2]", "not an entry of key, figures and digest"),
])
def test_damaged_entry_discarded(tmp_path, text, reason):
    said = []
    path = stored(tmp_path, text)
    assert Cache(tmp_path, report=said.append).get(KEY) is None
    assert not path.exists()
    assert len(said) == 1 and str(path) in said[0] and reason in said[0]


def test_figure_edited_after_storing(tmp_path):
    entry = good_entry()
    entry["figures"]["cell_rise"] *= 10
    said = []
    stored(tmp_path, json.dumps(entry))
    assert Cache(tmp_path, report=said.append).get(KEY) is None
    assert "do not match its digest" in said[0]


def test_entry_under_another_key(tmp_path):
    entry = good_entry()
    entry["key"] = "cd" + "0" * 62
    said = []
    stored(tmp_path, json.dumps(entry))
    assert Cache(tmp_path, report=said.append).get(KEY) is None
    assert "not its own" in said[0]


@pytest.mark.parametrize("value, reason", [
    ("2.197", "not a number"), (True, "not a number"), (None, "not a number"),
    (float("nan"), "not finite"), (float("inf"), "not finite"),
])
def test_figure_not_a_finite_number(tmp_path, value, reason):
    figures = {"cell_rise": value, "rise_transition": 0.41}
    entry = {"key": KEY, "figures": figures, "digest": cache.entry_digest(KEY, figures)}
    said = []
    stored(tmp_path, json.dumps(entry))
    assert Cache(tmp_path, report=said.append).get(KEY) is None
    assert reason in said[0]


def test_empty_figures_discarded(tmp_path):
    entry = good_entry()
    entry["figures"] = {}
    entry["digest"] = cache.entry_digest(KEY, {})
    said = []
    stored(tmp_path, json.dumps(entry))
    assert Cache(tmp_path, report=said.append).get(KEY) is None


def test_good_entry_read(tmp_path):
    said = []
    stored(tmp_path, json.dumps(good_entry()))
    assert Cache(tmp_path, report=said.append).get(KEY) == {"cell_rise": 2.197, "rise_transition": 0.41}
    assert said == []


def test_non_finite_figure_not_stored(tmp_path):
    with pytest.raises(CacheError, match="not finite"):
        Cache(tmp_path).put(KEY, {"cell_rise": float("nan")})
    assert list(tmp_path.rglob("*.json")) == []


def test_interrupted_write(tmp_path, monkeypatch):
    def interrupted(self, target):
        raise OSError("interrupted")

    key = "ab" + "0" * 62
    monkeypatch.setattr(Path, "replace", interrupted)
    with pytest.raises(OSError, match="interrupted"):
        Cache(tmp_path).put(key, {"cell_rise": 1.5})
    assert Cache(tmp_path).get(key) is None
    assert list(tmp_path.rglob("*.json")) == []


def test_digest_memo_is_per_file(tmp_path):
    first, second = tmp_path / "first.sp", tmp_path / "second.sp"
    first.write_text("r1 a b 1\n")
    second.write_text("r1 a b 2\n")
    assert cache.file_digest(first) != cache.file_digest(second)


# KEYS ON CONTENT

KEY_OF_A_POINT = """
import shutil
from nadir_load import config
from nadir_load.config import ROOT
from nadir_load.engine import pool
from nadir_load.engine.cache import included_files, point_key
from nadir_load.kit import spiceinit
from nadir_load.pads.arcs import arc_job

cell = config.cell("sg13g2_IOPadOut16mA")
job = arc_job(cell, config.corner("typ_1p2V_3p3V_25C"), cell.arcs[0], [(0.2, 2.7)])
assert str(ROOT) in job.deck
folder = ROOT / "build" / "run" / "keys"
folder.mkdir(parents=True, exist_ok=True)
shutil.copy(spiceinit(), folder / ".spiceinit")
record = pool.key_record(job, pool.kind_object(job.kind), folder, "ngspice-45", included_files(job.deck, folder))
point = job.points[0]
print(point_key(alters=point.alters, stop=point.stop, max_step=point.max_step, **record))
"""


def copy_project(target, view_folder):
    for name in ("nadir_load", "decks", "config"):
        shutil.copytree(ROOT / name, target / name, ignore=shutil.ignore_patterns("__pycache__"))
    (target / "build" / "netlist").mkdir(parents=True)
    shutil.copy(view_folder / "sg13g2_IOPadOut16mA.sp", target / "build" / "netlist")
    return target


def key_in(checkout):
    done = subprocess.run([sys.executable, "-c", KEY_OF_A_POINT], cwd=checkout, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(checkout)))
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


def test_key_same_in_two_copies(tmp_path, view_folder):
    one = copy_project(tmp_path / "one", view_folder)
    two = copy_project(tmp_path / "elsewhere" / "two", view_folder)
    first = key_in(one)
    assert len(first) == 64 and key_in(two) == first
    view = two / "build" / "netlist" / "sg13g2_IOPadOut16mA.sp"
    view.write_text(view.read_text() + "* edited\n")
    assert key_in(two) != first


def test_path_outside_both_roots_changes_key(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "model.sp").write_text("r1 a b 1k\n")
    keys = []
    for name in ("a", "b"):
        deck = f"* deck\n.include {tmp_path / name}/model.sp\n.end\n"
        keys.append(point_key(**dict(BASE, deck=deck, includes=included_files(deck, tmp_path))))
    assert keys[0] != keys[1]


@pytest.mark.parametrize("text, expected", [
    ("/x/engine/build/netlist/a.sp", "<checkout>/build/netlist/a.sp"),
    ("'/x/engine'", "'<checkout>'"),
    ("/x/engine2/a.sp", "/x/engine2/a.sp"),
    ("/x/engine.old/a.sp", "/x/engine.old/a.sp"),
    ("/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
     "<kit>/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"),
])
def test_placeless(text, expected):
    assert cache.placeless(text, [("/x/engine", "<checkout>"), ("/pdk/ihp-sg13g2", "<kit>")]) == expected


def test_places_longest_first(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CHECKOUT", tmp_path / "checkout")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "checkout" / "pdk"))
    assert cache.places()[0] == (str(tmp_path / "checkout" / "pdk" / "ihp-sg13g2"), "<kit>")
    assert (str(tmp_path / "checkout"), "<checkout>") in cache.places()


def test_kit_folder_keyed_by_token(tmp_path, monkeypatch):
    # another kit install with the same files gives the same key
    keys = []
    for name in ("first", "second"):
        kit = tmp_path / name / "ihp-sg13g2"
        kit.mkdir(parents=True)
        (kit / "model.lib").write_text("* models\n")
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / name))
        deck = f"* deck\n.lib {kit}/model.lib tt\n.end\n"
        keys.append(point_key(**dict(BASE, deck=deck, includes=included_files(deck, tmp_path))))
    assert keys[0] == keys[1]
