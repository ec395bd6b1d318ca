import math
from dataclasses import replace
import numpy as np

from nadir_load.engine import pool
from nadir_load.engine.pool import Job, Point, Unsettled
from nadir_load.pads import decks, waveform

START = 0.5e-9
SLEW_NS = 0.2                # input edge of the charge runs
WINDOW = 6e-9                # each edge, until the inner nodes settle
MAX_STEP = 10e-12
PAD_LOAD = "1p"
AC_FREQUENCY = 1e6
SMALL_SWING = 0.02           # V, for the check against AC


class PinCapKind:
    """Charge over swing on the pin's source, for the rise and the fall edge."""

    settings = {"slew_ns": SLEW_NS, "window": WINDOW, "tail": 0.1}

    @property
    def sources(self):
        return (waveform.charge, PinCapKind, pincap_point)

    def vectors(self, point):
        return ["vin#branch"]

    def extend(self, point):
        return None              # the charge window is fixed

    def restep(self, point):
        step = point.max_step * 0.8
        return replace(point, max_step=step, analysis=f"tran {step:.4g} {point.stop:.6g} 0 {step:.4g}")

    def measure(self, data, point):
        c = point.context
        time, current = data["time"], -data["vin#branch"]
        swing = c["high"] - c["low"]
        fall_at = c["fall_at"]
        # the last tenth of each window must carry under 1% of the edge's peak current
        for begin, end in ((START, fall_at), (fall_at, c["stop"])):
            tail = (time >= end - 0.1 * WINDOW) & (time <= end)
            peak = np.max(np.abs(current[(time >= begin) & (time <= end)]))
            if np.max(np.abs(current[tail])) > 0.01 * peak:
                raise Unsettled(f"input current still flows at {end:.3g} s")
        rise = waveform.charge(time, current, START, fall_at) / swing
        fall = -waveform.charge(time, current, fall_at, c["stop"]) / swing
        return {"rise_capacitance": float(rise * 1e12), "fall_capacitance": float(fall * 1e12)}


def pincap_point(corner, cell, pin, low=None, high=None):
    rail = corner.rail(cell.rail_of(pin))
    low = 0.0 if low is None else low
    high = rail if high is None else high
    ramp = SLEW_NS * 1e-9 / 0.8
    fall_at = START + ramp + WINDOW
    stop = fall_at + ramp + WINDOW
    return Point(
        label=(pin, round(low, 6), round(high, 6)),
        alters=(f"alter @vin[pulse] = [ {low:.6g} {high:.6g} {START:.6g} {ramp:.6g} {ramp:.6g} {WINDOW:.6g} 1 ]",),
        analysis=f"tran {MAX_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
        stop=stop,
        max_step=MAX_STEP,
        context={"low": low, "high": high, "fall_at": fall_at, "stop": stop},
    )


def small_swing_points(corner, cell, pin):
    """Charge over a small swing at each rail, for the comparison with AC at the same bias."""
    rail = corner.rail(cell.rail_of(pin))
    return [pincap_point(corner, cell, pin, 0.0, SMALL_SWING),
            pincap_point(corner, cell, pin, rail - SMALL_SWING, rail)]


class PinCapAcKind:
    """Small-signal capacitance at one bias of the pin."""

    settings = {"frequency": AC_FREQUENCY}

    @property
    def sources(self):
        return (PinCapAcKind, ac_points)

    def vectors(self, point):
        return ["vin#branch"]

    def extend(self, point):
        return None              # an AC point has no window

    def measure(self, data, point):
        admittance = -data["vin#branch"][0]
        return {"capacitance": float(np.imag(admittance) / (2 * math.pi * AC_FREQUENCY) * 1e12),
                "bias": point.context["bias"]}


def ac_points(corner, cell, pin):
    rail = corner.rail(cell.rail_of(pin))
    points = []
    for bias in (SMALL_SWING / 2, rail - SMALL_SWING / 2):
        points.append(Point(
            label=(pin, round(bias, 6)),
            alters=(f"alter vin dc = {bias:.6g}",),
            analysis=f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            stop=0.0,
            max_step=0.0,
            context={"bias": bias},
            abscissa="frequency",
        ))
    return points


PINCAP = PinCapKind()
PINCAP_AC = PinCapAcKind()


def _deck(template, cell, corner, pin, netlist_folder):
    ties = decks.tie_lines(cell, corner, cell.held[pin])
    load = f"cload {cell.pad_pin} 0 {PAD_LOAD}" if pin != cell.pad_pin else "* the measured pin carries no load"
    return decks.fill(template, cell, corner, pin, ties=ties, netlist_folder=netlist_folder, load=load)


def pincap_job(cell, corner, pin, netlist_folder=decks.NETLISTS):
    return Job(name=f"pincap {cell.name} {pin} {corner.name}", kind="pincap", template="decks/pincap.sp",
               deck=_deck("pincap", cell, corner, pin, netlist_folder),
               points=[pincap_point(corner, cell, pin)] + small_swing_points(corner, cell, pin),
               options=decks.OPTIONS)


def pincap_ac_job(cell, corner, pin, netlist_folder=decks.NETLISTS):
    return Job(name=f"pincap_ac {cell.name} {pin} {corner.name}", kind="pincap_ac", template="decks/pincap_ac.sp",
               deck=_deck("pincap_ac", cell, corner, pin, netlist_folder),
               points=ac_points(corner, cell, pin), options=decks.OPTIONS)


def pin_capacitances(cell, corner):
    """Charge over swing on every measured pin, and the small-swing figures beside AC at each rail."""
    pins = cell.capacitance_pins()
    jobs = []
    for pin in pins:
        jobs += [pincap_job(cell, corner, pin), pincap_ac_job(cell, corner, pin)]
    results = pool.run_all(jobs)
    capacitances, checks = {}, []
    entries = [entry["entry"] for job in results for entry in job]
    for index, pin in enumerate(pins):
        charge, ac = results[2 * index], results[2 * index + 1]
        capacitances[pin] = (charge[0]["rise_capacitance"], charge[0]["fall_capacitance"])
        # small-swing charge at each rail against AC at the same bias
        for small, point in zip(charge[1:], ac):
            for edge in ("rise_capacitance", "fall_capacitance"):
                error = small[edge] / point["capacitance"] - 1
                checks.append({"pin": pin, "edge": edge, "bias": point["bias"],
                               "charge_pf": small[edge], "ac_pf": point["capacitance"], "error": error})
    return capacitances, checks, entries
