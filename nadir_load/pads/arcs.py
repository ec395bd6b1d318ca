import math
from dataclasses import replace

from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.pads import decks, waveform

START = 0.5e-9               # input edge start, after the operating point
SLEW_TO_RAMP = 1 / 0.8       # a 10%-90% slew of s is a 0-100% ramp of s / 0.8
STEP_PER_EDGE = 40           # time steps across the fastest output edge
STEPS = (2e-12, 2.5e-12, 4e-12, 5e-12, 10e-12, 20e-12)
GRAIN = 100e-12              # stop times are whole multiples of this
RESTEP = 0.8


def ramp_of(slew_ns):
    return slew_ns * 1e-9 * SLEW_TO_RAMP


def first_window(cell, slew_ns, load_pf):
    # about six RC of the output stage after the input ramp
    return 1.5e-9 + slew_ns * 1e-9 + 6 * cell.drive_ohm * load_pf * 1e-12


def max_step(cell, load_pf):
    """Largest time step, from the fastest output edge expected at this load."""
    # Steps divide GRAIN: a stop time off the step grid left ngspice a last
    # step of 1e-23 s and "timestep too small" at the very end of the run.
    edge = 0.15e-9 + 2.2 * cell.drive_ohm * load_pf * 1e-12
    fitting = [step for step in STEPS if step <= edge / STEP_PER_EDGE]
    return fitting[-1] if fitting else STEPS[0]


def arc_point(cell, corner, arc, slew_ns, load_pf, step_scale=1):
    ramp = ramp_of(slew_ns)
    return _timed(Point(
        label=(slew_ns, load_pf),
        alters=(),
        analysis="",
        stop=0.0,
        max_step=max_step(cell, load_pf) / step_scale,
        context={
            "pin": arc.pin,
            "in_rail": corner.rail(cell.rail_of(arc.related)),
            "out_rail": corner.rail(cell.rail_of(arc.pin)),
            "positive": arc.timing_sense == "positive_unate",
            "ramp": ramp,
            "load_pf": load_pf,
        },
    ), first_window(cell, slew_ns, load_pf))


def _timed(point, window):
    context = dict(point.context, window=window)
    ramp = context["ramp"]
    fall_at = START + ramp + window
    stop = math.ceil((fall_at + ramp + window) / GRAIN - 1e-6) * GRAIN
    context.update(fall_at=fall_at, stop=stop)
    alters = (
        f"alter @vin[pulse] = [ 0 {context['in_rail']:g} {START:.6g} {ramp:.6g} {ramp:.6g} {window:.6g} 1 ]",
        f"alter cload = {context['load_pf']:g}p",
    )
    analysis = f"tran {point.max_step:.4g} {stop:.6g} 0 {point.max_step:.4g}"
    return replace(point, alters=alters, analysis=analysis, stop=stop, context=context)


class ArcKind:
    settings = {"delay": "50% of each rail", "slew": "10% to 90%", "settle": 0.02, "start": START}

    @property
    def sources(self):
        return (waveform, ArcKind, _timed, max_step)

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
        high_first = c["positive"]
        first_target, second_target = (rail, 0.0) if high_first else (0.0, rail)
        for at, target in ((c["fall_at"], first_target), (c["stop"], second_target)):
            if not waveform.settled(time, out, at, target, rail):
                raise Unsettled(f"output {out[-1]:.3g} V at {at:.3g} s, wanted {target:g} V")
        in_first = START + c["ramp"] / 2
        in_second = c["fall_at"] + c["ramp"] / 2
        t1, slew1 = waveform.edge(time, out, START, c["fall_at"], 0.0, rail, rising=high_first)
        t2, slew2 = waveform.edge(time, out, c["fall_at"], c["stop"], 0.0, rail, rising=not high_first)
        first = {"delay": (t1 - in_first) * 1e9, "slew": slew1 * 1e9}
        second = {"delay": (t2 - in_second) * 1e9, "slew": slew2 * 1e9}
        rise, fall = (first, second) if high_first else (second, first)
        return {
            "cell_rise": float(rise["delay"]), "rise_transition": float(rise["slew"]),
            "cell_fall": float(fall["delay"]), "fall_transition": float(fall["slew"]),
        }


ARC = ArcKind()
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def arc_job(cell, corner, arc, points, ties=(), netlist_folder=decks.NETLISTS, step_scale=1):
    deck = decks.fill("arc", cell, corner, arc.related, arc.pin, ties=ties, netlist_folder=netlist_folder)
    name = f"arc {cell.name} {arc.related}->{arc.pin} {corner.name}"
    return Job(name=name, kind="arc", deck=deck,
               points=[arc_point(cell, corner, arc, slew, load, step_scale) for slew, load in points],
               options=decks.OPTIONS)
