import math
from dataclasses import replace

import numpy as np

from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.pads import decks, waveform

START = 0.5e-9               # input edge start, after the operating point
SLEW_TO_RAMP = 1 / 0.8       # a 10%-90% slew of s is a 0-100% ramp of s / 0.8
STEP_PER_EDGE = 40           # time steps across the fastest output edge
STEPS = (2e-12, 2.5e-12, 4e-12, 5e-12, 10e-12, 20e-12)
GRAIN = 100e-12              # stop times are whole multiples of this, so keys repeat
RESTEP = 0.8
NOMINAL_VDDIO = 3.3

# Three-state arcs. The enable arc's pull holds the pad at the far rail through the
# operating point and lets go 0.3 ns before the input ramp starts, as signoff's own
# enable runs do. The disable arc's pull stays on, ten drive resistances to the far rail.
HOLD_SIEMENS = 0.01
RELEASE = (0.1e-9, 0.2e-9)
PULL_PER_DRIVE = 10
DEPARTURE = 0.1              # share of the swing by which a released pad has left its level
DRIVEN_SHARE = 0.2           # a driven pad lies this close to its rail against the pull
FLOAT_SHARE = 0.1            # an enable run's floating pad lies this close to the pull's rail

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def runs_of(arc):
    """What each edge of a point is run for. A disable arc runs its delay and, as its transition,
    the enable edge that ends the float (doc/method.rst)."""
    return ("delay", "transition") if arc.timing_type == "three_state_disable" else ("edge",)


def ramp_of(slew_ns):
    return slew_ns * 1e-9 * SLEW_TO_RAMP


def drive_ohm(cell, corner, arc=None):
    if arc is not None and arc.drive_ohm:
        return arc.drive_ohm     # a core-side driver, on vdd at every corner
    # drive_ohm is set at 3.3 V; the output stage weakens steeply as vddio drops
    return cell.drive_ohm * (NOMINAL_VDDIO / corner.vddio) ** 1.5


def first_window(cell, corner, slew_ns, load_pf, arc=None, run="edge"):
    # about six RC of the output stage after the input ramp
    window = 1.5e-9 + slew_ns * 1e-9 + 6 * drive_ohm(cell, corner, arc) * load_pf * 1e-12
    if run == "delay":
        window += 0.3 * PULL_PER_DRIVE * drive_ohm(cell, corner, arc) * load_pf * 1e-12
    return window


def max_step(cell, corner, load_pf, arc=None):
    """Largest time step, from the fastest output edge expected at this load."""
    edge = 0.15e-9 + 2.2 * drive_ohm(cell, corner, arc) * load_pf * 1e-12
    fitting = [step for step in STEPS if step <= edge / STEP_PER_EDGE]
    return fitting[-1] if fitting else STEPS[0]


def tied_pins(cell, arc):
    return [pin for pin in cell.inputs if pin not in (arc.related, arc.pin)]


def arc_point(cell, corner, arc, slew_ns, load_pf, edge, step_scale=1, side=0, run="edge"):
    """One input edge from a settled operating point; the inner nodes of the
    level shifter settle for several ns after the pad does, so a second edge
    in the same run would start from a state that an STA tool never sees.

    edge is the input edge of a combinational arc and the output edge of a
    three-state arc (for a disable arc, rise is 0 to Z and fall is 1 to Z).
    run is "edge", or for a disable arc "delay" or "transition"; a disable arc's
    transition run is the enable edge to the level the pull would take the pad to."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    out_rail = corner.rail(cell.rail_of(arc.pin))
    levels = dict(arc.sides[side])
    pull = None
    if arc.timing_type == "combinational":
        input_rises = edge == "rise"
        output_rises = input_rises == (arc.timing_sense == "positive_unate")
    elif arc.timing_type == "three_state_enable" or run == "transition":
        input_rises = cell.enable_rises(arc.pin)
        output_rises = edge == "rise"
        levels[arc.data] = int(output_rises)
        pull = {"rail": 0.0 if output_rises else out_rail, "siemens": HOLD_SIEMENS, "release": RELEASE}
    else:
        input_rises = not cell.enable_rises(arc.pin)
        output_rises = edge == "rise"
        levels[arc.data] = int(not output_rises)
        pull = {"rail": out_rail if output_rises else 0.0,
                "siemens": 1 / (PULL_PER_DRIVE * drive_ohm(cell, corner, arc)), "release": None}
    if run not in runs_of(arc):
        raise ValueError(f"a {arc.timing_type} arc has no {run!r} run")
    label = (slew_ns, load_pf, edge) if len(arc.sides) == 1 else (slew_ns, load_pf, edge, side)
    if run == "transition":
        label += ("transition",)
    return _timed(Point(
        label=label,
        alters=(),
        analysis="",
        stop=0.0,
        max_step=max_step(cell, corner, load_pf, arc) / step_scale,
        context={
            "pin": arc.pin,
            "in_rail": corner.rail(cell.rail_of(arc.related)),
            "out_rail": out_rail,
            "input_rises": input_rises,
            "output_rises": output_rises,
            "ramp": ramp_of(slew_ns),
            "load_pf": load_pf,
            "ties": decks.tie_alters(cell, corner, levels),
            "pull": pull,
            "run": run,
        },
    ), first_window(cell, corner, slew_ns, load_pf, arc, run))


def _pull_alters(pull):
    if pull is None:
        return ()
    siemens = f"{pull['siemens']:.6g}"
    if pull["release"] is None:
        shape = f"0 {siemens} 1 {siemens}"
    else:
        begin, end = pull["release"]
        shape = f"0 {siemens} {begin:.6g} {siemens} {end:.6g} 0 1 0"
    return (f"alter vpullrail dc = {pull['rail']:g}", f"alter @vpullctl[pwl] = [ {shape} ]")


def _timed(point, window):
    context = dict(point.context, window=window)
    ramp = context["ramp"]
    stop = math.ceil((START + ramp + window) / GRAIN - 1e-6) * GRAIN
    context.update(stop=stop)
    low, high = (0, context["in_rail"]) if context["input_rises"] else (context["in_rail"], 0)
    alters = (
        f"alter @vin[pulse] = [ {low:g} {high:g} {START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]",
        f"alter cload = {context['load_pf']:g}p",
    ) + tuple(context["ties"]) + _pull_alters(context["pull"])
    analysis = f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}"
    return replace(point, alters=alters, analysis=analysis, stop=stop, context=context)


class ArcKind:
    settings = {"delay": "50% of each rail", "slew": "10% to 90%", "settle": 0.02, "start": START,
                "release": RELEASE, "hold_siemens": HOLD_SIEMENS}

    @property
    def sources(self):
        return (waveform, ArcKind, type(self), _timed, _pull_alters, max_step, first_window, drive_ohm)

    def vectors(self, point):
        return [point.context["pin"]]

    def extend(self, point):
        return _timed(point, 2 * point.context["window"])

    def restep(self, point):
        return _timed(replace(point, max_step=point.max_step * RESTEP), point.context["window"])

    def measure(self, data, point):
        c = point.context
        time, out = data["time"], data[c["pin"]]
        rail = c["out_rail"]
        output_rises = c["output_rises"]
        target = rail if output_rises else 0.0
        if c["pull"] is not None:
            # the driver is off until the enable edge, so the pad must have followed the pull
            floating = float(np.interp(START, time, out))
            if abs(floating - c["pull"]["rail"]) > FLOAT_SHARE * rail:
                raise waveform.WaveformError(f"the floating pad sits at {floating:.3g} V before the enable edge, "
                                             f"more than {FLOAT_SHARE:.0%} of {rail:g} V from the pull's rail")
        if not waveform.settled(time, out, c["stop"], target, rail):
            raise Unsettled(f"output {out[-1]:.3g} V at {c['stop']:.3g} s, wanted {target:g} V")
        at, slew = waveform.edge(time, out, START, c["stop"], 0.0, rail, rising=output_rises)
        delay = (at - START - c["ramp"] / 2) * 1e9
        if output_rises:
            return {"cell_rise": float(delay), "rise_transition": float(slew * 1e9)}
        return {"cell_fall": float(delay), "fall_transition": float(slew * 1e9)}


class DisableKind(ArcKind):
    """A disable arc's pad, released by the driver and pulled toward the other rail.
    The delay runs from the enable input's 50% crossing until the pad has left the
    level the driver held by a tenth of the swing. The transition is that of the
    enable edge which takes the floating pad to the pull's rail."""

    settings = {"delay": "50% of the input, departure from the driven level", "departure": DEPARTURE,
                "transition": "10% to 90% of the enable edge to the pull's rail", "driven_share": DRIVEN_SHARE,
                "pull_per_drive": PULL_PER_DRIVE, "start": START}

    def measure(self, data, point):
        c = point.context
        if c["run"] == "transition":
            figures = ArcKind.measure(self, data, point)
            return {name: value for name, value in figures.items() if name.endswith("_transition")}
        time, out = data["time"], data[c["pin"]]
        rail = c["out_rail"]
        from_low = c["output_rises"]
        driven = float(np.interp(START, time, out))
        if abs(driven - (0.0 if from_low else rail)) > DRIVEN_SHARE * rail:
            raise waveform.WaveformError(f"the driven pad sits at {driven:.3g} V before the edge, "
                                         f"more than {DRIVEN_SHARE:.0%} of {rail:g} V from its rail")
        inside = time >= START
        level = driven + (DEPARTURE if from_low else -DEPARTURE) * rail
        at = self._crossing(time[inside], out[inside], level, from_low, c)
        delay = (at - START - c["ramp"] / 2) * 1e9
        return {"cell_rise" if from_low else "cell_fall": float(delay)}

    @staticmethod
    def _crossing(time, out, level, rising, context):
        at, direction = waveform.crossings(time, out, level)
        if len(at) == 0:
            raise Unsettled(f"the pad has not reached {level:.3g} V at {context['stop']:.3g} s")
        if len(at) != 1 or direction[0] != (1 if rising else -1):
            raise waveform.WaveformError(f"{len(at)} crossings of {level:.3g} V after the disable edge")
        return at[0]


ARC = ArcKind()
DISABLE = DisableKind()


def arc_job(cell, corner, arc, points, netlist_folder=decks.NETLISTS, step_scale=1):
    """Both edges in every side state at every (slew, load) point; merged by collect()."""
    template = "tristate" if arc.three_state else "arc"
    ties = decks.tie_lines(cell, corner, {pin: 0 for pin in tied_pins(cell, arc)})
    deck = decks.fill(template, cell, corner, arc.related, arc.pin, ties=ties, netlist_folder=netlist_folder)
    name = f"{template} {cell.name} {arc.related}->{arc.pin} {corner.name}"
    kind = "disable" if arc.timing_type == "three_state_disable" else "arc"
    return Job(name=name, kind=kind, deck=deck, template=f"decks/{template}.sp",
               points=[arc_point(cell, corner, arc, slew, load, edge, step_scale, side, run)
                       for slew, load in points for side in range(len(arc.sides)) for edge in ("rise", "fall")
                       for run in runs_of(arc)],
               options=decks.OPTIONS)


def run_by_kind(run, job, done=None):
    """Figures of every point of an arc job, in point order. A disable arc's transition run is
    its enable arc's own edge with the same sources, load and pull, so it runs under the arc
    kind, whose measurement gives the same transition, and shares the enable arc's cache
    entries. Its delay there is the enable delay and is dropped."""
    if job.kind != "disable":
        return run([job], done=done)[0]
    transition = [index for index, point in enumerate(job.points) if point.context["run"] == "transition"]
    delay = [index for index in range(len(job.points)) if index not in set(transition)]
    jobs = [replace(job, points=[job.points[index] for index in delay]),
            replace(job, kind="arc", points=[job.points[index] for index in transition])]
    first, second = run(jobs, done=done)
    merged = [None] * len(job.points)
    for index, figures in zip(delay, first):
        merged[index] = figures
    for index, figures in zip(transition, second):
        merged[index] = {name: value for name, value in figures.items() if name not in ("cell_rise", "cell_fall")}
    return merged


def collect(figures, arc):
    """Figures of each point, from the slowest side state for each output edge."""
    runs = len(runs_of(arc))
    block = 2 * len(arc.sides) * runs
    if len(figures) % block:
        raise ValueError(f"arc figures come in blocks of {block}")
    merged = []
    for start in range(0, len(figures), block):
        states = []
        for first in range(start, start + block, runs):
            state = {}
            for entry in figures[first:first + runs]:
                state.update({key: value for key, value in entry.items() if key in TABLES})
            states.append(state)
        point = {}
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            edge = [state for state in states if delay in state and transition in state]
            if len(edge) != len(arc.sides):
                raise ValueError(f"an arc point has {len(edge)} {delay} figures for {len(arc.sides)} side states")
            slowest = max(edge, key=lambda state: state[delay])
            point[delay], point[transition] = slowest[delay], slowest[transition]
        merged.append(point)
    return merged
