import math
from dataclasses import replace

from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.pads import decks, waveform

START = 0.5e-9               # input edge start, after the operating point
SLEW_TO_RAMP = 1 / 0.8       # a 10%-90% slew of s is a 0-100% ramp of s / 0.8
STEP_PER_EDGE = 40           # time steps across the fastest output edge
STEPS = (2e-12, 2.5e-12, 4e-12, 5e-12, 10e-12, 20e-12)
GRAIN = 100e-12              # stop times are whole multiples of this, so keys repeat
RESTEP = 0.8
NOMINAL_VDDIO = 3.3


def ramp_of(slew_ns):
    return slew_ns * 1e-9 * SLEW_TO_RAMP


def drive_ohm(cell, corner):
    # drive_ohm is set at 3.3 V; the output stage weakens steeply as vddio drops
    return cell.drive_ohm * (NOMINAL_VDDIO / corner.vddio) ** 1.5


def first_window(cell, corner, slew_ns, load_pf):
    # about six RC of the output stage after the input ramp
    return 1.5e-9 + slew_ns * 1e-9 + 6 * drive_ohm(cell, corner) * load_pf * 1e-12


def max_step(cell, corner, load_pf):
    """Largest time step, from the fastest output edge expected at this load."""
    edge = 0.15e-9 + 2.2 * drive_ohm(cell, corner) * load_pf * 1e-12
    fitting = [step for step in STEPS if step <= edge / STEP_PER_EDGE]
    return fitting[-1] if fitting else STEPS[0]


def arc_point(cell, corner, arc, slew_ns, load_pf, input_edge, step_scale=1):
    """One input edge from a settled operating point; the inner nodes of the
    level shifter settle for several ns after the pad does, so a second edge
    in the same run would start from a state that an STA tool never sees."""
    if input_edge not in ("rise", "fall"):
        raise ValueError(f"input edge {input_edge!r} is neither rise nor fall")
    ramp = ramp_of(slew_ns)
    return _timed(Point(
        label=(slew_ns, load_pf, input_edge),
        alters=(),
        analysis="",
        stop=0.0,
        max_step=max_step(cell, corner, load_pf) / step_scale,
        context={
            "pin": arc.pin,
            "in_rail": corner.rail(cell.rail_of(arc.related)),
            "out_rail": corner.rail(cell.rail_of(arc.pin)),
            "positive": arc.timing_sense == "positive_unate",
            "input_rises": input_edge == "rise",
            "ramp": ramp,
            "load_pf": load_pf,
        },
    ), first_window(cell, corner, slew_ns, load_pf))


def _timed(point, window):
    context = dict(point.context, window=window)
    ramp = context["ramp"]
    stop = math.ceil((START + ramp + window) / GRAIN - 1e-6) * GRAIN
    context.update(stop=stop)
    low, high = (0, context["in_rail"]) if context["input_rises"] else (context["in_rail"], 0)
    alters = (
        f"alter @vin[pulse] = [ {low:g} {high:g} {START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]",
        f"alter cload = {context['load_pf']:g}p",
    )
    analysis = f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}"
    return replace(point, alters=alters, analysis=analysis, stop=stop, context=context)


class ArcKind:
    settings = {"delay": "50% of each rail", "slew": "10% to 90%", "settle": 0.02, "start": START}

    @property
    def sources(self):
        return (waveform, ArcKind, _timed, max_step, first_window, drive_ohm)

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
        output_rises = c["input_rises"] == c["positive"]
        target = rail if output_rises else 0.0
        if not waveform.settled(time, out, c["stop"], target, rail):
            raise Unsettled(f"output {out[-1]:.3g} V at {c['stop']:.3g} s, wanted {target:g} V")
        at, slew = waveform.edge(time, out, START, c["stop"], 0.0, rail, rising=output_rises)
        delay = (at - START - c["ramp"] / 2) * 1e9
        if output_rises:
            return {"cell_rise": float(delay), "rise_transition": float(slew * 1e9)}
        return {"cell_fall": float(delay), "fall_transition": float(slew * 1e9)}


ARC = ArcKind()
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def arc_job(cell, corner, arc, points, ties=(), netlist_folder=decks.NETLISTS, step_scale=1):
    """Both input edges at every (slew, load) point; the figures of each pair are merged by pairs()."""
    deck = decks.fill("arc", cell, corner, arc.related, arc.pin, ties=ties, netlist_folder=netlist_folder)
    name = f"arc {cell.name} {arc.related}->{arc.pin} {corner.name}"
    return Job(name=name, kind="arc", deck=deck,
               points=[arc_point(cell, corner, arc, slew, load, edge, step_scale)
                       for slew, load in points for edge in ("rise", "fall")],
               options=decks.OPTIONS)


def pairs(figures):
    """Merge the rise-input and fall-input figures of each point."""
    if len(figures) % 2:
        raise ValueError("arc figures come in pairs")
    merged = []
    for rise, fall in zip(figures[0::2], figures[1::2]):
        both = {key: value for key, value in {**rise, **fall}.items() if key in TABLES}
        if set(both) != set(TABLES):
            raise ValueError(f"an arc point lacks {sorted(set(TABLES) - set(both))}")
        merged.append(both)
    return merged
