import argparse
import math
import sys
import time
from dataclasses import replace
from datetime import date
from pathlib import Path

from nadir_load import pending
from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import pool, schedule
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import chart, field, laws as laws_module, lines, settings as settings_module
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError
from nadir_load.report import commit

CHARTS = chart.CHARTS
PICTURES = chart.PICTURES
LAWS = PICTURES / "laws.csv"
REPORTS = ROOT / "reports"
COMMAND = "make charts (python -m nadir_load.interconnect.charts)"
SAMPLE_COMMAND = "make heldout-sample (python -m nadir_load.interconnect.charts --sample)"


def say(text):
    schedule.say(f"charts: {text}")


# WIRES

def wire_figures(wire, layers, stack, spacings):
    """(layer, spacing) -> lines.WireRC at every spacing, solved on worker processes."""
    spacings = sorted(set(spacings))
    field.solve_ahead([field.wire_key(wire, layer, spacing, stack) for layer in layers for spacing in spacings])
    return {(layer, spacing): lines.WireRC.read(field.wire_rc(wire, layer, spacing, stack))
            for layer in layers for spacing in spacings}


# JOBS

def grid_jobs(wire, victim, layer, rc):
    aggressors = (victim,) if victim == chart.STRONGEST else (victim, chart.STRONGEST)
    chart_lines = chart.grid(wire, victim, layer, aggressors, lambda spacing: rc[(layer, spacing)])
    return chart.jobs(wire, chart_lines)


def heldout_jobs(wire, victim, layer, rc, wanted=None):
    """Crosstalk in both directions and quiet-neighbour delay on both edges, equal aggressors, at
    every held-out point; wanted((length, spacing)) may name the laws to run there, so a point
    runs only the figures those laws need."""
    needed = [(point, laws_module.LAWS if wanted is None else wanted(point)) for point in wire.heldout]
    return law_jobs(wire, victim, layer, rc, needed)


def law_jobs(wire, victim, layer, rc, needed, cached=True):
    """Equal-aggressor runs of each ((length, spacing), laws) in order: both crosstalk directions
    for a noise law and the law's own quiet-neighbour edge for a delay law; cached False runs them
    afresh and stores nothing."""
    found = []
    for (length, spacing), names in needed:
        if not names:
            continue
        coupled = lines.CoupledLines(victim=victim, aggressor=victim, layer=layer, spacing_um=spacing,
                                     length_um=length, segments=wire.segments[layer], rc=rc[(layer, spacing)])
        if any(law in names for law in laws_module.NOISE):
            found.append((coupled, replace(lines.crosstalk_job(wire, coupled), cached=cached)))
        edges = tuple(edge for law, edge in laws_module.DELAY.items() if law in names)
        if edges:
            found.append((coupled, replace(lines.delay_job(wire, coupled, edges), cached=cached)))
    return found


def run_kind(coupled, job, point, heldout):
    """The name of a run's kind in the timing table."""
    if heldout:
        return f"held-out {'crosstalk' if job.kind == 'crosstalk' else 'delay quiet'}"
    if job.kind == "crosstalk":
        return "crosstalk equal" if coupled.aggressor == coupled.victim else f"crosstalk {coupled.aggressor}"
    return f"delay {chart.point_names(point)[1]}"


def timing(groups):
    """(run kind, time step in ps) -> runs, from the cache, transients and analysis seconds; each
    figure carries its own run's transients and analysis time, also when read from the cache."""
    found = {}
    for heldout, pairs, results in groups:
        for (coupled, job), figures in zip(pairs, results):
            for point, entry in zip(job.points, figures):
                key = (run_kind(coupled, job, point, heldout), round(point.max_step * 1e12, 3))
                row = found.setdefault(key, dict.fromkeys(("runs", "cached", "transients", "analysis_s"), 0))
                row["runs"] += 1
                row["cached"] += bool(entry.get("cached"))
                row["transients"] += entry["transients"]
                row["analysis_s"] += entry["analysis_s"]
    return found


def run_deck(jobs):
    """Every job of one deck, in one worker, so the deck is loaded once."""
    return [pool.run_job(job) for job in jobs]


def cost(jobs):
    """Time steps of every point of the jobs, to start the longest decks first."""
    return sum(point.stop / point.max_step for job in jobs for point in job.points)


def sweep(wire, pairs_of, build, count, speak=None):
    """Run every job of every (driver, layer) on one schedule, the jobs of one deck as one call and
    the longest decks first; returns the results in the order of pairs_of and the schedule's record."""
    decks = {}
    for key, pairs in pairs_of.items():
        for index, (_, job) in enumerate(pairs):
            decks.setdefault(pool.deck_name(job), []).append((key, index, job))
    groups = sorted(decks.values(), key=lambda group: -cost([job for *_, job in group]))
    points = sum(len(job.points) for group in groups for *_, job in group)
    speak = speak or say
    tally = pool.Tally("points", points, speak)

    def done(answer):
        for figures in answer:
            for entry in figures:
                tally(entry)

    def body():
        with schedule.step("charts", schedule.BULK):
            return pool.run_calls(run_deck, [[job for *_, job in group] for group in groups], build,
                                  what=lambda jobs: jobs[0].name, deck=lambda jobs: pool.deck_name(jobs[0]),
                                  done=done)

    [outcome], record = schedule.run_flows([("charts", body)], build, min(count, len(groups)))
    if isinstance(outcome, BaseException):
        raise outcome
    results = {key: [None] * len(pairs) for key, pairs in pairs_of.items()}
    for group, answer in zip(groups, outcome):
        for (key, index, _), figures in zip(group, answer):
            results[key][index] = figures
    speak(f"{points} points, {tally.counts()}")
    return results, record


# SAMPLES OF THE LAWS

def law_samples(table, victim, layer, law, rc):
    """The law's figure at every point of a sweep table with equal aggressors."""
    equal = [row for row in table if row["aggressor"] == victim]
    if law in laws_module.NOISE:
        noise = chart.worst_noise(equal, "peak_v")
        return [laws_module.Sample(key[4], key[3], value, rc[(layer, key[3])].total_ff_per_um)
                for key, value in sorted(noise.items(), key=lambda item: (item[0][4], item[0][3]))]
    edge = laws_module.DELAY[law]
    return sorted((laws_module.Sample(row["length_um"], row["spacing_um"], row["stage_delay_ps"],
                                      rc[(layer, row["spacing_um"])].total_ff_per_um)
                   for row in equal if row["kind"] == "line_delay" and row["neighbours"] == "quiet"
                   and row["direction"] == edge), key=lambda sample: (sample.length_um, sample.spacing_um))


def fit_all(wire, tables, rc):
    found = []
    for (victim, layer), table in tables.items():
        driver = wire.driver(victim)
        for law in laws_module.LAWS:
            samples = law_samples(table, victim, layer, law, rc)
            found.append(laws_module.fit_law(victim, layer, law, samples, wire.length_um, wire.spacing_um, wire,
                                             driver.drive_ohm, rc[(layer, wire.spacing_um[0])].r_ohm_per_um))
    return found


def check_all(wire, found, heldout_tables, rc, every=True):
    """Every law against the held-out points of its driver and layer: the verdicts and the laws
    with their worst held-out miss inside the window. With every, each held-out point must have
    its figure; else each point inside a claimed law's window."""
    verdicts, checked = [], []
    for law in found:
        key = (law.driver, law.layer)
        if key not in heldout_tables:
            checked.append(law)
            continue
        samples = law_samples(heldout_tables[key], law.driver, law.layer, law.law, rc)
        have = {(sample.length_um, sample.spacing_um) for sample in samples}
        wanted = [point for point in wire.heldout if every or (law.claimed and law.inside(point[0]))]
        missing = [point for point in wanted if point not in have]
        if missing:
            raise laws_module.LawError(f"{law.name}: no held-out figure at L = {missing[0][0]:g} um, "
                                       f"S = {missing[0][1]:g} um ({len(missing)} of {len(wanted)} missing)")
        rows = laws_module.held_out(law, samples, wire) if samples else []
        verdicts += rows
        checked.append(laws_module.worst_inside(law, rows))
    return verdicts, checked


def inside_claims(committed, victim, layer):
    """wanted((length, spacing)): the claimed laws of the driver and layer whose window holds the length."""
    def wanted(point):
        return tuple(law for law in laws_module.LAWS if committed[(victim, layer, law)].claimed
                     and committed[(victim, layer, law)].inside(point[0]))
    return wanted


# REPORTS

def _miss(verdict, vdd):
    if verdict.law.law in laws_module.NOISE:
        return f"{100 * verdict.miss / vdd:+.2f}% of vdd"
    return f"{verdict.miss:+.1f} ps ({100 * verdict.miss / verdict.sample.value:+.1f}%)"


def figure_text(law, value):
    return f"{1000 * value:.1f} mV" if law in laws_module.NOISE else f"{value:.1f} ps"


def verdict_table(verdicts, vdd):
    text = ["| Driver | Layer | Law | L (um) | S (um) | Simulated | Law | Miss | Over its bound | Window | Verdict |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for verdict in verdicts:
        law = verdict.law
        if not law.claimed:
            state = "no law claimed"
        elif not verdict.inside:
            state = "outside the window"
        else:
            state = "FAIL" if verdict.failed else "pass"
        text.append(f"| {law.driver} | {law.layer} | {law.law} | {verdict.sample.length_um:g} | "
                    f"{verdict.sample.spacing_um:g} | {figure_text(law.law, verdict.sample.value)} | "
                    f"{figure_text(law.law, verdict.predicted)} | {_miss(verdict, vdd)} | {verdict.ratio:.2f} | "
                    f"{law.window[0]:g} to {law.window[1]:g} | {state} |")
    return text


def _worst(ratio, error, unit):
    if math.isnan(ratio):
        return "none inside"
    return f"{ratio:.2f} ({error:+.1f} {unit})"


def law_table(found):
    text = ["| Driver | Layer | Law | Claimed | Window (um) | Worst fit miss over its bound | "
            "Worst held-out miss inside over its bound |", "|---|---|---|---|---|---|---|"]
    for law in found:
        unit = laws_module.UNITS[law.law]
        text.append(f"| {law.driver} | {law.layer} | {law.law} | {'yes' if law.claimed else 'no'} | "
                    f"{law.window[0]:g} to {law.window[1]:g} | {_worst(law.worst_fit, law.fit_error, unit)} | "
                    f"{_worst(law.worst_heldout, law.heldout_error, unit)} |")
    return text


def write_capacitance(wire, rc, path, when):
    """R and C per um at the grid spacings, for the delay law's C(S)."""
    text = [f"# Generated by {COMMAND}, {when}; the field solution of reports/wire_rc.md",
            "layer,spacing_um,r_ohm_per_um,ground_ff_per_um,coupling_ff_per_um,total_ff_per_um"]
    for layer in wire.layers:
        for spacing in wire.spacing_um:
            figures = rc[(layer, spacing)]
            text.append(f"{layer},{spacing:g},{figures.r_ohm_per_um:.6g},{figures.ground_ff_per_um:.6g},"
                        f"{figures.coupling_ff_per_um:.6g},{figures.total_ff_per_um:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


THESIS = {"a1": -0.4659, "a0": 0.1757, "b1": 3.1585, "b0": -1.1873}


def thesis_table(found):
    text = ["| Driver | Layer | Claimed | Window (um) | a1 (V) | a0 (V) | b1 (V) | b0 (V) | a at 0.21 um | a at 2.1 um |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for law in found:
        if law.law != laws_module.CROSSTALK:
            continue
        c = law.coefficients
        text.append(f"| {law.driver} | {law.layer} | {'yes' if law.claimed else 'no'} | {law.window[0]:g} to "
                    f"{law.window[1]:g} | {c['a1']:.4f} | {c['a0']:.4f} | {c['b1']:.4f} | {c['b0']:.4f} | "
                    f"{c['a1'] * math.log(0.21) + c['a0']:.4f} | {c['a1'] * math.log(2.1) + c['a0']:.4f} |")
    t = THESIS
    text.append(f"| thesis, Figure VI.6 and equation 6.2 | its own process | | above 1000 | {t['a1']} | {t['a0']} | "
                f"{t['b1']} | {t['b0']} | {t['a1'] * math.log(0.21) + t['a0']:.4f} | "
                f"{t['a1'] * math.log(2.1) + t['a0']:.4f} |")
    return text


def saturating_table(found):
    text = ["| Driver | Layer | Claimed | Worst fit miss | Vs at 0.21 um (V) | Vs at 2.1 um (V) | L0 at 0.21 um (um) | "
            "L0 at 2.1 um (um) | n at 0.21 um | n at 2.1 um |", "|---|---|---|---|---|---|---|---|---|---|"]
    for law in found:
        if law.law != laws_module.SATURATING:
            continue
        c = law.coefficients
        ends = [(math.log(spacing), spacing) for spacing in (0.21, 2.1)]
        tops = [c["v1"] * ln + c["v0"] for ln, _ in ends]
        knees = [math.exp(c["l1"] * ln + c["l0"]) for ln, _ in ends]
        slopes = [c["n1"] * ln + c["n0"] for ln, _ in ends]
        text.append(f"| {law.driver} | {law.layer} | {'yes' if law.claimed else 'no'} | "
                    f"{_worst(law.worst_fit, law.fit_error, 'mV')} | {tops[0]:.3f} | {tops[1]:.3f} | {knees[0]:.0f} | "
                    f"{knees[1]:.0f} | {slopes[0]:.2f} | {slopes[1]:.2f} |")
    return text


def timing_table(found):
    text = ["| Run kind | Time step (ps) | Runs | From the cache | Transients | Analysis (s) | Per run (s) |",
            "|---|---|---|---|---|---|---|"]
    for (kind, step), row in sorted(found.items()):
        text.append(f"| {kind} | {step:g} | {row['runs']} | {row['cached']} | {row['transients']} | "
                    f"{row['analysis_s']:.0f} | {row['analysis_s'] / row['runs']:.2f} |")
    total = {name: sum(row[name] for row in found.values()) for name in ("runs", "cached", "transients", "analysis_s")}
    text.append(f"| all | | {total['runs']} | {total['cached']} | {total['transients']} | "
                f"{total['analysis_s']:.0f} | {total['analysis_s'] / max(1, total['runs']):.2f} |")
    return text


# PICTURES

def plot(wire, victim, layer, table, heldout_table, found, rc, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd = wire.vdd
    spacings = wire.spacing_um
    colours = plt.cm.viridis([index / max(1, len(spacings) - 1) for index in range(len(spacings))])
    by_law = {law.law: law for law in found if (law.driver, law.layer) == (victim, layer)}
    figure, axes = plt.subplots(2, 2, figsize=(12, 10))

    # noise with the law and its window
    axis = axes[0][0]
    equal = chart.worst_noise([row for row in table if row["aggressor"] == victim], "peak_pct")
    law = by_law[laws_module.CROSSTALK]
    axis.axvspan(*law.window, color="0.9" if law.claimed else "mistyrose", zorder=0)
    for spacing, colour in zip(spacings, colours):
        lengths = wire.length_um
        axis.plot(lengths, [equal[(victim, victim, layer, spacing, length)] for length in lengths], "o",
                  color=colour, markersize=4, label=f"S = {spacing:g} um")
        inside = _dense(law.window)
        axis.plot(inside, [100 * law.value(length, spacing) / vdd for length in inside], "-" if law.claimed else ":",
                  color=colour)
    saturating = by_law[laws_module.SATURATING]
    everywhere = _dense((wire.length_um[0], wire.length_um[-1]))
    for spacing, colour in zip(spacings, colours):
        axis.plot(everywhere, [100 * saturating.value(length, spacing) / vdd for length in everywhere], "--",
                  color=colour, linewidth=0.8)
    if heldout_table:
        held = chart.worst_noise(heldout_table, "peak_pct")
        axis.plot([key[4] for key in held], list(held.values()), "kx", markersize=5, label="held-out points")
    axis.set_title(f"{victim} aggressors, the larger of the two directions; solid: the thesis law, "
                   f"{'claimed' if law.claimed else 'NOT claimed'} in the shaded window\ndashed: the saturating law, "
                   f"{'claimed' if saturating.claimed else 'NOT claimed'}, worst fit miss "
                   f"{saturating.fit_error / 10 / vdd:+.2f}% of vdd", fontsize=9)
    _axes(axis, "peak noise at the far end (% of vdd)")

    # equal against the strongest aggressors
    axis = axes[0][1]
    strong = chart.worst_noise([row for row in table if row["aggressor"] == chart.STRONGEST], "peak_pct")
    for spacing, colour in zip(spacings, colours):
        lengths = wire.length_um
        axis.plot(lengths, [equal[(victim, victim, layer, spacing, length)] for length in lengths], "-o",
                  color=colour, markersize=3, label=f"S = {spacing:g} um")
        axis.plot(lengths, [strong[(victim, chart.STRONGEST, layer, spacing, length)] for length in lengths], "--s",
                  color=colour, markersize=3)
    axis.set_title(f"solid: {victim} aggressors; dashed: {chart.STRONGEST} aggressors", fontsize=9)
    _axes(axis, "peak noise at the far end (% of vdd)")

    # delay with its switching spread
    for axis, law_name in zip(axes[1], ("delay_rise", "delay_fall")):
        law = by_law[law_name]
        edge = laws_module.DELAY[law_name]
        axis.axvspan(*law.window, color="0.9" if law.claimed else "mistyrose", zorder=0)
        delays = {(row["spacing_um"], row["length_um"], row["neighbours"]): row["stage_delay_ps"] for row in table
                  if row["kind"] == "line_delay" and row["direction"] == edge}
        for spacing, colour in zip(spacings, colours):
            lengths = wire.length_um
            axis.plot(lengths, [delays[(spacing, length, "quiet")] for length in lengths], "o", color=colour,
                      markersize=4, label=f"S = {spacing:g} um")
            axis.fill_between(lengths, [delays[(spacing, length, "with")] for length in lengths],
                              [delays[(spacing, length, "against")] for length in lengths], color=colour, alpha=0.1)
            capacitance = rc[(layer, spacing)].total_ff_per_um
            inside = _dense(law.window)
            axis.plot(inside, [law.value(length, spacing, capacitance) for length in inside],
                      "-" if law.claimed else ":", color=colour)
        axis.set_yscale("log")
        axis.set_title(f"far end {'rising' if edge == 'rise' else 'falling'}; points: neighbours quiet, band: "
                       f"switching with to against\nlines: the delay law, {'claimed' if law.claimed else 'NOT claimed'} "
                       "in the shaded window", fontsize=9)
        _axes(axis, "stage delay, driver input to far end at 50% (ps)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    save_small(figure, path)
    plt.close(figure)


def save_small(figure, path):
    """The figure as a PNG of at most 256 colours, a third the size of a full-colour one."""
    import io

    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=72, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def _dense(window):
    first, last = (math.log(value) for value in window)
    return [math.exp(first + (last - first) * index / 40) for index in range(41)]


def _axes(axis, label):
    axis.set_xscale("log")
    axis.set_xlabel("coupled length (um)")
    axis.set_ylabel(label)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)


# PENDING ROWS

LAW_ROW = "project:charts:law:"


def pending_laws(found, text, where):
    """Every law that is not claimed must stand on the pending list as LAW_ROW + its name, and no
    such row may name a law that is claimed or unknown; the problems found."""
    named = {key[len(LAW_ROW):] for key, _ in pending.rows(text) if key.startswith(LAW_ROW)}
    unclaimed = {law.name for law in found if not law.claimed}
    problems = [f"{name}: no law is claimed, and signoff/pending has no row {LAW_ROW}{name}"
                for name in sorted(unclaimed - named)]
    problems += [f"signoff/pending row {LAW_ROW}{name} names no unclaimed law of {where}"
                 for name in sorted(named - unclaimed)]
    return problems


# COMMAND

def sample_check(wire, layers, rc, laws_path, out, build, count):
    """The held-out points of CI's sample drivers run afresh against the committed laws."""
    committed = laws_module.read(laws_path)
    problems = pending_laws(committed.values(), pending.PENDING.read_text(), laws_path)
    if problems:
        raise laws_module.LawError("; ".join(problems))
    found = []
    for victim in wire.sample:
        for layer in layers:
            for law in laws_module.LAWS:
                if (victim, layer, law) not in committed:
                    raise laws_module.LawError(f"{laws_path}: no row for {victim}/{layer}/{law}")
                found.append(committed[(victim, layer, law)])
    pairs_of = {(victim, layer): heldout_jobs(wire, victim, layer, rc, inside_claims(committed, victim, layer))
                for victim in wire.sample for layer in layers}
    if any(pairs_of.values()):
        results, record = sweep(wire, pairs_of, build, count)
    else:
        results, record = {key: [] for key in pairs_of}, None
    tables = {}
    for key, pairs in pairs_of.items():
        tables[key] = chart.rows(pairs, results[key])
        chart.write_csv(tables[key], Path(out) / f"heldout_{key[0]}_{key[1]}.csv")
    verdicts, _ = check_all(wire, found, tables, rc, every=False)
    runs = sum(len(job.points) for pairs in pairs_of.values() for _, job in pairs)
    when = f"commit {commit()}, {date.today().isoformat()}"
    text = [f"<!-- Generated by {SAMPLE_COMMAND}, {when} -->", "# Held-out check of CI's chart sample", "",
            f"The held-out points of config/interconnect.toml that lie inside a claimed window of "
            f"{', '.join(wire.sample)} on {', '.join(layers)}, run afresh against the laws of {laws_path}: "
            f"{runs} runs. A point outside every claimed window of its driver and layer is not run here; make charts "
            f"runs them all. {schedule.summary(record) if record else 'No claimed window, so nothing ran.'}", ""]
    text += verdict_table(verdicts, wire.vdd)
    report = Path(out) / "heldout_sample.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(text) + "\n")
    return verdicts, report


def full(wire, drivers, layers, rc, laws_path, out, pictures, reports, build, count, began):
    pairs_of = {}
    for victim in drivers:
        for layer in layers:
            pairs_of[("grid", victim, layer)] = grid_jobs(wire, victim, layer, rc)
            pairs_of[("heldout", victim, layer)] = heldout_jobs(wire, victim, layer, rc)
    results, record = sweep(wire, pairs_of, build, count)
    tables, heldout_tables = {}, {}
    for (part, victim, layer), pairs in pairs_of.items():
        table = chart.rows(pairs, results[(part, victim, layer)])
        name = f"{victim}_{layer}.csv" if part == "grid" else f"heldout_{victim}_{layer}.csv"
        chart.write_csv(table, Path(out) / name)
        (tables if part == "grid" else heldout_tables)[(victim, layer)] = table
    for (victim, layer), table in tables.items():
        aggressors = (victim,) if victim == chart.STRONGEST else (victim, chart.STRONGEST)
        chart.complete(table, f"{victim} on {layer}", victim, layer, aggressors, wire.spacing_um, wire.length_um)

    found = fit_all(wire, tables, rc)
    verdicts, found = check_all(wire, found, heldout_tables, rc)
    when = f"commit {commit()}, {date.today().isoformat()}"
    laws_module.write(found, laws_path, f"Generated by {COMMAND}, {when}", wire.laws)
    write_capacitance(wire, rc, Path(pictures) / "wire_c.csv", when)
    from nadir_load.interconnect import playback
    playback.write_reference(wire, tables, rc, Path(pictures) / "playback.csv", f"Generated by {COMMAND}, {when}")
    for (victim, layer), table in tables.items():
        plot(wire, victim, layer, table, heldout_tables[(victim, layer)], found, rc,
             Path(pictures) / f"{victim}_{layer}.png",
             f"{victim} victim on {layer}, three lines of {wire.width_um:g} um in {wire.segments[layer]} segments, "
             f"{wire.corner}\ngenerated by {COMMAND} at {when}")
    groups = [(part == "heldout", pairs_of[(part, victim, layer)], results[(part, victim, layer)])
              for part, victim, layer in pairs_of]
    write_report(wire, found, verdicts, timing(groups), record, when, Path(reports), time.monotonic() - began)
    for problem in pending_laws(found, pending.PENDING.read_text(), laws_path):
        say(problem)
    try:
        playback.claimed_laws(wire, {(law.driver, law.layer, law.law): law for law in found}, laws_path)
    except playback.PlaybackError as err:
        say(f"the playback points of config/interconnect.toml no longer fit the laws: {err}")
    return verdicts


def write_report(wire, found, verdicts, runs, record, when, reports, elapsed):
    claimed = [law for law in found if law.claimed]
    text = [f"<!-- Generated by {COMMAND}, {when} -->", "# Interconnect charts", "",
            f"{len(wire.drivers)} sg13g2_stdcell drivers on {' and '.join(wire.layers)}, three lines of {wire.width_um:g} um, "
            f"{len(wire.spacing_um)} spacings by {len(wire.length_um)} lengths, at {wire.corner}. Every figure is a "
            "direct transient of the coupled-line deck. The sweeps are in build/charts, the laws in charts/laws.csv "
            "and one picture for each driver and layer in charts/.", "",
            f"{len(claimed)} of {len(found)} laws are claimed. A law is claimed in the widest run of at least "
            f"{wire.laws.window_lengths} grid lengths where its fit misses no fit point by more than "
            f"{wire.laws.crosstalk_fit_pct:g}% of vdd (crosstalk) or the larger of "
            f"{100 * wire.laws.delay_share:g}% and {wire.laws.delay_floor_ps:g} ps (delay). Held-out points inside "
            f"the window must pass {wire.laws.crosstalk_gate_pct:g}% of vdd or the larger of "
            f"{100 * wire.laws.delay_share:g}% and {wire.laws.delay_floor_ps:g} ps. Each miss is given over its "
            "bound, so 1.00 lies on it, with the miss itself (law less simulation) in brackets.", "", "## Laws", ""]
    text += law_table(found)
    text += ["", "## Crosstalk coefficients beside the thesis", "",
             "dV = (a1 ln S + a0) ln L + (b1 ln S + b0) in V, with L and S in um. The thesis fitted its measured "
             "lines above 1000 um on its own process and supply. Its Figure VI.6 (b) plots the magnitude of b; its "
             "equation 6.2 and Figure VI.5 (at S = 0.4 um, a = 0.6045 V and b = -4.0937 V) give "
             "b = 3.1585 ln S - 1.1873, which is the row below.", ""]
    text += thesis_table(found)
    text += ["", "## Saturating law", "",
             "dV = Vs / (1 + (L0 / L)^n) over the whole grid, with Vs, ln L0 and n each linear in ln S, on the same "
             "figure as the thesis law. It is claimed where it misses no grid point by more than "
             f"{wire.laws.crosstalk_fit_pct:g}% of vdd; the miss is given over that bound, with the miss in brackets.",
             ""]
    text += saturating_table(found)
    text += ["", "## Held-out points", "",
             "Every held-out point of every driver and layer, with its miss against each law.", ""]
    text += verdict_table(verdicts, wire.vdd)
    text += ["", "## Runs", "",
             "Each run kind at the time step it ran with. A figure read from the cache carries the transients and "
             "analysis time of the run that made it.", ""]
    text += timing_table(runs)
    text += ["", f"This run: {schedule.summary(record)}. The whole command took {elapsed:.0f} s of wall time, the "
                 "field solution, the fits and the pictures included.", ""]
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "charts.md").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="charts", description="crosstalk and delay sweeps of the chart drivers, "
                                                                "their laws and the held-out check")
    parser.add_argument("--sample", action="store_true", help="run only the held-out points of CI's sample drivers "
                                                              "and check them against the committed laws")
    parser.add_argument("--laws", default=str(LAWS))
    parser.add_argument("--out", default=str(CHARTS), help="folder of the sweep CSVs")
    parser.add_argument("--png", default=str(PICTURES), help="folder of the charts")
    parser.add_argument("--report", default=str(REPORTS), help="folder of reports/charts.md")
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    began = time.monotonic()
    pool.set_label("charts")
    build = schedule.build_folder()
    try:
        wire = settings_module.load(args.config)
        stack = kit_stack(wire)
        say(f"field solution of {' and '.join(wire.layers)} at the {'held-out' if args.sample else 'grid and held-out'} "
            "spacings")
        heldout = [spacing for _, spacing in wire.heldout]
        rc = wire_figures(wire, wire.layers, stack, heldout if args.sample else heldout + list(wire.spacing_um))
        if args.sample:
            verdicts, report = sample_check(wire, wire.layers, rc, args.laws, args.out, build, pool.workers())
        else:
            verdicts = full(wire, tuple(wire.drivers), wire.layers, rc, args.laws, args.out, args.png, args.report,
                            build, pool.workers(), began)
            report = Path(args.report) / "charts.md"
    except (ConfigError, chart.ChartError, laws_module.LawError, SimulationError, field.FieldError, ItfError,
            KitError) as err:
        print(f"charts: {err}", file=sys.stderr)
        return 2
    checked = [verdict for verdict in verdicts if verdict.law.claimed and verdict.inside]
    failed = [verdict for verdict in checked if verdict.failed]
    for verdict in failed:
        print(f"charts: held-out miss: {verdict.law.name} at L = {verdict.sample.length_um:g} um, "
              f"S = {verdict.sample.spacing_um:g} um: {_miss(verdict, wire.vdd)}, {verdict.ratio:.2f} of its bound",
              file=sys.stderr)
    worst = max((verdict.ratio for verdict in checked), default=math.nan)
    say(f"held-out check: {len(checked)} points inside claimed windows, worst at {worst:.2f} of its bound, "
        f"{len(failed)} past it; every point in {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
