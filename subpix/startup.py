import numpy as np

from .files import MeasureError

SETTLE_BAND_E = 10
BASELINE_WINDOW = 1e-6
PULSE_WINDOW = 6e-6
# a fine-range gain below a quarter of its 80 uV/e- budget counts as no answer
MIN_SHAPER_GAIN = 20e-6


def first_rise(time, signal, threshold):
    """Time at which the signal first crosses the threshold upward, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    rises = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    if rises.size == 0:
        return None
    k = rises[0]
    return time[k] + (threshold - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k])


def last_outside(time, signal, level, band, stop):
    """Last time before stop at which the signal is more than band from level.

    Where the signal returns into the band between two points, the time of
    return is interpolated. A signal inside the band over the whole record
    gives the start of the record.
    """
    time = np.asarray(time, dtype=float)
    distance = np.abs(np.asarray(signal, dtype=float) - level) - band
    inside = time < stop
    outside = np.nonzero((distance > 0) & inside)[0]
    if outside.size == 0:
        return float(time[0])
    k = outside[-1]
    if k + 1 >= time.size or not inside[k + 1]:
        return float(min(time[k], stop))
    return float(time[k] + distance[k] / (distance[k] - distance[k + 1]) * (time[k + 1] - time[k]))


def step_gain(time, signal, t0, charge, polarity):
    """Largest excursion in the polarity given after t0, over the baseline before it, per electron."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time >= t0 - BASELINE_WINDOW) & (time < t0)
    after = (time >= t0) & (time <= t0 + PULSE_WINDOW)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 5:
        raise MeasureError(f"the record does not cover the gain pulse at {t0:g} s")
    baseline = float(np.mean(signal[before]))
    excursion = polarity * (signal[after] - baseline)
    return float(np.max(excursion)) / charge


def settle_margin(time, csa, shp, trim3, levels, gains, threshold, stop):
    """First trim decision less the last time that csa_out or shp_out left its band.

    levels are the settled (operating point) levels of csa_out and shp_out,
    gains their measured volts per electron, and the band is SETTLE_BAND_E
    electrons on each. Only the record before stop (the gain pulse) counts.
    """
    decision = first_rise(time, trim3, threshold)
    if decision is None:
        raise MeasureError("trim3 never rises: no trim decision in the record")
    if decision >= stop:
        raise MeasureError(f"the first trim decision at {decision:g} s comes after the gain pulse at {stop:g} s")
    last = max(
        last_outside(time, signal, level, SETTLE_BAND_E * gain, stop)
        for signal, level, gain in zip((csa, shp), levels, gains)
    )
    return decision - last, decision, last
