from dataclasses import replace

import pytest

from nadir_load.engine import pool
from nadir_load.interconnect import chart, laws, lines, playback
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.laws import Law
from nadir_load.interconnect.lines import WireRC

RC = WireRC.of(0.44, 0.0175, 0.1234, 0.0381, 0.0142)
NOISE = {"a1": -0.03, "a0": 0.07, "b1": 0.05, "b0": -0.2}
DELAY = {"t0": 30.0, "k1": 0.7, "k2": 0.4}
SATURATING = {"v1": -0.2, "v0": 0.48, "l1": 0.1, "l0": 5.45, "n1": -0.05, "n0": 0.75}
COEFFICIENTS = {laws.CROSSTALK: NOISE, laws.SATURATING: SATURATING, "delay_rise": DELAY, "delay_fall": DELAY}
WINDOWS = {laws.CROSSTALK: (387.1, 1077.2), laws.SATURATING: (50.0, 5000.0), "delay_rise": (50.0, 232.1),
           "delay_fall": (50.0, 232.1)}


@pytest.fixture(scope="module")
def wire():
    return settings_module.load()


def committed(wire, claimed=lambda driver, layer, law: True):
    return {(driver, layer, law): Law(driver, layer, law, claimed(driver, layer, law), WINDOWS[law],
                                      COEFFICIENTS[law], 3000.0, 0.44, 0.5, 1.0)
            for driver in wire.sample for layer in wire.layers for law in laws.LAWS}


def with_points(wire, points):
    return replace(wire, playback=tuple(points))


# POINTS

def test_every_point_needs_a_claimed_law_whose_window_holds_it(wire):
    points = [("sg13g2_inv_1", "Metal2", laws.CROSSTALK, 387.1, 0.21), ("sg13g2_inv_1", "Metal2", "delay_rise", 50.0, 0.21)]
    found = playback.claimed_laws(with_points(wire, points), committed(wire), "laws.csv")
    assert set(found) == {("sg13g2_inv_1", "Metal2", laws.CROSSTALK), ("sg13g2_inv_1", "Metal2", "delay_rise")}
    outside = points + [("sg13g2_inv_1", "Metal2", laws.CROSSTALK, 1796.9, 0.21)]
    with pytest.raises(playback.PlaybackError, match="not at the playback point's 1796.9 um"):
        playback.claimed_laws(with_points(wire, outside), committed(wire), "laws.csv")
    with pytest.raises(playback.PlaybackError, match="sg13g2_inv_1/Metal2/delay_rise is not claimed"):
        playback.claimed_laws(with_points(wire, points), committed(wire, lambda *key: key[2] != "delay_rise"),
                              "laws.csv")
    rows = committed(wire)
    del rows[("sg13g2_inv_1", "Metal2", "delay_rise")]
    with pytest.raises(playback.PlaybackError, match="no row for sg13g2_inv_1/Metal2/delay_rise"):
        playback.claimed_laws(with_points(wire, points), rows, "laws.csv")
    with pytest.raises(playback.PlaybackError, match="unknown law 'noise'"):
        playback.claimed_laws(with_points(wire, [("sg13g2_inv_1", "Metal2", "noise", 387.1, 0.21)]), rows, "laws.csv")


def test_a_point_list_without_a_noise_law_is_refused(wire):
    # delay hardly moves when the coupling goes to ground, so the fault needs a noise point
    points = [("sg13g2_inv_1", "Metal2", "delay_rise", 50.0, 0.21)]
    with pytest.raises(playback.PlaybackError, match="no point of a crosstalk or saturating law"):
        playback.claimed_laws(with_points(wire, points), committed(wire), "laws.csv")


def test_the_project_points_fit_the_committed_laws(wire):
    found = playback.claimed_laws(wire, laws.read(playback.charts.LAWS), "charts/laws.csv")
    assert len(found) >= 10
    reference = playback.read_reference(playback.REFERENCE)
    assert set(reference) == set(wire.playback)


def test_points_gather_the_laws_of_each_length_and_spacing(wire):
    points = [("sg13g2_inv_1", "Metal2", laws.CROSSTALK, 387.1, 0.21), ("sg13g2_inv_1", "Metal2", laws.SATURATING,
                                                                          387.1, 0.21),
              ("sg13g2_inv_1", "Metal5", "delay_fall", 50.0, 0.21)]
    assert playback.points(with_points(wire, points)) == {
        ("sg13g2_inv_1", "Metal2"): {(387.1, 0.21): {laws.CROSSTALK, laws.SATURATING}},
        ("sg13g2_inv_1", "Metal5"): {(50.0, 0.21): {"delay_fall"}}}


def test_jobs_run_uncached_and_only_the_edges_their_laws_need(wire):
    needed = {(50.0, 2.1): {laws.SATURATING, "delay_rise"}, (232.1, 0.21): {"delay_fall"}}
    rc = {("Metal2", 0.21): RC, ("Metal2", 2.1): RC}
    found = playback.jobs(wire, "sg13g2_inv_1", "Metal2", rc, needed)
    assert [(coupled.length_um, job.kind, [chart.point_names(point) for point in job.points])
            for coupled, job in found] == [
        (50.0, "crosstalk", [("rise", "together"), ("fall", "together")]),
        (50.0, "line_delay", [("rise", "quiet")]),
        (232.1, "line_delay", [("fall", "quiet")])]
    assert not any(job.cached for _, job in found)


# COMMITTED RUN

def test_the_committed_run_round_trips_and_a_garbled_file_fails(wire, tmp_path):
    law = Law("sg13g2_inv_1", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    points = [("sg13g2_inv_1", "Metal2", laws.SATURATING, 50.0, 0.21)]
    tables = {("sg13g2_inv_1", "Metal2"): noise_rows(law, [(50.0, 0.21)], 0.0)}
    path = tmp_path / "playback.csv"
    playback.write_reference(with_points(wire, points), tables, {("Metal2", 0.21): RC}, path, "Generated by a test")
    assert playback.read_reference(path) == {points[0]: pytest.approx(law.value(50.0, 0.21))}
    path.write_text(path.read_text().replace(",V", ",V,extra"))
    with pytest.raises(playback.PlaybackError, match="row 2"):
        playback.read_reference(path)
    with pytest.raises(playback.PlaybackError, match="missing"):
        playback.read_reference(tmp_path / "none.csv")


# CHECK

def noise_rows(law, points, offset):
    """Crosstalk rows whose larger peak lies offset (V) off the law at each point."""
    rows = []
    for length, spacing in points:
        value = law.value(length, spacing) + offset
        for direction, sign in (("rise", 0.5), ("fall", -1.0)):
            rows.append({"victim": law.driver, "aggressor": law.driver, "layer": law.layer, "spacing_um": spacing,
                         "length_um": length, "segments": 20, "kind": "crosstalk", "direction": direction,
                         "neighbours": "together", "peak_v": sign * value, "peak_pct": 100 * abs(sign * value) / 1.2,
                         "entry": "uncached"})
    return rows


def checked(wire, offset, moved):
    """The verdict of one saturating point whose fresh figure lies offset off the law and moved off
    the committed run."""
    law = Law("sg13g2_inv_1", "Metal2", laws.SATURATING, True, (50.0, 5000.0), SATURATING)
    point = ("sg13g2_inv_1", "Metal2", laws.SATURATING, 5000.0, 0.21)
    tables = {("sg13g2_inv_1", "Metal2"): noise_rows(law, [(5000.0, 0.21)], offset)}
    fresh = law.value(5000.0, 0.21) + offset
    reference = {point: fresh - moved}
    [row] = playback.verdicts(with_points(wire, [point]), {point[:3]: law}, tables, reference, {("Metal2", 0.21): RC})
    return row


@pytest.mark.parametrize("pct, failed", [(1.99, False), (2.01, True)])
def test_a_playback_miss_just_past_the_law_bound_fails(wire, pct, failed):
    row = checked(wire, -pct / 100 * wire.vdd, 0.0)
    assert row.miss == pytest.approx(pct / 100 * wire.vdd)
    assert row.failed == failed


@pytest.mark.parametrize("moved_mv, failed", [(0.49, False), (0.51, True)])
def test_a_figure_that_moved_just_past_its_floor_from_the_committed_run_fails(wire, moved_mv, failed):
    # a figure of 50 mV moves within the 0.5 mV floor
    row = checked(wire, 0.0, moved_mv / 1000)
    assert row.allowed == pytest.approx(max(0.005 * abs(row.committed), 0.0005))
    small = checked(wire, 0.05 - row.sample.value, moved_mv / 1000)
    assert small.allowed == pytest.approx(0.0005)
    assert (abs(small.moved) > small.allowed) == failed
    # at 5 mm the noise is about 0.74 V, so 0.5% of it, 3.7 mV, is the tolerance
    share = checked(wire, 0.0, row.allowed * moved_mv / 0.5)
    assert share.failed == failed


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_playback_figure_is_reported_in_both_orders(wire, order, tmp_path, monkeypatch, capsys):
    small, large = checked(wire, -0.006, 0.0), checked(wire, -0.03, 0.005)
    monkeypatch.setattr(playback, "claimed_laws", lambda *args: {})
    monkeypatch.setattr(playback, "read_reference", lambda path: {})
    monkeypatch.setattr(playback, "points", lambda wire: {})
    monkeypatch.setattr(playback.field, "solve_ahead", lambda *args: None)
    monkeypatch.setattr(playback.charts, "sweep", lambda *args: ({}, {"kinds": [], "wall_s": 1.0, "workers": 2}))
    monkeypatch.setattr(playback, "verdicts", lambda *args: [small, large][::order])
    monkeypatch.setattr(playback.laws_module, "read", lambda path: {})
    assert playback.main(["--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "playback miss: sg13g2_inv_1/Metal2/saturating at L = 5000 um, S = 0.21 um: +2.50% of vdd against" in err
    assert "moved by +5.00 mV from the committed run" in err
    assert "worst at 1.25 of its law's bound, 1 failed" in err
    assert "| 5000 | 0.21 |" in (tmp_path / "playback.md").read_text()


def test_a_point_with_no_fresh_or_no_committed_figure_is_an_error(wire):
    law = Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (387.1, 1077.2), NOISE)
    points = [("sg13g2_inv_1", "Metal2", laws.CROSSTALK, 387.1, 0.21), ("sg13g2_inv_1", "Metal2", laws.CROSSTALK,
                                                                          1077.2, 0.21)]
    tables = {("sg13g2_inv_1", "Metal2"): noise_rows(law, [(387.1, 0.21)], 0.0)}
    found = {points[0][:3]: law}
    with pytest.raises(playback.PlaybackError, match="no fresh figure at L = 1077.2 um, S = 0.21 um"):
        playback.verdicts(with_points(wire, points), found, tables, {point: 0.3 for point in points},
                          {("Metal2", 0.21): RC})
    tables = {("sg13g2_inv_1", "Metal2"): noise_rows(law, [(387.1, 0.21), (1077.2, 0.21)], 0.0)}
    with pytest.raises(playback.PlaybackError, match="the committed run has no figure at L = 1077.2 um"):
        playback.verdicts(with_points(wire, points), found, tables, {points[0]: 0.3}, {("Metal2", 0.21): RC})


def test_a_missing_or_garbled_laws_file_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(pool, "_pool", lambda *args: pytest.fail("a worker pool was started"))
    assert playback.main(["--laws", str(tmp_path / "none.csv"), "--out", str(tmp_path)]) == 2
    assert "none.csv: missing" in capsys.readouterr().err
    garbled = tmp_path / "laws.csv"
    garbled.write_text("driver,layer\nsg13g2_inv_1,Metal2\n")
    assert playback.main(["--laws", str(garbled), "--out", str(tmp_path)]) == 2
    assert "columns are not" in capsys.readouterr().err


# DECK

def test_coupling_is_an_instance_of_the_template_subcircuit(wire):
    coupled = lines.CoupledLines("sg13g2_inv_1", "sg13g2_inv_1", "Metal2", 0.21, 200.0, 4, RC)
    text = lines.deck(wire, coupled)
    assert ".subckt coupling near far c=1e-15\nccouple near far {c}\n.ends" in text
    assert "xccvictimleft_2 victim_2 left_2 coupling c=" in text
    # the audit reads the instances, not the subcircuit's body, so the body is the fault's to change
    lines.audit(text.replace("ccouple near far {c}", "ccouple near 0 {c}"), coupled)
    with pytest.raises(lines.DeckError, match="ground victim totals"):
        lines.audit(text.replace("xccvictimleft_2 victim_2 left_2", "xccvictimleft_2 victim_2 0"), coupled)
