import argparse
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from nadir_load import config
from nadir_load.engine.pool import run_all
from nadir_load.pads.capacitance import ac_points, pincap_ac_job, pincap_job
from nadir_load.report import stamp

CELL = "sg13g2_IOPadOut16mA"
STEPS = 480


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Full-swing charge over swing on c2p against small-signal AC capacitance "
                    "integrated across the rail.")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--out", default="reports/pincap_sweep.md")
    args = parser.parse_args(argv)
    corner = config.corner(args.corner)
    cell = config.cell(CELL)
    charge = pincap_job(cell, corner, "c2p")
    sweep = pincap_ac_job(cell, corner, "c2p")
    template = ac_points(corner, cell, "c2p")[0]
    sweep.points = [replace(template, label=("c2p", step), alters=(f"alter vin dc = {corner.vdd * step / STEPS:.6g}",),
                            context={"bias": corner.vdd * step / STEPS})
                    for step in range(STEPS + 1)]
    charges, small = run_all([charge, sweep])
    biases = np.array([point.context["bias"] for point in sweep.points])
    values = np.array([figure["capacitance"] for figure in small])
    integrated = float(np.trapezoid(values, biases) / corner.vdd)
    full = charges[0]
    lines = [
        stamp("PYTHONPATH=. .venv/bin/python scripts/pincap_sweep.py"),
        "# c2p capacitance: full swing against AC across the rail",
        "",
        f"{CELL} at {corner.name}. Charge over swing on a full 0.2 ns ramp, and the AC capacitance at 1 MHz at "
        f"{STEPS + 1} bias points from 0 to vdd, integrated over the rail and divided by vdd.",
        "",
        "| Figure | pF |",
        "|---|---|",
        f"| charge over swing, rise | {full['rise_capacitance']:.5f} |",
        f"| charge over swing, fall | {full['fall_capacitance']:.5f} |",
        f"| AC integrated over the rail | {integrated:.5f} |",
        f"| AC at 0 V | {values[0]:.5f} |",
        f"| AC at vdd | {values[-1]:.5f} |",
        f"| AC largest, at {biases[values.argmax()]:.4f} V | {values.max():.5f} |",
    ]
    for small_swing, ac in zip(charges[1:], run_all([pincap_ac_job(cell, corner, "c2p")])[0]):
        lines.append(f"| 20 mV swing at {ac['bias']:.2f} V, rise / fall, against AC there | "
                     f"{small_swing['rise_capacitance']:.5f} / {small_swing['fall_capacitance']:.5f} "
                     f"against {ac['capacitance']:.5f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
