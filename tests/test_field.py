from dataclasses import replace

import numpy as np
import pytest
from conftest import CASES

from nadir_load.config import CONFIG, ConfigError
from nadir_load.interconnect import field, wire_rc
from nadir_load.interconnect import settings as interconnect
from nadir_load.interconnect.field import (Check, FieldError, change_verdict, graded_axis, patterns_verdict,
                                           plate_verdict, worst_change)
from nadir_load.interconnect.itf import kit_stack, read
from nadir_load.kit import kit_file

PATTERNS = CASES / "itf" / "patterns.rules"


@pytest.fixture(scope="module")
def coarse():
    """The settings on a coarse mesh close to the domain; the full mesh runs in make wirecheck."""
    settings = interconnect.load()
    return replace(settings, field=replace(settings.field, side_um=20.0, finest_um=0.05, coarsest_um=4.0,
                                           grading=1.5))


@pytest.fixture(scope="module")
def stack(coarse):
    return kit_stack(coarse)


# MESH AXES

def test_axis_holds_grading_and_points():
    fixed = [-0.51, -0.31, -0.1, 0.1, 0.31, 0.51]
    nodes = graded_axis(-50.5, 50.5, fixed + [3.7], fixed, 0.0125, 2.0, 1.2)
    cells = np.diff(nodes)
    ratios = cells[1:] / cells[:-1]
    assert ratios.max() <= 1.2 and ratios.min() >= 1 / 1.2
    assert cells.max() <= 2.0
    for point in fixed + [3.7, -50.5, 50.5]:
        assert np.abs(nodes - point).min() < 1e-12
    edge = np.searchsorted(nodes, 0.1 - 1e-12)
    assert cells[edge] <= 0.0125 and cells[edge - 1] <= 0.0125


def test_axis_through_a_thin_layer():
    nodes = graded_axis(0.0, 18.53, [0.8, 0.84, 2.4, 2.89], [2.4, 2.89], 0.0125, 2.0, 1.2)
    cells = np.diff(nodes)
    ratios = cells[1:] / cells[:-1]
    assert ratios.max() <= 1.2 and ratios.min() >= 1 / 1.2


# KNOWN ANSWERS

def test_resistance_by_hand(coarse, stack):
    wire = field.wire_rc(coarse, "Metal2", 0.21, stack)
    assert wire.r_ohm_per_um == pytest.approx(0.088 / 0.2)
    assert wire.r_ohm_per_um == pytest.approx(0.44)


def test_plate_over_the_kit_stack_by_hand(coarse, stack):
    # eps0 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 + 0.92 / 4.1) = 8.8542e-3 / 0.533106
    solved, exact = field.plate(coarse, stack)
    assert exact == pytest.approx(0.016609, rel=1e-4)
    assert solved == pytest.approx(0.016609, rel=1e-4)


def test_plate_over_a_small_stack_by_hand(coarse):
    # conductor "bottom" sits at 1.0 um on base (0.4 um, er 8) and lower (0.6 um, er 3): eps0 / 0.25
    settings = replace(coarse, field=replace(coarse.field, layer="bottom"))
    solved, exact = field.plate(settings, read(CASES / "itf" / "small.itf"))
    assert exact == pytest.approx(0.0354168, rel=1e-5)
    assert solved == pytest.approx(0.0354168, rel=1e-5)


def test_lines_against_the_kit_patterns(coarse, stack):
    wire = field.wire_rc(coarse, "Metal2", 0.21, stack)
    assert wire.coupling_ff_per_um == pytest.approx(0.1176, rel=0.10)
    assert wire.total_ff_per_um == pytest.approx(wire.ground_ff_per_um + 2 * wire.coupling_ff_per_um)
    matrix = np.array(wire.maxwell)
    assert np.allclose(matrix, matrix.T, rtol=1e-9, atol=1e-12)
    assert wire.asymmetry < 1e-9


def test_wider_spacing_couples_less(coarse, stack):
    near, far = field.layer_rc(replace(coarse, spacing_um=(0.21, 2.1)), "Metal5", stack)
    assert far.coupling_ff_per_um < near.coupling_ff_per_um / 3
    assert far.ground_ff_per_um > near.ground_ff_per_um


def test_spacing_below_the_itf_minimum_refused(coarse, stack):
    with pytest.raises(FieldError, match="below the ITF's SMIN 0.21"):
        field.wire_rc(coarse, "Metal2", 0.2, stack)


# VERDICTS

def test_plate_verdict_at_its_bound():
    assert not plate_verdict(1.0101, 1.0, 0.01).passed
    assert not plate_verdict(0.9899, 1.0, 0.01).passed
    assert plate_verdict(1.0099, 1.0, 0.01).passed


def test_mesh_change_just_past_its_bound():
    key = ("Metal2", "0.21 um", "coupling")
    assert not change_verdict("mesh", {key: 0.12}, {key: 0.12 * 1.0101}, 0.01).passed
    assert change_verdict("mesh", {key: 0.12}, {key: 0.12 * 1.0099}, 0.01).passed


def test_patterns_value_off_by_more_than_its_bound():
    assert not patterns_verdict(0.1176 * 1.101, 0.1176, 0.10).passed
    assert not patterns_verdict(0.1176 * 0.899, 0.1176, 0.10).passed
    assert patterns_verdict(0.1176 * 1.099, 0.1176, 0.10).passed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_change_in_both_orders(order):
    base = {"a": 1.0, "b": 2.0}
    moved = {"a": 1.005, "b": 2.03}
    key, change = worst_change({name: base[name] for name in order}, {name: moved[name] for name in order})
    assert key == "b" and change == pytest.approx(0.015)
    moved = {"a": 0.98, "b": 2.03}
    key, change = worst_change({name: base[name] for name in order}, {name: moved[name] for name in order})
    assert key == "a" and change == pytest.approx(0.02)


def test_worst_change_needs_the_same_values():
    with pytest.raises(FieldError, match="different values"):
        worst_change({"a": 1.0, "b": 1.0}, {"a": 1.0})


def test_check_that_could_not_run_fails():
    assert not Check("plate", None, 0.01, "could not run").passed
    assert not Check("plate", float("nan"), 0.01, "").passed


def test_every_check_fails_without_the_stack(coarse):
    checks = field.checks(replace(coarse, itf="libs.tech/parasitics/itf/absent.itf"))
    assert [check.name for check in checks] == ["plate", "mesh", "side", "patterns"]
    assert not any(check.passed for check in checks)
    assert all("absent.itf" in check.detail for check in checks)


# CHECKS ON A COARSE MESH

def test_mesh_and_side_checks_run(coarse, stack):
    settings = replace(coarse, layers=("Metal2",), spacing_um=(0.21, 2.1))
    mesh = field.mesh_check(settings, stack)
    side = field.side_check(settings, stack)
    assert mesh.figure is not None and side.figure is not None
    assert mesh.passed and mesh.detail.startswith("worst Metal2")
    assert side.figure < 0.05


# PATTERNS FILE

def test_kit_patterns_row(coarse):
    row = field.read_patterns(kit_file(coarse.field.patterns_file), "Metal 2 OVER 0", 0.21)
    assert row.coupling_ff_per_um == pytest.approx(0.117597)
    assert row.ground_ff_per_um == pytest.approx(0.0162371)


def test_patterns_row_of_the_right_table():
    assert field.read_patterns(PATTERNS, "Metal 2 OVER 0", 0.21).coupling_ff_per_um == pytest.approx(0.1)
    assert field.read_patterns(PATTERNS, "Metal 2 UNDER 3", 0.21).coupling_ff_per_um == pytest.approx(0.2)


def test_patterns_missing_table_row_or_file(tmp_path):
    with pytest.raises(FieldError, match="no table 'Metal 5 OVER 0'"):
        field.read_patterns(PATTERNS, "Metal 5 OVER 0", 0.21)
    with pytest.raises(FieldError, match="no row at 0.333 um"):
        field.read_patterns(PATTERNS, "Metal 2 OVER 0", 0.333)
    with pytest.raises(FieldError, match="missing"):
        field.read_patterns(tmp_path / "absent.rules", "Metal 2 OVER 0", 0.21)


def test_patterns_check_fails_on_a_file_without_its_table(coarse, stack, tmp_path):
    path = tmp_path / "patterns.rules"
    path.write_text(PATTERNS.read_text().replace("Metal 2 OVER 0\n", "Metal 3 OVER 0\n"))
    check = field.patterns_check(coarse, stack, path)
    assert not check.passed
    assert "no table 'Metal 2 OVER 0'" in check.detail


# SETTINGS OF THE CHECKS

def test_check_layer_must_be_charted(tmp_path):
    text = (CONFIG / "interconnect.toml").read_text()
    path = tmp_path / "interconnect.toml"
    path.write_text(text.replace('layer = "Metal2"', 'layer = "Metal3"'))
    with pytest.raises(ConfigError, match=r"\[field.checks\] layer: 'Metal3' is not one of Metal2, Metal5"):
        interconnect.load(path)
    path.write_text(text.replace('layer = "Metal2"', ""))
    with pytest.raises(ConfigError, match=r"\[field.checks\] layer: missing"):
        interconnect.load(path)


# WIRE REPORT

def test_lef_sheet_resistance():
    lef = kit_file(wire_rc.LEF)
    assert wire_rc.lef_rpersq(lef, "Metal2") == 0.103
    assert wire_rc.lef_rpersq(lef, "Metal5") == 0.103
    with pytest.raises(wire_rc.WireReportError, match="no RESISTANCE RPERSQ in LAYER Metal9"):
        wire_rc.lef_rpersq(lef, "Metal9")


def test_check_mode_fails_on_a_failed_check(monkeypatch, capsys, coarse):
    failed = [Check("plate", 0.0, 0.01, "fine"), Check("patterns", None, 0.10, "could not run: no table")]
    monkeypatch.setattr(field, "solve_ahead", lambda keys, count=None: None)
    monkeypatch.setattr(field, "checks", lambda settings, stack=None: failed)
    assert wire_rc.run_checks(coarse, 1) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pass plate") and lines[1].startswith("FAIL patterns: -")


def test_potential_picture(coarse, stack, tmp_path):
    out = tmp_path / "potential.png"
    wire_rc.draw(coarse, stack, "Metal2", 0.21, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_names_its_command_and_a_failed_check(coarse, stack, tmp_path):
    settings = replace(coarse, layers=("Metal2",), spacing_um=(0.21,))
    wire = field.wire_rc(settings, "Metal2", 0.21, stack)
    readings = {"once": {("Metal2", 0.21): wire}, "both": {("Metal2", 0.21): wire}}
    checks = [Check("plate", 0.0, 0.01, "fine"), Check("patterns", 0.2, 0.10, "far off")]
    row = field.read_patterns(PATTERNS, "Metal 2 OVER 0", 0.21)
    out = tmp_path / "wire_rc.md"
    wire_rc.write(settings, stack, {"once": 18.53, "both": 20.03}, readings, checks, row, {"Metal2": 0.103},
                  1.0, 1, out, tmp_path / "potential.png")
    text = out.read_text().splitlines()
    assert text[0].startswith("<!-- Generated by python -m nadir_load.interconnect.wire_rc")
    assert "| patterns | 20% | 10% | FAIL | far off |" in text
    assert "| Metal2 | 0.088 | 0.103 | 1.170 | 0.44 | 0.515 |" in text
