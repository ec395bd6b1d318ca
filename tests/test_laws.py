import math
from dataclasses import replace

import pytest

from nadir_load.interconnect import laws
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.laws import Bound, Law, LawError, Run, Sample

LENGTHS = (50.0, 83.4, 139.1, 232.1, 387.1)
SPACINGS = (0.21, 0.527, 2.1)
VDD = 1.2
# made-up crosstalk coefficients in V, of the size the sweeps give
NOISE = {"a1": -0.03, "a0": 0.07, "b1": 0.05, "b0": -0.2}
DELAY = {"t0": 30.0, "k1": 0.7, "k2": 0.4}
CAPACITANCE = {0.21: 0.27, 0.527: 0.16, 2.1: 0.09}     # fF/um


@pytest.fixture(scope="module")
def settings():
    return settings_module.load()


def noise_samples(offsets=None):
    """The crosstalk law's own values on the grid, with a miss in V added where offsets names one."""
    law = Law("d", "Metal2", laws.CROSSTALK, True, (1.0, 1e4), NOISE)
    offsets = offsets or {}
    return [Sample(length, spacing, law.value(length, spacing) + offsets.get((length, spacing), 0.0))
            for length in LENGTHS for spacing in SPACINGS]


def delay_samples(offsets=None, rd=3000.0, r=0.44):
    law = Law("d", "Metal2", "delay_rise", True, (1.0, 1e4), DELAY, rd, r)
    offsets = offsets or {}
    return [Sample(length, spacing, law.value(length, spacing, CAPACITANCE[spacing]) +
                   offsets.get((length, spacing), 0.0), CAPACITANCE[spacing])
            for length in LENGTHS for spacing in SPACINGS]


# FORMS

def test_crosstalk_law_against_a_hand_calculation():
    law = Law("d", "Metal2", laws.CROSSTALK, True, (50.0, 5000.0), {"a1": -0.4659, "a0": 0.1757, "b1": 3.1585,
                                                                      "b0": -1.1873})
    # the thesis's own law at S = 0.4 um and L = 5000 um, by hand:
    # a = -0.4659 ln 0.4 + 0.1757 = 0.602600, b = 3.1585 ln 0.4 - 1.1873 = -4.081404,
    # a ln 5000 + b = 0.602600 * 8.517193 - 4.081404 = 1.051055 V
    assert law.value(5000.0, 0.4) == pytest.approx(1.051055, abs=2e-6)


def test_delay_law_against_a_hand_calculation():
    law = Law("d", "Metal2", "delay_fall", True, (50.0, 5000.0), {"t0": 25.0, "k1": 0.6, "k2": 0.4}, 1500.0, 0.44)
    # C L = 0.2 fF/um * 1000 um = 200 fF; Rd C L = 1500 * 200 = 300000 ohm fF = 300 ps;
    # r C L^2 = 0.44 * 200 * 1000 = 88000 ohm fF = 88 ps; t = 25 + 0.6 * 300 + 0.4 * 88 = 240.2 ps
    assert law.value(1000.0, 0.5, 0.2) == pytest.approx(240.2)


def test_unknown_law_is_refused():
    with pytest.raises(LawError, match="unknown law"):
        laws.terms("noise", 100.0, 0.21)


@pytest.mark.parametrize("law, samples, wanted", [(laws.CROSSTALK, noise_samples, NOISE),
                                                  ("delay_rise", delay_samples, DELAY)])
def test_fit_returns_the_coefficients_of_exact_points(law, samples, wanted):
    found = laws.fit(law, samples(), 3000.0, 0.44)
    for name, value in wanted.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_fit_refuses_too_few_points():
    with pytest.raises(LawError, match="2 points for 4 coefficients"):
        laws.fit(laws.CROSSTALK, noise_samples()[:2])


# BOUNDS

def test_delay_bound_is_the_larger_of_share_and_floor():
    bound = Bound(share=0.05, floor_ps=2.0)
    assert bound.limit("delay_rise", 100.0, VDD) == pytest.approx(5.0)
    assert bound.limit("delay_rise", 20.0, VDD) == pytest.approx(2.0)
    assert Bound(pct_vdd=1.5).limit(laws.CROSSTALK, 0.3, VDD) == pytest.approx(0.018)


# WINDOWS

def test_a_fit_point_at_1_51_percent_of_vdd_leaves_no_window_and_1_49_claims_all(settings):
    def fitted(pct):
        # one point pushed up and its neighbour down by pct of vdd; the least-squares fit spreads
        # the miss, so the offset is scaled until the worst miss is the wanted share
        offsets = {(LENGTHS[2], SPACINGS[0]): pct / 100 * VDD, (LENGTHS[2], SPACINGS[1]): -pct / 100 * VDD}
        return laws.runs(laws.CROSSTALK, noise_samples(offsets), LENGTHS, 3, Bound(pct_vdd=1.5), VDD)

    scale = {}
    for pct in (3.0,):
        worst = max(run.worst for run in fitted(pct)) * 1.5
        scale[pct] = worst / pct
    # the whole run holds the worst miss over its points; find offsets giving 1.49% and 1.51% on it
    whole = [run for run in fitted(3.0) if run.width == len(LENGTHS)][0]
    per_offset = whole.worst * 1.5 / 3.0
    for pct, claimed in ((1.49, True), (1.51, False)):
        runs = fitted(pct / per_offset)
        wide = [run for run in runs if run.width == len(LENGTHS)][0]
        assert wide.worst * 1.5 == pytest.approx(pct, abs=1e-6)
        chosen, _ = laws.choose(runs, 3)
        assert (chosen.width == len(LENGTHS)) == claimed


def test_two_grid_lengths_are_never_a_window():
    # only the first two lengths follow the law; every run of three misses badly
    offsets = {(length, spacing): (0.1 if index % 2 else -0.1) * (index >= 2)
               for index, length in enumerate(LENGTHS) for spacing in SPACINGS}
    runs = laws.runs(laws.CROSSTALK, noise_samples(offsets), LENGTHS, 3, Bound(pct_vdd=1.5), VDD)
    assert min(run.width for run in runs) == 3
    chosen, claimed = laws.choose(runs, 3)
    assert not claimed and chosen.width == 3


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_passing_run_wins_in_both_orders(order):
    candidates = [Run(0, 2, {}, 0.2), Run(1, 5, {}, 0.9), Run(0, 3, {}, 0.5), Run(2, 9, {}, 1.01)][::order]
    chosen, claimed = laws.choose(candidates, 3)
    assert claimed and (chosen.first, chosen.last) == (1, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_widths_go_to_the_smaller_miss_then_the_shorter_lengths(order):
    candidates = [Run(0, 3, {}, 0.7), Run(2, 5, {}, 0.4), Run(4, 7, {}, 0.4)][::order]
    chosen, _ = laws.choose(candidates, 3)
    assert (chosen.first, chosen.last) == (2, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_with_no_passing_run_the_best_three_lengths_are_reported_unclaimed(order):
    candidates = [Run(0, 2, {}, 1.8), Run(3, 5, {}, 1.3), Run(0, 5, {}, 1.2)][::order]
    chosen, claimed = laws.choose(candidates, 3)
    assert not claimed and (chosen.first, chosen.last) == (3, 5)


def test_a_delay_law_with_an_exact_sweep_is_claimed_over_the_whole_grid(settings):
    law = laws.fit_law("sg13g2_inv_1", "Metal2", "delay_rise", delay_samples(), LENGTHS, SPACINGS, settings, 3000.0,
                       0.44)
    assert law.claimed and law.window == (LENGTHS[0], LENGTHS[-1])
    assert law.worst_fit == pytest.approx(0.0, abs=1e-6) and law.fit_error == pytest.approx(0.0, abs=1e-6)


def test_a_sweep_with_a_missing_point_is_refused(settings):
    samples = noise_samples()
    with pytest.raises(LawError, match="no point at L = 139.1 um, S = 0.527 um"):
        laws.fit_law("d", "Metal2", laws.CROSSTALK, [sample for sample in samples
                                                     if (sample.length_um, sample.spacing_um) != (139.1, 0.527)],
                     LENGTHS, SPACINGS, settings)
    with pytest.raises(LawError, match="stands twice"):
        laws.fit_law("d", "Metal2", laws.CROSSTALK, samples + samples[:1], LENGTHS, SPACINGS, settings)
    with pytest.raises(LawError, match="not a finite figure"):
        laws.fit_law("d", "Metal2", laws.CROSSTALK, samples[:-1] + [Sample(387.1, 2.1, math.nan)], LENGTHS,
                     SPACINGS, settings)


# HELD-OUT CHECK

def held(law, length, miss):
    """A held-out sample whose simulated figure lies miss below the law."""
    capacitance = 0.2
    return Sample(length, 0.4, law.value(length, 0.4, capacitance) - miss, capacitance)


@pytest.mark.parametrize("pct, failed", [(1.99, False), (2.01, True)])
def test_a_crosstalk_miss_just_past_2_percent_fails(settings, pct, failed):
    law = Law("d", "Metal2", laws.CROSSTALK, True, (100.0, 1000.0), NOISE)
    [verdict] = laws.held_out(law, [held(law, 500.0, pct / 100 * settings.vdd)], settings)
    assert verdict.inside and verdict.failed == failed


@pytest.mark.parametrize("miss_ps, failed", [(4.9, False), (5.1, True), (1.9, False), (2.1, True)])
def test_a_delay_miss_just_past_5_percent_or_2_ps_fails(settings, miss_ps, failed):
    law = Law("d", "Metal2", "delay_rise", True, (10.0, 10000.0), DELAY, 3000.0, 0.44)
    length = 300.0 if miss_ps > 3 else 15.0
    sample = held(law, length, miss_ps)
    if miss_ps > 3:
        # a delay of exactly 100 ps, so 5% is 5 ps
        sample = Sample(length, 0.4, 100.0, (100.0 + miss_ps - DELAY["t0"]) /
                        (DELAY["k1"] * 3000.0 * length * 1e-3 + DELAY["k2"] * 0.44 * length ** 2 * 1e-3))
    else:
        assert sample.value < 40.0    # under 40 ps the 2 ps floor is the bound
    [verdict] = laws.held_out(law, [sample], settings)
    assert verdict.miss == pytest.approx(miss_ps)
    assert verdict.failed == failed


def test_points_outside_the_window_and_unclaimed_laws_never_fail(settings):
    law = Law("d", "Metal2", laws.CROSSTALK, True, (100.0, 1000.0), NOISE)
    far = held(law, 3000.0, 0.5)
    near = held(law, 500.0, 0.0)
    verdicts = laws.held_out(law, [far, near], settings)
    assert [verdict.inside for verdict in verdicts] == [False, True]
    assert not any(verdict.failed for verdict in verdicts)
    unclaimed = Law("d", "Metal2", laws.CROSSTALK, False, (100.0, 1000.0), NOISE)
    assert not any(verdict.failed for verdict in laws.held_out(unclaimed, [held(law, 500.0, 0.5)], settings))


def test_a_claimed_law_with_no_held_out_point_in_its_window_cannot_be_checked(settings):
    law = Law("d", "Metal2", laws.CROSSTALK, True, (100.0, 1000.0), NOISE)
    with pytest.raises(LawError, match="cannot be checked"):
        laws.held_out(law, [held(law, 3000.0, 0.0)], settings)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_held_out_miss_inside_is_taken_in_both_orders(settings, order):
    law = Law("d", "Metal2", laws.CROSSTALK, True, (100.0, 1000.0), NOISE)
    samples = [held(law, 200.0, 0.006), held(law, 800.0, -0.018), held(law, 3000.0, 0.05)][::order]
    checked = laws.worst_inside(law, laws.held_out(law, samples, settings))
    assert checked.worst_heldout == pytest.approx(0.75)
    assert checked.heldout_error == pytest.approx(-18.0)
    assert math.isnan(laws.worst_inside(law, []).worst_heldout)


# LAWS FILE

RULES = settings_module.load().laws


def written(tmp_path):
    found = [Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE, worst_fit=0.8,
                 fit_error=-14.4, worst_heldout=0.5, heldout_error=12.0),
             Law("sg13g2_inv_1", "Metal2", "delay_rise", False, (50.0, 139.1), DELAY, 3000.0, 0.44, 1.4, 3.1)]
    path = tmp_path / "laws.csv"
    laws.write(found, path, "Generated by a test", RULES)
    return found, path


def test_laws_file_round_trip(tmp_path):
    found, path = written(tmp_path)
    text = path.read_text()
    assert text.startswith("# Generated by a test\n# crosstalk: dV (V) = (a1 ln S + a0) ln L")
    assert ",1.5% of vdd,0.8,-14.4,2% of vdd,0.5,12,mV" in text
    assert ",5% or 2 ps,1.4,3.1,5% or 2 ps,,,ps" in text
    back = laws.read(path)
    assert back[("sg13g2_inv_1", "Metal2", laws.CROSSTALK)] == found[0]
    delay = back[("sg13g2_inv_1", "Metal2", "delay_rise")]
    assert not delay.claimed and math.isnan(delay.worst_heldout)
    assert delay.value(500.0, 0.3, 0.2) == pytest.approx(found[1].value(500.0, 0.3, 0.2))


@pytest.mark.parametrize("old, new, message", [
    ("-0.03,", ",", "a1_v = '' is not a number"),
    ("30,", "thirty,", "t0_ps = 'thirty' is not a number"),
    (",yes,", ",maybe,", "neither yes nor no"),
    (",crosstalk,", ",noise,", "unknown law"),
    ("139.1,1077.2", "1077.2,139.1", "not a rising pair"),
    ("3000,0.44", "3000,", "r_ohm_per_um = '' is not a number"),
    (",12,mV", ",12,ps", "error_unit 'ps', wanted mV"),
    ("0.8,-14.4", "0.8,", "worst_fit_error = '' is not a number"),
])
def test_garbled_laws_file_is_refused(tmp_path, old, new, message):
    _, path = written(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LawError, match=message):
        laws.read(path)


def test_missing_laws_file_and_columns_are_refused(tmp_path):
    with pytest.raises(LawError, match="missing"):
        laws.read(tmp_path / "none.csv")
    _, path = written(tmp_path)
    path.write_text(path.read_text().replace("a1_v,", "", 1))
    with pytest.raises(LawError, match="columns are not"):
        laws.read(path)


# HELD-OUT LATTICE

def s_shaped(length, spacing):
    """Made-up noise in V that climbs in an S-shape in ln L and falls with ln S, as strong drivers do."""
    top = 0.75 - 0.12 * math.log(spacing / 0.21)
    return top / (1 + (700.0 / length) ** 1.6)


def test_the_held_out_lattice_catches_a_window_written_one_length_late(settings):
    samples = [Sample(length, spacing, s_shaped(length, spacing)) for length in settings.length_um
               for spacing in settings.spacing_um]
    law = laws.fit_law("d", "Metal2", laws.CROSSTALK, samples, settings.length_um, settings.spacing_um, settings)
    assert law.claimed and law.window == (232.1, 1796.9)
    lattice = [Sample(length, spacing, s_shaped(length, spacing)) for length, spacing in settings.heldout]
    assert not any(verdict.failed for verdict in laws.held_out(law, lattice, settings))
    late = replace(law, window=(232.1, 2997.4))
    failed = [(verdict.sample.length_um, verdict.sample.spacing_um) for verdict in laws.held_out(late, lattice, settings)
              if verdict.failed]
    assert failed == [(2320.8, 0.264), (2320.8, 0.419)]
    # one point per length interval, at spacings taken in turn, would have passed the late window
    turns = [Sample(length, spacing, s_shaped(length, spacing)) for length, spacing in
             zip(sorted({length for length, _ in settings.heldout}), [0.264, 0.419, 0.664, 1.052, 1.668] * 2)]
    assert not any(verdict.failed for verdict in laws.held_out(late, turns, settings))


# SATURATING LAW

# made-up coefficients of the size the sweeps give: Vs 0.79 V at 0.21 um, L0 near 200 um, n near 0.8
SATURATING = {"v1": -0.2, "v0": 0.48, "l1": 0.1, "l0": 5.45, "n1": -0.05, "n0": 0.75}


def saturating_samples(offsets=None, lengths=(50.0, 139.1, 387.1, 1077.2, 2997.4, 5000.0)):
    law = Law("d", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    offsets = offsets or {}
    return [Sample(length, spacing, law.value(length, spacing) + offsets.get((length, spacing), 0.0))
            for length in lengths for spacing in SPACINGS]


def test_saturating_law_against_a_hand_calculation():
    law = Law("d", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    # at S = 1 um every ln S term drops: Vs = 0.48 V, ln L0 = 5.45, n = 0.75; at L = 1000 um,
    # ln L = 6.907755, n (ln L0 - ln L) = 0.75 * (5.45 - 6.907755) = -1.093316, exp = 0.335103,
    # dV = 0.48 / 1.335103 = 0.359523 V
    assert law.value(1000.0, 1.0) == pytest.approx(0.359523, abs=2e-6)
    # at S = 0.21 um: ln S = -1.560648, Vs = 0.792130, ln L0 = 5.293935, n = 0.828032;
    # at L = 100 um, n (ln L0 - ln L) = 0.828032 * 0.688765 = 0.570320, exp = 1.768833,
    # dV = 0.792130 / 2.768833 = 0.286088 V
    assert law.value(100.0, 0.21) == pytest.approx(0.286088, abs=2e-6)


def test_saturating_fit_returns_the_coefficients_of_exact_points():
    found = laws.fit(laws.SATURATING, saturating_samples())
    for name, value in SATURATING.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-6)


def test_saturating_start_finds_the_half_way_length_and_falls_back_to_the_middle():
    samples = [Sample(length, spacing, value) for spacing, values in ((0.21, (0.1, 0.3, 0.5, 0.6)),
                                                                      (2.1, (0.03, 0.035, 0.038, 0.04)))
               for length, value in zip((50.0, 100.0, 200.0, 400.0), values)]
    start = laws.saturating_start(samples)
    # at 0.21 um the top is 0.63 V, and half of it, 0.315 V, lies 0.075 of the way from 100 um to 200 um;
    # at 2.1 um the noise starts above half its top and never crosses it, so the knee is the middle length, 200 um
    knee = math.log(100.0) + 0.075 * math.log(2.0)
    assert start["l1"] * math.log(0.21) + start["l0"] == pytest.approx(knee)
    assert start["l1"] * math.log(2.1) + start["l0"] == pytest.approx(math.log(200.0))
    assert start["v1"] * math.log(0.21) + start["v0"] == pytest.approx(0.63)
    with pytest.raises(LawError, match="at least two"):
        laws.saturating_start(samples[:4])


@pytest.mark.parametrize("pct, claimed", [(1.49, True), (1.51, False)])
def test_a_saturating_fit_point_just_past_1_5_percent_leaves_it_unclaimed(settings, pct, claimed):
    # one point pushed off the law; the fit spreads the push, so it is scaled until the worst miss
    # over the whole grid is the wanted share
    grid = settings.length_um
    spacings = settings.spacing_um

    def fitted(push):
        law = Law("d", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
        samples = [Sample(length, spacing, law.value(length, spacing) +
                          (push if (length, spacing) == (387.1, 0.527) else 0.0)) for length in grid
                   for spacing in spacings]
        return laws.fit_law("d", "Metal2", laws.SATURATING, samples, grid, spacings, settings)

    per_push = fitted(0.03).worst_fit * 1.5 / 0.03
    law = fitted(pct / per_push)
    assert law.worst_fit * 1.5 == pytest.approx(pct, abs=2e-3)
    assert law.claimed == claimed and law.window == (50.0, 5000.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_saturating_worst_fit_miss_is_taken_in_both_orders(settings, order):
    law = Law("d", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    samples = [Sample(length, spacing, law.value(length, spacing)) for length in settings.length_um
               for spacing in settings.spacing_um][::order]
    found = laws.misses(laws.SATURATING, SATURATING, samples[:2] + [Sample(500.0, 0.3, law.value(500.0, 0.3) - 0.012),
                                                                    Sample(600.0, 0.3, law.value(600.0, 0.3) + 0.02)],
                        Bound(pct_vdd=1.5), VDD)
    *_, error, worst = max(found, key=lambda item: item[3])
    assert error == pytest.approx(-0.02) and worst == pytest.approx(0.02 / 0.018)


def test_a_laws_file_without_a_saturating_coefficient_is_refused(tmp_path):
    found = [Law("sg13g2_inv_1", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING, worst_fit=0.9,
                 fit_error=13.0)]
    path = tmp_path / "laws.csv"
    laws.write(found, path, "Generated by a test", RULES)
    back = laws.read(path)[("sg13g2_inv_1", "Metal2", laws.SATURATING)]
    assert back.value(700.0, 0.4) == pytest.approx(found[0].value(700.0, 0.4))
    text = path.read_text()
    path.write_text(text.replace("-0.05,0.75", "-0.05,", 1))
    with pytest.raises(LawError, match="n0 = '' is not a number"):
        laws.read(path)


def test_the_saturating_fit_makes_the_largest_miss_least(settings):
    law = Law("d", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    samples = [Sample(length, spacing, law.value(length, spacing) + (0.02 if (length, spacing) == (387.1, 0.527)
                                                                     else 0.0))
               for length in settings.length_um for spacing in settings.spacing_um]
    squares = laws.fit(laws.SATURATING, samples)
    least = laws.least_worst(samples, squares)

    def worst(coefficients):
        return max(abs(miss) for *_, miss, _ in laws.misses(laws.SATURATING, coefficients, samples, Bound(pct_vdd=1.5),
                                                              VDD))

    assert worst(least) < worst(squares)
    # from a start that already has no miss, there is nothing to make smaller
    exact = [Sample(sample.length_um, sample.spacing_um, law.value(sample.length_um, sample.spacing_um))
             for sample in samples]
    assert laws.least_worst(exact, SATURATING) == SATURATING


@pytest.mark.parametrize("change, message", [
    ({"n1": 0.0, "n0": 0.0}, "n = 0 at S = 0.21 um"),
    # n positive at 0.21 um and just below zero at 2.1 um
    ({"n1": -0.5, "n0": 0.5 * math.log(2.1) - 0.01}, "n = -0.01 at S = 2.1 um"),
    ({"n1": 0.0, "n0": -0.01}, "n = -0.01 at S = 0.21 um"),
    ({"l1": 0.0, "l0": math.log(50.0 / 10) - 0.01}, "L0 at 4.95 um at S = 0.21 um"),
    ({"l1": 0.0, "l0": math.log(5000.0 * 10) + 0.01}, "L0 at 5.05e\\+04 um at S = 0.21 um"),
])
def test_a_saturating_fit_without_the_form_s_shape_is_an_error(settings, change, message):
    with pytest.raises(LawError, match=message):
        laws.check_saturating(dict(SATURATING, **change), settings.length_um, settings.spacing_um, "d/Metal2")


def test_a_saturating_fit_just_inside_the_shape_limits_is_taken(settings):
    laws.check_saturating(dict(SATURATING, l1=0.0, l0=math.log(50.0 / 10) + 0.01), settings.length_um,
                          settings.spacing_um, "d/Metal2")
    laws.check_saturating(dict(SATURATING, n1=0.0, n0=0.01), settings.length_um, settings.spacing_um, "d/Metal2")
