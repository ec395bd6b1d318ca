import argparse
import sys
import threading
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from nadir_load import pending
from nadir_load.config import ConfigError
from nadir_load.engine import pool, schedule
from nadir_load.engine.executor import WorkerDied
from nadir_load.engine.session import SimulationError
from nadir_load.interconnect import chart, charts, field, routes, settings as settings_module
from nadir_load.interconnect.itf import ItfError
from nadir_load.interconnect.routes import AT_LEAST, BELOW, BRACKETED, CRITERIA, CRITERION_RUNS, NOISE, RUNS, RouteError
from nadir_load.kit import KitError
from nadir_load.limits.rules import load_rules
from nadir_load.pads import waveform
from nadir_load.report import commit

COMMAND = "make routecheck (python -m nadir_load.interconnect.route_check)"
REPORT = chart.CHARTS / "route_check.md"


def say(text):
    schedule.say(f"routecheck: {text}")


# WHAT EACH KIND MUST SHOW

@dataclass(frozen=True)
class Probe:
    """One length of one route's deck with the runs it needs, and what the route's kind says of it:
    every criterion passes (must_fail empty), or the criterion named in must_fail fails."""
    route: routes.Route          # whose deck: the spacing may be the passing spacing of a row
    length_um: float
    runs: tuple
    must_fail: str = ""
    what: str = ""


def probes(row, wire):
    """The fresh runs that hold a written route to its kind: a bracketed route passes at its length
    and its binding criterion fails the given share past it; an at-least route passes at every
    ladder length and at both noise peaks; a below route's binding criterion fails at the ladder's
    first length, and every criterion passes there at the spacing it names."""
    settings = wire.routes
    route = row.route
    if row.kind == BRACKETED:
        past = routes.length_of(row.length_um * (1 + settings.past))
        return [Probe(route, row.length_um, RUNS, what="at its length"),
                Probe(route, past, CRITERION_RUNS[row.binding], row.binding,
                      f"{100 * settings.past:g}% past it, at {past:g} um")]
    if row.kind == AT_LEAST:
        found = [Probe(route, length, RUNS, what=f"ladder length {length:g} um") for length in settings.ladder]
        found += [Probe(route, row.peaks[name][0], CRITERION_RUNS[name], what=f"{name} peak at {row.peaks[name][0]:g} um")
                  for name in NOISE]
        return found
    found = [Probe(route, settings.ladder[0], CRITERION_RUNS[row.binding], row.binding,
                   f"ladder length {settings.ladder[0]:g} um")]
    if row.passing_spacing_um is not None:
        other = routes.Route(route.victim, route.layer, row.passing_spacing_um)
        found.append(Probe(other, settings.ladder[0], RUNS,
                           what=f"{settings.ladder[0]:g} um at the named spacing {row.passing_spacing_um:g} um"))
    return found


def verdict(probe, figures, limits, layer):
    """(passed, detail) of one probe from its figures."""
    if probe.must_fail:
        value = routes.value(probe.must_fail, figures, limits.rate_hz)
        limit = limits.of(probe.must_fail, layer)
        return value >= limit, f"{probe.must_fail} {value:.6g} against {limit:.6g}, must reach it"
    failed = [name for name in CRITERIA if all(run in figures for run in CRITERION_RUNS[name])
              and routes.fails(name, figures, limits, layer)]
    checked = [name for name in CRITERIA if all(run in figures for run in CRITERION_RUNS[name])]
    if not checked:
        raise RouteError(f"{probe.route.name}: no criterion has its runs at {probe.length_um:g} um")
    detail = ", ".join(f"{name} {routes.value(name, figures, limits.rate_hz):.6g} against "
                       f"{limits.of(name, layer):.6g}" for name in checked)
    return not failed, (f"fails {', '.join(failed)}: " if failed else "") + detail


# COMMAND

def sample_rows(rows, wire):
    """The written rows of CI's sample drivers on every layer and spacing, in route order."""
    wanted = [route for route in routes.every_route(wire, wire.sample)]
    return [rows[route] for route in wanted if route in rows]


def run_probes(wire, all_probes, rc, build, count, timing=None):
    """Figures of every probe, fresh and uncached, on one schedule, and the schedule's record: the
    probes of one deck's route share a flow, so a switching run's alignment runs once for its length."""
    by_route = {}
    for index, probe in enumerate(all_probes):
        by_route.setdefault(probe.route, []).append(index)
    found = [None] * len(all_probes)
    total = sum(len(probe.runs) for probe in all_probes)
    counts = {"runs": 0}
    lock = threading.Lock()

    def flow(route, indices):
        def body():
            probe = routes.Probe(routes.Runner(wire, route, rc[(route.layer, route.spacing_um)], cached=False,
                                               note=timing))
            answers = probe.get([(all_probes[index].length_um, all_probes[index].runs) for index in indices])
            for index, figures in zip(indices, answers):
                found[index] = figures
            with lock:
                before = counts["runs"]
                counts["runs"] += sum(len(all_probes[index].runs) for index in indices)
                if counts["runs"] < total and 10 * counts["runs"] // total > 10 * before // total:
                    say(f"{counts['runs']} of {total} checked runs done")
        return body

    outcomes, record = schedule.run_flows([(pool.label(), flow(route, indices))
                                           for route, indices in by_route.items()], build, count)
    for outcome in outcomes:
        if isinstance(outcome, BaseException):
            raise outcome
    return found, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="route_check", description="the written routes of CI's chart sample held "
                                                                     "to their kinds by fresh direct runs")
    parser.add_argument("--routes", default=str(routes.ROUTES))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--config", default=str(settings_module.PATH))
    args = parser.parse_args(argv)
    pool.set_label("routecheck")
    build = schedule.build_folder()
    try:
        wire = settings_module.load(args.config)
        rules = load_rules()
        routes.route_rules(wire, rules)
        made_on, rows = routes.read(args.routes, wire)
        every = routes.every_route(wire)
        open_rows = [route for route, row in rows.items() if row.kind == BELOW and row.passing_spacing_um is None]
        problems = routes.pending_routes(every, list(rows), open_rows, pending.PENDING.read_text())
        unknown = [route.name for route in rows if route not in every]
        if unknown:
            problems.append(f"{args.routes} holds routes that the configuration does not chart: {', '.join(unknown)}")
        if problems:
            raise RouteError("; ".join(problems))
        say(f"field solution of {' and '.join(wire.layers)} at the grid spacings")
        rc = routes.wire_figures(wire)
        margins = schedule.alone(lambda: routes.margins_of(wire), build, 1)
        limits = routes.limits_of(wire, margins, rules)
        differences = routes.made_on_problems(made_on, routes.record(wire, rc, limits))
        if differences:
            raise RouteError(f"{args.routes}: " + "; ".join(differences) + " (run make routes)")
        sample = sample_rows(rows, wire)
        checks = [(row, probe) for row in sample for probe in probes(row, wire)]
        say(f"{len(sample)} routes of {', '.join(wire.sample)}, {len(checks)} lengths, "
            f"{sum(len(probe.runs) for _, probe in checks)} fresh runs")
        timing = routes.Timing()
        figures, record = run_probes(wire, [probe for _, probe in checks], rc, build, pool.workers(), timing)
    except (ConfigError, RouteError, SimulationError, field.FieldError, ItfError, KitError, waveform.WaveformError,
            pending.PendingError, WorkerDied) as err:
        print(f"routecheck: {err}", file=sys.stderr)
        return 2

    verdicts = []
    for (row, probe), found in zip(checks, figures):
        passed, detail = verdict(probe, found, limits, row.route.layer)
        verdicts.append((row, probe, passed, detail))
    when = f"commit {commit()}, {date.today().isoformat()}"
    text = [f"<!-- Generated by {COMMAND}, {when} -->", "# Route check of CI's chart sample", "",
            f"The routes of {', '.join(wire.sample)} in {args.routes}, held to their kinds by fresh runs with no "
            "cache: a bracketed route passes at its length and its binding criterion fails "
            f"{100 * wire.routes.past:g}% past it; an at-least route passes at every ladder length and at both noise "
            "peaks; a below route's binding criterion fails at the first ladder length, and every criterion passes "
            "there at the spacing it names.", "",
            "| Route | Kind | Length (um) | Binding | Check | Verdict | Figures |", "|---|---|---|---|---|---|---|"]
    for row, probe, passed, detail in verdicts:
        length = "" if row.length_um is None else f"{row.length_um:g}"
        text.append(f"| {row.route.name} | {row.kind} | {length} | {row.binding or 'none'} | {probe.what} | "
                    f"{'pass' if passed else 'FAIL'} | {detail} |")
    text += ["", "## Runs", ""] + charts.timing_table(timing.rows) + ["", f"This run: {schedule.summary(record)}."]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(text) + "\n")
    failed = [item for item in verdicts if not item[2]]
    for row, probe, _, detail in failed:
        length = "below the ladder" if row.length_um is None else f"{row.length_um:g} um"
        print(f"routecheck: route check failed: {row.route.name} ({row.kind}, {length}) {probe.what}: {detail}",
              file=sys.stderr)
    left = [row.route.name for row in sample if row.kind == BELOW and row.passing_spacing_um is None]
    say(f"{len(sample)} routes, {len(verdicts)} checks, {len(failed)} failed"
        + (f"; below the ladder at every spacing, on the pending list: {', '.join(left)}" if left else "")
        + f"; every check in {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
