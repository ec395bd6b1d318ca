import math
import re

import pytest

from nadir_load.config import ConfigError
from nadir_load.interconnect import settings

TEXT = settings.PATH.read_text()


def load_text(tmp_path, text):
    path = tmp_path / "interconnect.toml"
    path.write_text(text)
    return settings.load(path)


def replaced(old, new, count=1):
    assert TEXT.count(old) >= 1, old
    return TEXT.replace(old, new, count)


def test_project_file():
    wire = settings.load()
    assert wire.layers == ("Metal2", "Metal5")
    assert wire.spacing_um[0] == 0.21 and wire.spacing_um[-1] == 2.1 and len(wire.spacing_um) == 6
    assert wire.length_um[0] == 50.0 and wire.length_um[-1] == 5000.0 and len(wire.length_um) == 10
    assert set(wire.segments) == set(wire.layers)
    assert wire.driver("sg13g2_buf_16").output == "X"
    assert wire.driver("sg13g2_inv_1").inverting
    assert (wire.corner, wire.mos, wire.vdd, wire.temp) == ("typ_1p20V_25C", "mos_tt", 1.2, 25.0)
    assert wire.sample == ("sg13g2_inv_1", "sg13g2_buf_16")


def test_grid_follows_its_log_steps():
    wire = settings.load()
    for index, spacing in enumerate(wire.spacing_um):
        assert spacing == pytest.approx(0.21 * 10 ** (index / 5), abs=5e-4)
    for index, length in enumerate(wire.length_um):
        assert length == pytest.approx(50 * 100 ** (index / 9), abs=0.05)


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError, match="missing"):
        settings.load(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    with pytest.raises(ConfigError, match="interconnect.toml"):
        load_text(tmp_path, TEXT.replace("[wire]", "[wire", 1))


@pytest.mark.parametrize("old, new, words", [
    ("width_um = 0.2 ", "width_um = \"0.2\" ", r"\[wire\] width_um"),
    ("ramp_ps = 20.0", "ramp_ps = nan", r"\[input\] ramp_ps: nan"),
    ("vdd = 1.2", "vdd = inf", r"\[corner\] vdd"),
    ("Metal2 = 20", "Metal2 = 20.0", r"\[segments\] Metal2: 20.0 is not a whole"),
    ("Metal5 = 20", "Metal5 = 0", r"\[segments\] Metal5: 0 lies outside"),
    ("grading = 1.2", "grading = 2.1", r"\[field\] grading"),
    ("duplicates = \"once\"", "duplicates = \"twice\"", r"\[field\] duplicates: 'twice'"),
    ("patterns = 0.10", "patterns = true", r"\[field.checks\] patterns: True"),
    ("inverting = true, drive_ohm = 190 }", "inverting = 1, drive_ohm = 190 }",
     r"\[drivers.sg13g2_inv_16\] inverting"),
])
def test_garbled_entry_names_key(tmp_path, old, new, words):
    with pytest.raises(ConfigError, match=words):
        load_text(tmp_path, replaced(old, new))


@pytest.mark.parametrize("old, new, words", [
    ("ramp_ps = 20.0", "", r"\[input\] ramp_ps: missing"),
    ("[receiver]\ncell = \"sg13g2_inv_1\"", "", r"missing table \[receiver\]"),
    ("Metal5 = 20\n", "", r"\[segments\] Metal5: missing"),
    ("patterns_table = \"Metal 2 OVER 0\"\n", "", r"\[field.checks\] patterns_table: missing"),
])
def test_missing_entry_names_key(tmp_path, old, new, words):
    with pytest.raises(ConfigError, match=words):
        load_text(tmp_path, replaced(old, new))


def test_unknown_key_and_table(tmp_path):
    with pytest.raises(ConfigError, match=r"\[input\] unknown key fall_ps"):
        load_text(tmp_path, replaced("ramp_ps = 20.0", "ramp_ps = 20.0\nfall_ps = 20.0"))
    with pytest.raises(ConfigError, match=r"unknown table extra"):
        load_text(tmp_path, TEXT + "\n[extra]\nvalue = 1\n")


def test_spacing_just_past_the_top(tmp_path):
    # R1: the coupling tables of the OpenRCX rules end in a zero-coupling row at 2.52 um
    with pytest.raises(ConfigError, match=r"spacing_um: values must lie within 0.21 to 2.1"):
        load_text(tmp_path, replaced("1.325, 2.1]", "1.325, 2.101]"))
    assert load_text(tmp_path, replaced("1.325, 2.1]", "1.325, 2.099]")).spacing_um[-1] == 2.099


def test_spacing_just_below_the_least(tmp_path):
    with pytest.raises(ConfigError, match=r"spacing_um: values must lie within"):
        load_text(tmp_path, replaced("[0.21, 0.333", "[0.209, 0.333"))


def test_axis_must_rise(tmp_path):
    with pytest.raises(ConfigError, match=r"length_um: values must rise"):
        load_text(tmp_path, replaced("83.4, 139.1", "139.1, 83.4"))
    with pytest.raises(ConfigError, match=r"length_um: values must rise"):
        load_text(tmp_path, replaced("83.4, 139.1", "83.4, 83.4"))


def test_layer_named_twice(tmp_path):
    with pytest.raises(ConfigError, match=r"layers: a layer is named twice"):
        load_text(tmp_path, replaced('layers = ["Metal2", "Metal5"]', 'layers = ["Metal2", "Metal2"]'))


def test_unknown_driver():
    with pytest.raises(ConfigError, match="unknown driver 'sg13g2_inv_3'"):
        settings.load().driver("sg13g2_inv_3")


# HELD-OUT POINTS AND LAWS

LENGTHS = "lengths_um = [64.6, 107.7, 179.7, 299.7, 500.0, 834.1, 1391.3, 2320.8, 3871.3]"
SPACINGS = "spacings_um = [0.264, 0.419, 0.664, 1.052, 1.668]"


@pytest.mark.parametrize("old, new, message", [
    (LENGTHS, LENGTHS.replace("64.6", "83.4"), "lengths_um: 83.4 lies on the grid value 83.4"),
    (SPACINGS, SPACINGS.replace("0.419", "0.333"), "spacings_um: 0.333 lies on the grid value 0.333"),
    (SPACINGS, SPACINGS.replace("0.419", "0.3315"), "on the grid value 0.333"),
    (LENGTHS, LENGTHS.replace("64.6", "40.0"), "lengths_um: values must lie within 50 to 5000"),
    (SPACINGS, SPACINGS.replace("1.668", "2.2"), "spacings_um: values must lie within"),
    (SPACINGS, SPACINGS.replace("1.668", "nan"), "spacings_um: nan is not a finite number"),
    (SPACINGS, "spacings_um = [0.264]", "needs a list of at least two values"),
    (LENGTHS, LENGTHS.replace("179.7", "107.7"), "values must rise"),
    (LENGTHS, LENGTHS.replace(", 3871.3]", "]"), "lengths_um: no value in the last interval"),
    (SPACINGS, SPACINGS.replace(", 1.668]", "]"), "spacings_um: no value in the last interval"),
    ('sample = ["sg13g2_inv_1", "sg13g2_buf_16"]', 'sample = ["sg13g2_inv_1", "nokit_inv_1"]', "not a driver"),
    ('sample = ["sg13g2_inv_1", "sg13g2_buf_16"]', 'sample = ["sg13g2_inv_1", "sg13g2_inv_1"]', "named twice"),
    ('sample = ["sg13g2_inv_1", "sg13g2_buf_16"]', "sample = []", "needs a list"),
    ("window_lengths = 3", "window_lengths = 2", "window_lengths: 2 lies outside"),
    ("crosstalk_gate_pct = 2.0", "crosstalk_gate_pct = nan", "crosstalk_gate_pct"),
    ("delay_floor_ps = 2.0", "delay_floor_ps = 2.0\nfloor = 1", "unknown key floor"),
])
def test_bad_heldout_and_law_entries_are_refused(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        load_text(tmp_path, replaced(old, new))


def test_heldout_points_are_every_pair_of_the_two_lists():
    wire = settings.load()
    assert len(wire.heldout) == 9 * 5
    assert wire.heldout[0] == (64.6, 0.264) and wire.heldout[-1] == (3871.3, 1.668)


def test_a_value_just_off_the_grid_is_taken(tmp_path):
    # 1.2% from a grid length in log, past the 1% that counts as on it
    wire = load_text(tmp_path, replaced(LENGTHS, LENGTHS.replace("64.6", "84.41")))
    assert wire.heldout[0] == (84.41, 0.264)


def test_missing_law_and_heldout_tables_are_refused(tmp_path):
    for table in ("[laws]", "[heldout]"):
        head, tail = TEXT.split(table)
        text = head + tail.split("\n[", 1)[1].join(["\n[", ""]) if "\n[" in tail else head
        with pytest.raises(ConfigError, match=f"missing table \\{table[:-1]}"):
            load_text(tmp_path, text)


# PLAYBACK POINTS

FIRST = '["sg13g2_inv_1", "Metal2", "crosstalk", 387.1, 0.21]'


@pytest.mark.parametrize("new, message", [
    ('["nokit_inv_1", "Metal2", "crosstalk", 387.1, 0.21]', "names 'nokit_inv_1', not a driver"),
    ('["sg13g2_inv_1", "Metal3", "crosstalk", 387.1, 0.21]', "names 'Metal3', not a layer"),
    ('["sg13g2_inv_1", "Metal2", "crosstalk", 387.0, 0.21]', "is not a grid point"),
    ('["sg13g2_inv_1", "Metal2", "crosstalk", 387.1, 0.22]', "is not a grid point"),
    ('["sg13g2_inv_1", "Metal2", "crosstalk", 387.1]', "is not \\[driver, layer, law, length_um, spacing_um\\]"),
    ('["sg13g2_inv_1", "Metal2", "crosstalk", "387.1", 0.21]', "is not \\[driver, layer, law"),
    ('["sg13g2_inv_1", "Metal2", "crosstalk", 2997.4, 0.21]', "stands twice"),
])
def test_bad_playback_points_are_refused(tmp_path, new, message):
    with pytest.raises(ConfigError, match=message):
        load_text(tmp_path, replaced(FIRST, new))


def test_playback_tolerances_are_read_and_checked(tmp_path):
    assert settings.load().replay == {"share": 0.005, "floor_mv": 0.5, "floor_ps": 0.05}
    with pytest.raises(ConfigError, match=r"\[playback\] share: 0.2 lies outside"):
        load_text(tmp_path, replaced("share = 0.005", "share = 0.2"))
    with pytest.raises(ConfigError, match=r"\[playback\] floor_ps: nan is not a finite number"):
        load_text(tmp_path, replaced("floor_ps = 0.05", "floor_ps = nan"))
