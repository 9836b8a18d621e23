import numpy as np
import pytest

from subpix import MeasureError
from subpix.post import Run
from subpix.rate import (baselines, count_edges, counted_pulses, poisson_arrivals, pwl_text, recovery_delay,
                         staircase)
from subpix.rate_bench import Case, rate_figures
from waveforms import cr_rc, write_keys, write_wrdata

VDDD = 1.8
GAIN = 80e-6
TAU = 0.9e-6


def logic(time, edges):
    """A vddd level that toggles at the given times with 2 ns edges, starting low."""
    level = np.zeros(time.size)
    for k, t in enumerate(edges):
        step = np.clip((time - t) / 2e-9, 0, 1)
        level += step if k % 2 == 0 else -step
    return VDDD * level


def train(time, arrivals, charge_e, offset_v=0.0, start=0.0):
    """CR-RC pulses of charge_e at the arrivals on agnd, moved by offset_v from start on."""
    shp = np.full(time.size, 0.6) + offset_v * (time >= start)
    for t in arrivals:
        shp += cr_rc(time, GAIN * charge_e, TAU, t, level=0.0)
    return shp


def test_arrivals_are_seeded_and_poisson():
    first = poisson_arrivals(100e3, 20000, 7, 20e-6)
    again = poisson_arrivals(100e3, 20000, 7, 20e-6)
    other = poisson_arrivals(100e3, 20000, 8, 20e-6)
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert first[0] == pytest.approx(20e-6)
    assert np.mean(np.diff(first)) == pytest.approx(10e-6, rel=0.03)
    # a Poisson train has as many gaps above the mean as e^-1 of them
    assert np.mean(np.diff(first) > 10e-6) == pytest.approx(np.exp(-1), abs=0.02)


def test_staircase_steps_once_a_pulse_and_keeps_order():
    corners, used = staircase([1e-6, 1.01e-6, 3e-6])
    times = [t for t, _ in corners]
    assert np.all(np.diff(times) > 0)
    assert [v for _, v in corners][-1] == -3
    # the second arrival falls inside the first edge and moves just after it
    assert used[1] == pytest.approx(1e-6 + 20e-9 + 5e-9)
    assert used[2] == pytest.approx(3e-6)
    assert pwl_text(corners).startswith("pwl(0 0 1e-06 0 1.02e-06 -1")


def test_count_edges_counts_every_rise():
    time = np.arange(0, 30e-6, 1e-9)
    disc = logic(time, [2e-6, 3e-6, 4e-6, 4.1e-6, 4.2e-6, 5e-6, 25e-6, 26e-6])
    assert count_edges(time, disc, VDDD / 2, 1e-6, 10e-6) == 3
    with pytest.raises(MeasureError, match="does not cover"):
        count_edges(time, disc, VDDD / 2, 1e-6, 40e-6)


def test_baseline_known_offset_and_sign():
    time = np.arange(0, 200e-6, 5e-9)
    arrivals = [30e-6, 60e-6, 62e-6, 90e-6, 150e-6]
    # 4 mV above rest from 25 us on is 50 e- away from the threshold at 80 uV/e-
    shp = train(time, arrivals, 1000, offset_v=4e-3, start=25e-6)
    samples = baselines(time, shp, arrivals, 0.6, GAIN, 10e-6, 300e-9, 25e-6, 160e-6)
    # 62 us follows 60 us by 2 us, so it is left out
    assert samples.size == 4
    assert samples == pytest.approx(50.0, abs=1.0)
    shp = train(time, arrivals, 1000, offset_v=-4e-3, start=25e-6)
    assert baselines(time, shp, arrivals, 0.6, GAIN, 10e-6, 300e-9, 25e-6, 160e-6) == pytest.approx(-50.0, abs=1.0)


def test_baseline_needs_a_quiet_arrival_and_a_gain():
    time = np.arange(0, 50e-6, 5e-9)
    shp = train(time, [20e-6, 22e-6], 1000)
    with pytest.raises(MeasureError, match="no arrival"):
        baselines(time, shp, [20e-6, 22e-6], 0.6, GAIN, 10e-6, 300e-9, 21e-6, 40e-6)
    with pytest.raises(MeasureError, match="gain"):
        baselines(time, shp, [20e-6, 22e-6], 0.6, -GAIN, 10e-6, 300e-9, 0, 40e-6)


def test_recovery_delay_is_first_of_the_counted_run():
    pulses = np.array([2, 4, 6, 8, 10, 12]) * 1e-6
    assert recovery_delay(0.0, pulses, [False, True, False, True, True, True]) == pytest.approx(8e-6)
    assert recovery_delay(0.0, pulses, [True, False, False, False, True, True]) == pytest.approx(10e-6)
    assert recovery_delay(0.0, pulses, [True] * 6) == pytest.approx(2e-6)
    with pytest.raises(MeasureError, match="last pulse"):
        recovery_delay(0.0, pulses, [True] * 5 + [False])


def test_counted_pulses_from_disc_edges():
    time = np.arange(0, 60e-6, 1e-9)
    disc = logic(time, [11e-6, 12e-6, 36e-6, 37e-6, 44.5e-6, 45e-6])
    counted = counted_pulses(time, disc, VDDD / 2, [10e-6, 20e-6, 35e-6, 40e-6], 4e-6)
    assert counted.tolist() == [True, False, True, False]


def write_run(folder, case, shp, disc, time):
    write_keys(folder / "rate.txt", gain_uv_e=GAIN * 1e6, vddd_v=VDDD)
    return write_wrdata(folder / f"{case.name}.dat", ["time", "shp", "disc", "csa"], time, shp, disc,
                        np.full(time.size, 0.6))


def test_rate_figures_known_answer(tmp_path):
    time = np.arange(0, 120e-6, 5e-9)
    pulses = np.array([30e-6, 50e-6, 70e-6, 90e-6])
    case = Case("steady", [], 110e-6, pulses, (25e-6, 90e-6))
    # three of four pulses counted, and one rise before the judged window
    disc = logic(time, [5e-6, 6e-6, 30.5e-6, 32e-6, 50.5e-6, 52e-6, 90.5e-6, 92e-6])
    write_run(tmp_path, case, train(time, pulses, 1000, offset_v=-2e-3, start=22e-6), disc, time)
    figures = rate_figures(Run(tmp_path), [case])
    assert figures["counted_steady_pct"] == pytest.approx(75.0)
    assert figures["baseline_steady_e"] == pytest.approx(-25.0, abs=1.0)


def test_rate_figures_fail_on_a_cut_record(tmp_path):
    time = np.arange(0, 120e-6, 5e-9)
    pulses = np.array([30e-6, 50e-6])
    case = Case("steady", [], 110e-6, pulses, (25e-6, 50e-6))
    path = write_run(tmp_path, case, train(time, pulses, 1000), logic(time, [30.5e-6, 32e-6]), time)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    with pytest.raises(MeasureError, match="truncated or garbled"):
        rate_figures(Run(tmp_path), [case])
    (tmp_path / "rate.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        rate_figures(Run(tmp_path), [case])
