import itertools
import math
from dataclasses import replace

import numpy as np
import pytest

from nadir_load.config import ConfigError
from nadir_load.engine import pool
from nadir_load.interconnect import lines, route_check, routes
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import WireRC
from nadir_load.interconnect.routes import (AT_LEAST, BELOW, BRACKETED, CRITERIA, Criterion, Limits, Probe, Route,
                                            RouteError)
from nadir_load.limits.bisection import bisect_log
from nadir_load.limits.rules import load_rules

RC = WireRC.of(0.44, 0.0175, 0.1234, 0.0381, 0.0142)
RATE = 50e6
LIMITS = Limits(noise_low_v=0.48, noise_high_v=0.47, slew_ps=2507.4, current_ma={"Metal2": 0.6, "Metal5": 0.6},
                rate_hz=RATE)
ROUTE = Route("sg13g2_inv_2", "Metal2", 0.21)
QUIET = ("delay rise quiet", "delay fall quiet")


@pytest.fixture(scope="module")
def wire():
    return settings_module.load()


def charge_for(current_ma):
    """The charge per edge that gives this current at the test's toggle rate."""
    return current_ma * 1e-3 / RATE


def world(noise_low=lambda length: 0.0, noise_high=lambda length: 0.0, slew=lambda length, run: 10.0,
          charge=lambda length, run: 1e-15, asked=None):
    """evaluate([(length, runs)]) of made-up figures: the two peaks in V, the slew in ps and the
    charge in C of each delay run."""
    def evaluate(requests):
        answers = []
        for length, runs, skews in requests:
            if asked is not None:
                asked.append((length, tuple(runs), dict(skews)))
            figures = {}
            for run in runs:
                if run == "crosstalk rise":
                    figures[run] = {"peak_v": noise_low(length)}
                elif run == "crosstalk fall":
                    figures[run] = {"peak_v": -noise_high(length)}
                else:
                    figures[run] = {"slew_ps": slew(length, run), "charge_c": charge(length, run),
                                    "stage_delay_ps": 0.1 * length}
                if run.startswith("crosstalk"):
                    figures[run]["aggressor_delay_ps"] = 0.02 * length
            answers.append(figures)
        return answers
    return evaluate


def bump(top, at, width=1.0):
    return lambda length: top * math.exp(-math.log(length / at) ** 2 / (2 * width ** 2))


def rising(limit, crossing, power=0.5):
    """A figure that rises with length and reaches limit at crossing."""
    return lambda length: limit * (length / crossing) ** power


def find(wire, evaluate, route=ROUTE):
    return routes.search(route, Probe(evaluate), wire, LIMITS)


# LIMITS, JUST PAST EACH

@pytest.mark.parametrize("criterion, run, figures", [
    ("noise_low", "crosstalk rise", lambda value: {"peak_v": value}),
    ("noise_high", "crosstalk fall", lambda value: {"peak_v": -value}),
    ("slew", "delay fall with", lambda value: {"slew_ps": value, "charge_c": 0.0}),
    ("current", "delay rise against", lambda value: {"slew_ps": 0.0, "charge_c": charge_for(value)}),
])
@pytest.mark.parametrize("share, failed", [(1.0001, True), (1.0, True), (0.9999, False)])
def test_each_criterion_fails_where_its_figure_reaches_its_limit(criterion, run, figures, share, failed):
    limit = LIMITS.of(criterion, "Metal2")
    assert routes.fails(criterion, {run: figures(share * limit)}, LIMITS, "Metal2") == failed


def test_slew_and_current_take_the_worst_run_in_both_orders():
    low, high = {"slew_ps": 2000.0, "charge_c": charge_for(0.1)}, {"slew_ps": 2600.0, "charge_c": charge_for(0.7)}
    for first, second in ((low, high), (high, low)):
        figures = {"delay rise quiet": first, "delay fall against": second}
        assert routes.value("slew", figures, RATE) == 2600.0
        assert routes.value("current", figures, RATE) == pytest.approx(0.7)


def test_a_falling_edge_charge_counts_by_its_magnitude():
    figures = {"delay fall quiet": {"slew_ps": 1.0, "charge_c": -charge_for(0.61)}}
    assert routes.fails("current", figures, LIMITS, "Metal2")


def test_the_noise_margin_of_each_direction_is_its_own():
    # the same peak passes the low margin and fails the high one
    figures = {"crosstalk rise": {"peak_v": 0.475}, "crosstalk fall": {"peak_v": -0.475}}
    assert not routes.fails("noise_low", figures, LIMITS, "Metal2")
    assert routes.fails("noise_high", figures, LIMITS, "Metal2")


def test_a_criterion_without_its_runs_is_an_error():
    with pytest.raises(RouteError, match="slew: none of its runs"):
        routes.value("slew", {"crosstalk rise": {"peak_v": 0.1}}, RATE)


# MAXIMA AND THE PEAK

@pytest.mark.parametrize("values, found", [
    ([1, 2, 3, 2, 1], [2]),
    ([3, 2, 1], [0]),
    ([1, 2, 3], [2]),
    ([1, 1, 1], [0]),
    ([1, 2, 3, 3.0004, 2.9998, 3.0003, 2], [3]),        # a plateau's wiggles under the flat step
    ([1, 2, 1, 2, 1], [1, 3]),
    ([1, 3, 2.9, 3.5, 1], [1, 3]),                       # a dip of 0.1 is a fall
    ([2, 1, 2], [0, 2]),
])
def test_maxima_of_a_ladder(values, found):
    assert routes.maxima(values, 0.001) == found


def test_peak_search_finds_a_peak_between_ladder_points():
    figure = bump(1.0, 1800.0)
    seen = routes.peak_search(figure, 1280.0, 2560.0, 0.01, 30, "made up")
    best = max(seen, key=lambda item: item[1])[0]
    assert abs(math.log(best / 1800.0)) < 0.01
    assert len(seen) <= 30


def test_a_peak_search_out_of_runs_is_an_error():
    with pytest.raises(RouteError, match="made up: the peak search took 5 runs"):
        routes.peak_search(bump(1.0, 1800.0), 1280.0, 2560.0, 0.001, 5, "made up")


def test_noise_that_peaks_between_ladder_points_past_its_margin_binds(wire):
    # Every ladder length passes (0.4717 V at 1280 um, 0.4697 V at 2560 um), the peak at 1800 um
    # reaches 0.5 V, so a search from 5 mm down would call the route at least 5 mm.
    noise = bump(0.5, 1800.0)
    assert all(noise(length) < LIMITS.noise_low_v for length in wire.routes.ladder)
    result = find(wire, world(noise_low=noise))
    assert result.kind == BRACKETED and result.binding == "noise_low"
    crossing = 1800.0 * math.exp(-math.sqrt(2 * math.log(0.5 / 0.48)))
    item = result.criteria["noise_low"]
    assert item.passing_um <= crossing <= item.failing_um <= 1.01 * item.passing_um
    assert result.length_um == item.passing_um
    assert abs(math.log(result.peaks["noise_low"][0] / 1800.0)) < 0.01
    assert result.criteria["noise_high"].state == AT_LEAST


@pytest.mark.parametrize("top, kind", [(0.48 * 1.0001, BRACKETED), (0.48 * 0.9999, AT_LEAST)])
def test_a_peak_just_past_and_just_inside_the_margin(wire, top, kind):
    assert find(wire, world(noise_low=bump(top, 1800.0))).kind == kind


def test_a_ladder_with_two_maxima_is_an_error_naming_the_route(wire):
    def noise(length):
        return bump(0.3, 80.0, 0.5)(length) + bump(0.35, 2000.0, 0.5)(length)
    with pytest.raises(RouteError, match=r"sg13g2_inv_2/Metal2/0.21um: the noise_high ladder has 2 maxima, at 80 um"):
        find(wire, world(noise_high=noise))


def test_bisection_below_the_peak_not_above_it(wire):
    # noise crosses the margin on its way up near 300 um and again on its way down near 4200 um
    noise = bump(0.6, 1200.0, 1.0)
    result = find(wire, world(noise_low=noise))
    assert result.criteria["noise_low"].passing_um < 1200.0


# CRITERIA IN EVERY ORDER

@pytest.mark.parametrize("order", list(itertools.permutations(CRITERIA)))
def test_the_least_criterion_is_picked_and_named(wire, order):
    crossings = dict(zip(order, (300.0, 600.0, 900.0, 1500.0)))
    evaluate = world(noise_low=rising(LIMITS.noise_low_v, crossings["noise_low"]),
                     noise_high=rising(LIMITS.noise_high_v, crossings["noise_high"]),
                     slew=lambda length, run: rising(LIMITS.slew_ps, crossings["slew"], 1.0)(length)
                     * (1.0 if run == "delay rise against" else 0.8),
                     charge=lambda length, run: charge_for(rising(0.6, crossings["current"], 1.0)(length))
                     * (1.0 if run == "delay fall quiet" else 0.5))
    result = find(wire, evaluate)
    assert result.kind == BRACKETED and result.binding == order[0]
    for name, crossing in crossings.items():
        item = result.criteria[name]
        assert item.state == BRACKETED
        assert item.passing_um <= crossing <= item.failing_um <= (1 + wire.routes.tolerance) * item.passing_um
    assert result.length_um == result.criteria[order[0]].passing_um


def test_a_bisection_runs_every_run_of_its_criterion_at_each_step(wire):
    # only the quiet rise fails; the others pass at the failing end and are run all the same
    asked = []
    evaluate = world(slew=lambda length, run: rising(LIMITS.slew_ps, 700.0, 1.0)(length)
                     * (1.0 if run == "delay rise quiet" else 0.5), asked=asked)
    find(wire, evaluate)
    made = {}
    for length, runs, _ in asked:
        made.setdefault(length, set()).update(runs)
    inside = [length for length in made if 640.0 < length < 1280.0]
    assert inside and all(set(routes.CRITERION_RUNS["slew"]) <= made[length] for length in inside)


def test_switching_runs_are_made_after_the_runs_they_are_aligned_on(wire):
    asked = []
    probe = Probe(world(asked=asked))
    probe.get([(100.0, ("delay rise against", "delay fall with"))])
    assert [(length, set(runs)) for length, runs, _ in asked] == [
        (100.0, {"delay rise quiet", "crosstalk fall", "delay fall quiet"}),
        (100.0, {"delay rise against", "delay fall with"})]
    # victim quiet far end at 10 ps (0.1 ps per um), aggressors' far ends at 2 ps
    assert asked[1][2] == {"delay rise against": pytest.approx(8e-12), "delay fall with": pytest.approx(8e-12)}
    assert asked[0][2] == {}


@pytest.mark.parametrize("state, edge, crosstalk", [("with", "rise", "crosstalk rise"), ("against", "rise", "crosstalk fall"),
                                                    ("with", "fall", "crosstalk fall"), ("against", "fall", "crosstalk rise")])
def test_a_switching_run_is_aligned_on_the_aggressors_that_move_its_way(state, edge, crosstalk):
    assert routes.prerequisites(f"delay {edge} {state}") == (f"delay {edge} quiet", crosstalk)
    assert routes.prerequisites(f"delay {edge} quiet") == () and routes.prerequisites(crosstalk) == ()


@pytest.mark.parametrize("victim_ps, aggressor_ps, skew", [(900.0, 300.0, 600e-12), (300.0, 900.0, -600e-12)])
def test_the_skew_puts_both_far_ends_at_50_percent_together(victim_ps, aggressor_ps, skew):
    probe = Probe(world())
    probe.seen = {(100.0, "delay rise quiet"): {"stage_delay_ps": victim_ps},
                  (100.0, "crosstalk fall"): {"aggressor_delay_ps": aggressor_ps}}
    assert probe.skew(100.0, "delay rise against") == pytest.approx(skew)


@pytest.mark.parametrize("width, steps", [(1.0101, 1), (1.0099, 0)])
def test_a_bracket_just_past_one_percent_takes_one_more_step(wire, width, steps):
    assert bisect_log(lambda length: length < 100.5, 100.0, 100.0 * width, wire.routes.tolerance)[2] == steps


@pytest.mark.parametrize("first, second", [("noise_low", "slew"), ("slew", "noise_low")])
def test_a_tie_goes_to_the_criterion_named_first(first, second):
    criteria = {name: Criterion(AT_LEAST) for name in CRITERIA}
    criteria[first] = Criterion(BRACKETED, 100.0, 101.0)
    criteria[second] = Criterion(BRACKETED, 100.0, 101.0)
    result = routes.compose(ROUTE, "sg13g2_buf_16", criteria, {}, {}, [5.0, 5000.0], 0)
    assert result.binding == "noise_low"


# ROUTE KINDS

def test_a_route_that_fails_at_the_first_ladder_length_is_below_it(wire):
    result = find(wire, world(noise_high=lambda length: 0.471))
    assert (result.kind, result.length_um, result.binding) == (BELOW, None, "noise_high")
    assert result.criteria["noise_high"].state == BELOW


def test_a_route_that_passes_everywhere_is_at_least_the_last_length(wire):
    result = find(wire, world(noise_low=rising(0.3, 5000.0)))
    assert (result.kind, result.length_um, result.binding) == (AT_LEAST, 5000.0, "")
    assert result.peaks["noise_low"][0] == 5000.0


def below_results(kinds):
    return [routes.Result(Route("sg13g2_inv_1", "Metal2", spacing), "sg13g2_buf_16", kind, 5.0, "noise_low", {}, {}, {})
            for spacing, kind in kinds]


@pytest.mark.parametrize("kinds", [[(0.21, BELOW), (0.333, BELOW), (0.527, BRACKETED), (0.836, AT_LEAST)],
                                   [(0.836, AT_LEAST), (0.527, BRACKETED), (0.333, BELOW), (0.21, BELOW)]])
def test_a_below_route_names_the_least_passing_spacing_in_both_orders(kinds):
    found = {result.route.spacing_um: result for result in routes.passing_spacings(below_results(kinds))}
    assert found[0.21].passing_spacing_um == 0.527 and found[0.333].passing_spacing_um == 0.527
    assert found[0.527].passing_spacing_um is None


def test_a_route_below_at_every_spacing_stays_open():
    results = routes.passing_spacings(below_results([(0.21, BELOW), (0.333, BELOW)]))
    assert [result.passing_spacing_um for result in results] == [None, None]
    assert routes.still_open(results) == [result.route for result in results]


# THE PROBE

def test_every_length_and_run_is_made_once():
    asked = []
    probe = Probe(world(asked=asked))
    probe.get([(10.0, ("crosstalk rise",)), (10.0, ("crosstalk rise", "crosstalk fall"))])
    probe.get([(10.0004, ("crosstalk fall",))])
    assert asked == [(10.0, ("crosstalk rise", "crosstalk fall"), {})]


def test_an_answer_missing_a_run_is_an_error():
    with pytest.raises(RouteError, match="no figures of crosstalk fall at 10 um"):
        Probe(lambda requests: [{} for _ in requests]).get([(10.0, ("crosstalk fall",))])


# CHARGE

@pytest.mark.parametrize("sign", [1, -1])
def test_charge_of_a_made_up_pulse(sign):
    time = np.linspace(0, 2e-9, 2001)
    current = sign * np.interp(time, [0, 0.5e-9, 1e-9, 1.5e-9], [0, 0, 1e-3, 0])
    assert routes.charge(time, current, 0.2e-9) == pytest.approx(sign * 0.5e-12, rel=1e-6)


# THE SENSE SOURCE

def coupled(settings, length=200.0):
    return lines.CoupledLines(victim="sg13g2_inv_1", aggressor="sg13g2_buf_16", layer="Metal2", spacing_um=0.21,
                              length_um=length, segments=20, rc=RC)


def test_the_chart_deck_has_no_sense_source_and_the_route_deck_has_one(wire):
    chart_deck = lines.deck(wire, coupled(wire))
    route_deck = lines.deck(wire, coupled(wire), sense=True)
    assert "vsense" not in chart_deck and "victim_driver" not in chart_deck
    added = "* victim driver output into its line\nvsense_victim victim_driver victim_0 0\n"
    assert added in route_deck
    victim_driver = next(row for row in route_deck.splitlines() if row.startswith("xdrive_victim"))
    assert "victim_driver" in victim_driver.split() and "victim_0" not in victim_driver.split()
    assert "i(vsense_victim)" in next(row for row in route_deck.splitlines() if row.startswith(".save"))
    # without the source, its node and its saved current, the route deck is the chart deck
    assert route_deck.replace(added, "").replace(" i(vsense_victim)", "").replace(
        "xdrive_victim victim_driver", "xdrive_victim victim_0") == chart_deck


def test_route_jobs_run_only_the_runs_asked(wire):
    jobs = routes.length_jobs(wire, ROUTE, 100.0, ("crosstalk fall", "delay rise against"), RC,
                              skews={"delay rise against": 3e-10})
    assert [job.kind for job in jobs] == ["route_crosstalk", "route_delay"]
    assert [routes.run_names(job) for job in jobs] == [["crosstalk fall"], ["delay rise against"]]
    assert all(job.cached for job in jobs)
    assert "sg13g2_buf_16" in jobs[0].name and "vsense_victim" in jobs[0].deck
    skews = {name: 0.0 for name in routes.RUNS}
    assert not any(job.cached for job in routes.length_jobs(wire, ROUTE, 100.0, routes.RUNS, RC, cached=False,
                                                            skews=skews))
    with pytest.raises(RouteError, match="delay rise against has no alignment"):
        routes.length_jobs(wire, ROUTE, 100.0, ("delay rise against",), RC)


@pytest.mark.parametrize("skew, offsets", [(3e-10, {"left": 3e-10, "right": 3e-10, "victim": 0.0}),
                                           (-3e-10, {"left": 0.0, "right": 0.0, "victim": 3e-10})])
def test_an_aligned_point_delays_the_later_inputs_and_its_stop(wire, skew, offsets):
    coupled_lines = coupled(wire)
    plain = lines.delay_point(wire, coupled_lines, "rise", neighbours="against")
    point = routes.aligned_point(wire, coupled_lines, "rise", "against", skew)
    assert point.context["offsets"] == offsets
    assert point.stop >= plain.stop + 3e-10 - 1e-15
    late = next(alter for alter in point.alters if f"vin_{max(offsets, key=offsets.get)}" in alter)
    assert f" {lines.START + 3e-10:.6g} " in late
    longer = routes.ROUTE_DELAY.extend(point)
    assert longer.context["offsets"] == offsets and longer.alters == point.alters
    assert longer.stop > point.stop


def test_timing_without_offsets_is_that_of_the_chart_runs(wire):
    point = lines.delay_point(wire, coupled(wire), "fall", neighbours="with")
    again = routes.timed(point, point.context["window"])
    assert (again.alters, again.analysis, again.stop) == (point.alters, point.analysis, point.stop)


def test_the_aggressor_delay_of_a_made_up_crosstalk_run(wire):
    point = lines.crosstalk_point(wire, coupled(wire), "rise")
    c = point.context
    time = np.linspace(0, c["stop"], 20001)
    edge = lines.START + c["ramp"] / 2 + 150e-12
    data = {"time": time, c["victim"]: 0.05 * np.exp(-((time - edge) / 50e-12) ** 2)}
    for name in c["aggressors"]:
        data[name] = np.clip((time - edge) / 100e-12 + 0.5, 0, 1) * wire.vdd
    figures = routes.ROUTE_CROSSTALK.measure(data, point)
    assert figures["aggressor_delay_ps"] == pytest.approx(150.0, abs=0.1)
    assert figures["peak_v"] == pytest.approx(0.05, rel=1e-3)


def in_process(build, wire, route):
    def evaluate(requests):
        answers = []
        for length, runs, skews in requests:
            figures = {}
            for job in routes.length_jobs(wire, route, length, runs, RC, skews=skews):
                figures.update(zip(routes.run_names(job), pool.run_job(job, build)))
            answers.append(figures)
        return answers
    return evaluate


@pytest.mark.sim
def test_current_against_a_hand_calculation_of_c_v_f(wire, tmp_path, fresh_worker):
    # The net charge of a settled edge depends only on where each node starts and ends. At 1000 um
    # the receiver's input is about 1% of the line. With quiet neighbours the line's total
    # capacitance is charged by vdd; switching against it, the coupling sees twice vdd.
    length = 1000.0
    runs = ("delay rise quiet", "delay rise against")
    probe = Probe(in_process(tmp_path / "build", wire, Route("sg13g2_inv_1", "Metal2", 0.21)))
    figures = probe.one(length, runs)
    receiver_f = lines.RECEIVER_FF * 1e-15
    quiet = (RC.total_ff_per_um * 1e-15 * length + receiver_f) * wire.vdd * RATE * 1e3
    against = ((RC.ground_ff_per_um + 4 * RC.coupling_ff_per_um) * 1e-15 * length + receiver_f) * wire.vdd * RATE * 1e3
    assert routes.value("current", {runs[0]: figures[runs[0]]}, RATE) == pytest.approx(quiet, rel=0.02)
    assert routes.value("current", {runs[1]: figures[runs[1]]}, RATE) == pytest.approx(against, rel=0.02)
    assert figures[runs[0]]["charge_c"] > 0
    # the aggressors' far ends cross 50% where the victim's quiet far end does
    aligned = probe.skew(length, runs[1])
    assert aligned > 0


# LIMITS FROM THE CONFIGURATION

def test_route_rules_of_the_committed_limits(wire):
    slew, currents, rate = routes.route_rules(wire, load_rules())
    assert slew == pytest.approx(2507.4) and currents == {"Metal2": 0.6, "Metal5": 0.6} and rate == 50e6


@pytest.mark.parametrize("line, message", [("slew_pct = [20, 80]\n", "states slew thresholds none"),
                                           ("slew_pct = [10, 90]\n", r"states slew thresholds \[10.0, 90.0\]")])
def test_a_route_row_without_the_measured_thresholds_is_refused(wire, tmp_path, line, message):
    from nadir_load.config import CONFIG
    text = (CONFIG / "limits.toml").read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text.replace("slew_pct = [20, 80]\n", "" if "20" in line else line))
    with pytest.raises(ConfigError, match=message):
        routes.route_rules(wire, load_rules(path))


def edited(tmp_path, old, new):
    text = settings_module.PATH.read_text()
    assert old in text
    path = tmp_path / "interconnect.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('aggressor = "sg13g2_buf_16"', 'aggressor = "sg13g2_buf_32"', "is not a driver"),
    ("past = 0.05 ", "past = 0.01 ", "does not lie past the bisection's tolerance"),
    ("first_um = 5.0", "first_um = 5000.0", "leaves no ladder"),
    ("factor = 2.0", 'factor = "two"', "is not a finite number"),
    ("max_steps = 20", "max_steps = 20.5", "is not a whole number"),
    ("flat_pct = 0.05 ", "", r"\[routes\] flat_pct: missing"),
])
def test_bad_route_settings(tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        settings_module.load(edited(tmp_path, old, new))


def test_the_ladder_of_the_committed_settings(wire):
    assert wire.routes.ladder == (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0, 1280.0, 2560.0, 5000.0)


# THE ROUTES FILE

def written_results(wire):
    criteria = {name: Criterion(AT_LEAST) for name in CRITERIA}
    bracketed = dict(criteria, noise_high=Criterion(BRACKETED, 30.8, 31.1, 7), slew=Criterion(BRACKETED, 2150.0, 2170.0, 7))
    below = dict(criteria, noise_low=Criterion(BELOW, failing_um=5.0))
    peaks = {"noise_low": (1540.0, 1.0), "noise_high": (1577.0, 1.04)}
    found = [routes.Result(Route("sg13g2_inv_1", "Metal2", 0.21), "sg13g2_buf_16", BRACKETED, 30.8, "noise_high",
                           bracketed, peaks, {}),
             routes.Result(Route("sg13g2_inv_1", "Metal2", 2.1), "sg13g2_buf_16", AT_LEAST, 5000.0, "", criteria,
                           peaks, {}),
             routes.Result(Route("sg13g2_inv_1", "Metal5", 0.21), "sg13g2_buf_16", BELOW, 5.0, "noise_low", below,
                           peaks, {}, passing_spacing_um=0.333)]
    found[2].length_um = None
    return found


def test_the_routes_file_round_trips(wire, tmp_path):
    path = tmp_path / "routes.csv"
    routes.write(written_results(wire), path, "made by a test", ["corner x", "ladder y"], wire.routes.ladder, wire.vdd)
    made_on, rows = routes.read(path, wire)
    assert made_on == ["corner x", "ladder y"]
    row = rows[Route("sg13g2_inv_1", "Metal2", 0.21)]
    assert (row.kind, row.length_um, row.binding, row.failing_um) == (BRACKETED, 30.8, "noise_high", 31.1)
    assert row.criteria == {"noise_low": "at least 5000", "noise_high": "30.8", "slew": "2150",
                            "current": "at least 5000"}
    assert row.peaks["noise_high"] == (1577.0, pytest.approx(86.6667, abs=1e-4))
    assert rows[Route("sg13g2_inv_1", "Metal5", 0.21)].passing_spacing_um == 0.333
    assert rows[Route("sg13g2_inv_1", "Metal2", 2.1)].binding == ""


@pytest.mark.parametrize("old, new, message", [
    (",bracketed,30.8,", ",fine,30.8,", "kind 'fine' is not"),
    (",bracketed,30.8,noise_high,", ",bracketed,30.8,noise,", "binding criterion 'noise'"),
    (",bracketed,30.8,noise_high,", ",bracketed,31,noise_high,", "the binding noise_high reads '30.8', not '31'"),
    (",2150,", ",-2150,", "'-2150' is not a positive length"),
    (",2150,", ",wide,", "'wide' is not a number"),
    (",below,,noise_low,", ",below,5,noise_low,", "a below route has no length, but the file gives 5 um"),
    ("sg13g2_inv_1,sg13g2_buf_16,Metal2,0.21,", "sg13g2_inv_1,sg13g2_buf_16,Metal2,0.21,x,", "fields, wanted"),
    (",at_least,5000,,", ",at_least,5000,slew,", "an at_least route of 5000 um binds slew"),
    (",at_least,5000,,", ",bracketed,5000,,", "binding criterion ''"),
    ("victim,aggressor", "driver,aggressor", "the header is not"),
])
def test_a_garbled_routes_file_fails(wire, tmp_path, old, new, message):
    path = tmp_path / "routes.csv"
    routes.write(written_results(wire), path, "made by a test", [], wire.routes.ladder, wire.vdd)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RouteError, match=message):
        routes.read(path, wire)


def test_a_missing_or_doubled_routes_file_fails(wire, tmp_path):
    with pytest.raises(RouteError, match="missing .run make routes."):
        routes.read(tmp_path / "none.csv", wire)
    path = tmp_path / "routes.csv"
    routes.write(written_results(wire)[:1] * 2, path, "made by a test", [], wire.routes.ladder, wire.vdd)
    with pytest.raises(RouteError, match="stands twice"):
        routes.read(path, wire)


def test_a_record_that_differs_from_the_configuration_is_named():
    assert routes.made_on_problems(["a", "b"], ["a", "b"]) == []
    assert routes.made_on_problems(["a", "spacings 0.21 1.9 um"], ["a", "spacings 0.21 2.1 um"]) == [
        "the file was made on 'spacings 0.21 1.9 um', the configuration gives 'spacings 0.21 2.1 um'"]
    assert routes.made_on_problems(["a"], ["a", "b"]) == ["the file records 1 lines of what it was made on, "
                                                         "the configuration 2"]


# PENDING ROWS

def test_pending_rows_of_routes():
    every = [Route("sg13g2_inv_1", "Metal2", 0.21), Route("sg13g2_inv_1", "Metal2", 2.1), Route("sg13g2_inv_1", "Metal5", 0.21)]
    text = "project:charts:route:sg13g2_inv_1/Metal2/2.1um   two maxima\n"
    assert routes.pending_routes(every, [every[0], every[2]], [], text) == []
    assert routes.pending_routes(every, every[:1], [], text) == [
        "sg13g2_inv_1/Metal5/0.21um: no route is written, and signoff/pending has no row "
        "project:charts:route:sg13g2_inv_1/Metal5/0.21um"]
    assert routes.pending_routes(every, every, [], text) == [
        "signoff/pending row project:charts:route:sg13g2_inv_1/Metal2/2.1um names a route that is written and passes "
        "somewhere"]
    assert routes.pending_routes(every, every, [every[1]], text) == []
    assert routes.pending_routes(every, every, [every[0], every[1]], text) == [
        "sg13g2_inv_1/Metal2/0.21um: below the ladder at every spacing, and signoff/pending has no row "
        "project:charts:route:sg13g2_inv_1/Metal2/0.21um"]
    assert "names no route of the configuration" in routes.pending_routes(
        every, every, [], "project:charts:route:sg13g2_inv_3/Metal2/2.1um x\n")[0]


# THE ROUTE CHECK

def row_of(kind, binding="noise_low", passing=None, length=100.0):
    criteria = {name: ("below 5" if kind == BELOW and name == binding else str(length) if kind == BRACKETED and
                       name == binding else "at least 5000") for name in CRITERIA}
    return routes.Row(ROUTE, "sg13g2_buf_16", kind, length if kind == BRACKETED else (5.0 if kind == BELOW else 5000.0),
                      binding if kind != AT_LEAST else "", passing, criteria, 101.0 if kind == BRACKETED else None,
                      {"noise_low": (1500.0, 40.0), "noise_high": (1700.0, 38.0)})


def test_a_bracketed_route_is_run_at_its_length_and_past_it(wire):
    found = route_check.probes(row_of(BRACKETED, "slew"), wire)
    assert [(probe.length_um, probe.runs, probe.must_fail) for probe in found] == [
        (100.0, routes.RUNS, ""), (105.0, routes.CRITERION_RUNS["slew"], "slew")]


def test_an_at_least_route_is_run_at_every_ladder_length_and_both_peaks(wire):
    found = route_check.probes(row_of(AT_LEAST), wire)
    assert [probe.length_um for probe in found] == list(wire.routes.ladder) + [1500.0, 1700.0]
    assert not any(probe.must_fail for probe in found)
    assert found[-1].runs == ("crosstalk fall",)


def test_a_below_route_fails_at_the_first_length_and_passes_at_its_spacing(wire):
    found = route_check.probes(row_of(BELOW, "noise_high", passing=0.527), wire)
    assert [(probe.route.spacing_um, probe.length_um, probe.must_fail) for probe in found] == [
        (0.21, 5.0, "noise_high"), (0.527, 5.0, "")]
    assert len(route_check.probes(row_of(BELOW, "noise_high"), wire)) == 1


@pytest.mark.parametrize("share, passed", [(1.0001, True), (0.9999, False)])
def test_a_run_past_a_route_must_reach_the_limit(share, passed):
    probe = route_check.Probe(ROUTE, 105.0, ("crosstalk rise",), "noise_low")
    assert route_check.verdict(probe, {"crosstalk rise": {"peak_v": share * 0.48}}, LIMITS, "Metal2")[0] == passed


@pytest.mark.parametrize("share, passed", [(0.9999, True), (1.0001, False)])
def test_a_run_at_a_route_must_pass_every_criterion(share, passed):
    probe = route_check.Probe(ROUTE, 100.0, routes.RUNS)
    figures = world(slew=lambda length, run: share * LIMITS.slew_ps if run == "delay fall with" else 10.0)(
        [(100.0, routes.RUNS, {})])[0]
    ok, detail = route_check.verdict(probe, figures, LIMITS, "Metal2")
    assert ok == passed and ("fails slew" in detail) != passed


def test_the_sample_rows_follow_the_configuration(wire):
    rows = {route: replace(row_of(AT_LEAST), route=route) for route in routes.every_route(wire)}
    found = route_check.sample_rows(rows, wire)
    assert len(found) == len(wire.sample) * len(wire.layers) * len(wire.spacing_um)
    assert {row.route.victim for row in found} == set(wire.sample)


def test_a_missing_routes_file_fails_the_check_before_any_run(tmp_path, capsys):
    assert route_check.main(["--routes", str(tmp_path / "none.csv"), "--report", str(tmp_path / "check.md")]) == 2
    assert "missing (run make routes)" in capsys.readouterr().err


# REPORT AND PICTURE

def test_the_report_and_the_picture_of_made_up_routes(wire, tmp_path):
    results = written_results(wire)
    timing = routes.Timing()
    for run, step in (("crosstalk", 2e-12), ("against", 1e-12)):
        job = routes.Job(name="x", kind="route_crosstalk" if run == "crosstalk" else "route_delay", deck="", points=[])
        point = pool.Point(label=("delay", "rise", run), alters=(), analysis="", stop=1e-9, max_step=step)
        timing(job, point, {"cached": False, "transients": 1, "analysis_s": 0.5})
    record = {"workers": 8, "wall_s": 10.0, "kinds": [{"points": 2, "cached": 0, "transients": 2, "analysis_s": 1.0}]}
    margins = {"nm_low_pct": 40.41, "nm_high_pct": 39.50}
    errors = {Route("sg13g2_inv_2", "Metal5", 2.1): "the noise_high ladder has 2 maxima"}
    path = tmp_path / "routes.md"
    routes.write_report(wire, LIMITS, margins, results, errors, timing, record, "commit x", 12.0, path)
    text = path.read_text()
    assert "| sg13g2_inv_1 | Metal5 | 0.21 | below 5 (passes at 0.333 um) | noise_low |" in text
    assert "| sg13g2_inv_1 | Metal2 | 2.1 | at least 5000 | none |" in text
    assert "| sg13g2_inv_2/Metal5/2.1um | the noise_high ladder has 2 maxima |" in text
    assert "| delay against | 1 | 1 | 0 | 1 | 0 | 0.50 |" in text
    picture = tmp_path / "routes.png"
    routes.plot(wire, results, picture, "made by a test")
    assert picture.stat().st_size > 1000
