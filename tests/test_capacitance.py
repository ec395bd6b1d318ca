import math
from argparse import Namespace

import numpy as np
import pytest

from nadir_load import cli, produce
from nadir_load.engine import pool
from nadir_load.engine.pool import Point, Unsettled
from nadir_load.pads import capacitance, decks, tables
from nadir_load.pads.capacitance import (AC_FREQUENCY, PINCAP, PINCAP_AC, SMALL_SWING, START, WINDOW,
                                         ac_points, pincap_point, small_swing_points)

PICO = 1e-12


def charge_run(point, capacitance_pf, residual=0.0):
    # triangular current pulses carrying C times the swing on each edge, and an optional residual
    c = point.context
    ramp = c["fall_at"] - START - WINDOW
    peak = 2 * capacitance_pf * PICO * (c["high"] - c["low"]) / ramp
    time = np.linspace(0, c["stop"], 40001)
    knots = [0, START, START + ramp / 2, START + ramp, c["fall_at"], c["fall_at"] + ramp / 2,
             c["fall_at"] + ramp, c["stop"]]
    current = np.interp(time, knots, [0, 0, peak, 0, 0, -peak, 0, 0])
    late = (time > c["fall_at"] - 0.05 * WINDOW) & (time < c["fall_at"] - 0.01 * WINDOW)
    current[late] += residual * peak
    return {"time": time, "vin#branch": -current}


@pytest.fixture
def charge(typical, pad16):
    return pincap_point(typical, pad16, "c2p")


# CHARGE OVER SWING

def test_charge_capacitance(charge):
    figures = PINCAP.measure(charge_run(charge, 2.0), charge)
    assert figures == pytest.approx({"rise_capacitance": 2.0, "fall_capacitance": 2.0}, rel=1e-5)


def test_tail_current_just_inside(charge):
    assert PINCAP.measure(charge_run(charge, 2.0, residual=0.0099), charge)["fall_capacitance"] > 0


def test_tail_current_just_past(charge):
    with pytest.raises(Unsettled, match="input current still flows"):
        PINCAP.measure(charge_run(charge, 2.0, residual=0.0101), charge)


def test_small_swing_points(typical, pad16):
    low, high = small_swing_points(typical, pad16, "c2p")
    assert (low.context["low"], low.context["high"]) == (0.0, SMALL_SWING)
    assert (high.context["low"], high.context["high"]) == pytest.approx((1.2 - SMALL_SWING, 1.2))


# SMALL SIGNAL

def test_ac_capacitance(typical, pad16):
    point = ac_points(typical, pad16, "c2p")[1]
    admittance = 1j * 2 * math.pi * AC_FREQUENCY * 3.5 * PICO
    data = {"frequency": np.array([AC_FREQUENCY]), "vin#branch": np.array([-admittance])}
    figures = PINCAP_AC.measure(data, point)
    assert figures["capacitance"] == pytest.approx(3.5)
    assert figures["bias"] == pytest.approx(1.2 - SMALL_SWING / 2)


def test_ac_biases(typical, pad16):
    points = ac_points(typical, pad16, "c2p")
    assert [point.context["bias"] for point in points] == pytest.approx([0.01, 1.19])
    assert all(point.abscissa == "frequency" and point.stop == 0.0 for point in points)


# CHECK AGAINST AC

def test_pin_capacitances_pairs_biases(pad16, typical, tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "netlist_path", lambda name, folder=None: tmp_path / f"{name}.sp")
    charge = [{"rise_capacitance": 2.0, "fall_capacitance": 2.2, "entry": "k1:d1"},
              {"rise_capacitance": 1.1, "fall_capacitance": 0.9, "entry": "k2:d2"},
              {"rise_capacitance": 3.0, "fall_capacitance": 3.3, "entry": "k3:d3"}]
    ac = [{"capacitance": 1.0, "bias": 0.01, "entry": "k4:d4"}, {"capacitance": 3.0, "bias": 1.19, "entry": "k5:d5"}]
    monkeypatch.setattr(pool, "run_all", lambda jobs: [charge, ac])
    capacitances, checks, entries = capacitance.pin_capacitances(pad16, typical)
    assert entries == ["k1:d1", "k2:d2", "k3:d3", "k4:d4", "k5:d5"]
    assert capacitances == {"c2p": (2.0, 2.2)}
    assert [(check["bias"], check["edge"]) for check in checks] == [
        (0.01, "rise_capacitance"), (0.01, "fall_capacitance"),
        (1.19, "rise_capacitance"), (1.19, "fall_capacitance")]
    assert [check["error"] for check in checks] == pytest.approx([0.1, -0.1, 0.0, 0.1])


@pytest.fixture
def cell_command(tmp_path, monkeypatch, view_folder):
    written = []
    arc = {"tables": {}, "refinement": {"remaining_misses": []}, "entries": ["k1:d1"]}
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    monkeypatch.setattr(decks, "NETLISTS", view_folder)
    monkeypatch.setattr(tables, "characterise", lambda *args, **kwargs: arc)
    monkeypatch.setattr(cli, "write_liberty", lambda corner, cell, record, build=None: written.append(record))
    monkeypatch.setattr(produce, "load_limits", lambda *args: {"max_capacitance": {}})

    def run(error):
        check = {"pin": "c2p", "edge": "rise_capacitance", "bias": 0.01,
                 "charge_pf": 1.0, "ac_pf": 1.0, "error": error}
        monkeypatch.setattr(capacitance, "pin_capacitances", lambda cell, corner: ({"c2p": (2.0, 2.0)}, [check], ["k2:d2"]))
        cli.cmd_cell(Namespace(corner="typ_1p2V_3p3V_25C", cell="sg13g2_IOPadOut16mA"))
        return written

    return run


@pytest.mark.parametrize("error", [0.0499, -0.0499])
def test_ac_check_just_inside(cell_command, tmp_path, error):
    assert len(cell_command(error)) == 1
    assert (tmp_path / "tables" / "typ_1p2V_3p3V_25C" / "sg13g2_IOPadOut16mA.json").is_file()


@pytest.mark.parametrize("error", [0.0501, -0.0501])
def test_ac_check_just_past(cell_command, error, capsys):
    with pytest.raises(cli.BuildError, match="1 of 1 cells failed"):
        cell_command(error)
    assert "charge over swing misses AC by more than 5%" in capsys.readouterr().err
