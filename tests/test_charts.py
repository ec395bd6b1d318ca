import math

import pytest

from nadir_load.engine import pool
from nadir_load.interconnect import chart, charts, laws
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.laws import Law, LawError
from nadir_load.interconnect.lines import WireRC

# made-up wire values of the size of Metal2 at 0.21 um and 2.1 um
RC = {("Metal2", 0.21): WireRC.of(0.44, 0.0175, 0.1234, 0.0381, 0.0142),
      ("Metal2", 2.1): WireRC.of(0.44, 0.0431, 0.0193, 0.0601, 0.0012),
      ("Metal2", 0.4): WireRC.of(0.44, 0.0262, 0.0801, 0.0478, 0.0081)}
NOISE = {"a1": -0.03, "a0": 0.07, "b1": 0.05, "b0": -0.2}
DELAY = {"t0": 30.0, "k1": 0.7, "k2": 0.4}
SATURATING = {"v1": -0.2, "v0": 0.48, "l1": 0.1, "l0": 5.45, "n1": -0.05, "n0": 0.75}
COEFFICIENTS = {laws.CROSSTALK: NOISE, laws.SATURATING: SATURATING, "delay_rise": DELAY, "delay_fall": DELAY}


@pytest.fixture(scope="module")
def wire():
    return settings_module.load()


def row(kind, direction, neighbours, spacing, length, aggressor="sg13g2_inv_1", **figures):
    found = {"victim": "sg13g2_inv_1", "aggressor": aggressor, "layer": "Metal2", "spacing_um": spacing,
             "length_um": length, "segments": 20, "kind": kind, "direction": direction, "neighbours": neighbours,
             "entry": "k:d"}
    found.update(figures)
    return found


def table(noise=(0.25, -0.31), delays=(100.0, 120.0)):
    """Both crosstalk directions and every delay state at two spacings and one length."""
    rows = []
    for spacing in (0.21, 2.1):
        for aggressor in ("sg13g2_inv_1", "sg13g2_buf_16"):
            rows += [row("crosstalk", direction, "together", spacing, 500.0, aggressor, peak_v=value,
                         peak_pct=100 * abs(value) / 1.2)
                     for direction, value in zip(("rise", "fall"), noise)]
        for state, extra in (("quiet", 0.0), ("with", -40.0), ("against", 300.0)):
            rows += [row("line_delay", edge, state, spacing, 500.0, line_delay_ps=value / 3,
                         stage_delay_ps=value + extra, slew_ps=value) for edge, value in zip(("rise", "fall"), delays)]
    return rows


# SAMPLES OF THE LAWS

@pytest.mark.parametrize("noise", [(0.25, -0.31), (0.31, -0.25)])
def test_crosstalk_samples_take_the_larger_direction_of_equal_aggressors_in_both_orders(noise):
    samples = charts.law_samples(table(noise), "sg13g2_inv_1", "Metal2", laws.CROSSTALK, RC)
    assert [(sample.spacing_um, sample.value) for sample in samples] == [(0.21, 0.31), (2.1, 0.31)]
    assert samples[0].capacitance_ff_per_um == pytest.approx(RC[("Metal2", 0.21)].total_ff_per_um)


def test_delay_samples_are_the_quiet_stage_delay_of_their_edge():
    rise = charts.law_samples(table(), "sg13g2_inv_1", "Metal2", "delay_rise", RC)
    fall = charts.law_samples(table(), "sg13g2_inv_1", "Metal2", "delay_fall", RC)
    assert [sample.value for sample in rise] == [100.0, 100.0]
    assert [sample.value for sample in fall] == [120.0, 120.0]


# HELD-OUT CHECK

def held_table(law, misses):
    """Held-out rows whose larger noise lies miss (V) below the law, at L = 500 um and S = 0.4 um."""
    rows = []
    for length, miss in misses:
        value = law.value(length, 0.4) - miss
        rows += [row("crosstalk", "rise", "together", 0.4, length, peak_v=value, peak_pct=100 * value / 1.2),
                 row("crosstalk", "fall", "together", 0.4, length, peak_v=-value / 2, peak_pct=50 * value / 1.2)]
    return rows


def test_check_all_gates_inside_the_window_and_gives_the_worst_miss(wire):
    law = Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE, worst_fit=1.0)
    rows = held_table(law, [(500.0, 0.021), (3000.0, 0.2)])
    saved = wire.heldout
    object.__setattr__(wire, "heldout", ((500.0, 0.4), (3000.0, 0.4)))
    try:
        verdicts, checked = charts.check_all(wire, [law], {("sg13g2_inv_1", "Metal2"): rows}, RC)
    finally:
        object.__setattr__(wire, "heldout", saved)
    assert [verdict.failed for verdict in verdicts] == [False, False]
    assert [verdict.inside for verdict in verdicts] == [True, False]
    assert checked[0].worst_heldout == pytest.approx(0.875) and checked[0].heldout_error == pytest.approx(21.0)


def test_check_all_refuses_a_held_out_set_with_a_missing_point(wire):
    law = Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE)
    with pytest.raises(LawError, match=r"no held-out figure at L = 64.6 um, S = 0.264 um \(45 of 45 missing\)"):
        charts.check_all(wire, [law], {("sg13g2_inv_1", "Metal2"): held_table(law, [(500.0, 0.0)])}, RC)
    # the sample needs only the points inside a claimed window
    inside = [point for point in wire.heldout if law.inside(point[0])]
    with pytest.raises(LawError, match=f"no held-out figure at L = 179.7 um, S = 0.264 um \\(20 of {len(inside)} missing"):
        charts.check_all(wire, [law], {("sg13g2_inv_1", "Metal2"): held_table(law, [(500.0, 0.0)])}, RC,
                         every=False)


def test_sample_check_refuses_a_laws_file_without_a_sample_row(wire, tmp_path, monkeypatch):
    path = tmp_path / "laws.csv"
    found = [Law(driver, layer, law, True, (139.1, 1077.2), COEFFICIENTS[law], 3000.0, 0.44,
                 1.0, 2.0) for driver in wire.sample for layer in wire.layers for law in laws.LAWS]
    laws.write(found[:-1], path, "Generated by a test", wire.laws)
    empty = tmp_path / "pending"
    empty.write_text("")
    monkeypatch.setattr(charts.pending, "PENDING", empty)
    monkeypatch.setattr(charts, "sweep", lambda *args: pytest.fail("held-out points were run"))
    with pytest.raises(LawError, match="no row for sg13g2_buf_16/Metal5/delay_fall"):
        charts.sample_check(wire, wire.layers, {}, path, tmp_path, tmp_path / "build", 2)


def test_a_missing_laws_file_fails_the_sample_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(charts, "wire_figures", lambda *args, **named: {})
    monkeypatch.setattr(charts, "sweep", lambda *args: pytest.fail("held-out points were run"))
    assert charts.main(["--sample", "--laws", str(tmp_path / "none.csv"), "--out", str(tmp_path)]) == 2
    assert "none.csv: missing" in capsys.readouterr().err


def test_a_held_out_miss_fails_the_command(wire, tmp_path, monkeypatch, capsys):
    law = Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE)
    sample = laws.Sample(500.0, 0.4, law.value(500.0, 0.4) - 0.0241)
    verdicts = [laws.Verdict(law, sample, law.value(500.0, 0.4), 0.0241, 0.0241 / 0.024, True)]
    monkeypatch.setattr(charts, "wire_figures", lambda *args, **named: {})
    monkeypatch.setattr(charts, "sample_check", lambda *args: (verdicts, tmp_path / "report.md"))
    assert charts.main(["--sample", "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "held-out miss: sg13g2_inv_1/Metal2/crosstalk at L = 500 um, S = 0.4 um: +2.01% of vdd" in err
    assert "1 past it" in err
    passing = [laws.Verdict(law, sample, law.value(500.0, 0.4), 0.0239, 0.0239 / 0.024, True)]
    monkeypatch.setattr(charts, "sample_check", lambda *args: (passing, tmp_path / "report.md"))
    assert charts.main(["--sample", "--out", str(tmp_path)]) == 0


def test_an_unknown_config_fails_before_any_run(tmp_path, monkeypatch, capsys):
    path = tmp_path / "interconnect.toml"
    path.write_text(settings_module.PATH.read_text().replace("window_lengths = 3", "window_lengths = 3.5"))
    monkeypatch.setattr(pool, "_pool", lambda *args: pytest.fail("a worker pool was started"))
    assert charts.main(["--config", str(path), "--out", str(tmp_path)]) == 2
    assert "[laws] window_lengths: 3.5 is not a whole number" in capsys.readouterr().err


# TIMING AND REPORTS

def test_timing_counts_each_run_kind_at_its_step(wire):
    coupled = chart.grid(wire, "sg13g2_inv_1", "Metal2", ("sg13g2_inv_1", "sg13g2_buf_16"),
                         lambda spacing: RC[("Metal2", 0.21)])
    pairs = chart.jobs(wire, [coupled[0], coupled[-1]])
    results = [[{"cached": index == 0, "transients": 1, "analysis_s": 0.5} for index, _ in enumerate(job.points)]
               for _, job in pairs]
    found = charts.timing([(False, pairs, results)])
    kinds = {kind: row for (kind, _), row in found.items()}
    assert set(kinds) == {"crosstalk equal", "crosstalk sg13g2_buf_16", "delay quiet", "delay with", "delay against"}
    assert sum(row["runs"] for row in found.values()) == 2 + 6 + 2
    assert sum(row["cached"] for row in found.values()) == 3
    assert kinds["delay with"]["analysis_s"] == pytest.approx(1.0)
    steps = {step for _, step in found}
    assert steps <= {0.5, 1.0, 2.0, 5.0, 10.0}


def test_reports_name_every_point_and_the_thesis_row(wire):
    law = Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE, worst_fit=0.8, fit_error=14.4,
              worst_heldout=0.9, heldout_error=-21.6)
    delay = Law("sg13g2_inv_1", "Metal2", "delay_rise", False, (50.0, 139.1), DELAY, 3000.0, 0.44, 1.4, 3.1)
    sample = laws.Sample(500.0, 0.4, 0.3)
    verdict = laws.Verdict(law, sample, 0.31, 0.01, 0.01 / 0.024, True)
    text = "\n".join(charts.verdict_table([verdict], 1.2))
    assert "| sg13g2_inv_1 | Metal2 | crosstalk | 500 | 0.4 | 300.0 mV | 310.0 mV | +0.83% of vdd | 0.42 |" in text
    assert text.endswith("| 139.1 to 1077.2 | pass |")
    rows = "\n".join(charts.law_table([law, delay]))
    assert "| sg13g2_inv_1 | Metal2 | crosstalk | yes | 139.1 to 1077.2 | 0.80 (+14.4 mV) | 0.90 (-21.6 mV) |" in rows
    assert "| sg13g2_inv_1 | Metal2 | delay_rise | no | 50 to 139.1 | 1.40 (+3.1 ps) | none inside |" in rows
    thesis = "\n".join(charts.thesis_table([law, delay]))
    assert "| -0.0300 | 0.0700 | 0.0500 | -0.2000 |" in thesis
    assert "-0.4659 | 0.1757 | 3.1585 | -1.1873" in thesis
    # a(S) at 0.21 um by hand: -0.03 ln 0.21 + 0.07 = 0.11682
    assert "| 0.1168 |" in thesis


def test_plot_of_a_made_up_sweep(wire, tmp_path):
    spacings, lengths = wire.spacing_um, wire.length_um
    rows = []
    for spacing in spacings:
        for length in lengths:
            for aggressor in ("sg13g2_inv_1", "sg13g2_buf_16"):
                rows += [row("crosstalk", direction, "together", spacing, length, aggressor, peak_v=0.1,
                             peak_pct=math.log(length) / spacing) for direction in ("rise", "fall")]
            rows += [row("line_delay", edge, state, spacing, length, line_delay_ps=length / 10,
                         stage_delay_ps=length / 5 + offset, slew_ps=length / 4)
                     for state, offset in (("quiet", 0), ("with", -5), ("against", 50)) for edge in ("rise", "fall")]
    found = [Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True, (139.1, 1077.2), NOISE),
             Law("sg13g2_inv_1", "Metal2", "delay_rise", True, (50.0, 5000.0), DELAY, 3000.0, 0.44),
             Law("sg13g2_inv_1", "Metal2", "delay_fall", False, (50.0, 139.1), DELAY, 3000.0, 0.44),
             Law("sg13g2_inv_1", "Metal2", laws.SATURATING, False, (50.0, 5000.0), SATURATING, fit_error=30.0)]
    rc = {("Metal2", spacing): RC[("Metal2", 0.21)] for spacing in spacings}
    path = tmp_path / "chart.png"
    charts.plot(wire, "sg13g2_inv_1", "Metal2", rows, rows[:4], found, rc, path, "title")
    assert path.stat().st_size > 10000


def test_the_sample_runs_only_the_figures_of_claimed_laws_inside_their_windows(wire):
    committed = {("sg13g2_inv_1", "Metal2", laws.CROSSTALK): Law("sg13g2_inv_1", "Metal2", laws.CROSSTALK, True,
                                                                 (139.1, 1077.2), NOISE),
                 ("sg13g2_inv_1", "Metal2", "delay_rise"): Law("sg13g2_inv_1", "Metal2", "delay_rise", False,
                                                               (50.0, 5000.0), DELAY),
                 ("sg13g2_inv_1", "Metal2", "delay_fall"): Law("sg13g2_inv_1", "Metal2", "delay_fall", True,
                                                               (50.0, 232.1), DELAY),
                 ("sg13g2_inv_1", "Metal2", laws.SATURATING): Law("sg13g2_inv_1", "Metal2", laws.SATURATING, False,
                                                                  (50.0, 5000.0), SATURATING)}
    rc = {("Metal2", spacing): RC[("Metal2", 0.21)] for _, spacing in wire.heldout}
    found = charts.heldout_jobs(wire, "sg13g2_inv_1", "Metal2", rc, charts.inside_claims(committed, "sg13g2_inv_1",
                                                                                         "Metal2"))
    crosstalk = {coupled.length_um for coupled, job in found if job.kind == "crosstalk"}
    delay = {coupled.length_um for coupled, job in found if job.kind == "line_delay"}
    assert crosstalk == {179.7, 299.7, 500.0, 834.1}
    assert delay == {64.6, 107.7, 179.7}
    assert {chart.point_names(point) for _, job in found if job.kind == "line_delay" for point in job.points} == {
        ("fall", "quiet")}
    assert len(found) == 5 * 4 + 5 * 3
    every = charts.heldout_jobs(wire, "sg13g2_inv_1", "Metal2", rc)
    assert len(every) == 2 * len(wire.heldout)
    # a claimed saturating law holds over the whole grid, so every point runs its crosstalk pair
    committed[("sg13g2_inv_1", "Metal2", laws.SATURATING)] = Law("sg13g2_inv_1", "Metal2", laws.SATURATING, True,
                                                                 (50.0, 5000.0), SATURATING)
    found = charts.heldout_jobs(wire, "sg13g2_inv_1", "Metal2", rc, charts.inside_claims(committed, "sg13g2_inv_1",
                                                                                         "Metal2"))
    assert len([job for _, job in found if job.kind == "crosstalk"]) == len(wire.heldout)


# PENDING ROWS

def test_every_unclaimed_law_needs_its_pending_row_and_no_row_a_claimed_law():
    found = [Law("sg13g2_inv_16", "Metal5", laws.CROSSTALK, False, (232.1, 645.8), NOISE),
             Law("sg13g2_inv_16", "Metal5", "delay_rise", True, (50.0, 645.8), DELAY)]
    row = "project:charts:law:sg13g2_inv_16/Metal5/crosstalk   no window\n"
    assert charts.pending_laws(found, row, "laws.csv") == []
    assert charts.pending_laws(found, "", "laws.csv") == [
        "sg13g2_inv_16/Metal5/crosstalk: no law is claimed, and signoff/pending has no row "
        "project:charts:law:sg13g2_inv_16/Metal5/crosstalk"]
    stale = row + "project:charts:law:sg13g2_inv_16/Metal5/delay_rise   no window\n"
    assert charts.pending_laws(found, stale, "laws.csv") == [
        "signoff/pending row project:charts:law:sg13g2_inv_16/Metal5/delay_rise names no unclaimed law of laws.csv"]


def test_the_committed_laws_and_the_pending_list_agree():
    committed = laws.read(charts.LAWS)
    assert charts.pending_laws(committed.values(), charts.pending.PENDING.read_text(), charts.LAWS) == []
    assert set(committed) == {(driver, layer, law) for driver in settings_module.load().drivers
                              for layer in ("Metal2", "Metal5") for law in laws.LAWS}
