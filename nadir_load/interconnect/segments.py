import argparse
import sys
import time

from nadir_load.config import ConfigError
from nadir_load.engine import pool
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import (DIRECTIONS, EDGES, CoupledLines, WireRC, crosstalk_job, delay_job)

DRIVERS = ("sg13g2_inv_1", "sg13g2_buf_16")
FIRST = 20
CAP = 320
BOUND = 0.005                    # largest change of any figure from N to 2N
STEP_BOUND = 0.005               # largest change of any figure when the time step is halved
FIGURES = {"crosstalk": ("peak_v",), "line_delay": ("line_delay_ps", "stage_delay_ps", "slew_ps")}

# Rough per-um values for trying the runs before the field solution is there. They are not
# measured and no written figure may rest on them.
STAND_IN = {
    ("Metal2", 0.21): WireRC.of(0.44, 0.006, 0.120),
    ("Metal2", 2.1): WireRC.of(0.44, 0.030, 0.022),
}
WIRES = ("field", "stand-in")


class SegmentError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def wire(settings, layer, spacing_um, source="field"):
    """R and C per um of the victim, from the field solution or from the stand-in values."""
    if source == "stand-in":
        if (layer, spacing_um) not in STAND_IN:
            raise SegmentError(f"no stand-in wire for {layer} at {spacing_um:g} um; there are "
                               + ", ".join(f"{name} at {spacing:g} um" for name, spacing in STAND_IN))
        return STAND_IN[(layer, spacing_um)]
    if source != "field":
        raise SegmentError(f"wire source {source!r} is not one of {', '.join(WIRES)}")
    try:
        from nadir_load.interconnect.field import wire_rc
    except ModuleNotFoundError as err:
        if err.name != "nadir_load.interconnect.field":
            raise
        raise SegmentError("the field solution (nadir_load.interconnect.field) is not built yet") from None
    return WireRC.read(wire_rc(settings, layer, spacing_um))


def jobs(settings, layer, rc, count, spacing_um, length_um, drivers, step_scale=1):
    """Both crosstalk directions and both delay edges for each driver, with equal aggressors."""
    found = []
    for driver in drivers:
        lines = CoupledLines(driver, driver, layer, spacing_um, length_um, count, rc)
        found.append(((driver, "crosstalk"), crosstalk_job(settings, lines, DIRECTIONS, step_scale)))
        found.append(((driver, "line_delay"), delay_job(settings, lines, EDGES, step_scale)))
    return found


def figures_of(labelled, results):
    """{(driver, run, figure): value} of one set of jobs."""
    table = {}
    for ((driver, kind), job), figures in zip(labelled, results):
        for point, entry in zip(job.points, figures):
            for name in FIGURES[kind]:
                table[(driver, " ".join(point.label), name)] = entry[name]
    return table


def change(coarse, fine):
    return abs(fine - coarse) / abs(fine)


def largest_change(coarse, fine):
    """(change, row) of the figure that moves most between two tables of the same rows."""
    return max((change(coarse[row], fine[row]), row) for row in fine)


class Cost:
    def __init__(self):
        self.points = self.cached = self.transients = 0
        self.analysis_s = 0.0

    def add(self, results):
        for figures in results:
            for entry in figures:
                self.points += 1
                if entry.get("cached"):
                    self.cached += 1
                else:
                    self.transients += entry.get("transients", 0)
                    self.analysis_s += entry.get("analysis_s", 0.0)

    def __str__(self):
        return (f"{self.points} points, {self.cached} from the cache, {self.transients} transients, "
                f"{self.analysis_s:.1f} s of analysis")


def _run_counts(settings, layer, rc, counts, spacing_um, length_um, drivers, run, say, cost):
    labelled = {count: jobs(settings, layer, rc, count, spacing_um, length_um, drivers) for count in counts}
    every = [job for count in counts for _, job in labelled[count]]
    tally = pool.Tally(f"segments {layer} N={','.join(map(str, counts))}", sum(len(job.points) for job in every),
                       say)
    results = run(every, done=tally)
    cost.add(results)
    tables, start = {}, 0
    for count in counts:
        size = len(labelled[count])
        tables[count] = figures_of(labelled[count], results[start:start + size])
        start += size
    return tables


def choose(settings, layer, rc, spacing_um=None, length_um=None, drivers=DRIVERS, run=pool.run_all,
           say=progress):
    """(N, tables, cost): the first N from 20 by doubling at which every figure moves by less than
    0.5% going to 2N. 2N may not pass 320; a study that would need it is an error."""
    spacing_um = settings.spacing_um[0] if spacing_um is None else spacing_um
    length_um = settings.length_um[-1] if length_um is None else length_um
    cost = Cost()
    tables = _run_counts(settings, layer, rc, (FIRST, 2 * FIRST), spacing_um, length_um, drivers, run, say, cost)
    count = FIRST
    while True:
        moved, row = largest_change(tables[count], tables[2 * count])
        say(f"segments {layer}: N={count} to {2 * count}, largest change {100 * moved:.3f}% ({' '.join(row)})")
        if moved < BOUND:
            return count, tables, cost
        count *= 2
        if 2 * count > CAP:
            raise SegmentError(f"{layer}: figures still move by {100 * moved:.3f}% ({' '.join(row)}) from "
                               f"N={count // 2} to {count}, and {2 * count} segments pass the cap of {CAP}")
        tables.update(_run_counts(settings, layer, rc, (2 * count,), spacing_um, length_um, drivers, run, say,
                                  cost))


def step_study(settings, layer, rc, spacing_um=None, lengths=None, drivers=DRIVERS, run=pool.run_all,
               say=progress):
    """{length: (base, halved)} tables of every figure at each kind's own step and at half of it,
    at the layer's segment count, and the cost."""
    spacing_um = settings.spacing_um[0] if spacing_um is None else spacing_um
    lengths = (settings.length_um[0], settings.length_um[-1]) if lengths is None else lengths
    count = settings.segments[layer]
    labelled = {(length, scale): jobs(settings, layer, rc, count, spacing_um, length, drivers, scale)
                for length in lengths for scale in (1, 2)}
    every = [job for key in labelled for _, job in labelled[key]]
    tally = pool.Tally(f"time step {layer}", sum(len(job.points) for job in every), say)
    results = run(every, done=tally)
    cost = Cost()
    cost.add(results)
    tables, start = {}, 0
    for key, group in labelled.items():
        tables[key] = figures_of(group, results[start:start + len(group)])
        start += len(group)
    steps = {(length, driver): job.points[0].max_step for (length, scale), group in labelled.items() if scale == 1
             for (driver, _), job in group}
    return {length: (tables[(length, 1)], tables[(length, 2)]) for length in lengths}, steps, cost


# REPORT

def _wire_line(layer, spacing_um, length_um, rc, source):
    note = " (stand-in values for development, not the field solution)" if source == "stand-in" else ""
    return (f"{layer} at {spacing_um:g} um, {length_um:g} um: r {rc.r_ohm_per_um:g} ohm/um, ground "
            f"{rc.ground_ff_per_um:g} fF/um, coupling {rc.coupling_ff_per_um:g} fF/um{note}")


def segment_table(tables):
    counts = sorted(tables)
    rows = sorted(tables[counts[0]])
    head = f"{'driver':<14} {'run':<15} {'figure':<15}" + "".join(f"{'N=' + str(count):>11}" for count in counts)
    head += "".join(f"{str(low) + '->' + str(high):>10}" for low, high in zip(counts, counts[1:]))
    text = [head]
    for row in rows:
        values = [tables[count][row] for count in counts]
        line = f"{row[0]:<14} {row[1]:<15} {row[2]:<15}" + "".join(f"{value:>11.5g}" for value in values)
        line += "".join(f"{100 * change(low, high):>9.3f}%" for low, high in zip(values, values[1:]))
        text.append(line)
    return "\n".join(text)


def step_table(study, steps):
    head = (f"{'length (um)':>11} {'driver':<14} {'step (ps)':>9} {'run':<15} {'figure':<15} {'value':>11} "
            f"{'halved':>11} {'change':>9}")
    text = [head]
    for length, (base, halved) in study.items():
        for row in sorted(base):
            text.append(f"{length:>11g} {row[0]:<14} {steps[(length, row[0])] * 1e12:>9g} {row[1]:<15} "
                        f"{row[2]:<15} {base[row]:>11.5g} {halved[row]:>11.5g} "
                        f"{100 * change(base[row], halved[row]):>8.4f}%")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segments", description="segment count of the coupled-line runs on one "
                                                                  "layer, by doubling from 20")
    parser.add_argument("--layer", required=True)
    parser.add_argument("--spacing", type=float, help="um; the least spacing of the settings by default")
    parser.add_argument("--length", type=float, help="um; the longest length of the settings by default")
    parser.add_argument("--wire", choices=WIRES, default="field", help="where R and C per um come from")
    parser.add_argument("--steps", action="store_true",
                        help="instead, halve each run's time step at the shortest and longest length")
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        settings = settings_module.load(args.config)
        if args.layer not in settings.layers:
            raise ConfigError(f"{settings_module.PATH.name}: [wire] layers has no {args.layer!r}")
        spacing = settings.spacing_um[0] if args.spacing is None else args.spacing
        length = settings.length_um[-1] if args.length is None else args.length
        rc = wire(settings, args.layer, spacing, args.wire)
        if args.steps:
            study, steps, cost = step_study(settings, args.layer, rc, spacing)
            print(f"time step study, {settings.segments[args.layer]} segments, "
                  + _wire_line(args.layer, spacing, length, rc, args.wire))
            print(step_table(study, steps))
            moved = max(largest_change(base, halved)[0] for base, halved in study.values())
            verdict = "pass" if moved < STEP_BOUND else "FAIL"
            print(f"{verdict}: a halved step moves no figure by more than {100 * moved:.3f}% "
                  f"(bound {100 * STEP_BOUND:g}%); {cost}, {time.monotonic() - began:.0f} s")
            return 0 if verdict == "pass" else 1
        count, tables, cost = choose(settings, args.layer, rc, spacing, length)
    except (ConfigError, SegmentError) as err:
        print(f"segments: {err}", file=sys.stderr)
        return 2
    print("segment study, " + _wire_line(args.layer, spacing, length, rc, args.wire))
    print(segment_table(tables))
    moved, row = largest_change(tables[count], tables[2 * count])
    print(f"chosen N = {count}: every figure moves by less than {100 * BOUND:g}% from {count} to {2 * count} "
          f"segments (largest {100 * moved:.3f}%, {' '.join(row)}); {cost}, {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
