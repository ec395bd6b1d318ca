import argparse
import json
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.kit import KitError, io_liberty
from nadir_load.pads.arcs import TABLES, arc_job, pairs
from nadir_load.report import stamp

BOUND = 0.25                 # median error, plain netlists
CORNER = "typ_1p2V_3p3V_25C"
BUCKETS = (-0.5, -0.25, -0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15, 0.25, 0.5)


class CompareError(RuntimeError):
    pass


def kit_tables(library, cell_name, related, pin):
    """Index values and tables of one kit arc, in ns and pF."""
    cells = [group for group in library.get_groups("cell") if group.args[0] == cell_name]
    if not cells:
        raise CompareError(f"the kit Liberty has no cell {cell_name}")
    pins = [group for group in cells[0].get_groups("pin") if group.args[0] == pin]
    if not pins:
        raise CompareError(f"{cell_name}: the kit Liberty has no pin {pin}")
    for timing in pins[0].get_groups("timing"):
        if str(timing["related_pin"]).strip('"') != related:
            continue
        tables = {}
        for name in TABLES:
            groups = timing.get_groups(name)
            if not groups:
                raise CompareError(f"{cell_name} {related}->{pin}: the kit has no {name}")
            tables[name] = groups[0]
        first = tables[TABLES[0]]
        slews = [float(v) for v in first.get_array("index_1")[0]]
        loads = [float(v) for v in first.get_array("index_2")[0]]
        values = {name: [[float(v) for v in row] for row in group.get_array("values")]
                  for name, group in tables.items()}
        return slews, loads, values
    raise CompareError(f"{cell_name}: the kit has no arc {related}->{pin}")


def errors(ours, kit):
    """Relative error of each entry, ours against the kit's."""
    if kit == 0:
        raise CompareError("a kit table entry is zero")
    return ours / kit - 1


def median_abs(values):
    if not values:
        raise CompareError("no entry was compared")
    return statistics.median(abs(value) for value in values)


def histogram(values):
    counts = [0] * (len(BUCKETS) + 1)
    for value in values:
        counts[sum(value >= edge for edge in BUCKETS)] += 1
    labels = [f"< {BUCKETS[0]:+.0%}"] + [f"{a:+.0%} to {b:+.0%}" for a, b in zip(BUCKETS, BUCKETS[1:])]
    labels.append(f">= {BUCKETS[-1]:+.0%}")
    return list(zip(labels, counts))


def compare(cell_names, run):
    corner = config.corner(CORNER)
    cells = config.load_cells()
    path = io_liberty(CORNER)
    try:
        library = parse_liberty(path.read_text())
    except Exception as err:
        raise KitError(f"{path}: cannot parse: {err}") from None
    plans, jobs = [], []
    for name in cell_names:
        cell = cells[name]
        for arc in cell.arcs:
            slews, loads, values = kit_tables(library, name, arc.related, arc.pin)
            points = [(s, l) for s in slews for l in loads]
            plans.append((name, arc, slews, loads, values, points))
            jobs.append(arc_job(cell, corner, arc, points))
    entries = []
    for (name, arc, slews, loads, values, points), figures in zip(plans, run(jobs)):
        for index, ours in enumerate(pairs(figures)):
            row, column = divmod(index, len(loads))
            for table in TABLES:
                kit = values[table][row][column]
                entries.append({"cell": name, "arc": f"{arc.related}->{arc.pin}", "table": table,
                                "slew_ns": slews[row], "load_pf": loads[column],
                                "ours": ours[table], "kit": kit, "error": errors(ours[table], kit)})
    return entries


def report(entries, out):
    overall = median_abs([entry["error"] for entry in entries])
    lines = [
        stamp("make kitcompare (python -m nadir_load.compare.kit_tables)"),
        "# Our tables against the kit's at the nominal corner",
        "",
        f"Every entry of the kit's {CORNER} tables was simulated afresh at the kit's own index points, "
        "so no figure rests on interpolation. Error is ours over the kit's, less one.",
        "",
        f"Median absolute error over {len(entries)} entries: {overall:.1%} (bound {BOUND:.0%}).",
        "",
        "| Cell | Table | Median error | Median absolute error | Worst |",
        "|---|---|---|---|---|",
    ]
    for cell in sorted({entry["cell"] for entry in entries}):
        for table in TABLES:
            chosen = [entry["error"] for entry in entries if entry["cell"] == cell and entry["table"] == table]
            worst = max(chosen, key=abs)
            lines.append(f"| {cell} | {table} | {statistics.median(chosen):+.1%} | "
                         f"{median_abs(chosen):.1%} | {worst:+.1%} |")
    for kind in ("delay", "transition"):
        chosen = [entry["error"] for entry in entries if ("transition" in entry["table"]) == (kind == "transition")]
        lines += ["", f"## Histogram of {kind} errors", "", "| Error | Entries |", "|---|---|"]
        lines += [f"| {label} | {count} |" for label, count in histogram(chosen)]
    Path(out).write_text("\n".join(lines) + "\n")
    return overall


def main(argv=None):
    from nadir_load.engine.pool import run_all
    parser = argparse.ArgumentParser(prog="kit_tables")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="reports/kit_comparison.md")
    parser.add_argument("--data", default="build/compare/kit_comparison.json")
    args = parser.parse_args(argv)
    entries = compare(args.cells, run_all)
    Path(args.data).parent.mkdir(parents=True, exist_ok=True)
    Path(args.data).write_text(json.dumps(entries, indent=1))
    overall = report(entries, args.out)
    verdict = "pass" if overall <= BOUND else "FAIL"
    print(f"{verdict}: kit comparison median absolute error {overall:.1%}, bound {BOUND:.0%}")
    return 0 if overall <= BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
