import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nadir_load import config
from nadir_load.liberty.reader import ReaderError, read_cell
from nadir_load.liberty.writer import library_name
from nadir_load.pads.tables import interpolate

DESIGN = config.ROOT / "tests" / "cases" / "limits_ring.v"
SCRIPT = config.ROOT / "sta" / "check_limits.tcl"
TOP = "limits_ring"
FACTORS = {"inside": 0.99, "past": 1.01}
SMALL_LOAD_PF = 0.001        # ports of pins that have no limit
FAST_TRANSITION_NS = 0.01
TOLERANCE = 2e-6             # the report has 6 digits
SECTIONS = {"max slew": "max_transition", "max capacitance": "max_capacitance"}
VALUE_LABELS = {"max_transition": "slew", "max_capacitance": "capacitance"}
UNITS = {"max_transition": "ns", "max_capacitance": "pF"}

DEFAULT_RE = re.compile(r"^\s*default_max_transition : (\S+);$", re.MULTILINE)
INSTANCE_RE = re.compile(r"^\s*(sg13g2_\w+)\s+(u_\w+_(inside|past))\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION_RE = re.compile(r"\.(\w+)\s*\(\s*(\w+)\s*\)")
BLOCK_RE = re.compile(r"Pin (\S+) ([\^v])\n(max slew|max capacitance) +(\S+)\n(slew|capacitance) +(\S+)\n"
                      r"-+\nSlack +(\S+) \((MET|VIOLATED)\)")


class LimitError(RuntimeError):
    pass


class InputError(ValueError):
    pass


def limited_pins(cell):
    """The limits every cell must carry: max_capacitance on each output, max_transition on each input."""
    return [("max_capacitance", pin) for pin in cell.outputs] + [("max_transition", pin) for pin in cell.inputs]


def design_instances(design=DESIGN):
    """cell -> side -> (instance, pin -> port), from the instance names of the design."""
    design = Path(design)
    if not design.is_file():
        raise InputError(f"missing file {design}")
    instances = {}
    for cell, instance, side, connections in INSTANCE_RE.findall(design.read_text()):
        instances.setdefault(cell, {})[side] = (instance, dict(CONNECTION_RE.findall(connections)))
    return instances


def output_slew(record, pin, transitions, load):
    """The slew OpenSTA gives an output pin: the worst, over every arc into it and both edges, of its
    transition tables read at the related pin's input transition and the pin's whole load, which is
    the port load and, for each edge, the pin's own rise or fall capacitance."""
    own = record["capacitance_pf"].get(pin, [0.0, 0.0])
    found = [interpolate(arc["input_slew_ns"], arc["load_pf"], arc["tables"][name], transitions[arc["related"]],
                         load + own[index])
             for arc in record["arcs"] if arc["pin"] == pin
             for index, name in enumerate(("rise_transition", "fall_transition"))]
    if not found:
        raise InputError(f"{record['cell']}: no arc into {pin}")
    return max(found)


def default_transition(text, lib):
    found = DEFAULT_RE.findall(text)
    if len(found) > 1:
        raise InputError(f"{lib}: {len(found)} default_max_transition lines")
    try:
        return float(found[0]) if found else None
    except ValueError:
        raise InputError(f"{lib}: default_max_transition {found[0]!r} is not a number") from None


def slew_items(cell, record, sides, limits_items, default, lib):
    """Slews of the output pins in each instance, from the written tables. A bidirectional pin's own
    max_transition item takes the larger of its port's transition and its driver's slew. Each output
    pin that takes the library's default_max_transition gets an item of its own, with the status it
    must have. An inside instance whose slew is past its limit is a FAIL line: its max_capacitance
    lets the limit break."""
    items, failures = [], []
    for side, (instance, ports) in sides.items():
        mine = [item for item in limits_items if item["pin"].startswith(f"{instance}/")]
        settings = {(item["kind"], item["pin"].split("/")[1]): item["setting"] for item in mine}
        transitions = {pin: settings.get(("max_transition", pin), FAST_TRANSITION_NS) for pin in cell.inputs}
        for pin in cell.outputs:
            load = settings.get(("max_capacitance", pin), SMALL_LOAD_PF)
            slew = output_slew(record, pin, transitions, load)
            if pin in record["limits"]["max_transition"]:
                item = next((item for item in mine if (item["kind"], item["pin"]) == ("max_transition",
                                                                                      f"{instance}/{pin}")), None)
                if item is not None and slew > item["expected"]:
                    item["expected"] = slew
                    item["status"] = "VIOLATED" if slew > item["limit"] else "MET"
                    limit, what = item["limit"], "max_transition"
                else:
                    continue
            elif default is None:
                continue
            else:
                limit, what = default, "default_max_transition"
                items.append({"cell": cell.name, "pin": f"{instance}/{pin}", "port": ports[pin], "side": side,
                              "kind": "max_transition", "limit": limit, "own": 0.0, "expected": slew,
                              "setting": None, "status": "VIOLATED" if slew > limit else "MET"})
            if side == "inside" and slew > limit:
                failures.append(f"FAIL {instance}/{pin}: at a port load of {load:.6g} pF, inside max_capacitance, "
                                f"the tables of {lib} give a slew of {slew:.6g} ns, past {what} {limit:g} ns")
    return items, failures


# PLAN

def plan(lib, corner_name, design=DESIGN):
    """The pins to check, each with the setting applied to its port, and FAIL lines for pins with no limit.
    Where the library gives default_max_transition, each output pin that takes it is checked too."""
    lib = Path(lib)
    if not lib.is_file():
        raise InputError(f"missing file {lib}")
    text = lib.read_text()
    corner = config.corner(corner_name)
    if not re.search(rf"^library \({library_name(corner)}\) \{{$", text, re.MULTILINE):
        raise InputError(f"{lib}: not the library {library_name(corner)}")
    cells = config.load_cells()
    instances = design_instances(design)
    default = default_transition(text, lib)
    items, missing = [], []
    for cell_name in cells:
        sides = instances.get(cell_name, {})
        if set(sides) != set(FACTORS):
            raise InputError(f"{design}: {cell_name} needs one instance of each of {', '.join(FACTORS)}")
        try:
            record = read_cell(text, cell_name, lib)
        except ReaderError as err:
            raise InputError(str(err)) from None
        first = len(items)
        for kind, pin in limited_pins(cells[cell_name]):
            limit = record["limits"][kind].get(pin)
            if limit is None:
                missing.append(f"FAIL {cell_name} {pin}: no {kind} in {lib}")
                continue
            # OpenSTA checks the port load plus the driver pin's own capacitance, the larger of rise and
            # fall, while our limit is the external load alone, so the own capacitance is taken off the load
            own = max(record["capacitance_pf"].get(pin, [0.0])) if kind == "max_capacitance" else 0.0
            if limit <= own / FACTORS["inside"]:
                missing.append(f"FAIL {cell_name} {pin}: {kind} {limit:g} {UNITS[kind]} is not above "
                               f"its own {own:g} pF")
                continue
            for side, factor in FACTORS.items():
                instance, ports = sides[side]
                if pin not in ports:
                    raise InputError(f"{design}: {instance} has no connection to {pin}")
                items.append({"cell": cell_name, "pin": f"{instance}/{pin}", "port": ports[pin], "side": side,
                              "kind": kind, "limit": limit, "own": own, "expected": factor * limit,
                              "setting": factor * limit - own})
        found, failures = slew_items(cells[cell_name], record, sides, items[first:], default, lib)
        items += found
        missing += failures
    return items, missing


def write_variables(path, lib, items, design=DESIGN, transitions=None):
    """A command file for sta. transitions: port -> (rise, fall) ns, to set rise and fall apart."""
    loads = {item["port"]: item["setting"] for item in items if item["kind"] == "max_capacitance"}
    pairs = {item["port"]: (item["setting"],) * 2 for item in items
             if item["kind"] == "max_transition" and item["setting"] is not None}
    pairs.update(transitions or {})
    lines = [
        f"set liberty_file {{{Path(lib).resolve()}}}",
        f"set design_file {{{Path(design).resolve()}}}",
        f"set top {TOP}",
        f"set small_load {SMALL_LOAD_PF}",
        f"set fast_transition {FAST_TRANSITION_NS}",
        "set loads {" + " ".join(f"{port} {value:.9g}" for port, value in loads.items()) + "}",
        "set transitions {" + " ".join(f"{port} {{{rise:.9g} {fall:.9g}}}"
                                       for port, (rise, fall) in pairs.items()) + "}",
        f"source {{{SCRIPT}}}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# STA

def run_sta(variables):
    if shutil.which("sta") is None:
        raise LimitError("sta is not on PATH")
    variables = Path(variables)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", variables.name], cwd=variables.parent,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    variables.with_suffix(".log").write_text(log)
    # a warning here is a port, cell or pin that was not found, which would leave a check out
    problems = [line for line in log.splitlines() if line.startswith(("Error", "Warning"))]
    if result.returncode != 0 or problems:
        shown = problems or log.splitlines()[-3:] or ["no output"]
        raise LimitError(f"sta exited with status {result.returncode}: {' | '.join(shown)}")
    return result.stdout


def _entries(lines, where):
    entries, kind, index = [], None, 0
    while index < len(lines):
        if lines[index] in SECTIONS:
            kind = SECTIONS[lines[index]]
            index += 1
            continue
        match = BLOCK_RE.fullmatch("\n".join(lines[index:index + 5]))
        if kind is None or match is None or SECTIONS[match.group(3)] != kind \
                or match.group(5) != VALUE_LABELS[kind]:
            raise LimitError(f"{where}: cannot parse {lines[index]!r}")
        pin, edge, _, limit, _, value, slack, status = match.groups()
        try:
            numbers = [float(limit), float(value), float(slack)]
        except ValueError:
            raise LimitError(f"{where}: cannot parse the figures of {pin}") from None
        entries.append({"kind": kind, "pin": pin, "edge": "rise" if edge == "^" else "fall",
                        "limit": numbers[0], "value": numbers[1], "slack": numbers[2], "status": status})
        index += 5
    return entries


def parse_report(text, kinds=tuple(SECTIONS.values())):
    """The violators and every checked pin, from the two reports of check_limits.tcl.
    kinds: the checks that must have a section among the checked pins."""
    lines = [line.strip() for line in text.splitlines()]
    marks = ("== violators", "== checks", "== end")
    missing = [mark for mark in marks if lines.count(mark) != 1]
    if missing or not lines.index(marks[0]) < lines.index(marks[1]) < lines.index(marks[2]):
        raise LimitError(f"the sta report is cut short or garbled: {', '.join(missing) or 'order'} of its marks")
    start, middle, end = (lines.index(mark) for mark in marks)
    violators = _entries([line for line in lines[start + 1:middle] if line], "violators")
    checked_lines = [line for line in lines[middle + 1:end] if line]
    for kind in kinds:
        header = next(name for name, section in SECTIONS.items() if section == kind)
        if header not in checked_lines:
            raise LimitError(f"the sta report has no {header} section")
    return violators, _entries(checked_lines, "checks")


# JUDGE

def wanted_status(item):
    """The status an item must show: its own where the written tables give it one, else by its side."""
    return item.get("status") or ("VIOLATED" if item["side"] == "past" else "MET")


def judge(items, violators, checks):
    """(passed, line) for every item, and for any violation that no item expects."""
    results = []
    for item in items:
        key = (item["kind"], item["pin"])
        found = [entry for entry in checks if (entry["kind"], entry["pin"]) == key]
        flagged = sum((entry["kind"], entry["pin"]) == key for entry in violators)
        unit = UNITS[item["kind"]]
        text = f"{item['pin']} {item['kind']} {item['side']}"
        if len(found) != 1:
            results.append((False, f"FAIL {text}: {len(found)} entries in the report, not 1"))
            continue
        entry = found[0]
        wanted = wanted_status(item)
        figures = f"{entry['value']:.6g} {unit} against {entry['limit']:.6g} {unit}"
        if item["own"]:
            figures += f" (load {item['setting']:.6g} + own {item['own']:.6g} pF)"
        if not math.isclose(entry["limit"], item["limit"], rel_tol=TOLERANCE, abs_tol=TOLERANCE):
            results.append((False, f"FAIL {text}: OpenSTA limit {entry['limit']:g}, library {item['limit']:g}"))
        elif not math.isclose(entry["value"], item["expected"], rel_tol=TOLERANCE, abs_tol=TOLERANCE):
            results.append((False, f"FAIL {text}: OpenSTA checked {entry['value']:g} {unit}, "
                                   f"expected {item['expected']:.6g}"))
        elif entry["status"] != wanted or flagged != (wanted == "VIOLATED"):
            results.append((False, f"FAIL {text}: {entry['status']} and {flagged} violators, {figures}"))
        else:
            results.append((True, f"pass {text}: {entry['status']}, {figures}"))
    expected = {(item["kind"], item["pin"]) for item in items if wanted_status(item) == "VIOLATED"}
    for entry in violators:
        if (entry["kind"], entry["pin"]) not in expected:
            results.append((False, f"FAIL {entry['pin']} {entry['kind']}: unexpected violation"))
    return results


def check(corner_name, lib, work, design=DESIGN):
    items, missing = plan(lib, corner_name, design)
    results = [(False, line) for line in missing]
    if items:
        variables = write_variables(Path(work) / "limits_variables.tcl", lib, items, design)
        kinds = sorted({item["kind"] for item in items})
        try:
            violators, checks = parse_report(run_sta(variables), kinds)
        except LimitError as err:
            return results + [(False, f"FAIL {lib}: {err}")]
        results += judge(items, violators, checks)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sta_limits")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", help="default build/lib/CORNER/nadir_io_CORNER.lib")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--out", help="folder for the sta command file and log, default build/sta/CORNER")
    args = parser.parse_args(argv)
    lib = args.lib or config.ROOT / "build" / "lib" / args.corner / f"nadir_io_{args.corner}.lib"
    work = args.out or config.ROOT / "build" / "sta" / args.corner
    try:
        results = check(args.corner, lib, work, args.design)
    except (InputError, config.ConfigError) as err:
        print(f"FAIL {err}")
        return 2
    for _, line in results:
        print(line)
    failed = sum(not passed for passed, _ in results)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
