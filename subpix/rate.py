"""Count rate and recovery: Poisson arrivals, injection staircase, counts, baseline and recovery delay."""

import numpy as np

from .counting import rising_edges
from .files import MeasureError

EDGE = 20e-9
# a step that would start inside the previous one starts this long after it ends
STEP_SPACING = 5e-9


def poisson_arrivals(rate, count, seed, start):
    """count arrival times from start on, with exponential gaps of mean 1/rate from a seeded generator."""
    if not rate > 0 or count < 1:
        raise ValueError(f"rate {rate!r} and count {count!r} must be positive")
    gaps = np.random.default_rng(seed).exponential(1.0 / rate, count)
    gaps[0] = 0.0
    return start + np.cumsum(gaps)


def staircase(arrivals, edge=EDGE):
    """PWL corners of a falling staircase, one unit a pulse with the given edge.

    Arrivals closer than an edge are moved later, each step starting just after
    the previous one ends, so that the corners always increase. Returns the
    corners and the arrival times actually used.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.size == 0 or np.any(np.diff(arrivals) < 0) or arrivals[0] <= 0:
        raise ValueError("arrivals must be positive and in order")
    corners = [(0.0, 0.0)]
    used = []
    level = 0.0
    for t in arrivals:
        start = max(float(t), corners[-1][0] + STEP_SPACING)
        corners.append((start, level))
        level -= 1.0
        corners.append((start + edge, level))
        used.append(start)
    return corners, np.array(used)


def pwl_text(corners, per_line=6):
    """Corners as the argument list of an ngspice pwl source, continued over lines."""
    pairs = [f"{t:.10g} {v:g}" for t, v in corners]
    lines = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def count_edges(time, disc, threshold, start, stop):
    """Rising edges of disc_out between start and stop, every edge counted."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    edges = rising_edges(time, disc, threshold)
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def level(time, signal, start, stop):
    """Mean of the signal over [start, stop], weighted by the time steps of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover {start:g} to {stop:g} s")
    grid = np.linspace(start, stop, 51)
    return float(np.mean(np.interp(grid, time, signal)))


def quiet_arrivals(arrivals, min_gap, start, stop):
    """Arrivals between start and stop that follow the previous one by at least min_gap."""
    arrivals = np.asarray(arrivals, dtype=float)
    gaps = np.diff(arrivals, prepend=-np.inf)
    return arrivals[(gaps >= min_gap) & (arrivals >= start) & (arrivals <= stop)]


def baselines(time, shp, arrivals, rest, gain, min_gap, window, start, stop):
    """Baseline of shp_out just before each arrival after a quiet gap, in electrons from rest.

    The level is the mean over [t - window, t - EDGE] before each arrival t that
    follows the previous one by at least min_gap, less the level at rest, divided
    by the gain of a 1 e- pulse (positive, V per e-). The pulses are negative, so
    a positive figure is a baseline moved away from the threshold.
    """
    if not gain > 0:
        raise MeasureError(f"gain {gain:g} V/e- is not positive")
    if not min_gap > window > EDGE:
        raise MeasureError(f"the window ({window:g} s) must lie inside the gap ({min_gap:g} s) and exceed an edge")
    picked = quiet_arrivals(arrivals, min_gap, start, stop)
    if picked.size == 0:
        raise MeasureError(f"no arrival between {start:g} and {stop:g} s follows a gap of {min_gap:g} s")
    return np.array([(level(time, shp, t - window, t - EDGE) - rest) / gain for t in picked])


def counted_pulses(time, disc, threshold, pulses, width):
    """For each pulse time, whether disc_out rose within [t, t + width]."""
    time = np.asarray(time, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size == 0:
        raise MeasureError("no pulses")
    if time[0] > pulses[0] or time[-1] < pulses[-1] + width:
        raise MeasureError(f"the record ({time[0]:g} to {time[-1]:g} s) does not cover every pulse")
    edges = rising_edges(time, disc, threshold)
    return np.array([bool(np.any((edges >= t) & (edges <= t + width))) for t in pulses])


def recovery_delay(hit, pulses, counted):
    """Delay after the hit of the first pulse from which every later pulse counts.

    The last pulse must count, else the channel never recovered in the record.
    """
    pulses = np.asarray(pulses, dtype=float)
    counted = np.asarray(counted, dtype=bool)
    if pulses.size == 0 or pulses.size != counted.size:
        raise MeasureError("pulses and their counts differ in number or are empty")
    if np.any(np.diff(pulses) <= 0) or pulses[0] <= hit:
        raise MeasureError("pulses must follow the hit in order")
    if not counted[-1]:
        raise MeasureError(f"the last pulse, {(pulses[-1] - hit) * 1e6:.4g} us after the hit, is not counted")
    missed = np.nonzero(~counted)[0]
    first = 0 if missed.size == 0 else missed[-1] + 1
    return float(pulses[first] - hit)
