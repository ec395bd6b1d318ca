import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.compare.kit_tables import CompareError, kit_tables
from nadir_load.config import ROOT, ConfigError
from nadir_load.kit import KitError, io_liberty
from nadir_load.limits.currents import BRANCHES
from nadir_load.limits.records import NUMBER, NUMBER_OR_NONE, RecordError, lacking, read_record
from nadir_load.limits.transition import FLOOR_PF, OWN_EDGE_PS, TRANSITION, arc_name, crossing_and_slope
from nadir_load.pads.tables import interpolate
from nadir_load.report import stamp

NOMINAL = "typ_1p2V_3p3V_25C"
# the corners that make lib builds, as the Makefile's CORNERS (a test holds the two alike)
CORNERS = ("typ_1p2V_3p3V_25C", "typ_1p2V_1p8V_25C")

# FIELDS THE REPORT READS
TEXT = (str,)
FLAG = (bool,)
CAPACITANCE_EDGE = {"arc": TEXT, "edge": TEXT, "limit_pf": NUMBER_OR_NONE, "own_transition_ns": NUMBER,
                    "rule_ns": NUMBER, "slew_ns": NUMBER}
FOUND_EDGE = {"change_ps": NUMBER, "own_edge": FLAG}
TRANSITION_EDGE = {"edge": TEXT, "limit_ns": NUMBER, "capped": FLAG, "load_pf": NUMBER, "arc": TEXT}
RECORD = {"cell": TEXT, "corner": TEXT, "arcs": [{"pin": TEXT, "timing_type": TEXT}],
          "limits": {"capacitance_edges": {"*": [CAPACITANCE_EDGE]}, "max_capacitance": {"*": NUMBER},
                     "own_pf": {"*": NUMBER}, "external_pf": {"*": NUMBER}, "bound": {"*": TEXT},
                     "read_pf": {"*": {"load_pf": NUMBER, "table": TEXT}},
                     "transition_edges": {"*": [TRANSITION_EDGE]}}}
OUTPUT_ARC = {"related": TEXT, "input_slew_ns": [NUMBER], "load_pf": [NUMBER],
              "tables": {name: [[NUMBER]] for name in TRANSITION.values()}}
CURRENT = {"rate_hz": NUMBER, "limit_pf": NUMBER, "binding": TEXT,
           "branches": {branch: {"limit_ma": NUMBER, "limiting_element": TEXT, "q0_pc": NUMBER,
                                 "k_pc_per_pf": NUMBER, "load_pf": NUMBER} for branch in BRANCHES},
           "toggle": {f"{name}_{kind}_ma": NUMBER for name in BRANCHES for kind in ("peak", "average", "rms")}
           | {"pad_peak_ma": NUMBER, "pad_rms_ma": NUMBER},
           "per_mhz": {f"{name}_average_ma_per_mhz": NUMBER for name in BRANCHES}}


class ReportError(RuntimeError):
    pass


def kit_max_capacitance(library, cell_name, pin):
    """The kit's max_capacitance of a pin in pF, or None where the kit gives the pin none."""
    cells = [group for group in library.get_groups("cell") if group.args[0] == cell_name]
    if not cells:
        raise CompareError(f"the kit Liberty has no cell {cell_name}")
    pins = [group for group in cells[0].get_groups("pin") if group.args[0] == pin]
    if not pins:
        raise CompareError(f"{cell_name}: the kit Liberty has no pin {pin}")
    if pins[0].get("max_capacitance") is None:
        return None
    return float(pins[0]["max_capacitance"])


def transition_at(slews, loads, table, load):
    """Transition at the largest slew of a table, interpolated in load as a Liberty reader would."""
    return interpolate(slews, loads, table, slews[-1], load)


def kit_ratio(library, record, pin, edge, load):
    """Our transition over the kit's at one load, each at its own table's largest slew."""
    arc = next(arc for arc in record["arcs"] if arc["pin"] == pin and arc["timing_type"] == "combinational")
    ours = transition_at(arc["input_slew_ns"], arc["load_pf"], arc["tables"][TRANSITION[edge]], load)
    slews, loads, values = kit_tables(library, record["cell"], arc["related"], pin)
    return ours / transition_at(slews, loads, values[TRANSITION[edge]], load)


def lacking_fields(record):
    """The fields of a tables record that the report needs and does not find, each as a dotted path."""
    found = lacking(record, RECORD)
    if found:
        return found
    limits = record["limits"]
    for pin, edges in limits["capacitance_edges"].items():
        where = f"limits.capacitance_edges.{pin}"
        for arc in sorted({edge["arc"] for edge in edges}):
            if sorted(edge["edge"] for edge in edges if edge["arc"] == arc) != ["fall", "rise"]:
                found.append(f"{where} (one rise and one fall edge of {arc})")
        for index, edge in enumerate(edges):
            if edge["limit_pf"] is not None:
                found += lacking(edge, FOUND_EDGE, f"{where}[{index}]")
        if all(edge["limit_pf"] is not None for edge in edges):
            found += [f"limits.{key}.{pin}" for key in ("max_capacitance", "external_pf", "bound")
                      if pin not in limits[key]]
        arcs = [index for index, arc in enumerate(record["arcs"])
                if arc["pin"] == pin and arc["timing_type"] == "combinational"]
        if arcs:
            found += lacking(record["arcs"][arcs[0]], OUTPUT_ARC, f"arcs[{arcs[0]}]")
        else:
            found.append(f"arcs (a combinational arc to {pin})")
    if limits.get("current") is not None:
        found += lacking(limits["current"], CURRENT, "limits.current")
    return found


def read_build(folder, corners, cells):
    """The tables records of every configured cell at every configured corner, in path order.
    A file that is missing, garbled, short of a field or outside that set refuses the report."""
    folder = Path(folder)
    wanted = sorted(folder / corner / f"{cell}.json" for corner in corners for cell in cells)
    problems = [f"{path}: not a configured cell at a configured corner"
                for path in sorted(set(folder.glob("*/*.json")) - set(wanted))]
    records = []
    for path in wanted:
        try:
            record = read_record(path)
        except RecordError as err:
            problems.append(str(err))
            continue
        found = lacking_fields(record)
        if found:
            problems.append(f"{path}: lacks {', '.join(found)}")
        elif (record["cell"], record["corner"]) != (path.stem, path.parent.name):
            problems.append(f"{path}: holds {record['cell']} at {record['corner']}")
        else:
            records.append(record)
    if problems:
        raise ReportError("\n".join(problems))
    return records


def slew_loads(record, pin, rule):
    """For each arc into the pin whose transition sets its limit, the load at which each row of its
    tables (each input slew) first reaches the rule, least over both edges, read from the tables with
    the row's slope there (pF per ns, which is fF per ps)."""
    found = []
    for arc in record["arcs"]:
        if arc["pin"] != pin or arc["timing_type"] not in ("combinational", "three_state_enable"):
            continue
        loads = arc["load_pf"]
        for index, slew in enumerate(arc["input_slew_ns"]):
            candidates = []
            for edge, name in TRANSITION.items():
                crossing = crossing_and_slope(loads, arc["tables"][name][index], rule)
                if crossing is not None:
                    candidates.append((crossing[0], edge, crossing[1]))
            least = min(candidates) if candidates else (None, None, None)
            found.append({"arc": arc_name(arc), "slew_ns": slew,
                          "load_pf": least[0], "edge": least[1], "fF_per_ps": least[2]})
    return found


def rows(records, library=None):
    capacitance, transition = [], []
    for record in records:
        limits = record.get("limits")
        if not limits:
            raise CompareError(f"{record['cell']} {record['corner']}: no limits in its tables record")
        for pin, edges in sorted(limits["capacitance_edges"].items()):
            found = [edge for edge in edges if edge["limit_pf"] is not None]
            binding = min(found, key=lambda edge: edge["limit_pf"]) if len(found) == len(edges) else None
            arcs = {}
            for edge in edges:
                arcs.setdefault(edge["arc"], {})[edge["edge"]] = edge
            row = {"cell": record["cell"], "corner": record["corner"], "pin": pin,
                   "written_pf": limits["max_capacitance"].get(pin), "own_pf": limits["own_pf"].get(pin),
                   "external_pf": limits["external_pf"].get(pin), "bound": limits["bound"].get(pin),
                   "read": limits["read_pf"].get(pin),
                   "edge": binding["edge"] if binding else None, "arc": binding["arc"] if binding else None,
                   "arcs": arcs, "loads": {edge["edge"]: edge["limit_pf"] for edge in edges
                                           if binding and edge["arc"] == binding["arc"]},
                   "change_ps": binding["change_ps"] if binding else None,
                   "own_edge": binding["own_edge"] if binding else None,
                   "rule_ns": edges[0]["rule_ns"], "slew_ns": edges[0]["slew_ns"],
                   "slew_loads": slew_loads(record, pin, edges[0]["rule_ns"])}
            if pin == "pad" and limits.get("current"):
                row["current"] = limits["current"]
            if library is not None and record["corner"] == NOMINAL and binding:
                kit = kit_max_capacitance(library, record["cell"], pin)
                row["kit_pf"] = kit
                if kit is not None and pin == "pad":
                    row["ratio_at_kit"] = kit_ratio(library, record, pin, binding["edge"], kit)
            capacitance.append(row)
        for pin, edges in sorted(limits["transition_edges"].items()):
            least = min(edges, key=lambda edge: edge["limit_ns"])
            transition.append({"cell": record["cell"], "corner": record["corner"], "pin": pin,
                               "limit_ns": least["limit_ns"], "capped": all(edge["capped"] for edge in edges),
                               "load_pf": least["load_pf"], "arcs": sorted({edge["arc"] for edge in edges})})
    return capacitance, transition


def _number(value, digits=4):
    return "-" if value is None else f"{value:.{digits}g}"


def write(capacitance, transition, out, command):
    lines = [
        stamp(command),
        "# Load limits",
        "",
        "max_capacitance is the least external load, over the rise and fall edges of every combinational and "
        "enable arc into the pin, at which the output's 10% to 90% transition at the table's largest input slew "
        "reaches the rule of config/limits.toml, found by bisection on direct transients (the runs). The "
        "current criterion follows; where it binds, its load stands in. The pin's own capacitance is added "
        "where the Liberty gives the pin one, because OpenSTA checks the load together with it. OpenSTA also "
        "reads the tables at that sum, so the written figure is held to the load at which the written tables, "
        "read linearly in load at the largest input slew over every arc into the pin, reach the rule; the bound "
        "column says which of the two set it. "
        f"The own edge is the transition at {FLOOR_PF:g} pF; a pin whose transition changes by less than "
        f"{OWN_EDGE_PS:g} ps over 5% of load at its limit is limited by its own edge. "
        "The figures are read from the tables records in build/tables that `make lib` writes.",
        "",
        "| Cell | Corner | Pin | Written (pF) | Bound | Runs, external (pF) | Own capacitance (pF) "
        "| Read from the tables (pF) | Limiting arc and edge | Own rise / fall at 0.01 pF (ns) "
        "| Change over 5% (ps) | Limited by its own edge |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in capacitance:
        own = row["arcs"].get(row["arc"]) or next(iter(row["arcs"].values()))
        read = row["read"]["load_pf"] if row["read"] else None
        lines.append(
            f"| {row['cell']} | {row['corner']} | {row['pin']} | {_number(row['written_pf'])} | "
            f"{row['bound'] or '-'} | {_number(row['external_pf'])} | {_number(row['own_pf'])} | {_number(read)} | "
            f"{(row['edge'] + ' of ' + row['arc']) if row['edge'] else 'none passes'} | "
            f"{own['rise']['own_transition_ns']:.4f} / {own['fall']['own_transition_ns']:.4f} | "
            f"{_number(row['change_ps'], 3)} | {'yes' if row['own_edge'] else 'no'} |")
    lines += ["", "## Each arc and edge", "",
              "The load at which each arc's edge reaches the rule at the largest input slew, by bisection on "
              "direct transients.", "",
              "| Cell | Corner | Pin | Arc | Rise (pF) | Fall (pF) |", "|---|---|---|---|---|---|"]
    for row in capacitance:
        for arc, edges in sorted(row["arcs"].items()):
            lines.append(f"| {row['cell']} | {row['corner']} | {row['pin']} | {arc} | "
                         f"{_number(edges['rise']['limit_pf'])} | {_number(edges['fall']['limit_pf'])} |")
    lines += ["", "## Load at the rule on each input-slew row", "",
              "Read from the written tables, not run: on each row of each arc's transition tables, the load at which "
              "the row, read linearly in load, first reaches the rule, least over the rise and fall tables, with "
              "the row's slope there in fF per ps, which says how far 1 ps of table error moves the figure. The "
              "written max_capacitance is that of the largest slew. A pin limited by its own edge at that slew "
              "may take more load from a faster input edge. A dash marks a row that does not reach the rule "
              "within its load axis.", "",
              "| Cell | Corner | Pin | Arc | Input slew (ns): load (pF), edge, fF per ps |", "|---|---|---|---|---|"]
    for row in capacitance:
        for arc in sorted({entry["arc"] for entry in row["slew_loads"]}):
            entries = [entry for entry in row["slew_loads"] if entry["arc"] == arc]
            text = "; ".join(f"{entry['slew_ns']:g}: -" if entry["load_pf"] is None else
                             f"{entry['slew_ns']:g}: {entry['load_pf']:.4g}, {entry['edge']}, "
                             f"{entry['fF_per_ps']:.3g}" for entry in entries)
            lines.append(f"| {row['cell']} | {row['corner']} | {row['pin']} | {arc} | {text} |")
    kit_rows = [row for row in capacitance if "kit_pf" in row]
    if kit_rows:
        lines += ["", "## Against the kit at the nominal corner", "",
                  "The ratio is our transition over the kit's at the kit's max_capacitance, on the limiting edge, "
                  "each from its own table at its largest input slew. The kit's p2c tables end at 0.24 pF, "
                  "so no ratio is given for p2c.", "",
                  "| Cell | Pin | Ours, written (pF) | Ours, external load (pF) | Kit (pF) | Written over kit "
                  "| Our transition over the kit's there |",
                  "|---|---|---|---|---|---|---|"]
        for row in kit_rows:
            ratio = row.get("ratio_at_kit")
            external = row["external_pf"]
            lines.append(f"| {row['cell']} | {row['pin']} | {_number(row['written_pf'])} | {_number(external)} | "
                         f"{_number(row['kit_pf'])} | "
                         f"{_number(row['written_pf'] / row['kit_pf'] if row['kit_pf'] else None, 4)} | "
                         f"{_number(ratio, 4)} |")
    current_rows = [row for row in capacitance if row.get("current")]
    if current_rows:
        lines += ["", "## Current criterion", "",
                  "Each one-way branch of the output stage (iovdd through the pull-up clamp into the pad, the pad "
                  "through the pull-down clamp into iovss) may carry the least, over its conductors in series, of "
                  "each conductor's average-current limit from the SG13G2 Process Specification, section 2.15, over "
                  "its share of the branch current (config/conductors.toml, reports/conductors.md). Its charge per "
                  "period, one rise and one fall, is fitted as Q = Q0 + k C from settled single edges at half and "
                  "all of the transition-limited load. Its current-limited load is C = (I / f - Q0) / k at the "
                  "toggle rate f of config/limits.toml, taken by secant steps on direct runs until Q f is within 1% "
                  "of I; Q0 and k below are the local fit through the last two runs.", "",
                  "| Cell | Corner | Branch | Limit (mA) | Limiting conductor | Q0 (pC) | k (pC/pF) "
                  "| Current-limited load (pF) | Binding criterion of the pin |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row in current_rows:
            current = row["current"]
            for branch, figures in current["branches"].items():
                lines.append(f"| {row['cell']} | {row['corner']} | {branch.replace('_', '-')} | "
                             f"{figures['limit_ma']:.3g} | {figures['limiting_element']} | {figures['q0_pc']:.3f} | "
                             f"{figures['k_pc_per_pf']:.3f} | {figures['load_pf']:.4g} | {current['binding']} |")
        lines += ["", "## Currents at max_capacitance", "",
                  "The pad toggles at the rate of config/limits.toml for two periods of settling and three measured "
                  "periods, at the pin's max_capacitance. Peak is the largest magnitude; average and RMS are over "
                  "the measured periods. The specification gives average limits alone, so peak and RMS are "
                  "reported and not applied. The average scales with the rate, so it is also given per MHz.", "",
                  "| Cell | Corner | Load (pF) | Rate (MHz) | Pull-up peak / average / RMS (mA) "
                  "| Pull-down peak / average / RMS (mA) | Pad peak / RMS (mA) | Pull-up and pull-down average per MHz (uA) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in current_rows:
            current, toggle = row["current"], row["current"]["toggle"]
            triple = lambda name: " / ".join(f"{toggle[f'{name}_{kind}_ma']:.4g}"  # noqa: E731
                                             for kind in ("peak", "average", "rms"))
            per_mhz = " / ".join(f"{current['per_mhz'][f'{name}_average_ma_per_mhz'] * 1e3:.4g}"
                                 for name in ("pull_up", "pull_down"))
            lines.append(f"| {row['cell']} | {row['corner']} | {current['limit_pf']:.4g} | "
                         f"{current['rate_hz'] / 1e6:g} | {triple('pull_up')} | {triple('pull_down')} | "
                         f"{toggle['pad_peak_ma']:.4g} / {toggle['pad_rms_ma']:.4g} | {per_mhz} |")
    lines += ["", "## max_transition", "",
              "The largest input slew at which the output makes one clean edge (one 50% crossing, no turn back "
              "past 10% of the swing), at the table's smallest load, capped at the table's largest slew.", "",
              "| Cell | Corner | Pin | max_transition (ns) | Capped | Arcs |", "|---|---|---|---|---|---|"]
    for row in transition:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['pin']} | {row['limit_ns']:g} | "
                     f"{'yes, at the largest slew' if row['capped'] else 'no'} | {', '.join(row['arcs'])} |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="limits_report")
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--out", default=str(ROOT / "reports" / "load_limits.md"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS),
                        help="the corners of a whole build (the Makefile's CORNERS)")
    args = parser.parse_args(argv)
    if not any(Path(args.tables).glob("*/*.json")):
        print(f"limits_report: no tables under {args.tables}; run make lib", file=sys.stderr)
        return 2
    try:
        corners = [config.corner(name).name for name in args.corners]
        records = read_build(args.tables, corners, config.load_cells())
        library = parse_liberty(io_liberty(NOMINAL).read_text())
        capacitance, transition = rows(records, library)
    except ReportError as err:
        print(f"limits_report: refused, {args.out} is left as it was:\n{err}", file=sys.stderr)
        return 2
    except (ConfigError, KitError, CompareError) as err:
        print(f"limits_report: {err}; {args.out} is left as it was", file=sys.stderr)
        return 2
    command = "python -m nadir_load.limits.report " + " ".join(argv if argv is not None else sys.argv[1:])
    write(capacitance, transition, args.out, command.strip())
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
