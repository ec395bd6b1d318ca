import argparse
import sys
from pathlib import Path

from nadir_load import config
from nadir_load.engine.pool import run_all
from nadir_load.pads.arcs import TABLES, arc_job, collect, max_step
from nadir_load.report import stamp

CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
POINTS = ((0.02, 0.1), (0.02, 20.0), (2.5, 0.1), (2.5, 20.0), (0.45, 2.7))
BOUND = 0.005


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Halve the maximum time step of the arc runs and report how far delay and slew move.")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--out", default="reports/step_convergence.md")
    args = parser.parse_args(argv)
    corner = config.corner(args.corner)
    cells = config.load_cells()
    jobs, arcs = [], []
    for name in CELLS:
        cell = cells[name]
        for scale in (1, 2):
            jobs.append(arc_job(cell, corner, cell.arcs[0], POINTS, step_scale=scale))
            arcs.append(cell.arcs[0])
    results = [collect(figures, arc) for figures, arc in zip(run_all(jobs), arcs)]
    lines = [
        stamp(f"PYTHONPATH=. .venv/bin/python scripts/step_convergence.py --corner {corner.name}"),
        "# Time-step convergence of the arc runs",
        "",
        f"Each point was run at its own maximum step and at half of it, at {corner.name}. "
        f"The bound is {BOUND:.1%} on every delay and slew.",
        "",
        "| Cell | Slew (ns) | Load (pF) | Step (ps) | Largest change | Figure |",
        "|---|---|---|---|---|---|",
    ]
    worst = 0.0
    for index, name in enumerate(CELLS):
        coarse, fine = results[2 * index], results[2 * index + 1]
        for (slew, load), first, second in zip(POINTS, coarse, fine):
            changes = {key: abs(first[key] / second[key] - 1) for key in TABLES}
            key = max(changes, key=changes.get)
            worst = max(worst, changes[key])
            step = max_step(cells[name], corner, load) * 1e12
            lines.append(f"| {name} | {slew:g} | {load:g} | {step:g} | {changes[key]:.3%} | {key} |")
    verdict = "within" if worst <= BOUND else "OUTSIDE"
    lines[5:5] = [f"Largest change over all points: {worst:.3%}, {verdict} the bound.", ""]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
