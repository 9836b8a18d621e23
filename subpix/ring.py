"""Ring of the leakage compensation: csa_out after one pulse from the operating point."""

import numpy as np

from .files import MeasureError

# the first and the last millisecond after the pulse, its first 0.2 ms left out
EARLY = (0.2e-3, 1.2e-3)
LATE = (2e-3, 3e-3)


def peak_to_peak(time, signal, window, name):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{name}: fewer than 10 points between {window[0]:g} and {window[1]:g} s")
    return float(np.ptp(signal[inside]))


def ring(time, csa, t_inj, name="record"):
    """Peak-to-peak of csa_out in the early and late windows after the pulse, and their ratio.

    A damped loop gives a late swing well below the early one; a ratio above 1 is a
    growing oscillation.
    """
    time = np.asarray(time, dtype=float)
    csa = np.asarray(csa, dtype=float)
    if time[-1] < t_inj + LATE[1] * 0.999:
        raise MeasureError(f"{name}: the record ends at {time[-1]:g} s, before {t_inj + LATE[1]:g} s")
    early = peak_to_peak(time, csa, (t_inj + EARLY[0], t_inj + EARLY[1]), name)
    late = peak_to_peak(time, csa, (t_inj + LATE[0], t_inj + LATE[1]), name)
    if early <= 0:
        raise MeasureError(f"{name}: csa_out does not move after the pulse")
    return early, late, late / early
