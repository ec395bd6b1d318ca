import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.kit import KitError
from nadir_load.pads import decks, waveform
from nadir_load.pads.arcs import START, drive_ohm, first_window, max_step, ramp_of

BRANCHES = ("pull_up", "pull_down")
VECTORS = {"pull_up": "v.xdut.vprobe_pull_up#branch", "pull_down": "v.xdut.vprobe_pull_down#branch",
           "pad": "@cload[i]"}
CLAMPS = {"pull_up": ("sg13g2_Clamp_P", "iovdd"), "pull_down": ("sg13g2_Clamp_N", "iovss")}
EDGE_SLEW_NS = 0.2           # the c2p edge of every current run
SETTLE_PERIODS = 2
MEASURED_PERIODS = 3
STATIC_SHARE = 0.002         # a settled branch carries less than this share of its peak


class CurrentError(RuntimeError):
    pass


# PROBED NETLIST

def probed_view(text, cell_name):
    """The netlist view with a zero-volt source between each output clamp and its rail, so the
    one-way branch currents can be read: iovdd into the pull-up clamp, the pull-down clamp into iovss."""
    lines = text.splitlines()
    ports = {}
    for line in lines:
        match = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell_name}\s", line, re.IGNORECASE))
    except StopIteration:
        raise KitError(f"netlist view has no subckt {cell_name}") from None
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    body = lines[start + 1:end]
    added = []
    for branch, (prefix, rail) in CLAMPS.items():
        found = [i for i, line in enumerate(body) if line.split() and line.split()[-1].startswith(prefix)]
        if len(found) != 1:
            raise KitError(f"{cell_name}: {len(found)} instances of a {prefix}* clamp, not one")
        words = body[found[0]].split()
        master = words[-1]
        if master not in ports or rail not in ports[master]:
            raise KitError(f"{cell_name}: clamp {master} has no port {rail}")
        position = 1 + ports[master].index(rail)
        node = f"{rail}_{branch}"
        words[position] = node
        body[found[0]] = " ".join(words)
        if branch == "pull_up":
            added.append(f"vprobe_{branch} {rail} {node} 0")
        else:
            added.append(f"vprobe_{branch} {node} {rail} 0")
    return "\n".join(lines[:start + 1] + body + added + lines[end:]) + "\n"


def write_probed(cell, folder=None):
    view = decks.netlist_path(cell.name, folder)
    path = decks.probed_path(cell.name, folder)
    text = probed_view(view.read_text(), cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


# RUNS

def output_arc(cell):
    arcs = [arc for arc in cell.arcs if arc.pin == cell.pad_pin and arc.timing_type == "combinational"]
    if len(arcs) != 1:
        raise CurrentError(f"{cell.name}: no single combinational arc into {cell.pad_pin}")
    return arcs[0]


def branch_deck(cell, corner, arc, folder=None):
    levels = dict(arc.sides[0])
    ties = decks.tie_lines(cell, corner, levels)
    return decks.fill("branch", cell, corner, arc.related, arc.pin, ties=ties,
                      netlist_folder=Path(folder or decks.NETLISTS), probed=str(write_probed(cell, folder)))


def _context(cell, corner, arc, load_pf):
    return {"pin": arc.pin, "in_rail": corner.rail(cell.rail_of(arc.related)),
            "out_rail": corner.rail(cell.rail_of(arc.pin)), "load_pf": load_pf, "ramp": ramp_of(EDGE_SLEW_NS)}


def edge_point(cell, corner, arc, load_pf, edge, window=None):
    """One c2p edge from a settled state, long enough for every branch to settle."""
    context = _context(cell, corner, arc, load_pf)
    context.update(edge=edge, window=window or 2 * first_window(cell, corner, EDGE_SLEW_NS, load_pf, arc))
    low, high = (0, context["in_rail"]) if edge == "rise" else (context["in_rail"], 0)
    ramp = context["ramp"]
    stop = round(START + ramp + context["window"], 12)
    step = max_step(cell, corner, load_pf, arc)
    return Point(label=(load_pf, edge), stop=stop, max_step=step,
                 alters=(f"alter @vin[pulse] = [ {low:g} {high:g} {START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]",
                         f"alter cload = {load_pf:g}p"),
                 analysis=f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", context=dict(context, stop=stop))


def toggle_point(cell, corner, arc, load_pf, rate_hz):
    period = 1 / rate_hz
    context = _context(cell, corner, arc, load_pf)
    ramp = context["ramp"]
    stop = round(START + (SETTLE_PERIODS + MEASURED_PERIODS) * period, 12)
    step = max_step(cell, corner, load_pf, arc)
    high = period / 2 - ramp
    return Point(label=(load_pf, "toggle", rate_hz), stop=stop, max_step=step,
                 alters=(f"alter @vin[pulse] = [ 0 {context['in_rail']:g} {START:.6g} {ramp:.6g} {ramp:.6g} "
                         f"{high:.6g} {period:.6g} ]", f"alter cload = {load_pf:g}p"),
                 analysis=f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                 context=dict(context, stop=stop, period=period))


class BranchKind:
    """What the charge and toggle runs share: the saved vectors, and a smaller step on a retry."""

    def vectors(self, point):
        return [point.context["pin"]] + list(VECTORS.values())

    def restep(self, point):
        step = point.max_step * 0.8
        return replace(point, max_step=step, analysis=f"tran {step:.4g} {point.stop:.6g} 0 {step:.4g}")


class ChargeKind(BranchKind):
    """Charge that each branch and the pad terminal carry over one settled edge, in pC, less
    the static current at the end of the run."""

    settings = {"slew_ns": EDGE_SLEW_NS, "static_share": STATIC_SHARE, "start": START}

    @property
    def sources(self):
        return (BranchKind, ChargeKind, edge_point, _context, first_window, max_step, drive_ohm)

    def extend(self, point):
        return _longer(point)

    def measure(self, data, point):
        c = point.context
        time = data["time"]
        target = c["out_rail"] if c["edge"] == "rise" else 0.0
        if not waveform.settled(time, data[c["pin"]], c["stop"], target, c["out_rail"]):
            raise Unsettled(f"pad at {data[c['pin']][-1]:.3g} V at {c['stop']:.3g} s")
        figures = {}
        for name, vector in VECTORS.items():
            current = np.asarray(data[vector])
            peak = np.max(np.abs(current))
            static = current[-1]
            if name != "pad" and abs(static) > STATIC_SHARE * peak:
                raise Unsettled(f"{name} still carries {static:.3g} A at the end of the run")
            figures[f"{name}_pc"] = waveform.charge(time, current - static, START, c["stop"]) * 1e12
        return figures


def _longer(point):
    window = 2 * point.context["window"]
    stop = round(START + point.context["ramp"] + window, 12)
    context = dict(point.context, window=window, stop=stop)
    return replace(point, stop=stop, context=context,
                   analysis=f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}")


class ToggleKind(BranchKind):
    """Peak, average and RMS of each branch and of the pad terminal over the measured periods, in mA.
    A toggle run crosses a source corner every half period, and the 30 mA pad at 1.8 V stopped on
    a timestep too small at one of them with a 4 ps step and ran with 3 ps and 5 ps, so any such
    failure is run again with a smaller step."""

    restep_anywhere = True

    settings = {"settle_periods": SETTLE_PERIODS, "measured_periods": MEASURED_PERIODS, "slew_ns": EDGE_SLEW_NS}

    @property
    def sources(self):
        return (BranchKind, ToggleKind, toggle_point, _context, max_step, drive_ohm, statistics)

    def extend(self, point):
        return None

    def measure(self, data, point):
        c = point.context
        begin = START + SETTLE_PERIODS * c["period"]
        figures = {}
        for name, vector in VECTORS.items():
            peak, average, rms = statistics(data["time"], np.asarray(data[vector]), begin, c["stop"])
            figures.update({f"{name}_peak_ma": peak * 1e3, f"{name}_average_ma": average * 1e3,
                            f"{name}_rms_ma": rms * 1e3})
        return figures


def statistics(time, current, begin, end):
    """Largest magnitude, mean and root mean square over [begin, end], by the trapezoid rule on the
    simulator's own time points."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise waveform.WaveformError(f"no samples between {begin:.4g} and {end:.4g}")
    t, i = time[inside], current[inside]
    span = t[-1] - t[0]
    average = np.trapezoid(i, t) / span
    rms = math.sqrt(np.trapezoid(i * i, t) / span)
    return float(np.max(np.abs(i))), float(average), rms


CHARGE = ChargeKind()
TOGGLE = ToggleKind()


def charge_job(cell, corner, loads_pf, folder=None):
    arc = output_arc(cell)
    return Job(name=f"branch charge {cell.name} {corner.name}", kind="charge", template="decks/branch.sp",
               deck=branch_deck(cell, corner, arc, folder),
               points=[edge_point(cell, corner, arc, load, edge) for load in loads_pf for edge in ("rise", "fall")],
               options=decks.OPTIONS)


def toggle_job(cell, corner, load_pf, rate_hz, folder=None):
    arc = output_arc(cell)
    return Job(name=f"branch toggle {cell.name} {corner.name}", kind="toggle", template="decks/branch.sp",
               deck=branch_deck(cell, corner, arc, folder), points=[toggle_point(cell, corner, arc, load_pf, rate_hz)],
               options=decks.OPTIONS)


# CHARGE FIT AND CURRENT-LIMITED LOAD

def fit(charges, loads_pf):
    """Per-period charge of each branch, Q = Q0 + k C, from the rise and fall runs at two loads.
    charges: figures of the charge job, two edges per load in job order."""
    if len(loads_pf) != 2 or loads_pf[0] == loads_pf[1] or len(charges) != 4:
        raise CurrentError("a charge fit needs one rise and one fall run at each of two different loads")
    per_period = [{branch: charges[2 * index][f"{branch}_pc"] + charges[2 * index + 1][f"{branch}_pc"]
                   for branch in BRANCHES} for index in range(2)]
    found = {}
    for branch in BRANCHES:
        slope = (per_period[1][branch] - per_period[0][branch]) / (loads_pf[1] - loads_pf[0])
        if not slope > 0:
            raise CurrentError(f"{branch}: charge per period does not grow with load ({slope:.4g} pC/pF)")
        found[branch] = {"q0_pc": per_period[0][branch] - slope * loads_pf[0], "k_pc_per_pf": slope}
    return found


def limited_load_pf(q0_pc, slope, limit_ma, rate_hz):
    """The load at which a branch's average current Q(C) f reaches its limit."""
    return (limit_ma * 1e-3 / rate_hz * 1e12 - q0_pc) / slope


SOLVE_SHARE = 0.01           # the branch's average current at its load within 1% of its limit
SOLVE_STEPS = 6


def solve_load(branch, first, limit_ma, rate_hz, charge_at, what=""):
    """The load at which a branch's average current meets its limit, by secant steps on direct
    runs from the fit at the first loads. Charge is not linear in load over a decade (the
    crowbar share falls as the load grows), so the fit alone misses a far load by some 10%.
    first: [(load, charge per period)] at the two fitted loads. Returns the load, the local
    fit through the last two runs, and the runs."""
    target = limit_ma * 1e-3 / rate_hz * 1e12
    points = list(first)
    for _ in range(SOLVE_STEPS):
        (c0, q0), (c1, q1) = points[-2], points[-1]
        slope = (q1 - q0) / (c1 - c0)
        if not slope > 0:
            raise CurrentError(f"{what} {branch}: charge per period does not grow with load ({slope:.4g} pC/pF)")
        load = limited_load_pf(q1 - slope * c1, slope, limit_ma, rate_hz)
        if not load > 0:
            raise CurrentError(f"{what} {branch}: the branch exceeds its {limit_ma:g} mA at any load")
        charge = charge_at(load)
        points.append((load, charge))
        if abs(charge / target - 1) <= SOLVE_SHARE:
            (c0, q0), (c1, q1) = points[-2], points[-1]
            slope = (q1 - q0) / (c1 - c0)
            return load, {"q0_pc": q1 - slope * c1, "k_pc_per_pf": slope}, points
    raise CurrentError(f"{what} {branch}: {SOLVE_STEPS} secant steps left the current "
                       f"{points[-1][1] / target - 1:+.1%} from its limit")


def cell_currents(cell, corner, transition_pf, rules, conductors, run=None, folder=None):
    """Charge fit at half and all of the transition-limited load, each branch's current-limited load,
    and the toggle run at the pin's resulting max_capacitance."""
    from nadir_load.engine.pool import run_all
    from nadir_load.limits.conductors import branch_limit_ma
    from nadir_load.limits.rules import toggle_rate_hz
    run = run or run_all
    rate = toggle_rate_hz(rules)
    loads = [transition_pf / 2, transition_pf]
    charges = run([charge_job(cell, corner, loads, folder)])[0]
    fits = fit(charges, loads)
    branches = {}
    for branch in BRANCHES:
        limit, element = branch_limit_ma(cell.name, branch, conductors, rules)

        def charge_at(load, branch=branch):
            rise, fall = run([charge_job(cell, corner, [load], folder)])[0]
            return rise[f"{branch}_pc"] + fall[f"{branch}_pc"]

        first = [(load, fits[branch]["q0_pc"] + fits[branch]["k_pc_per_pf"] * load) for load in loads]
        load, local, points = solve_load(branch, first, limit, rate, charge_at, f"{cell.name} {corner.name}")
        named = f"{element.what}, {element.layer}" + (f" {element.width_um:g} um" if element.width_um else "")
        branches[branch] = dict(local, fitted=fits[branch], limit_ma=limit, load_pf=load, runs=points[2:],
                                limiting_element=f"{named}, share {element.share:.4g}")
    criteria = {"transition": transition_pf, **{branch: branches[branch]["load_pf"] for branch in BRANCHES}}
    binding = min(criteria, key=criteria.get)
    if criteria[binding] <= 0:
        raise CurrentError(f"{cell.name} {corner.name}: the {binding} branch exceeds its limit at any load")
    toggle = run([toggle_job(cell, corner, criteria[binding], rate, folder)])[0][0]
    toggle = {key: value for key, value in toggle.items() if key.endswith("_ma")}
    per_mhz = {key.replace("_ma", "_ma_per_mhz"): value / (rate / 1e6) for key, value in toggle.items()
               if "_average_" in key}
    return {"rate_hz": rate, "loads_pf": loads, "branches": branches, "criteria_pf": criteria,
            "binding": binding, "limit_pf": criteria[binding], "toggle": toggle, "per_mhz": per_mhz,
            "charges": [{key: value for key, value in entry.items() if key.endswith("_pc")} for entry in charges]}
