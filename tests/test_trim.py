import numpy as np
import pytest

from subpix import MeasureError, offset_electrons, trip_points

VDDD = 1.8
SLOPE = 0.08 / 100e-6
DELAY = 200e-9
TRIP = 0.597


def ramp(trip=TRIP, delay=DELAY, inverted=False):
    time = np.arange(0, 200e-6, 10e-9)
    vth = 0.56 + SLOPE * np.minimum(time, 200e-6 - time)
    seen = 0.56 + SLOPE * np.minimum(time - delay, 200e-6 - (time - delay))
    disc = VDDD / (1 + np.exp(-np.clip((seen - trip) / 2e-6, -50, 50)))
    return time, vth, VDDD - disc if inverted else disc


def test_trip_points_on_a_ramp_with_delay():
    rising, falling = trip_points(*ramp(), VDDD / 2)
    assert rising == pytest.approx(TRIP + SLOPE * DELAY, abs=5e-6)
    assert falling == pytest.approx(TRIP - SLOPE * DELAY, abs=5e-6)


def test_offset_in_electrons():
    rising, falling = trip_points(*ramp(), VDDD / 2)
    assert offset_electrons(0.6, rising, falling, 80e-6) == pytest.approx(37.5, abs=0.1)
    assert offset_electrons(0.6, *trip_points(*ramp(trip=0.6032), VDDD / 2), 80e-6) == pytest.approx(-40.0, abs=0.1)


def test_inverted_disc_gives_the_same_trip_points():
    rising, falling = trip_points(*ramp(inverted=True), VDDD / 2)
    assert rising == pytest.approx(TRIP + SLOPE * DELAY, abs=5e-6)
    assert falling == pytest.approx(TRIP - SLOPE * DELAY, abs=5e-6)


def test_same_edge_on_both_ramps_is_refused():
    time, vth, disc = ramp()
    second_half = time >= 100e-6
    disc[second_half] = VDDD - disc[second_half]
    with pytest.raises(MeasureError, match="same way on both ramps"):
        trip_points(time, vth, disc, VDDD / 2)


def test_no_crossing():
    time, vth, _ = ramp()
    with pytest.raises(MeasureError, match="never crosses"):
        trip_points(time, vth, np.zeros(time.size), VDDD / 2)


def test_ramp_that_does_not_come_back():
    time = np.linspace(0, 1e-4, 1000)
    with pytest.raises(MeasureError, match="ramp up and then down"):
        trip_points(time, 0.56 + SLOPE * time, np.zeros(time.size), VDDD / 2)


def test_trip_point_near_either_end_of_the_ramp_is_refused():
    rising, falling = trip_points(*ramp(), VDDD / 2, margin=0.03)
    assert rising - falling == pytest.approx(2 * SLOPE * DELAY, abs=5e-6)
    with pytest.raises(MeasureError, match="rising ramp.*within 0.04 V"):
        trip_points(*ramp(), VDDD / 2, margin=0.04)
    with pytest.raises(MeasureError, match="rising ramp.*within 0.005 V"):
        trip_points(*ramp(trip=0.638), VDDD / 2, margin=0.005)


def test_trip_point_near_the_end_of_the_falling_ramp_is_refused():
    time = np.arange(0, 200e-6, 10e-9)
    vth = np.interp(time, [0, 100e-6, 200e-6], [0.56, 0.64, 0.60])
    seen = np.interp(time - DELAY, time, vth)
    disc = VDDD / (1 + np.exp(-np.clip((seen - 0.601) / 2e-6, -50, 50)))
    with pytest.raises(MeasureError, match="falling ramp.*within 0.002 V"):
        trip_points(time, vth, disc, VDDD / 2, margin=0.002)
