import math

import numpy as np
import pytest

from nadir_load.engine import pool
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect import transfer
from nadir_load.pads.waveform import WaveformError

VDD = 1.2


def logistic(vin, middle, low_slope, high_slope):
    """An inverting curve whose steepness differs below and above its middle."""
    slope = np.where(vin < middle, low_slope, high_slope)
    return VDD / 2 * (1 - np.tanh(slope * (vin - middle)))


def unity_offset(slope):
    # VDD / 2 * slope * sech^2(slope * x) = 1
    return math.acosh(math.sqrt(VDD * slope / 2)) / slope


@pytest.mark.parametrize("low_slope, high_slope", [(10.0, 20.0), (20.0, 10.0)])
def test_margins_of_a_made_up_curve(low_slope, high_slope):
    vin = np.arange(0, VDD + 1e-9, transfer.STEP_V)
    middle = 0.6
    figures = transfer.margins(vin, logistic(vin, middle, low_slope, high_slope), VDD)
    vil, vih = middle - unity_offset(low_slope), middle + unity_offset(high_slope)
    assert figures["vil_v"] == pytest.approx(vil, abs=2e-5)
    assert figures["vih_v"] == pytest.approx(vih, abs=2e-5)
    voh = float(logistic(np.array([vil]), middle, low_slope, high_slope)[0])
    vol = float(logistic(np.array([vih]), middle, low_slope, high_slope)[0])
    assert figures["nm_low_v"] == pytest.approx(vil - vol, abs=5e-5)
    assert figures["nm_high_v"] == pytest.approx(voh - vih, abs=5e-5)
    assert figures["nm_low_pct"] == pytest.approx(100 * figures["nm_low_v"] / VDD)
    # the gentler side of the curve reaches unity gain further from the middle and leaves the smaller margin
    smaller = "nm_low_pct" if low_slope < high_slope else "nm_high_pct"
    assert figures["margin_pct"] == figures[smaller] < figures[({"nm_low_pct", "nm_high_pct"} - {smaller}).pop()]


def test_a_curve_without_unity_gain_is_refused():
    vin = np.arange(0, VDD + 1e-9, transfer.STEP_V)
    with pytest.raises(WaveformError, match="crosses -1 0 times"):
        transfer.margins(vin, VDD - 0.5 * vin, VDD)


def test_transfer_decks():
    settings = settings_module.load()
    deck = transfer.deck(settings)
    assert deck.splitlines()[0] == "* nadir-load transfer curve deck: sg13g2_inv_1 at typ_1p20V_25C, output unloaded"
    assert "xcell out in vdd vss sg13g2_inv_1" in deck and ".save v(out)" in deck
    job = transfer.transfer_job(settings)
    assert job.points[0].analysis == "dc vin 0 1.2 0.0005"
    batch = transfer.batch_deck(settings)
    assert "set num_threads=1" in batch and "let gain = deriv(v(out))" in batch
    assert "meas dc vih_v when gain=-1 cross=last" in batch


@pytest.mark.sim
def test_noise_margin_against_batch_dc_run(tmp_path, fresh_worker):
    settings = settings_module.load()
    engine = transfer.noise_margin(settings, lambda jobs: [pool.run_job(job, tmp_path / "build") for job in jobs])
    batch = transfer.batch_margins(settings)
    for name in transfer.FIGURES:
        assert abs(engine[name] - batch[name]) <= transfer.BATCH_BOUND_V, name
    # the margins the issue quotes from the charts review's own batch run
    assert engine["nm_low_pct"] == pytest.approx(40.4, abs=0.1)
    assert engine["nm_high_pct"] == pytest.approx(39.5, abs=0.1)
