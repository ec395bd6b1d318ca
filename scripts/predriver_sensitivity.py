import argparse
import re
import sys
import tempfile
from pathlib import Path

from nadir_load import config
from nadir_load.engine.pool import run_all
from nadir_load.pads.arcs import arc_job, collect
from nadir_load.report import stamp

CELL = "sg13g2_IOPadOut16mA"
SUBCKT = "sg13g2_LevelUpInv"
POINT = (0.2, 2.7)
LENGTH_RE = re.compile(r"\bl=([\d.]+)um")


def devices(view_text):
    inside, names = False, []
    for line in view_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", SUBCKT]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return names
        elif inside and words and words[0][0] in "xX":
            names.append(words[0])
    raise SystemExit(f"no subckt {SUBCKT} in the view")


def doubled(view_text, device):
    out, inside = [], False
    for line in view_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", SUBCKT]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == [device]:
            line = LENGTH_RE.sub(lambda match: f"l={2 * float(match.group(1)):g}um", line)
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Double the length of each pre-driver transistor in turn and report how far the pad delay moves.")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--out", default="reports/predriver_sensitivity.md")
    args = parser.parse_args(argv)
    corner = config.corner(args.corner)
    cell = config.cell(CELL)
    arc = cell.arcs[0]
    view = (config.ROOT / "build" / "netlist" / f"{CELL}.sp").read_text()
    names = devices(view)
    with tempfile.TemporaryDirectory() as scratch:
        jobs = []
        for name in [None] + names:
            folder = Path(scratch) / (name or "clean")
            folder.mkdir()
            (folder / f"{CELL}.sp").write_text(view if name is None else doubled(view, name))
            jobs.append(arc_job(cell, corner, arc, [POINT], netlist_folder=folder))
        results = [collect(figures, arc)[0] for figures in run_all(jobs)]
    clean = results[0]
    lines = [
        stamp("PYTHONPATH=. .venv/bin/python scripts/predriver_sensitivity.py"),
        "# Pre-driver length sensitivity",
        "",
        f"Each transistor of {SUBCKT} in {CELL} had its length doubled in turn (both instances of the subckt, "
        f"which drive ngate and pgate). Arc c2p to pad at {corner.name}, input slew {POINT[0]} ns, "
        f"load {POINT[1]} pF. The clean view gives cell_rise {clean['cell_rise']:.4f} ns and "
        f"cell_fall {clean['cell_fall']:.4f} ns.",
        "",
        "| Device | cell_rise change | cell_fall change |",
        "|---|---|---|",
    ]
    for name, figures in zip(names, results[1:]):
        rise = figures["cell_rise"] / clean["cell_rise"] - 1
        fall = figures["cell_fall"] / clean["cell_fall"] - 1
        lines.append(f"| {name} | {rise:+.1%} | {fall:+.1%} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
