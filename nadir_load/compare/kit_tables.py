import argparse
import json
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.kit import KitError, io_liberty
from nadir_load.pads.arcs import TABLES, arc_job, collect
from nadir_load.pads.tables import interpolate
from nadir_load.report import stamp

BOUND = 0.25                 # median error, plain netlists
CORNER = "typ_1p2V_3p3V_25C"
BUCKETS = (-0.5, -0.25, -0.15, -0.10, -0.05, 0.0, 0.05, 0.10, 0.15, 0.25, 0.5)


class CompareError(RuntimeError):
    pass


def arc_kind(arc):
    """Histogram group of an arc: the pad-to-core arc apart from the core-to-pad ones."""
    if arc.timing_type != "combinational":
        return arc.timing_type
    return f"combinational {arc.related}->{arc.pin}"


def kit_tables(library, cell_name, related, pin, timing_type="combinational"):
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
        if str(timing.get("timing_type", "combinational")).strip('"') != timing_type:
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
    raise CompareError(f"{cell_name}: the kit has no {timing_type} arc {related}->{pin}")


def pin_capacitance(library, cell_name, pin):
    """The capacitance attribute of one pin, in pF."""
    cells = [group for group in library.get_groups("cell") if group.args[0] == cell_name]
    if not cells:
        raise CompareError(f"the Liberty has no cell {cell_name}")
    pins = [group for group in cells[0].get_groups("pin") if group.args[0] == pin]
    if not pins or pins[0].get("capacitance") is None:
        raise CompareError(f"{cell_name}: the Liberty has no capacitance on pin {pin}")
    return float(pins[0]["capacitance"])


def capacitances(cell_names, committed=None, measure=None):
    """Our pin capacitance beside the kit's for every measured pin. With committed, ours is read
    from our cell files; otherwise measure(cell, corner) runs it afresh."""
    corner = config.corner(CORNER)
    cells = config.load_cells()
    library = _library(io_liberty(CORNER))
    found = []
    for name in cell_names:
        cell = cells[name]
        if committed:
            ours_library = _library(Path(committed) / f"{name}.lib")
            ours = {pin: pin_capacitance(ours_library, name, pin) for pin in cell.capacitance_pins()}
        else:
            ours = {pin: sum(edges) / 2 for pin, edges in measure(cell, corner)[0].items()}
        for pin in cell.capacitance_pins():
            kit = pin_capacitance(library, name, pin)
            found.append({"cell": name, "pin": pin, "ours_pf": ours[pin], "kit_pf": kit,
                          "source": "committed" if committed else "simulated", "error": errors(ours[pin], kit)})
    return found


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


def _library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as err:
        raise KitError(f"{path}: cannot parse: {err}") from None


def inside(slews, loads, slew, load):
    return slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]


def compare(cell_names, run, committed=None):
    """Entries of ours against the kit's at the kit's index points. With committed, a folder of our
    cell files, points inside our axes are read from our tables as a Liberty reader would, and only
    the others are simulated."""
    corner = config.corner(CORNER)
    cells = config.load_cells()
    library = _library(io_liberty(CORNER))
    plans, jobs = [], []
    for name in cell_names:
        cell = cells[name]
        ours_library = _library(Path(committed) / f"{name}.lib") if committed else None
        for arc in cell.arcs:
            slews, loads, values = kit_tables(library, name, arc.related, arc.pin, arc.timing_type)
            points = [(s, l) for s in slews for l in loads]
            read = {}
            if ours_library is not None:
                axes = kit_tables(ours_library, name, arc.related, arc.pin, arc.timing_type)
                for point in points:
                    if inside(axes[0], axes[1], *point):
                        read[point] = {table: interpolate(axes[0], axes[1], axes[2][table], *point)
                                       for table in TABLES}
            simulated = [point for point in points if point not in read]
            plans.append((name, arc, slews, loads, values, points, read, simulated))
            jobs.append(arc_job(cell, corner, arc, simulated) if simulated else None)
    results = iter(run([job for job in jobs if job is not None]))
    entries = []
    for (name, arc, slews, loads, values, points, read, simulated), job in zip(plans, jobs):
        fresh = dict(zip(simulated, collect(next(results), arc))) if job is not None else {}
        for index, point in enumerate(points):
            row, column = divmod(index, len(loads))
            ours = read.get(point) or fresh[point]
            for table in TABLES:
                kit = values[table][row][column]
                entries.append({"cell": name, "arc": f"{arc.related}->{arc.pin}", "kind": arc_kind(arc),
                                "table": table, "slew_ns": slews[row], "load_pf": loads[column],
                                "source": "interpolated" if point in read else "simulated",
                                "ours": ours[table], "kit": kit, "error": errors(ours[table], kit)})
    return entries


def report(entries, out, command="make kitcompare (python -m nadir_load.compare.kit_tables)", pins=()):
    overall = median_abs([entry["error"] for entry in entries])
    kinds = sorted({entry["kind"] for entry in entries})
    read = sum(entry.get("source") == "interpolated" for entry in entries)
    if read:
        how = (f"{read} of {len(entries)} entries of the kit's {CORNER} tables were read from our committed "
               "tables by bilinear interpolation at the kit's index points, as a Liberty reader would, and "
               "the others were simulated afresh. ")
    else:
        how = (f"Every entry of the kit's {CORNER} tables was simulated afresh at the kit's own index points, "
               "so no figure rests on interpolation. ")
    lines = [
        stamp(command),
        "# Our tables against the kit's at the nominal corner",
        "",
        how + "Error is ours over the kit's, less one. "
        "The kit's three_state_disable tables do not change with load and give the delay as the "
        "transition too, so they follow another definition than ours (doc/method.rst), and they are "
        "shown apart.",
        "",
        f"Median absolute error over {len(entries)} entries: {overall:.1%} (bound {BOUND:.0%}).",
        "",
        "| Cell | Arc | Table | Median error | Median absolute error | Worst |",
        "|---|---|---|---|---|---|",
    ]
    for cell in sorted({entry["cell"] for entry in entries}):
        for kind in kinds:
            for table in TABLES:
                chosen = [entry["error"] for entry in entries
                          if entry["cell"] == cell and entry["kind"] == kind and entry["table"] == table]
                if not chosen:
                    continue
                worst = max(chosen, key=abs)
                lines.append(f"| {cell} | {kind} | {table} | {statistics.median(chosen):+.1%} | "
                             f"{median_abs(chosen):.1%} | {worst:+.1%} |")
    for kind in kinds:
        for figure in ("delay", "transition"):
            chosen = [entry["error"] for entry in entries
                      if entry["kind"] == kind and ("transition" in entry["table"]) == (figure == "transition")]
            if not chosen:
                continue
            lines += ["", f"## Histogram of {figure} errors, {kind}", "", "| Error | Entries |", "|---|---|"]
            lines += [f"| {label} | {count} |" for label, count in histogram(chosen)]
    if pins:
        source = ("read from our committed cell files" if pins[0]["source"] == "committed"
                  else "simulated afresh as charge over swing")
        lines += ["", "## Pin capacitance", "",
                  f"Ours is the mean of the rise and fall capacitance, {source}; the kit's is its capacitance "
                  "attribute. The pad pins of the three-state cells are measured with the driver off. "
                  "This is a comparison, not a gate.", "",
                  "| Cell | Pin | Ours (pF) | Kit (pF) | Ours over kit, less one |", "|---|---|---|---|---|"]
        lines += [f"| {pin['cell']} | {pin['pin']} | {pin['ours_pf']:.4f} | {pin['kit_pf']:.4f} | {pin['error']:+.1%} |"
                  for pin in pins]
    Path(out).write_text("\n".join(lines) + "\n")
    return overall


def main(argv=None):
    from nadir_load.engine.pool import run_all
    parser = argparse.ArgumentParser(prog="kit_tables")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="reports/kit_comparison.md")
    parser.add_argument("--data", default="build/compare/kit_comparison.json")
    parser.add_argument("--committed", help="folder of our cell files to interpolate; only kit points "
                                            "outside their axes are simulated")
    args = parser.parse_args(argv)
    from nadir_load.pads.capacitance import pin_capacitances
    entries = compare(args.cells, run_all, args.committed)
    pins = capacitances(args.cells, args.committed, pin_capacitances)
    Path(args.data).parent.mkdir(parents=True, exist_ok=True)
    Path(args.data).write_text(json.dumps({"tables": entries, "pins": pins}, indent=1))
    command = "python -m nadir_load.compare.kit_tables " + " ".join(argv if argv is not None else sys.argv[1:])
    overall = report(entries, args.out, command, pins)
    verdict = "pass" if overall <= BOUND else "FAIL"
    print(f"{verdict}: kit comparison median absolute error {overall:.1%}, bound {BOUND:.0%}")
    return 0 if overall <= BOUND else 1


if __name__ == "__main__":
    sys.exit(main())
