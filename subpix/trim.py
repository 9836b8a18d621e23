import numpy as np

from .files import MeasureError


def _crossings(time, signal, threshold):
    """Interpolated times and directions (+1 up, -1 down) of threshold crossings."""
    above = signal >= threshold
    steps = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - signal[steps]) / (signal[steps + 1] - signal[steps])
    times = time[steps] + fraction * (time[steps + 1] - time[steps])
    return times, np.where(above[steps + 1], 1, -1)


def trip_points(time, vth, disc, threshold, name="ramp", margin=0.0):
    """The vth at which disc crosses the threshold on the rising and on the falling ramp.

    The record is a ramp of vth up to its maximum and back down. On each half
    the first crossing of disc is taken, and vth is interpolated at its time.
    The two crossings must go opposite ways, because the threshold passes the
    shaper output once each way. Each must lie at least margin inside the span
    of its half, so that the discriminator enters it from a settled overdrive.
    """
    time, vth, disc = (np.asarray(array, dtype=float) for array in (time, vth, disc))
    turn = int(np.argmax(vth))
    if turn == 0 or turn == vth.size - 1:
        raise MeasureError(f"{name}: vth does not ramp up and then down")

    points, directions = [], []
    for half, part in (("rising", slice(0, turn + 1)), ("falling", slice(turn, None))):
        times, signs = _crossings(time[part], disc[part], threshold)
        if times.size == 0:
            raise MeasureError(f"{name}: disc_out never crosses {threshold:g} V on the {half} ramp")
        points.append(float(np.interp(times[0], time, vth)))
        directions.append(int(signs[0]))
    if directions[0] == directions[1]:
        raise MeasureError(f"{name}: disc_out crosses the same way on both ramps")
    top = vth[turn]
    for half, point, bottom in (("rising", points[0], vth[0]), ("falling", points[1], vth[-1])):
        if min(point - bottom, top - point) < margin:
            raise MeasureError(f"{name}: the trip point on the {half} ramp, {point:.5g} V, is within {margin:g} V "
                               f"of the span {bottom:.5g} to {top:.5g} V")
    return points[0], points[1]


def offset_electrons(agnd, trip_rising, trip_falling, gain_v_per_e):
    """Threshold offset in electrons: (agnd - (trip_rising + trip_falling) / 2) / gain.

    Averaging the two ramps cancels the discriminator delay.
    """
    if not gain_v_per_e > 0:
        raise MeasureError(f"gain {gain_v_per_e:g} V/e- is not positive")
    return (agnd - (trip_rising + trip_falling) / 2) / gain_v_per_e
