import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from nadir_load import report
from nadir_load.config import ROOT, ConfigError

REPORT = ROOT / "reports" / "benchmark.md"
GOAL = 1.1

# Earlier full builds on 8 cores with NADIR_JOBS=8: make lib one cell at a time on a clean
# clone of 7a62fed, as the issue that asked for one schedule gives it; the first run of this
# benchmark, before a disable arc's transition runs were read from its enable arc's; and a run
# that started the cells with the largest tables first, which left the current searches of
# the output cells to run alone at the end.
EARLIER = ({"build": "one cell at a time, 7a62fed", "wall_s": 3139.0, "analysis_s": 16375.0, "workers": 8},
           {"build": "one schedule, 04902d4 (2026-12-21)", "wall_s": 2197.0, "analysis_s": 16270.0,
            "workers": 8, "points": 14858, "cached": 80, "transients": 15384},
           {"build": "one schedule, largest tables first, 513695f (2026-12-21)", "wall_s": 2500.0,
            "analysis_s": 17070.0, "workers": 8, "points": 13714, "cached": 1224, "transients": 14185})

# run kinds by the step of the flow and the kind of the job
NAMES = {("arc pass", "arc"): "arc pass", ("arc pass", "disable"): "arc pass, disable arcs",
         ("capacitance", "pincap"): "capacitance", ("capacitance", "pincap_ac"): "capacitance, AC check",
         ("transition limit", "arc"): "transition limit", ("transition limit", "clean"): "clean edge",
         ("current", "charge"): "current", ("current", "toggle"): "toggle"}


def kind_name(row):
    return NAMES.get((row["step"], row["kind"]), f"{row['step'] or 'other'}, {row['kind']}")


def cell_name(row):
    """cell-CORNER-CELL, a build's flow label, as the cell at its corner."""
    corner, _, cell = row["label"].removeprefix("cell-").partition("-")
    return f"{cell} at {corner}" if cell else row["label"]


def ratio(wall, analysis, workers):
    return wall / (analysis / workers)


def totals(rows, group):
    found = {}
    for row in rows:
        entry = found.setdefault(group(row), {"points": 0, "cached": 0, "transients": 0, "analysis_s": 0.0})
        for name in entry:
            entry[name] += row[name]
    return found


def compare_files(build, committed, cells):
    """Cell files of the build that differ from the committed ones, byte for byte."""
    differ = []
    for name in cells:
        corner, cell = name.split("/")
        made, kept = build / "lib" / corner / f"{cell}.lib", committed / corner / f"{cell}.lib"
        if not made.is_file() or not kept.is_file() or made.read_bytes() != kept.read_bytes():
            differ.append(name)
    return differ


def write(record, command, differ, path=REPORT):
    rows = record["kinds"]
    workers, wall, busy = record["workers"], record["wall_s"], record["busy_s"]
    analysis = sum(row["analysis_s"] for row in rows)
    if analysis <= 0:
        raise ConfigError("the benchmark ran no point; it must start from an empty cache")
    points = sum(row["points"] for row in rows)
    cached = sum(row["cached"] for row in rows)
    transients = sum(row["transients"] for row in rows)
    measured = ratio(wall, analysis, workers)
    lines = [report.stamp(command), "", "# Benchmark of the full library build", "",
             f"`make bench` builds every cell at every corner as one schedule on one pool of {workers} workers, "
             f"from an empty cache in {record['build']}, on a machine with {os.cpu_count()} cores. "
             f"The limit is the summed ngspice analysis time over the workers, and the goal is at most "
             f"{GOAL:g} times the limit.", "",
             "| Build | Workers | Wall (s) | Analysis (s) | Limit (s) | Ratio | Points run | From the cache | "
             "Transients |", "|---|---|---|---|---|---|---|---|---|",
             f"| one schedule, this run | {workers} | {wall:,.0f} | {analysis:,.0f} | {analysis / workers:,.0f} | "
             f"{measured:.2f} | {points - cached:,} | {cached:,} | {transients:,} |"]
    for earlier in EARLIER:
        counts = [f"{earlier[name]:,}" if name in earlier else "" for name in ("points", "cached", "transients")]
        lines.append(f"| {earlier['build']} | {earlier['workers']} | {earlier['wall_s']:,.0f} | "
                     f"{earlier['analysis_s']:,.0f} | {earlier['analysis_s'] / earlier['workers']:,.0f} | "
                     f"{ratio(earlier['wall_s'], earlier['analysis_s'], earlier['workers']):.2f} |"
                     + "".join(f" {count} |" if count else " |" for count in counts))
    lines += ["", f"The goal is {'met' if measured <= GOAL else 'not met'}.", ""]

    lines += ["## By run kind", "", "| Run kind | Points run | From the cache | Transients | Analysis (s) | Share |",
              "|---|---|---|---|---|---|"]
    for name, entry in sorted(totals(rows, kind_name).items(), key=lambda item: -item[1]["analysis_s"]):
        lines.append(f"| {name} | {entry['points'] - entry['cached']:,} | {entry['cached']:,} | "
                     f"{entry['transients']:,} | {entry['analysis_s']:,.0f} | {entry['analysis_s'] / analysis:.1%} |")
    lines += ["", "## By cell and corner", "", "| Cell and corner | Points run | Transients | Analysis (s) |",
              "|---|---|---|---|"]
    for name, entry in sorted(totals(rows, cell_name).items(), key=lambda item: -item[1]["analysis_s"]):
        lines.append(f"| {name} | {entry['points'] - entry['cached']:,} | {entry['transients']:,} | "
                     f"{entry['analysis_s']:,.0f} |")

    idle = workers * wall - busy
    overhead = busy - analysis
    lines += ["", "## Where the worker time goes", "",
              f"The {workers} workers had {workers * wall:,.0f} worker-seconds over the wall time.", "",
              "| Part | Worker-seconds | Share |", "|---|---|---|",
              f"| ngspice analysis | {analysis:,.0f} | {analysis / (workers * wall):.1%} |",
              f"| in a call outside analysis (deck load, measurement, cache, messages) | {overhead:,.0f} | "
              f"{overhead / (workers * wall):.1%} |",
              f"| no call (worker start, waiting on a step that another step holds, end of the build) | "
              f"{idle:,.0f} | {idle / (workers * wall):.1%} |", "",
              f"Workers replaced after a death: {record['replaced']}. Workers replaced after their deck loads: "
              f"{record['retired']}.", ""]
    if differ:
        lines.append(f"Cell files that differ from lib/ byte for byte: {', '.join(differ)}.")
    else:
        lines.append(f"Every one of the {len(record['cells'])} cell files is the same as lib/ byte for byte.")
    path.write_text("\n".join(lines) + "\n")
    return measured


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nadir_load.bench", description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CORNER/CELL")
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--out", default=str(REPORT))
    args = parser.parse_args(argv)
    build = ROOT / args.build
    if build.resolve() == (ROOT / "build").resolve():
        print("nadir_load.bench: the benchmark empties its build folder; give one other than build",
              file=sys.stderr)
        return 2
    shutil.rmtree(build, ignore_errors=True)
    record_path = build / "schedule.json"
    done = subprocess.run([sys.executable, "-m", "nadir_load.cli", "build", "--build", args.build,
                           "--record", str(record_path), *args.cells], cwd=ROOT)
    if done.returncode:
        return done.returncode
    record = json.loads(record_path.read_text())
    record["build"] = args.build
    measured = write(record, f"make bench (python -m nadir_load.bench --build {args.build} ...)",
                     compare_files(build, ROOT / "lib", args.cells), Path(args.out))
    print(f"{args.out}: {measured:.2f} times the limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
