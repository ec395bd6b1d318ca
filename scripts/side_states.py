import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

from nadir_load import config
from nadir_load.engine.pool import run_all
from nadir_load.pads.arcs import TABLES, arc_job
from nadir_load.report import stamp

CELL = "sg13g2_IOPadInOut4mA"
STATES = ({"c2p": 0, "c2p_en": 0}, {"c2p": 1, "c2p_en": 0})


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="pad to p2c of the bidirectional pad with c2p low and high, on the axes of the built table.")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--out", default="reports/side_states.md")
    args = parser.parse_args(argv)
    corner = config.corner(args.corner)
    cell = config.cell(CELL)
    arc = replace(next(arc for arc in cell.arcs if arc.pin == "p2c"), sides=STATES)
    tables = Path("build/tables") / corner.name / f"{CELL}.json"
    if not tables.is_file():
        raise SystemExit(f"{tables}: no tables; run make {tables.with_suffix('.lib')} first")
    built = next(entry for entry in json.loads(tables.read_text())["arcs"] if entry["pin"] == "p2c")
    points = [(slew, load) for slew in built["input_slew_ns"] for load in built["load_pf"]]
    figures = run_all([arc_job(cell, corner, arc, points)])[0]
    lines = [
        stamp("PYTHONPATH=. .venv/bin/python scripts/side_states.py"),
        "# pad to p2c with c2p low and high",
        "",
        f"{CELL} at {corner.name}, c2p_en low, every point of the built table "
        f"({len(built['input_slew_ns'])} pad slews by {len(built['load_pf'])} p2c loads), both edges, "
        "with c2p held low and then high. Difference is c2p high less c2p low.",
        "",
        "| Table | Largest difference (ps) | At slew (ns), load (pF) | c2p low (ns) |",
        "|---|---|---|---|",
    ]
    for name in TABLES:
        worst = (0.0, None, None)
        for index, point in enumerate(points):
            low, high = [entry[name] for entry in figures[4 * index:4 * index + 4] if name in entry]
            if abs(high - low) >= abs(worst[0]):
                worst = (high - low, point, low)
        difference, (slew, load), low = worst
        lines.append(f"| {name} | {difference * 1e3:+.2e} | {slew:g}, {load:g} | {low:.5f} |")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
