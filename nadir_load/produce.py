import json
from dataclasses import replace
from functools import partial
from pathlib import Path

from nadir_load import config, input_stamp
from nadir_load.config import CONFIG, ConfigError
from nadir_load.engine import inputs, schedule
from nadir_load.engine.schedule import say
from nadir_load.limits import check, currents, transition
from nadir_load.limits.conductors import BRANCHES, branch_limit_ma, load_conductors
from nadir_load.limits.rules import load_rules, toggle_rate_hz, transition_ns
from nadir_load.pads import capacitance, decks, tables
from nadir_load.pads.arcs import runs_of

AC_BOUND = 0.05
LIMITS = CONFIG / "limits.toml"
CONDUCTORS = CONFIG / "conductors.toml"
TYPED = check.TYPED


class CellError(RuntimeError):
    pass


# CHECKS BEFORE ANY RUN

def checked_limits(cell):
    """The load-limit rules and the output-stage conductors, held against the typed rows of section
    2.15 and against the cell's own pins and branches, so a bad row stops the build before it runs."""
    rules = load_rules(LIMITS)
    try:
        lines, failed = check.compare(rules, check.typed_rows(TYPED))
    except check.CheckError as err:
        raise ConfigError(str(err)) from None
    if failed:
        rows = "; ".join(line.removeprefix("FAIL ") for line in lines if line.startswith("FAIL "))
        raise ConfigError(f"{LIMITS}: {failed} current rows disagree with the typed rows of {TYPED}: {rows}")
    conductors = load_conductors(CONDUCTORS)
    for pin in cell.outputs:
        transition_ns(pin, rules)
    if input_stamp.has_branches(cell):
        toggle_rate_hz(rules)
        for branch in BRANCHES:
            branch_limit_ma(cell.name, branch, conductors, rules)
    return rules, conductors


# CELL

def prepare(cell, corner):
    """The checks and shared files of a cell, made before any run and before flows start."""
    rules, conductors = checked_limits(cell)
    decks.check_ports(cell, decks.netlist_path(cell.name))
    if input_stamp.has_branches(cell):
        currents.write_probed(cell)
    return rules, conductors


def start_order(cell, corner):
    """Sort key that starts first the cells with the longest chains of steps that wait on each
    other: a cell with a current search (its secant steps and toggle run follow the limits),
    then the cell with the largest table. A wide table keeps every worker busy at the end of a
    build, and a chain of single runs does not."""
    largest = 0
    for arc in cell.arcs:
        grid = config.load_grid(cell.name, corner.name, arc.related)
        cap = grid.max_points or config.load_refine().max_points
        largest = max(largest, cap * cap * len(arc.sides) * len(runs_of(arc)))
    return (not input_stamp.has_branches(cell), -largest)


def arc_tables(cell, corner, arc):
    grid = config.load_grid(cell.name, corner.name, arc.related)
    refine = config.load_refine()
    if grid.max_points:
        refine = replace(refine, max_points=grid.max_points)
    record = tables.characterise(cell, corner, arc, grid, refine, say=say)
    left = record["refinement"]["remaining_misses"]
    if left:
        say(f"{cell.name} {corner.name} {arc.related}->{arc.pin}: {len(left)} midpoints still miss linear "
            f"interpolation with both axes at {refine.max_points} points")
    return record


def arc_chains(cell):
    """The cell's arcs as chains that run side by side. A disable arc follows the enable arc of
    its pins, so that its transition runs find the enable arc's edges in the cache."""
    chains = [[arc] for arc in cell.arcs if arc.timing_type != "three_state_disable"]
    for arc in cell.arcs:
        if arc.timing_type == "three_state_disable":
            enable = [chain for chain in chains if (chain[0].related, chain[0].pin, chain[0].timing_type)
                      == (arc.related, arc.pin, "three_state_enable")]
            if enable:
                enable[0].append(arc)
            else:
                chains.append([arc])
    return chains


def chain_tables(cell, corner, chain):
    return [arc_tables(cell, corner, arc) for arc in chain]


def cell_capacitances(cell, corner):
    with schedule.step("capacitance"):
        return capacitance.pin_capacitances(cell, corner)


def cell_tables(cell, corner, path, prepared=None):
    """Arcs, pin capacitances and load limits of one cell at one corner, written to its tables file
    at path with the inputs they were made from. The arcs and the capacitances run together."""
    rules, conductors = prepared or prepare(cell, corner)
    files = input_stamp.input_files(cell, corner)

    chains = arc_chains(cell)
    *made, (capacitances, checks, entries) = schedule.together(
        [partial(chain_tables, cell, corner, chain) for chain in chains] + [partial(cell_capacitances, cell, corner)])
    tables_of = {id(arc): record for chain, records in zip(chains, made) for arc, record in zip(chain, records)}
    arcs = [tables_of[id(arc)] for arc in cell.arcs]
    say(f"{cell.name} {corner.name}: capacitance of {', '.join(capacitances)} done")
    bad = [found for found in checks if abs(found["error"]) > AC_BOUND]
    entries += [entry for arc in arcs for entry in arc.pop("entries")]
    record = {"cell": cell.name, "corner": corner.name, "arcs": arcs,
              "capacitance_pf": capacitances, "ac_check": checks,
              "sources": inputs.record(files, entries)}
    if not bad:
        record["limits"] = load_limits(cell, corner, arcs, capacitances, rules, conductors)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    if bad:
        raise CellError(f"{cell.name}: charge over swing misses AC by more than {AC_BOUND:.0%}: {bad}")
    return record


def load_limits(cell, corner, arcs, capacitances, rules, conductors):
    with schedule.step("transition limit"):
        found = transition.cell_limits(cell, corner, arcs, lambda pin: transition_ns(pin, rules))
    found["transition_pf"] = dict(found["max_capacitance"])
    if input_stamp.has_branches(cell) and cell.pad_pin in found["max_capacitance"]:
        with schedule.step("current"):
            current = currents.cell_currents(cell, corner, found["max_capacitance"][cell.pad_pin], rules,
                                             conductors)
        found["current"] = current
        found["max_capacitance"][cell.pad_pin] = current["limit_pf"]
    limits = transition.with_own_capacitance(found, capacitances, arcs, lambda pin: transition_ns(pin, rules))
    written = [f"{pin} max_capacitance {value:.4g} pF" for pin, value in limits["max_capacitance"].items()]
    written += [f"{pin} max_transition {value:.4g} ns" for pin, value in limits["max_transition"].items()]
    say(f"{cell.name} {corner.name}: {', '.join(written)}")
    for pin, miss in limits["no_limit"].items():
        say(f"{cell.name} {corner.name}: {pin} has no max_capacitance; its own {miss['edge']} transition at "
            f"0.01 pF is {miss['own_transition_ns']:.4g} ns, past the rule")
    return limits
