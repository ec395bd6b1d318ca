import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, value, level):
    """Times where the waveform crosses level, by linear interpolation, with +1 rising and -1 falling."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return at, np.where(v1 > v0, 1, -1)


def edge(time, value, start, stop, low, high, rising):
    """50% time and 10%-90% slew of the one output edge between start and stop."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise WaveformError(f"no samples between {start:.4g} and {stop:.4g}")
    t, v = time[inside], value[inside]
    swing = high - low
    times = {}
    for share in (0.1, 0.5, 0.9):
        at, direction = crossings(t, v, low + share * swing)
        wanted = at[direction == (1 if rising else -1)]
        if len(at) != 1 or len(wanted) != 1:
            raise WaveformError(
                f"{'rising' if rising else 'falling'} edge: {len(at)} crossings of {share:.0%} "
                f"between {start:.4g} and {stop:.4g}")
        times[share] = wanted[0]
    slew = times[0.9] - times[0.1] if rising else times[0.1] - times[0.9]
    return times[0.5], slew


def settled(time, value, at, target, swing, share=0.02):
    """Whether the waveform lies within share of the swing from target at time at."""
    return abs(np.interp(at, time, value) - target) <= share * swing


def charge(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise WaveformError(f"no samples between {start:.4g} and {stop:.4g}")
    return float(np.trapezoid(current[inside], time[inside]))
