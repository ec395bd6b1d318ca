import time

import numpy as np

from nadir_load.engine import pool, schedule
from nadir_load.pads.arcs import TABLES, arc_job, collect, run_by_kind


class TableError(ValueError):
    pass


def bound(simulated, refine):
    return max(refine.relative * abs(simulated), refine.absolute_ns)


def misses(simulated, interpolated, refine):
    """Whether linear interpolation misses a simulated figure by more than the refinement bound."""
    return abs(interpolated - simulated) > bound(simulated, refine)


def interpolate(slews, loads, table, slew, load):
    """Bilinear interpolation in index value, as an STA tool reads an NLDM table; beyond an axis
    the end interval is extended."""
    slews, loads, table = np.asarray(slews), np.asarray(loads), np.asarray(table)
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def midpoint_checks(slews, loads):
    """Every interval midpoint on every grid line of the other axis, and every interval centre."""
    checks = []
    for i in range(len(slews) - 1):
        mid = (slews[i] + slews[i + 1]) / 2
        for load in loads:
            checks.append(((mid, load), {"slew": i}))
    for j in range(len(loads) - 1):
        mid = (loads[j] + loads[j + 1]) / 2
        for slew in slews:
            checks.append(((slew, mid), {"load": j}))
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            centre = ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            checks.append((centre, {"slew": i, "load": j}))
    return checks


def _key(slew, load):
    return (round(slew, 9), round(load, 9))


def check_rising(slews, loads, tables):
    """Delay and transition must not fall as load rises; a table that does holds a bad figure."""
    for name, table in tables.items():
        table = np.asarray(table)
        for i, j in np.argwhere(np.diff(table, axis=1) < 0):
            raise TableError(f"{name} falls from {table[i, j]:.9g} to {table[i, j + 1]:.9g} ns between "
                             f"{loads[j]:g} and {loads[j + 1]:g} pF at {slews[i]:g} ns")


def characterise(cell, corner, arc, grid, refine, run=pool.run_all, netlist_folder=None, say=schedule.say):
    """Tables of one arc on a grid refined at interval midpoints."""
    slews, loads = list(grid.slew_ns), list(grid.load_pf)
    figures = {}
    entries = set()
    passes = 0
    cost = {"transients": 0, "analysis_s": 0.0}
    began = time.monotonic()
    title = f"{cell.name} {corner.name} {arc.related}->{arc.pin} {arc.timing_type}"
    while True:
        passes += 1
        checks = midpoint_checks(slews, loads)
        wanted = [(s, l) for s in slews for l in loads] + [point for point, _ in checks]
        missing = sorted({_key(*point) for point in wanted} - set(figures))
        extra = {"netlist_folder": netlist_folder} if netlist_folder else {}
        job = arc_job(cell, corner, arc, missing, **extra) if missing else None
        tally = pool.Tally(f"{title}: pass {passes}", len(job.points) if job else 0, say)
        if job is not None:
            # the first pass is the bulk of a build; later passes wait on it and go ahead
            with schedule.step("arc pass", schedule.BULK if passes == 1 else schedule.CHAIN):
                raw = run_by_kind(run, job, done=tally)
            for entry in raw:
                for key in cost:
                    cost[key] += entry.get(key, 0)
                entries.add(entry.get("entry", ""))
            for point, result in zip(missing, collect(raw, arc)):
                figures[point] = result
        say(f"{title}: pass {passes}, {len(missing)} grid points as {tally.done} points ({tally.counts()}), "
            f"{len(figures)} grid points done, grid {len(slews)} x {len(loads)}, {time.monotonic() - began:.0f} s")
        tables = {name: np.array([[figures[_key(s, l)][name] for l in loads] for s in slews]) for name in TABLES}
        check_rising(slews, loads, tables)

        flagged = {"slew": {}, "load": {}}        # interval -> its worst miss over the bound
        centres = {}
        worst = []
        for (slew, load), intervals in checks:
            simulated = figures[_key(slew, load)]
            for name in TABLES:
                guess = interpolate(slews, loads, tables[name], slew, load)
                if misses(simulated[name], guess, refine):
                    severity = abs(guess - simulated[name]) / bound(simulated[name], refine)
                    if len(intervals) == 2:
                        key = (intervals["slew"], intervals["load"])
                        centres[key] = max(severity, centres.get(key, 0))
                    else:
                        for axis, index in intervals.items():
                            flagged[axis][index] = max(severity, flagged[axis].get(index, 0))
                    worst.append({"table": name, "slew_ns": slew, "load_pf": load,
                                  "simulated": simulated[name], "interpolated": guess})
        # A centre that misses is charged to both of its intervals only when neither
        # already misses on an edge; otherwise the edge's refinement re-checks it.
        for (i, j), severity in centres.items():
            if i not in flagged["slew"] and j not in flagged["load"]:
                flagged["slew"][i] = max(severity, flagged["slew"].get(i, 0))
                flagged["load"][j] = max(severity, flagged["load"].get(j, 0))
        added = False
        for axis, values in (("slew", slews), ("load", loads)):
            room = max(refine.max_points - len(values), 0)
            chosen = sorted(flagged[axis], key=flagged[axis].get, reverse=True)[:room]
            mids = [(values[i] + values[i + 1]) / 2 for i in chosen]
            if mids:
                values.extend(mids)
                values.sort()
                added = True
        if not added:
            return {
                "cell": cell.name, "corner": corner.name, "related": arc.related, "pin": arc.pin,
                "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                "input_slew_ns": slews, "load_pf": loads,
                "tables": {name: table.tolist() for name, table in tables.items()},
                "refinement": {"passes": passes, "simulated_points": len(figures),
                               "remaining_misses": worst},
                "cost": cost,
                "entries": sorted(entries),
            }
