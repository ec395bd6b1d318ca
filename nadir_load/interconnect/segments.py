import argparse
import sys
import time
from datetime import date
from pathlib import Path

from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import pool
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import field, settings as settings_module
from nadir_load.interconnect.lines import (DIRECTIONS, EDGES, CoupledLines, WireRC, crosstalk_job, delay_job)
from nadir_load.report import commit

# victim and aggressor drivers; the strongest aggressors beside the weakest victim set the
# fastest edges of the charts
PAIRS = (("sg13g2_inv_1", "sg13g2_inv_1"), ("sg13g2_buf_16", "sg13g2_buf_16"), ("sg13g2_inv_1", "sg13g2_buf_16"))
FIRST = 20
CAP = 320
BOUND = 0.005                    # largest change of any figure from N to 2N
STEP_BOUND = 0.005               # largest change of any figure when the time step is halved
# A line delay at 50 um is a fraction of a ps, so the step bound has floors as well.
STEP_FLOORS = {"peak_v": 0.002, "line_delay_ps": 0.1, "stage_delay_ps": 0.1, "slew_ps": 0.1}
FIGURES = {"crosstalk": ("peak_v",), "line_delay": ("line_delay_ps", "stage_delay_ps", "slew_ps")}
REPORT = ROOT / "reports" / "segments.md"


class SegmentError(RuntimeError):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def wire(settings, layer, spacing_um):
    """R and C per um of the three lines, from the field solution."""
    return WireRC.read(field.wire_rc(settings, layer, spacing_um))


def jobs(settings, layer, rc, count, spacing_um, length_um, pairs, step_scale=1):
    """Both crosstalk directions and both delay edges for each victim and aggressor driver."""
    found = []
    for victim, aggressor in pairs:
        lines = CoupledLines(victim, aggressor, layer, spacing_um, length_um, count, rc)
        name = victim if victim == aggressor else f"{victim}/{aggressor}"
        found.append(((name, "crosstalk"), crosstalk_job(settings, lines, DIRECTIONS, step_scale)))
        found.append(((name, "line_delay"), delay_job(settings, lines, EDGES, step_scale)))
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


def step_misses(base, halved):
    """Rows whose figure moves, when the step is halved, by more than STEP_BOUND of itself and
    more than its floor."""
    return [row for row in base
            if abs(halved[row] - base[row]) > max(STEP_BOUND * abs(halved[row]), STEP_FLOORS[row[2]])]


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


def _run_counts(settings, layer, rc, counts, spacing_um, length_um, pairs, run, say, cost):
    labelled = {count: jobs(settings, layer, rc, count, spacing_um, length_um, pairs) for count in counts}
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


def choose(settings, layer, rc, spacing_um=None, length_um=None, pairs=PAIRS, run=pool.run_all,
           say=progress):
    """(N, tables, cost): the first N from 20 by doubling at which every figure moves by less than
    0.5% going to 2N. 2N may not pass 320; a study that would need it is an error."""
    spacing_um = settings.spacing_um[0] if spacing_um is None else spacing_um
    length_um = settings.length_um[-1] if length_um is None else length_um
    cost = Cost()
    tables = _run_counts(settings, layer, rc, (FIRST, 2 * FIRST), spacing_um, length_um, pairs, run, say, cost)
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
        tables.update(_run_counts(settings, layer, rc, (2 * count,), spacing_um, length_um, pairs, run, say,
                                  cost))


def step_study(settings, layer, rc, spacing_um=None, lengths=None, pairs=PAIRS, run=pool.run_all,
               say=progress):
    """{length: (base, halved)} tables of every figure at each kind's own step and at half of it,
    at the layer's segment count, and the cost."""
    spacing_um = settings.spacing_um[0] if spacing_um is None else spacing_um
    lengths = (settings.length_um[0], settings.length_um[-1]) if lengths is None else lengths
    count = settings.segments[layer]
    labelled = {(length, scale): jobs(settings, layer, rc, count, spacing_um, length, pairs, scale)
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
    steps = {(length, name, job.points[0].label[0]): job.points[0].max_step
             for (length, scale), group in labelled.items() if scale == 1 for (name, _), job in group}
    return {length: (tables[(length, 1)], tables[(length, 2)]) for length in lengths}, steps, cost


# REPORT

def segment_table(tables):
    counts = sorted(tables)
    rows = sorted(tables[counts[0]])
    head = "| Driver | Run | Figure | " + " | ".join(f"N = {count}" for count in counts)
    head += "".join(f" | {low} to {high}" for low, high in zip(counts, counts[1:])) + " |"
    text = [head, "|" + "---|" * (3 + 2 * len(counts) - 1)]
    for row in rows:
        values = [tables[count][row] for count in counts]
        line = f"| {row[0]} | {row[1]} | {row[2]} | " + " | ".join(f"{value:.5g}" for value in values)
        line += "".join(f" | {100 * change(low, high):.3f}%" for low, high in zip(values, values[1:])) + " |"
        text.append(line)
    return "\n".join(text)


def step_table(study, steps):
    text = ["| Length (um) | Driver | Step (ps) | Run | Figure | Value | Step halved | Change | Verdict |",
            "|---|---|---|---|---|---|---|---|---|"]
    for length, (base, halved) in study.items():
        misses = set(step_misses(base, halved))
        for row in sorted(base):
            text.append(f"| {length:g} | {row[0]} | {steps[(length, row[0], row[1].split()[0])] * 1e12:g} | {row[1]} | "
                        f"{row[2]} | {base[row]:.5g} | {halved[row]:.5g} | {100 * change(base[row], halved[row]):.3f}% | "
                        f"{'FAIL' if row in misses else 'pass'} |")
    return "\n".join(text)


def _wire_line(layer, spacing_um, rc):
    return (f"{layer} at {spacing_um:g} um: r {rc.r_ohm_per_um:.4g} ohm/um, victim ground {rc.ground_ff_per_um:.4g} "
            f"fF/um, coupling {rc.coupling_ff_per_um:.4g} fF/um, outer ground {rc.outer_ground_ff_per_um:.4g} fF/um, "
            f"outer to outer {rc.outer_coupling_ff_per_um:.4g} fF/um (field solution)")


def study_layer(settings, layer, say=progress):
    """Report lines of the segment study and the step study of one layer, and whether the step passed."""
    spacing, length = settings.spacing_um[0], settings.length_um[-1]
    rc = wire(settings, layer, spacing)
    count, tables, cost = choose(settings, layer, rc, spacing, length, say=say)
    moved, row = largest_change(tables[count], tables[2 * count])
    text = [f"## {layer}", "", _wire_line(layer, spacing, rc) + ".", "",
            f"Segment study at {length:g} um: N = {count} is the first count whose figures all move by less than "
            f"{100 * BOUND:g}% when doubled (largest {100 * moved:.3f}%, {' '.join(row)}). {cost}.", "",
            segment_table(tables), ""]
    study, steps, step_cost = step_study(settings, layer, rc, spacing, say=say)
    misses = [row for base, halved in study.values() for row in step_misses(base, halved)]
    text += [f"Time step study at {settings.segments[layer]} segments: each run at its own maximum step and at half "
             f"of it. The bound is {100 * STEP_BOUND:g}% of the figure or its floor ("
             + ", ".join(f"{name} {floor:g}" for name, floor in STEP_FLOORS.items())
             + f" in V and ps), whichever is larger. {len(misses)} figures miss it. {step_cost}.", "",
             step_table(study, steps), ""]
    if count != settings.segments[layer]:
        text += [f"config/interconnect.toml holds {settings.segments[layer]} segments for {layer}, not the {count} "
                 "chosen here.", ""]
    return text, count, not misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segments", description="segment count and time step of the "
                                                                  "coupled-line runs on each layer")
    parser.add_argument("--layer", action="append", help="a layer of the settings; every layer by default")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    began = time.monotonic()
    pool.set_label("segments")
    text = ["<!-- Generated by python -m nadir_load.interconnect.segments (make segments), commit "
            f"{commit()}, {date.today().isoformat()} -->",
            "# Segments and time step of the coupled-line runs", "",
            "Each line is a chain of N pi-segments. N is chosen on each layer at the least spacing and the "
            f"longest length by doubling from {FIRST} until every figure (peak noise in both directions, line "
            "delay, stage delay and far-end slew on both edges) moves by less than 0.5%, with sg13g2_inv_1 and "
            "sg13g2_buf_16 drivers and an sg13g2_inv_1 victim beside sg13g2_buf_16 aggressors. The time step of "
            "each run is then halved at the shortest and the longest length.", ""]
    failed = []
    try:
        settings = settings_module.load(args.config)
        for layer in args.layer or settings.layers:
            if layer not in settings.layers:
                raise ConfigError(f"{settings_module.PATH.name}: [wire] layers has no {layer!r}")
            lines, count, steps_pass = study_layer(settings, layer)
            text += lines
            if count != settings.segments[layer]:
                failed.append(f"{layer}: the config holds {settings.segments[layer]} segments, the study chose {count}")
            if not steps_pass:
                failed.append(f"{layer}: a halved time step moves a figure past its bound")
    except (ConfigError, SegmentError, SimulationError, field.FieldError) as err:
        print(f"segments: {err}", file=sys.stderr)
        return 2
    text.append(f"The run took {time.monotonic() - began:.0f} s on {pool.workers()} workers.")
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text("\n".join(text) + "\n")
    for line in failed:
        print(f"segments: {line}", file=sys.stderr)
    print(f"segments: report in {args.report}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
