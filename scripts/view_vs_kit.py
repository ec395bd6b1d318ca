import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nadir_load import config
from nadir_load.engine.pool import last_step_failure
from nadir_load.kit import io_netlist, spiceinit
from nadir_load.pads import decks, waveform
from nadir_load.pads.arcs import START, max_step, ramp_of
from nadir_load.report import stamp

CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
SLEWS = (0.02, 0.2, 0.9)
LOADS = (0.1, 0.3, 0.9, 2.7)
STOP = 12e-9


def deck(cell, corner, slew, load, netlist_folder, step_scale=1.0):
    text = decks.fill("arc", cell, corner, "c2p", "pad", netlist_folder=netlist_folder)
    ramp = ramp_of(slew)
    step = max_step(cell, corner, load) * step_scale
    text = text.replace("pulse(0 1.2 1n 0.1n 0.1n 10n 1)", f"pulse(0 {corner.vdd:g} {START:g} {ramp:g} {ramp:g} 1 2)")
    text = text.replace("cload pad 0 1p", f"cload pad 0 {load:g}p")
    control = (f".control\ntran {step:g} {STOP:g} 0 {step:g}\nwrdata out.txt v(pad)\n.endc\n.end\n")
    return text.replace(".end\n", control), ramp


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    data = np.loadtxt(folder / "out.txt") if (folder / "out.txt").is_file() else np.zeros((0, 2))
    log = result.stdout + result.stderr
    failed = "timestep too small" in log.lower()
    return data, failed, last_step_failure(log, STOP)


def figures(data, ramp, rail):
    """Delay to 50% and the 10%-90% slew, where the run reached them."""
    time, pad = data[:, 0], data[:, 1]
    found = {}
    for share in (0.1, 0.5, 0.9):
        at, direction = waveform.crossings(time, pad, share * rail)
        rising = at[direction == 1]
        if len(rising):
            found[share] = rising[0]
    out = {"end_ns": time[-1] * 1e9}
    if 0.5 in found:
        out["delay_ns"] = (found[0.5] - START - ramp / 2) * 1e9
    if 0.1 in found and 0.9 in found:
        out["slew_ns"] = (found[0.9] - found[0.1]) * 1e9
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the kit netlist and our netlist view at the same rising c2p edges "
                    "and compare them as far as the kit runs.")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--out", default="reports/view_vs_kit.md")
    args = parser.parse_args(argv)
    corner = config.corner(args.corner)
    cells = config.load_cells()
    cases = [(name, slew, load) for name in CELLS for slew in SLEWS for load in LOADS]
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        kit_folder = scratch / "kit"
        kit_folder.mkdir()
        for name in CELLS:
            (kit_folder / f"{name}.sp").write_text(f".include {io_netlist()}\n")
        jobs = []
        for index, (name, slew, load) in enumerate(cases):
            for kind, folder in (("kit", kit_folder), ("view", config.ROOT / "build" / "netlist")):
                text, ramp = deck(cells[name], corner, slew, load, folder)
                jobs.append((scratch / f"{kind}{index}", text, ramp))
        with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
            runs = list(pool.map(lambda job: run(job[0], job[1]), jobs))
        # a run that fails only on its very last step is run again with a smaller step, as the engine does
        for index, (folder, text, ramp) in enumerate(jobs):
            if runs[index][2]:
                name, slew, load = cases[index // 2]
                folder_of_netlist = kit_folder if index % 2 == 0 else config.ROOT / "build" / "netlist"
                runs[index] = run(folder, deck(cells[name], corner, slew, load, folder_of_netlist, 0.8)[0])
    rows, worst, compared, stopped = [], {"delay_ns": 0.0, "slew_ns": 0.0}, 0, 0
    for index, (name, slew, load) in enumerate(cases):
        ramp = jobs[2 * index][2]
        (kit_data, kit_failed, _), (view_data, view_failed, _) = runs[2 * index], runs[2 * index + 1]
        if view_failed:
            raise SystemExit(f"the view failed: {name} slew {slew} load {load}")
        kit, view = figures(kit_data, ramp, corner.vddio), figures(view_data, ramp, corner.vddio)
        stopped += kit_failed
        cells_text = []
        for key in ("delay_ns", "slew_ns"):
            if key in kit:
                difference = abs(view[key] / kit[key] - 1)
                worst[key] = max(worst[key], difference)
                compared += 1
                cells_text.append(f"{kit[key]:.4f} / {view[key]:.4f} ({difference:.3%})")
            else:
                cells_text.append("not reached")
        state = f"stops at {kit['end_ns']:.2f} ns" if kit_failed else "completes"
        rows.append(f"| {name} | {slew:g} | {load:g} | {state} | {cells_text[0]} | {cells_text[1]} |")
    lines = [
        stamp("PYTHONPATH=. .venv/bin/python scripts/view_vs_kit.py"),
        "# Kit netlist against the netlist view",
        "",
        f"Both netlists were run in batch ngspice at {corner.name} on a rising c2p edge, {STOP * 1e9:g} ns long. "
        f"The kit netlist stopped with \"timestep too small\" in {stopped} of {len(cases)} runs, so each figure "
        "is compared only where the kit run reached it before it stopped. Falling c2p edges were not run: "
        "in a probe the kit netlist made no progress on one for over a minute, and no count limit in ngspice "
        "stops such a run.",
        "",
        f"Largest difference over {compared} compared figures: delay {worst['delay_ns']:.3%}, "
        f"slew {worst['slew_ns']:.3%}.",
        "",
        "| Cell | Slew (ns) | Load (pF) | Kit run | Delay kit / view (ns) | Slew kit / view (ns) |",
        "|---|---|---|---|---|---|",
    ] + rows
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[:8]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
