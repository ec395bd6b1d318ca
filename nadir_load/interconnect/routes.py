import argparse
import math
import sys
import threading
import time
from dataclasses import dataclass, replace
from datetime import date
from pathlib import Path

import numpy as np

from nadir_load import pending
from nadir_load.config import ROOT, ConfigError
from nadir_load.engine import pool, schedule
from nadir_load.engine.executor import WorkerDied
from nadir_load.engine.pool import Job
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import chart, charts, field, lines, settings as settings_module, transfer
from nadir_load.interconnect.itf import ItfError, kit_stack
from nadir_load.kit import KitError
from nadir_load.limits.bisection import LimitError, bisect_log
from nadir_load.limits.rules import CORE, line_current_ma, load_rules, toggle_rate_hz, transition_rule
from nadir_load.pads import decks, waveform
from nadir_load.report import commit

ROUTES = chart.PICTURES / "routes.csv"
PICTURE = chart.PICTURES / "routes.png"
REPORT = ROOT / "reports" / "routes.md"
COMMAND = "make routes (python -m nadir_load.interconnect.routes)"
ROUTE_PIN = "route"              # the transition row of config/limits.toml that a route's far end takes

CRITERIA = ("noise_low", "noise_high", "slew", "current")
NOISE = {"noise_low": "rise", "noise_high": "fall"}   # the aggressors' edge; the victim sits at the other rail
CROSSTALK_RUNS = {direction: f"crosstalk {direction}" for direction in lines.DIRECTIONS}
DELAY_RUNS = {(edge, state): f"delay {edge} {state}" for state in lines.NEIGHBOURS for edge in lines.EDGES}
RUNS = tuple(CROSSTALK_RUNS.values()) + tuple(DELAY_RUNS.values())
CRITERION_RUNS = {"noise_low": (CROSSTALK_RUNS["rise"],), "noise_high": (CROSSTALK_RUNS["fall"],),
                  "slew": tuple(DELAY_RUNS.values()), "current": tuple(DELAY_RUNS.values())}
OPPOSITE = {"rise": "fall", "fall": "rise"}

BRACKETED, BELOW, AT_LEAST = "bracketed", "below", "at_least"
GOLDEN = (math.sqrt(5) - 1) / 2


def prerequisites(run):
    """A switching delay run is aligned from two runs of its length: the victim's quiet run of the
    same edge, and the crosstalk run whose aggressors move the way the switching ones do."""
    for (edge, state), name in DELAY_RUNS.items():
        if name == run and state != "quiet":
            moving = edge if state == "with" else OPPOSITE[edge]
            return (DELAY_RUNS[(edge, "quiet")], CROSSTALK_RUNS[moving])
    return ()


class RouteError(RuntimeError):
    pass


def say(text):
    schedule.say(f"routes: {text}")


# LIMITS

@dataclass(frozen=True)
class Limits:
    noise_low_v: float           # NM_L of the receiver
    noise_high_v: float          # NM_H of the receiver
    slew_ps: float
    current_ma: dict             # layer -> the line current of a line of the charted width
    rate_hz: float

    def of(self, criterion, layer):
        return {"noise_low": self.noise_low_v, "noise_high": self.noise_high_v, "slew": self.slew_ps,
                "current": self.current_ma[layer]}[criterion]


def route_rules(wire, rules):
    """(slew limit in ps, {layer: line current in mA}, toggle rate in Hz) from config/limits.toml,
    whose route row must state the 20% to 80% slew that the delay runs measure."""
    rule = transition_rule(ROUTE_PIN, rules, CORE)
    wanted = tuple(100 * share for share in lines.SLEW_SHARES)
    if not rule.slew_pct or any(abs(a - b) > 1e-9 for a, b in zip(rule.slew_pct, wanted)):
        raise ConfigError(f"config/limits.toml: the {ROUTE_PIN} row of {CORE} states slew thresholds "
                          f"{list(rule.slew_pct) or 'none'}, but the delay runs measure {wanted[0]:g}% to {wanted[1]:g}%")
    currents = {layer: line_current_ma(layer, wire.width_um, rules) for layer in wire.layers}
    return 1000 * rule.value, currents, toggle_rate_hz(rules)


def limits_of(wire, margins, rules):
    slew_ps, currents, rate = route_rules(wire, rules)
    return Limits(noise_low_v=margins["nm_low_v"], noise_high_v=margins["nm_high_v"], slew_ps=slew_ps,
                  current_ma=currents, rate_hz=rate)


def value(criterion, figures, rate_hz):
    """The criterion's figure from the runs at one length: the peak magnitude in V, the worst slew
    in ps, or the worst one-way charge of an edge times the rate in mA."""
    runs = [figures[name] for name in CRITERION_RUNS[criterion] if name in figures]
    if not runs:
        raise RouteError(f"{criterion}: none of its runs at this length")
    if criterion in NOISE:
        return abs(runs[0]["peak_v"])
    if criterion == "slew":
        return max(run["slew_ps"] for run in runs)
    return max(abs(run["charge_c"]) for run in runs) * rate_hz * 1e3


def fails(criterion, figures, limits, layer):
    """A criterion fails where its figure reaches its limit."""
    return value(criterion, figures, limits.rate_hz) >= limits.of(criterion, layer)



# THE SEARCH

@dataclass(frozen=True)
class Route:
    victim: str
    layer: str
    spacing_um: float

    @property
    def name(self):
        return f"{self.victim}/{self.layer}/{self.spacing_um:g}um"


@dataclass
class Criterion:
    state: str                   # bracketed, below or at_least
    passing_um: float = None     # the bisection's passing end, the criterion's own length
    failing_um: float = None
    steps: int = 0


@dataclass
class Result:
    route: Route
    aggressor: str
    kind: str
    length_um: float
    binding: str
    criteria: dict               # criterion -> Criterion
    peaks: dict                  # noise criterion -> (length in um, peak in V)
    ladder: dict                 # criterion -> its figure at each ladder length
    passing_spacing_um: float = None
    runs: int = 0


def length_of(value_um):
    # to the nanometre, so that a length reached two ways gives the same deck and cache key
    return round(value_um, 3)


class Probe:
    """Every run of one route, each length and run made at most once. evaluate([(length, runs,
    skews)]) answers [{run: figures}] in the same order; skews gives each switching run the delay
    in seconds of its aggressors' inputs behind the victim's, from the runs it is aligned on,
    which are made first."""

    def __init__(self, evaluate):
        self.evaluate = evaluate
        self.seen = {}

    def get(self, requests):
        requests = [(length_of(length), tuple(runs)) for length, runs in requests]
        first, then = {}, {}
        for length, runs in requests:
            for run in runs:
                needed = prerequisites(run)
                for other in needed + (() if needed else (run,)):
                    if (length, other) not in self.seen and other not in first.setdefault(length, []):
                        first[length].append(other)
                if needed and (length, run) not in self.seen and run not in then.setdefault(length, []):
                    then[length].append(run)
        self._make([(length, runs, {}) for length, runs in first.items() if runs])
        self._make([(length, runs, {run: self.skew(length, run) for run in runs})
                    for length, runs in then.items() if runs])
        return [{run: self.seen[(length, run)] for run in runs} for length, runs in requests]

    def _make(self, asked):
        if not asked:
            return
        answers = self.evaluate(asked)
        if len(answers) != len(asked):
            raise RouteError(f"{len(answers)} answers for {len(asked)} lengths")
        for (length, runs, _), figures in zip(asked, answers):
            for run in runs:
                if run not in figures:
                    raise RouteError(f"no figures of {run} at {length:g} um")
                self.seen[(length, run)] = figures[run]

    def skew(self, length, run):
        """The aggressors' far ends cross 50% when the victim's far end does in its quiet run."""
        quiet, crosstalk = prerequisites(run)
        victim = self.seen[(length, quiet)]["stage_delay_ps"]
        aggressor = self.seen[(length, crosstalk)]["aggressor_delay_ps"]
        return round(victim - aggressor, 1) * 1e-12

    def one(self, length, runs):
        return self.get([(length, runs)])[0]

    def known(self, criterion, limits):
        """(length, figure) of every length at which all the criterion's runs were made, by length."""
        lengths = sorted({length for length, _ in self.seen})
        found = []
        for length in lengths:
            figures = {run: self.seen[(length, run)] for run in CRITERION_RUNS[criterion] if (length, run) in self.seen}
            if len(figures) == len(CRITERION_RUNS[criterion]):
                found.append((length, value(criterion, figures, limits.rate_hz)))
        return found


def maxima(values, flat):
    """Indices of the local maxima of a sequence; a step smaller than flat is neither a rise nor a
    fall, and a run of such steps at a maximum is one maximum."""
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    signs = [0 if abs(step) < flat else (1 if step > 0 else -1) for step in steps]
    moving = [(index, sign) for index, sign in enumerate(signs) if sign]
    if not moving:
        return [int(np.argmax(values))]
    found = []
    if moving[0][1] < 0:
        found.append(0)
    for (index, sign), (later, after) in zip(moving, moving[1:]):
        if sign > 0 and after < 0:
            found.append(max(range(index + 1, later + 1), key=lambda at: values[at]))
    if moving[-1][1] > 0:
        found.append(len(values) - 1)
    return found


def peak_search(figure, low, high, tolerance, evaluations, what):
    """Golden-section search on ln L for the largest figure(length) between low and high, until
    the bracket's ends lie within tolerance of each other; every (length, figure) evaluated."""
    a, b = math.log(low), math.log(high)
    seen = []

    def at(x):
        if len(seen) == evaluations:
            raise RouteError(f"{what}: the peak search took {evaluations} runs without closing to {tolerance:.0%}")
        length = length_of(math.exp(x))
        result = figure(length)
        seen.append((length, result))
        return result

    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = at(c), at(d)
    while math.exp(b - a) - 1 > tolerance:
        if fc >= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = at(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = at(d)
    return seen


def search(route, probe, wire, limits):
    """The longest route of one victim, layer and spacing: the ladder, the peak of each noise
    direction, and a bisection of each criterion below its first failing length."""
    settings = wire.routes
    ladder = [length_of(length) for length in settings.ladder]
    at_ladder = probe.get([(length, RUNS) for length in ladder])
    figures = {criterion: [value(criterion, runs, limits.rate_hz) for runs in at_ladder] for criterion in CRITERIA}

    peaks = {}
    flat = settings.flat_pct / 100 * wire.vdd
    for criterion in NOISE:
        found = maxima(figures[criterion], flat)
        if len(found) > 1:
            where = ", ".join(f"{ladder[index]:g} um ({100 * figures[criterion][index] / wire.vdd:.2f}%)"
                              for index in found)
            raise RouteError(f"{route.name}: the {criterion} ladder has {len(found)} maxima, at {where}")
        top = int(np.argmax(figures[criterion]))
        low, high = (top - 1, top + 1) if 0 < top < len(ladder) - 1 else ((0, 1) if top == 0 else (top - 1, top))
        run = CRITERION_RUNS[criterion]
        peak_search(lambda length: value(criterion, probe.one(length, run), limits.rate_hz), ladder[low],
                    ladder[high], settings.tolerance, settings.evaluations, f"{route.name} {criterion}")
        peaks[criterion] = max(probe.known(criterion, limits), key=lambda item: item[1])

    criteria = {}
    for criterion in CRITERIA:
        limit = limits.of(criterion, route.layer)
        if criterion in NOISE:
            candidates = [item for item in probe.known(criterion, limits) if item[0] <= peaks[criterion][0]]
        else:
            candidates = list(zip(ladder, figures[criterion]))
        first = next((index for index, (_, figure) in enumerate(candidates) if figure >= limit), None)
        if first is None:
            criteria[criterion] = Criterion(AT_LEAST)
            continue
        if first == 0:
            criteria[criterion] = Criterion(BELOW, failing_um=candidates[0][0])
            continue
        low, high = candidates[first - 1][0], candidates[first][0]

        def passes(length, criterion=criterion):
            return not fails(criterion, probe.one(length, CRITERION_RUNS[criterion]), limits, route.layer)

        passing, failing, steps = bisect_log(lambda length: passes(length_of(length)), low, high, settings.tolerance,
                                             settings.max_steps, f"{route.name} {criterion}")
        criteria[criterion] = Criterion(BRACKETED, length_of(passing), length_of(failing), steps)

    return compose(route, settings.aggressor, criteria, peaks, dict(zip(CRITERIA, (figures[c] for c in CRITERIA))),
                   ladder, len(probe.seen))


def compose(route, aggressor, criteria, peaks, ladder_figures, ladder, runs):
    """The route's kind, length and binding criterion from its criteria: below 5 um where any
    fails at the ladder's first length, at least the last ladder length where none fails, else
    the least passing end, ties going to the criterion named first."""
    below = [name for name in CRITERIA if criteria[name].state == BELOW]
    bracketed = [name for name in CRITERIA if criteria[name].state == BRACKETED]
    if below:
        kind, length, binding = BELOW, None, below[0]
    elif bracketed:
        binding = min(bracketed, key=lambda name: (criteria[name].passing_um, CRITERIA.index(name)))
        kind, length = BRACKETED, criteria[binding].passing_um
    else:
        kind, length, binding = AT_LEAST, ladder[-1], ""
    return Result(route, aggressor, kind, length, binding, criteria, peaks, ladder_figures, runs=runs)


def passing_spacings(results):
    """Each route below the ladder's first length names the least spacing of its victim and layer
    whose route is not, or none."""
    for result in results:
        if result.kind != BELOW:
            continue
        others = [other.route.spacing_um for other in results if other.kind != BELOW
                  and (other.route.victim, other.route.layer) == (result.route.victim, result.route.layer)]
        result.passing_spacing_um = min(others) if others else None
    return results


# RUNS

def pwl(before, after, ramp, offset=0.0):
    begin = lines.START + offset
    return f"0 {before:g} {begin:.6g} {before:g} {begin + ramp:.6g} {after:g}"


def timed(point, window):
    """The point's alters, analysis and stop time for a window after the latest input edge; each
    line's input starts the offset in seconds of context offsets after the common start."""
    context = dict(point.context, window=window)
    offsets = context.get("offsets", {})
    latest = max(offsets.values(), default=0.0)
    stop = math.ceil((lines.START + latest + context["ramp"] + window) / lines.GRAIN - 1e-6) * lines.GRAIN
    context["stop"] = stop
    alters = tuple(f"alter @vin_{line}[pwl] = [ {pwl(*context['shapes'][line], context['ramp'], offsets.get(line, 0.0))} ]"
                   for line in lines.LINES)
    analysis = f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}"
    return replace(point, alters=alters, analysis=analysis, stop=stop, context=context)


class Aligned:
    """Extension and restep that keep a point's input offsets."""

    def extend(self, point):
        return timed(point, 2 * point.context["window"])

    def restep(self, point):
        return timed(replace(point, max_step=point.max_step * lines.RESTEP), point.context["window"])


class RouteCrosstalkKind(Aligned, lines.CrosstalkKind):
    """A crosstalk run of a route deck, which also gives the delay from the aggressors' input 50%
    crossing to their far ends' 50% crossing, to align the switching delay runs on."""

    settings = dict(lines.CrosstalkKind.settings, aggressor_delay="mean 50% crossing of both far ends, the last one")

    @property
    def sources(self):
        return super().sources + (Aligned, RouteCrosstalkKind, timed, pwl, lines.crossing)

    def measure(self, data, point):
        figures = super().measure(data, point)
        c = point.context
        after = data["time"] >= lines.START
        rising = c["final"] > c["quiet"]
        half = lines.DELAY_SHARE * c["vdd"]
        crossings = [lines.crossing(data["time"][after], data[name][after], half, rising, f"aggressor far end {name}",
                                    last=True) for name in c["aggressors"]]
        figures["aggressor_delay_ps"] = (float(np.mean(crossings)) - lines.START - c["ramp"] / 2) * 1e12
        return figures


class RouteDelayKind(Aligned, lines.LineDelayKind):
    """A delay run of a route deck, which also gives the charge that the victim's driver sends
    into its line over the run."""

    settings = dict(lines.LineDelayKind.settings, charge="net integral of the sense source's current from the edge start")

    @property
    def sources(self):
        return super().sources + (Aligned, RouteDelayKind, timed, pwl, charge)

    def vectors(self, point):
        return super().vectors(point) + [lines.SENSE_VECTOR]

    def measure(self, data, point):
        figures = super().measure(data, point)
        figures["charge_c"] = charge(data["time"], data[lines.SENSE_VECTOR], lines.START)
        return figures


def charge(time_s, current_a, start):
    """The net charge through a branch after start, by the trapezoid rule."""
    after = time_s >= start
    if after.sum() < 2:
        raise waveform.WaveformError(f"no samples after {start:.4g} s")
    return float(np.trapezoid(current_a[after], time_s[after]))


ROUTE_CROSSTALK = RouteCrosstalkKind()
ROUTE_DELAY = RouteDelayKind()


def coupled_lines(wire, route, length, rc):
    return lines.CoupledLines(victim=route.victim, aggressor=wire.routes.aggressor, layer=route.layer,
                              spacing_um=route.spacing_um, length_um=length, segments=wire.segments[route.layer], rc=rc)


def aligned_point(wire, coupled, edge, state, skew):
    """A delay point whose aggressors' inputs start skew seconds after the victim's (before it
    where skew is negative)."""
    point = lines.delay_point(wire, coupled, edge, neighbours=state)
    offsets = {"left": max(skew, 0.0), "right": max(skew, 0.0), "victim": max(-skew, 0.0)}
    return timed(replace(point, context=dict(point.context, offsets=offsets, skew_s=skew)), point.context["window"])


def length_jobs(wire, route, length, runs, rc, cached=True, skews=None):
    """The jobs of one length, on one route deck: crosstalk points and delay points of the runs
    named, each switching run aligned by its skew in seconds."""
    skews = skews or {}
    coupled = coupled_lines(wire, route, length, rc)
    text = lines.deck(wire, coupled, sense=True)
    found = []
    directions = [direction for direction, name in CROSSTALK_RUNS.items() if name in runs]
    if directions:
        found.append(Job(name=coupled.name, kind="route_crosstalk", deck=text, template="decks/coupled_lines.sp",
                         points=[lines.crosstalk_point(wire, coupled, direction) for direction in directions],
                         options=decks.OPTIONS, cached=cached))
    points = []
    for (edge, state), name in DELAY_RUNS.items():
        if name not in runs:
            continue
        if state == "quiet":
            points.append(lines.delay_point(wire, coupled, edge))
        elif name not in skews:
            raise RouteError(f"{coupled.name}: {name} has no alignment")
        else:
            points.append(aligned_point(wire, coupled, edge, state, skews[name]))
    if points:
        found.append(Job(name=coupled.name, kind="route_delay", deck=text, template="decks/coupled_lines.sp",
                         points=points, options=decks.OPTIONS, cached=cached))
    return found


def run_names(job):
    if job.kind == "route_crosstalk":
        return [CROSSTALK_RUNS[point.label[1]] for point in job.points]
    return [DELAY_RUNS[(point.label[1], point.label[2] if len(point.label) > 2 else "quiet")] for point in job.points]


def run_deck(jobs):
    return [pool.run_job(job) for job in jobs]


class Runner:
    """evaluate([(length, runs, skews)]) of one route on the running schedule: one call per
    length, each entry's figures noted for the timing table."""

    def __init__(self, wire, route, rc, cached=True, note=None):
        self.wire, self.route, self.rc, self.cached, self.note = wire, route, rc, cached, note

    def __call__(self, requests):
        tasks = [length_jobs(self.wire, self.route, length, runs, self.rc, self.cached, skews)
                 for length, runs, skews in requests]
        answers = pool.run_calls(run_deck, tasks, what=lambda jobs: jobs[0].name,
                                 deck=lambda jobs: pool.deck_name(jobs[0]))
        found = []
        for jobs, answer in zip(tasks, answers):
            figures = {}
            for job, entries in zip(jobs, answer):
                for name, point, entry in zip(run_names(job), job.points, entries):
                    figures[name] = entry
                    if self.note:
                        self.note(job, point, entry)
            found.append(figures)
        return found


# TIMING

class Timing:
    """(run kind, time step in ps) -> runs, from the cache, transients and analysis seconds."""

    def __init__(self):
        self.rows = {}
        self.lock = threading.Lock()

    def __call__(self, job, point, entry):
        kind = "crosstalk" if job.kind == "route_crosstalk" else \
            f"delay {point.label[2] if len(point.label) > 2 else 'quiet'}"
        key = (kind, round(point.max_step * 1e12, 3))
        with self.lock:
            row = self.rows.setdefault(key, dict.fromkeys(("runs", "cached", "transients", "analysis_s"), 0))
            row["runs"] += 1
            row["cached"] += bool(entry.get("cached"))
            row["transients"] += entry["transients"]
            row["analysis_s"] += entry["analysis_s"]


# FILES

COLUMNS = ("victim", "aggressor", "layer", "spacing_um", "kind", "length_um", "binding", "passing_spacing_um",
           "noise_low_um", "noise_high_um", "slew_um", "current_um", "failing_um",
           "peak_low_um", "peak_low_pct", "peak_high_um", "peak_high_pct")
BELOW_TEXT, AT_LEAST_TEXT = "below", "at least"


def criterion_text(item, ladder):
    if item.state == BELOW:
        return f"{BELOW_TEXT} {ladder[0]:g}"
    if item.state == AT_LEAST:
        return f"{AT_LEAST_TEXT} {ladder[-1]:g}"
    return f"{item.passing_um:g}"


def record(wire, rc, limits):
    """What a routes file was made on, one line each; a reader refuses a file whose lines differ."""
    settings = wire.routes
    text = [f"corner {wire.corner} vdd {wire.vdd:g} V temp {wire.temp:g} C",
            f"drivers {' '.join(wire.drivers)}",
            f"layers {' '.join(wire.layers)} width {wire.width_um:g} um",
            f"spacings {' '.join(f'{spacing:g}' for spacing in wire.spacing_um)} um",
            f"segments {' '.join(f'{layer}={wire.segments[layer]}' for layer in wire.layers)}",
            f"receiver {wire.receiver} ramp {wire.ramp_ps:g} ps",
            f"aggressor {settings.aggressor}",
            f"ladder {' '.join(f'{length:g}' for length in settings.ladder)} um",
            f"tolerance {settings.tolerance:g} steps {settings.max_steps} flat {settings.flat_pct:g}% of vdd",
            f"noise margins low {limits.noise_low_v:.5f} V high {limits.noise_high_v:.5f} V",
            f"slew {limits.slew_ps:g} ps from 20% to 80%",
            f"current {' '.join(f'{layer}={limits.current_ma[layer]:g}' for layer in wire.layers)} mA at "
            f"{limits.rate_hz / 1e6:g} MHz"]
    for layer in wire.layers:
        for spacing in wire.spacing_um:
            figures = rc[(layer, spacing)]
            text.append(f"wire {layer} S={spacing:g} r={figures.r_ohm_per_um:.6g} cg={figures.ground_ff_per_um:.6g} "
                        f"cc={figures.coupling_ff_per_um:.6g} cgo={figures.outer_ground_ff_per_um:.6g} "
                        f"cco={figures.outer_coupling_ff_per_um:.6g}")
    return text


RECORD = "# made on: "


def write(results, path, first_line, made_on, ladder, vdd):
    text = [f"# {first_line}"] + [f"{RECORD}{line}" for line in made_on] + [",".join(COLUMNS)]
    for result in sorted(results, key=route_order):
        route, criteria = result.route, result.criteria
        peak = {name: result.peaks[name] for name in NOISE}
        vdd_pct = {name: 100 * peak[name][1] / vdd for name in NOISE}
        text.append(",".join([
            route.victim, result.aggressor, route.layer, f"{route.spacing_um:g}", result.kind,
            "" if result.length_um is None else f"{result.length_um:g}",
            result.binding, "" if result.passing_spacing_um is None else f"{result.passing_spacing_um:g}",
            *(criterion_text(criteria[name], ladder) for name in CRITERIA),
            "" if result.kind != BRACKETED else f"{criteria[result.binding].failing_um:g}",
            f"{peak['noise_low'][0]:g}", f"{vdd_pct['noise_low']:.4f}", f"{peak['noise_high'][0]:g}",
            f"{vdd_pct['noise_high']:.4f}"]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")


def route_order(result):
    return (result.route.layer, result.route.victim, result.route.spacing_um)


@dataclass(frozen=True)
class Row:
    route: Route
    aggressor: str
    kind: str
    length_um: float
    binding: str
    passing_spacing_um: float
    criteria: dict               # criterion -> its text
    failing_um: float
    peaks: dict                  # noise criterion -> (length in um, % of the vdd it was written for)


def _number(text, where, blank=False):
    if blank and text == "":
        return None
    try:
        result = float(text)
    except ValueError:
        raise RouteError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(result) or result <= 0:
        raise RouteError(f"{where}: {text!r} is not a positive length")
    return result


def read(path, wire):
    """(made-on lines, {Route: Row}) of a routes file; a garbled line is an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path}: missing (run make routes)")
    lines_of = path.read_text().splitlines()
    made_on = [line[len(RECORD):] for line in lines_of if line.startswith(RECORD)]
    body = [(number, line) for number, line in enumerate(lines_of, start=1) if line and not line.startswith("#")]
    if not body or body[0][1] != ",".join(COLUMNS):
        raise RouteError(f"{path}: the header is not {','.join(COLUMNS)}")
    ladder = wire.routes.ladder
    found = {}
    for number, line in body[1:]:
        where = f"{path}: line {number}"
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise RouteError(f"{where}: {len(cells)} fields, wanted {len(COLUMNS)}")
        row = dict(zip(COLUMNS, cells))
        route = Route(row["victim"], row["layer"], _number(row["spacing_um"], where))
        if row["kind"] not in (BRACKETED, BELOW, AT_LEAST):
            raise RouteError(f"{where}: kind {row['kind']!r} is not {BRACKETED}, {BELOW} or {AT_LEAST}")
        criteria = {}
        for name in CRITERIA:
            text = row[f"{name}_um"]
            if text not in (f"{BELOW_TEXT} {ladder[0]:g}", f"{AT_LEAST_TEXT} {ladder[-1]:g}"):
                _number(text, f"{where}: {name}_um")
            criteria[name] = text
        binding = row["binding"]
        length = _number(row["length_um"], f"{where}: length_um", blank=row["kind"] == BELOW)
        if row["kind"] == BELOW and length is not None:
            raise RouteError(f"{where}: a {BELOW} route has no length, but the file gives {length:g} um")
        if row["kind"] == AT_LEAST:
            if binding or any(not text.startswith(AT_LEAST_TEXT) for text in criteria.values()) \
                    or length != ladder[-1]:
                raise RouteError(f"{where}: an {AT_LEAST} route of {length:g} um binds {binding or 'nothing'} and has "
                                 "a criterion that fails")
        else:
            if binding not in CRITERIA:
                raise RouteError(f"{where}: binding criterion {binding!r} is not one of {', '.join(CRITERIA)}")
            wanted = f"{BELOW_TEXT} {ladder[0]:g}" if row["kind"] == BELOW else f"{length:g}"
            if criteria[binding] != wanted:
                raise RouteError(f"{where}: the binding {binding} reads {criteria[binding]!r}, not {wanted!r}")
        failing = _number(row["failing_um"], f"{where}: failing_um", blank=row["kind"] != BRACKETED)
        passing_spacing = _number(row["passing_spacing_um"], f"{where}: passing_spacing_um", blank=True)
        if passing_spacing is not None and row["kind"] != BELOW:
            raise RouteError(f"{where}: a {row['kind']} route names a passing spacing")
        peaks = {name: (_number(row[f"peak_{side}_um"], where), float(row[f"peak_{side}_pct"]))
                 for name, side in (("noise_low", "low"), ("noise_high", "high"))}
        if route in found:
            raise RouteError(f"{where}: route {route.name} stands twice")
        found[route] = Row(route, row["aggressor"], row["kind"], length, binding, passing_spacing, criteria, failing,
                           peaks)
    return made_on, found


def made_on_problems(written, wanted):
    """Each line of the configuration's record that the file does not give."""
    problems = [f"the file was made on '{have}', the configuration gives '{want}'"
                for have, want in zip(written, wanted) if have != want]
    if len(written) != len(wanted):
        problems.append(f"the file records {len(written)} lines of what it was made on, the configuration {len(wanted)}")
    return problems


# PENDING ROWS

ROUTE_ROW = "project:charts:route:"


def pending_routes(expected, written, still_open, text):
    """Every expected route that is not written, and every written route that stays open (below
    the ladder with no passing spacing), must stand on the pending list as ROUTE_ROW + its name,
    and no such row may name another route; the problems found."""
    named = {key[len(ROUTE_ROW):] for key, _ in pending.rows(text) if key.startswith(ROUTE_ROW)}
    wanted = {route.name for route in expected}
    have = {route.name for route in written}
    left = {route.name for route in still_open}
    problems = [f"{name}: no route is written, and signoff/pending has no row {ROUTE_ROW}{name}"
                for name in sorted(wanted - have - named)]
    problems += [f"{name}: below the ladder at every spacing, and signoff/pending has no row {ROUTE_ROW}{name}"
                 for name in sorted(left - named)]
    problems += [f"signoff/pending row {ROUTE_ROW}{name} names a route that is written and passes somewhere"
                 for name in sorted((named & have) - left)]
    problems += [f"signoff/pending row {ROUTE_ROW}{name} names no route of the configuration"
                 for name in sorted(named - wanted)]
    return problems


def still_open(results):
    """Written routes that stay open: below the first ladder length with no passing spacing."""
    return [result.route for result in results if result.kind == BELOW and result.passing_spacing_um is None]


# PICTURE

def size_of(driver):
    return int(driver.rsplit("_", 1)[1])


def plot(wire, results, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spacings = wire.spacing_um
    colours = plt.cm.viridis([index / max(1, len(spacings) - 1) for index in range(len(spacings))])
    figure, axes = plt.subplots(1, len(wire.layers), figsize=(6 * len(wire.layers), 5.5), squeeze=False)
    ladder = wire.routes.ladder
    for axis, layer in zip(axes[0], wire.layers):
        for spacing, colour in zip(spacings, colours):
            for family, style in (("sg13g2_inv", "-"), ("sg13g2_buf", "--")):
                points = sorted((size_of(result.route.victim), result) for result in results
                                if result.route.layer == layer and result.route.spacing_um == spacing
                                and result.route.victim.startswith(family + "_"))
                if not points:
                    continue
                sizes = [size for size, _ in points]
                lengths = [ladder[0] if result.length_um is None else result.length_um for _, result in points]
                axis.plot(sizes, lengths, style, color=colour, marker="o", markersize=3,
                          label=f"S = {spacing:g} um" if family == "sg13g2_inv" else None)
                for size, result in points:
                    if result.kind == BELOW:
                        axis.plot([size], [ladder[0]], "v", color=colour, markersize=8)
                    elif result.kind == AT_LEAST:
                        axis.plot([size], [ladder[-1]], "^", color=colour, markersize=8)
        axis.set_xscale("log", base=2)
        axis.set_yscale("log")
        axis.set_xticks([1, 2, 4, 8, 16], ["1", "2", "4", "8", "16"])
        axis.set_ylim(ladder[0] / 1.5, ladder[-1] * 1.5)
        axis.set_xlabel("driver size (sg13g2_inv_N solid, sg13g2_buf_N dashed)")
        axis.set_ylabel("longest route (um)")
        axis.set_title(f"{layer}, both aggressors {wire.routes.aggressor}\n"
                       f"up triangle: at least {ladder[-1]:g} um; down triangle: below {ladder[0]:g} um", fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    charts.save_small(figure, path)
    plt.close(figure)


# REPORT

def length_text(result, ladder):
    if result.kind == BELOW:
        spacing = "no spacing passes" if result.passing_spacing_um is None else \
            f"passes at {result.passing_spacing_um:g} um"
        return f"below {ladder[0]:g} ({spacing})"
    if result.kind == AT_LEAST:
        return f"at least {result.length_um:g}"
    return f"{result.length_um:g}"


def route_table(wire, results):
    ladder = wire.routes.ladder
    text = ["| Victim | Layer | S (um) | Longest route (um) | Binding | noise_low (um) | noise_high (um) | slew (um) | "
            "current (um) | Peak noise low (um, % of vdd) | Peak noise high (um, % of vdd) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in sorted(results, key=route_order):
        route = result.route
        peaks = {name: f"{result.peaks[name][0]:g}, {100 * result.peaks[name][1] / wire.vdd:.1f}" for name in NOISE}
        text.append(f"| {route.victim} | {route.layer} | {route.spacing_um:g} | {length_text(result, ladder)} | "
                    f"{result.binding or 'none'} | "
                    + " | ".join(criterion_text(result.criteria[name], ladder) for name in CRITERIA)
                    + f" | {peaks['noise_low']} | {peaks['noise_high']} |")
    return text


def write_report(wire, limits, margins, results, errors, timing, record_of, when, elapsed, path):
    routes = wire.routes
    kinds = {kind: sum(result.kind == kind for result in results) for kind in (BRACKETED, BELOW, AT_LEAST)}
    binding = {name: sum(result.binding == name for result in results) for name in CRITERIA}
    text = [f"<!-- Generated by {COMMAND}, {when} -->", "# Longest routes", "",
            f"The longest route of each of {len(wire.drivers)} sg13g2_stdcell drivers on {' and '.join(wire.layers)} at "
            f"each of {len(wire.spacing_um)} spacings, at {wire.corner}: the shortest length at which a criterion "
            f"fails, found by bisection on ln L to {100 * routes.tolerance:g}% with direct transients of the "
            f"coupled-line deck. Both aggressors are driven by {routes.aggressor} in every run. Each route first runs "
            f"a ladder of {len(routes.ladder)} lengths ({', '.join(f'{length:g}' for length in routes.ladder)} um), "
            "searches the length of peak noise of each direction around the ladder's largest, and bisects each "
            "criterion below its first failing length. The table is charts/routes.csv and the picture "
            "charts/routes.png.", "",
            "## Criteria", "",
            "| Criterion | Figure | Limit |", "|---|---|---|",
            f"| noise_low | peak at the victim's far end, victim low, both aggressors rising | NM_L of {wire.receiver}, "
            f"{1000 * limits.noise_low_v:.1f} mV ({margins['nm_low_pct']:.2f}% of vdd) |",
            f"| noise_high | peak at the victim's far end, victim high, both aggressors falling | NM_H of "
            f"{wire.receiver}, {1000 * limits.noise_high_v:.1f} mV ({margins['nm_high_pct']:.2f}% of vdd) |",
            f"| slew | far-end 20% to 80% slew, worst of both edges with the aggressors quiet, switching with and "
            "against the victim, the switching ones aligned so that their far ends cross 50% with the victim's in its "
            f"quiet run | {limits.slew_ps:g} ps |",
            f"| current | charge the victim's driver sends into its line over one edge, worst of the same six runs, "
            f"times {limits.rate_hz / 1e6:g} MHz | "
            + ", ".join(f"{layer} {limits.current_ma[layer]:g} mA" for layer in wire.layers) + " |", "",
            "The noise margins come from the DC transfer curve of the receiver at its unity-gain points. The slew limit "
            "and the line currents come from config/limits.toml with their sources.", "",
            "## Routes", "",
            f"{len(results)} routes written: {kinds[BRACKETED]} bracketed, {kinds[AT_LEAST]} at least "
            f"{routes.ladder[-1]:g} um, {kinds[BELOW]} below {routes.ladder[0]:g} um. Binding: "
            + ", ".join(f"{name} {count}" for name, count in binding.items()) + ". A criterion's own length is its "
            "bisection's passing end.", ""]
    text += route_table(wire, results)
    if errors:
        text += ["", "## Routes not written", "", "| Route | Error |", "|---|---|"]
        text += [f"| {route.name} | {message} |" for route, message in sorted(errors.items(), key=lambda item:
                                                                                   (item[0].layer, item[0].victim,
                                                                                    item[0].spacing_um))]
    text += ["", "## Runs", "",
             "Each run kind at the time step it ran with. A figure read from the cache carries the transients and "
             "analysis time of the run that made it.", ""]
    text += charts.timing_table(timing.rows)
    text += ["", f"This run: {schedule.summary(record_of)}. The whole command took {elapsed:.0f} s of wall time, the "
                 "field solution and the transfer curve included.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))


# COMMAND

def margins_of(wire):
    return transfer.noise_margin(wire)


def wire_figures(wire):
    return charts.wire_figures(wire, wire.layers, kit_stack(wire), list(wire.spacing_um))


def every_route(wire, drivers=None):
    return [Route(victim, layer, spacing) for layer in wire.layers for victim in (drivers or wire.drivers)
            for spacing in wire.spacing_um]


def tenth(count, total):
    """Whether count is the first count of a new tenth of total, short of the whole."""
    return count < total and 10 * count // total > 10 * (count - 1) // total


def run_routes(wire, routes, rc, limits, build, count, timing):
    """Every route as a flow of one schedule: (results, {route: error message}, record). The
    ladders go first, as the bulk of the work; each route's search then goes ahead of them."""
    results, errors = [], {}
    counts = {"ladders": 0, "routes": 0}
    lock = threading.Lock()

    def counted(name):
        with lock:
            counts[name] += 1
            if tenth(counts[name], len(routes)):
                say(f"{counts[name]} of {len(routes)} {name} done")

    def flow(route):
        def body():
            runner = Runner(wire, route, rc[(route.layer, route.spacing_um)], note=timing)
            probe = Probe(runner)
            try:
                with schedule.step("route ladder", schedule.BULK):
                    probe.get([(length, RUNS) for length in wire.routes.ladder])
                counted("ladders")
                with schedule.step("route search", schedule.CHAIN):
                    result = search(route, probe, wire, limits)
            except (RouteError, LimitError, SimulationError, waveform.WaveformError, WorkerDied) as err:
                with lock:
                    errors[route] = str(err)
                say(f"{route.name}: not written: {err}")
            else:
                with lock:
                    results.append(result)
            counted("routes")
        return body

    outcomes, record_of = schedule.run_flows([(pool.label(), flow(route)) for route in routes], build, count)
    for outcome in outcomes:
        if isinstance(outcome, BaseException):
            raise outcome
    return passing_spacings(results), errors, record_of


def main(argv=None):
    parser = argparse.ArgumentParser(prog="routes", description="the longest route of every chart driver, layer "
                                                                "and spacing, by bisection on direct transients")
    parser.add_argument("--csv", default=str(ROUTES))
    parser.add_argument("--png", default=str(PICTURE))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--config", default=str(settings_module.PATH))
    parser.add_argument("--drivers", nargs="*", help="only these victims (a study; the files are written for them)")
    parser.add_argument("--build", help="build folder of the runs and their cache (default build/)")
    args = parser.parse_args(argv)
    began = time.monotonic()
    pool.set_label("routes")
    build = schedule.build_folder(args.build)
    try:
        wire = settings_module.load(args.config)
        for driver in args.drivers or ():
            wire.driver(driver)
        rules = load_rules()
        route_rules(wire, rules)
        say(f"field solution of {' and '.join(wire.layers)} at the grid spacings")
        rc = wire_figures(wire)
        say(f"noise margins of {wire.receiver}")
        margins = schedule.alone(lambda: margins_of(wire), build, 1)
        limits = limits_of(wire, margins, rules)
        routes = every_route(wire, args.drivers)
        say(f"{len(routes)} routes, ladder of {len(wire.routes.ladder)} lengths with {len(RUNS)} runs each, "
            f"aggressors {wire.routes.aggressor}")
        timing = Timing()
        results, errors, record_of = run_routes(wire, routes, rc, limits, build, pool.workers(), timing)
        when = f"commit {commit()}, {date.today().isoformat()}"
        made_on = record(wire, rc, limits)
        write(results, args.csv, f"Generated by {COMMAND}, {when}", made_on, wire.routes.ladder, wire.vdd)
        plot(wire, results, Path(args.png), f"longest route of each driver, {wire.corner}, "
                                            f"generated by {COMMAND} at {when}")
        write_report(wire, limits, margins, results, errors, timing, record_of, when, time.monotonic() - began,
                     Path(args.report))
    except (ConfigError, RouteError, SimulationError, field.FieldError, ItfError, KitError, chart.ChartError,
            waveform.WaveformError) as err:
        print(f"routes: {err}", file=sys.stderr)
        return 2
    problems = pending_routes(routes, [result.route for result in results], still_open(results),
                              pending.PENDING.read_text())
    for problem in problems:
        print(f"routes: {problem}", file=sys.stderr)
    say(f"{len(results)} routes written to {args.csv}, {len(errors)} not written; picture {args.png}, report "
        f"{args.report}; {schedule.summary(record_of)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
