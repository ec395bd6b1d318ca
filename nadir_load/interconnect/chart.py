import argparse
import csv
import sys
from datetime import date
from pathlib import Path

from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import pool
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import field, lines, settings as settings_module
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError
from nadir_load.report import commit

CHARTS = ROOT / "build" / "charts"
PICTURES = ROOT / "charts"
STRONGEST = "sg13g2_buf_16"

COLUMNS = ("victim", "aggressor", "layer", "spacing_um", "length_um", "segments", "kind", "direction",
           "peak_v", "peak_pct", "line_delay_ps", "stage_delay_ps", "slew_ps", "entry")
FIGURES = {"crosstalk": ("peak_v", "peak_pct"), "line_delay": ("line_delay_ps", "stage_delay_ps", "slew_ps")}


class ChartError(RuntimeError):
    pass


def say(text):
    print(f"chart: {text}", file=sys.stderr, flush=True)


# GRID

def grid(wire, victim, layer, aggressors, rc_of):
    """Coupled lines of every (aggressor driver, spacing, length) of the chart."""
    wire.driver(victim)
    for aggressor in aggressors:
        wire.driver(aggressor)
    if layer not in wire.layers:
        raise ConfigError(f"layer {layer!r} is not one of {', '.join(wire.layers)}")
    found = []
    for aggressor in aggressors:
        for spacing in wire.spacing_um:
            rc = rc_of(spacing)
            for length in wire.length_um:
                found.append(lines.CoupledLines(victim=victim, aggressor=aggressor, layer=layer, spacing_um=spacing,
                                                length_um=length, segments=wire.segments[layer], rc=rc))
    return found


def jobs(wire, chart_lines):
    """A crosstalk job (both directions) and a delay job (both edges) for each set of lines."""
    found = []
    for coupled in chart_lines:
        found.append((coupled, lines.crosstalk_job(wire, coupled)))
        found.append((coupled, lines.delay_job(wire, coupled)))
    return found


def rows(found, results):
    table = []
    for (coupled, job), figures in zip(found, results):
        directions = lines.DIRECTIONS if job.kind == "crosstalk" else lines.EDGES
        if len(figures) != len(directions):
            raise ChartError(f"{job.name}: {len(figures)} results for {len(directions)} runs")
        for direction, entry in zip(directions, figures):
            missing = [name for name in FIGURES[job.kind] if name not in entry]
            if missing:
                raise ChartError(f"{job.name} {direction}: no {', '.join(missing)}")
            row = {"victim": coupled.victim, "aggressor": coupled.aggressor, "layer": coupled.layer,
                   "spacing_um": coupled.spacing_um, "length_um": coupled.length_um, "segments": coupled.segments,
                   "kind": job.kind, "direction": direction, "entry": entry["entry"]}
            row.update({name: entry[name] for name in FIGURES[job.kind]})
            table.append(row)
    return table


def write_csv(table, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(table)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ChartError(f"{path}: missing (run make chart)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ChartError(f"{path}: columns are not {', '.join(COLUMNS)}")
        table = []
        for number, row in enumerate(reader, start=2):
            try:
                for name in ("spacing_um", "length_um"):
                    row[name] = float(row[name])
                row["segments"] = int(row["segments"])
                for name in FIGURES.get(row["kind"], ()):
                    row[name] = float(row[name])
            except (KeyError, ValueError) as err:
                raise ChartError(f"{path}: line {number}: {err}") from None
            if row["kind"] not in FIGURES:
                raise ChartError(f"{path}: line {number}: unknown kind {row['kind']!r}")
            table.append(row)
    return table


# FIGURES

def worst_noise(table):
    """(victim, aggressor, layer, spacing, length) -> the larger peak of the two directions, in % of vdd."""
    found = {}
    for row in table:
        if row["kind"] != "crosstalk":
            continue
        key = (row["victim"], row["aggressor"], row["layer"], row["spacing_um"], row["length_um"])
        found[key] = max(found.get(key, 0.0), row["peak_pct"])
    return found


def _ps(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def summary(table, command, when):
    """A short report of the sweep: the larger peak of the two directions for each aggressor driver,
    spacing and length, and the quiet-neighbour line delay."""
    victim, layer = table[0]["victim"], table[0]["layer"]
    noise = worst_noise(table)
    aggressors = sorted({key[1] for key in noise}, key=lambda name: name != victim)
    spacings = sorted({key[3] for key in noise})
    lengths = sorted({key[4] for key in noise})
    text = [f"<!-- Generated by {command}, {when} -->", f"# {victim} on {layer}", "",
            f"Peak noise at the far end of an {victim} victim between two aggressors that switch together, the "
            "larger of the two directions (victim low with the aggressors rising, victim high with them falling), "
            "in % of vdd. Every figure is a direct transient of the coupled-line deck; the sweep with both "
            f"directions and both delay edges is build/charts/{victim}_{layer}.csv.", ""]
    for aggressor in aggressors:
        text += [f"## {aggressor} aggressors", "",
                 "| S (um) | " + " | ".join(f"{length:g} um" for length in lengths) + " |",
                 "|---|" + "---|" * len(lengths)]
        for spacing in spacings:
            text.append(f"| {spacing:g} | " + " | ".join(
                f"{noise[(victim, aggressor, layer, spacing, length)]:.1f}" for length in lengths) + " |")
        text.append("")
    quiet = {(row["spacing_um"], row["length_um"], row["direction"]): row["line_delay_ps"] for row in table
             if row["kind"] == "line_delay" and row["aggressor"] == victim}
    text += ["## Line delay", "",
             f"Driver output to far end at 50%, in ps, with both neighbours held low by {victim}, far end rising "
             "and falling.", "",
             "| S (um) | " + " | ".join(f"{length:g} um" for length in lengths) + " |",
             "|---|" + "---|" * len(lengths)]
    for spacing in spacings:
        text.append(f"| {spacing:g} | " + " | ".join(
            f"{_ps(quiet[(spacing, length, 'rise')])} / {_ps(quiet[(spacing, length, 'fall')])}" for length in lengths)
            + " |")
    return "\n".join(text) + "\n"


def _series(rows, key, value):
    points = sorted((row[key], row[value]) for row in rows)
    return [point[0] for point in points], [point[1] for point in points]


def plot(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    victim = table[0]["victim"]
    aggressors = sorted({row["aggressor"] for row in table}, key=lambda name: name != victim)
    spacings = sorted({row["spacing_um"] for row in table})
    colours = plt.cm.viridis([index / max(1, len(spacings) - 1) for index in range(len(spacings))])
    figure, axes = plt.subplots(1, len(aggressors) + 1, figsize=(6 * (len(aggressors) + 1), 5.5))
    for axis, aggressor in zip(axes, aggressors):
        noise = [row for row in table if row["kind"] == "crosstalk" and row["aggressor"] == aggressor]
        for direction, style in (("rise", "-"), ("fall", "--")):
            for spacing, colour in zip(spacings, colours):
                rows = [row for row in noise if row["direction"] == direction and row["spacing_um"] == spacing]
                axis.plot(*_series(rows, "length_um", "peak_pct"), style, color=colour, marker="o", markersize=3,
                          label=f"S = {spacing:g} um" if direction == "rise" else None)
        axis.set_xscale("log")
        axis.set_xlabel("coupled length (um)")
        axis.set_ylabel("peak noise at the victim's far end (% of vdd)")
        axis.set_title(f"{aggressor} aggressors\nsolid: victim low, aggressors rising; dashed: victim high, falling",
                       fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)

    axis = axes[-1]
    quiet = [row for row in table if row["kind"] == "line_delay" and row["aggressor"] == victim]
    for edge, style in (("rise", "-"), ("fall", "--")):
        for spacing, colour in zip(spacings, colours):
            rows = [row for row in quiet if row["direction"] == edge and row["spacing_um"] == spacing]
            axis.plot(*_series(rows, "length_um", "line_delay_ps"), style, color=colour, marker="o", markersize=3,
                      label=f"S = {spacing:g} um" if edge == "rise" else None)
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("coupled length (um)")
    axis.set_ylabel("line delay, driver output to far end at 50% (ps)")
    axis.set_title(f"neighbours held low by {victim}\nsolid: far end rising; dashed: falling", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# COMMAND

def build(wire, victim, layer, aggressors, out):
    say(f"field solution of {layer} at {len(wire.spacing_um)} spacings")
    stack = kit_stack(wire)
    field.solve_ahead([field.wire_key(wire, layer, spacing, stack) for spacing in wire.spacing_um])
    rc = {solution.spacing_um: lines.WireRC.read(solution) for solution in field.layer_rc(wire, layer, stack)}
    chart_lines = grid(wire, victim, layer, aggressors, rc.__getitem__)
    found = jobs(wire, chart_lines)
    points = sum(len(job.points) for _, job in found)
    tally = pool.Tally(f"{victim} on {layer}", points, say)
    results = pool.run_all([job for _, job in found], done=tally)
    say(f"{victim} on {layer}: {points} points, {tally.counts()}")
    table = rows(found, results)
    path = Path(out) / f"{victim}_{layer}.csv"
    write_csv(table, path)
    return table, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chart", description="crosstalk and line delay of one driver on one "
                                                               "layer over the length and spacing grid")
    parser.add_argument("--victim", default="sg13g2_inv_1")
    parser.add_argument("--layer", default="Metal2")
    parser.add_argument("--out", default=str(CHARTS), help="folder of the sweep CSV")
    parser.add_argument("--png", default=str(PICTURES), help="folder of the chart")
    parser.add_argument("--report", default=str(ROOT / "reports"), help="folder of the summary")
    parser.add_argument("--config", default=str(settings_module.PATH))
    parser.add_argument("--replot", action="store_true", help="draw the chart again from the sweep CSV, with no run")
    args = parser.parse_args(argv)
    pool.set_label(f"chart-{args.victim}-{args.layer}")
    try:
        wire = settings_module.load(args.config)
        aggressors = (args.victim,) if args.victim == STRONGEST else (args.victim, STRONGEST)
        if args.replot:
            path = Path(args.out) / f"{args.victim}_{args.layer}.csv"
            table = read_csv(path)
        else:
            table, path = build(wire, args.victim, args.layer, aggressors, args.out)
        picture = Path(args.png) / f"{args.victim}_{args.layer}.png"
        report = Path(args.report) / f"chart_{args.victim}_{args.layer}.md"
        command = f"make chart (python -m nadir_load.interconnect.chart --victim {args.victim} --layer {args.layer})"
        # the commit is read before the picture is written, because the picture is itself committed
        when = f"commit {commit()}, {date.today().isoformat()}"
        plot(table, picture, f"{args.victim} victim on {args.layer}, three lines of {wire.width_um:g} um in "
                             f"{wire.segments[args.layer]} segments, {wire.corner}\ngenerated by {command} at {when}")
    except (ConfigError, ChartError, SimulationError, field.FieldError, ItfError, KitError) as err:
        print(f"chart: {err}", file=sys.stderr)
        return 2
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(summary(table, command, when))
    say(f"sweep in {path}, chart in {picture}, summary in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
