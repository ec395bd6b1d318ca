import argparse
import json
import math
import sys

from scipy.optimize import brentq

from nadir_load import config
from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import pool
from nadir_load.limits.bisection import LimitError
from nadir_load.limits.clean import is_clean
from nadir_load.limits.rules import load_rules, transition_ns
from nadir_load.limits.transition import TRANSITION, edge_through, limit_arcs, one_point

AGREEMENT = 0.05
START_PF = 0.05              # first load of the fresh bracket
GROWTH = 3.0
MAX_GROWTH = 8
LOG_TOLERANCE = 0.002        # brentq's bracket on log(C), about 0.2%


# A SECOND WAY TO THE SAME LIMITS
# The loads are found again without the cache, by root finding on the transition itself
# from a bracket grown out of a small load, not by the table bracket and pass/fail bisection.

def fresh_capacitance(task):
    cell, corner, arc, edge, rule, slew = (task[key] for key in ("cell", "corner", "arc", "edge", "rule", "slew"))
    name = TRANSITION[edge]

    def excess(log_load):
        job = one_point(cell, corner, arc, slew, math.exp(log_load), edge_through(arc, edge), cached=False)
        return pool.run_job(job)[0][name] - rule

    low = math.log(START_PF)
    if excess(low) >= 0:
        return {"pin": arc.pin, "edge": edge, "load_pf": None}
    high = low
    for _ in range(MAX_GROWTH):
        high += math.log(GROWTH)
        if excess(high) >= 0:
            break
    else:
        raise LimitError(f"{cell.name} {arc.pin} {edge}: no load up to {math.exp(high):g} pF reaches {rule:g} ns")
    root = brentq(excess, high - math.log(GROWTH), high, xtol=LOG_TOLERANCE)
    return {"pin": arc.pin, "edge": edge, "load_pf": math.exp(root)}


def fresh_slew(task):
    cell, corner, arc, edge, load, cap = (task[key] for key in ("cell", "corner", "arc", "edge", "load", "cap"))

    def clean(slew):
        job = one_point(cell, corner, arc, slew, load, edge, kind="clean", cached=False)
        return is_clean(pool.run_job(job)[0])

    if clean(cap):
        return {"pin": arc.related, "edge": edge, "slew_ns": cap}
    low, high = 0.0, cap
    while high - low > 0.005 * cap:
        middle = (low + high) / 2
        low, high = (middle, high) if middle > 0 and clean(middle) else (low, middle)
    return {"pin": arc.related, "edge": edge, "slew_ns": low}


def run_task(item):
    kind, task = item
    return fresh_capacitance(task) if kind == "capacitance" else fresh_slew(task)


def agrees(found, fresh, bound=AGREEMENT):
    return abs(fresh / found - 1) <= bound


def check(cell, corner, record, rule_of, run=pool.run_calls):
    """Each limit in a tables record against the fresh search: a list of (what, found, fresh, agrees)."""
    limits = record.get("limits")
    if not limits:
        raise LimitError(f"{cell.name} {corner.name}: the tables record holds no limits")
    tables = {(arc["related"], arc["pin"], arc["timing_type"]): arc for arc in record["arcs"]}
    outputs, inputs = limit_arcs(cell)
    tasks = []
    for arc in outputs:
        if arc.pin not in limits["transition_pf"]:
            continue
        slew = tables[(arc.related, arc.pin, arc.timing_type)]["input_slew_ns"][-1]
        tasks += [("capacitance", {"cell": cell, "corner": corner, "arc": arc, "edge": edge,
                                   "rule": rule_of(arc.pin), "slew": slew}) for edge in ("rise", "fall")]
    for arc in inputs:
        table = tables[(arc.related, arc.pin, arc.timing_type)]
        tasks += [("slew", {"cell": cell, "corner": corner, "arc": arc, "edge": edge,
                            "load": table["load_pf"][0], "cap": table["input_slew_ns"][-1]})
                  for edge in ("rise", "fall")]
    fresh = {}
    for (kind, _), result in zip(tasks, run(run_task, tasks)):
        value = result["load_pf"] if kind == "capacitance" else result["slew_ns"]
        if value is None:
            raise LimitError(f"{cell.name} {result['pin']} {result['edge']}: the fresh search fails at its "
                             f"first load, where the limit was found")
        key = ("max_capacitance" if kind == "capacitance" else "max_transition", result["pin"])
        fresh[key] = min(fresh.get(key, value), value)
    rows = []
    for (kind, pin), value in sorted(fresh.items()):
        found = limits["transition_pf"][pin] if kind == "max_capacitance" else limits["max_transition"][pin]
        rows.append((f"{kind} {pin}", found, value, agrees(found, value)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fresh")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--tables", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args(argv)
    try:
        corner = config.corner(args.corner)
        cell = config.cell(args.cell)
        pool.set_label(f"fresh-{corner.name}-{cell.name}")
        rules = load_rules()
        path = f"{args.tables}/{corner.name}/{cell.name}.json"
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, json.JSONDecodeError) as err:
            raise LimitError(f"{path}: {err}") from None
        rows = check(cell, corner, record, lambda pin: transition_ns(pin, rules))
    except (ConfigError, LimitError) as err:
        print(f"fresh: {err}", file=sys.stderr)
        return 2
    failed = 0
    for what, found, value, good in rows:
        print(f"{'pass' if good else 'FAIL'} {cell.name} {corner.name} {what}: found {found:.5g}, "
              f"fresh {value:.5g} ({value / found - 1:+.2%}, bound {AGREEMENT:.0%})")
        failed += not good
    print(f"{len(rows) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
