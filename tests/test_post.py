import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from subpix import post
from waveforms import cr_rc, flat_band, write_keys, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIME = np.arange(0, 12e-6, 7.3e-9)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def run_post(bench, folder, through="dir"):
    command = [sys.executable, "-m", "subpix.post", bench]
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if through == "dir":
        command += ["--dir", str(folder)]
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def pulse_folder(folder, deck_test_peak=1.31e-6, select=-1):
    write_wrdata(folder / "pulse_fine.dat", ["time", "v(shp_out)"], TIME, cr_rc(TIME, 0.080, 1.05e-6, 2e-6))
    write_wrdata(folder / "pulse_coarse.dat", ["time", "v(shp_out)"], TIME, cr_rc(TIME, 0.080, 0.95e-6, 2.5e-6))
    write_wrdata(folder / "pulse_test.dat", ["time", "v(shp_out)"], TIME, cr_rc(TIME, 0.070, 1.3e-6, 1.5e-6))
    write_keys(folder / "pulse.txt", fine_t0=2e-6, fine_q_e=1000, coarse_t0=2.5e-6, coarse_q_e=10000,
               test_t0=1.5e-6, test_tpeak_s=deck_test_peak, select=select)
    return folder


def test_pulse(tmp_path):
    result = run_post("pulse", pulse_folder(tmp_path), through="env")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["tpeak_fine_us"] == pytest.approx(1.05, abs=2e-3)
    assert values["tpeak_coarse_us"] == pytest.approx(0.95, abs=2e-3)
    assert values["gain_fine_uv_e"] == pytest.approx(80.0, rel=1e-3)
    assert values["gain_coarse_uv_e"] == pytest.approx(8.0, rel=1e-3)
    assert values["tpeak_test_us"] == pytest.approx(1.3, abs=2e-3)
    assert values["peaking_select"] == -1


def test_pulse_test_reading_that_disagrees_is_refused(tmp_path):
    result = run_post("pulse", pulse_folder(tmp_path, deck_test_peak=1.1e-6))
    assert result.returncode != 0
    assert "the deck read the test pulse peaking at 1.1 us" in result.stderr
    assert result.stdout == ""


def test_pulse_unknown_select_is_refused(tmp_path):
    result = run_post("pulse", pulse_folder(tmp_path, select=2))
    assert result.returncode != 0
    assert "select = 2 is none of" in result.stderr


def test_linearity(tmp_path):
    keys, expected = {}, {}
    for name, full_scale, gain in (("fine", 3000, 80e-6), ("coarse", 30000, 8e-6)):
        # parabolic bend about the middle charge, worst deviation 7 c step^2 at the ends
        step = full_scale / 8
        bend = -0.015 * gain * full_scale / (7 * step**2)
        for k in range(1, 9):
            charge = step * k
            amplitude = gain * charge + bend * (charge - 4.5 * step) ** 2
            t0 = 2e-6 + 0.1e-6 * k
            write_wrdata(tmp_path / f"lin_{name}_{k}.dat", ["time", "v(shp_out)"], TIME, cr_rc(TIME, amplitude, 1e-6, t0))
            keys |= {f"{name}_{k}_q_e": charge, f"{name}_{k}_t0": t0}
        keys[f"{name}_fs_e"] = full_scale
        expected[name] = 7 * abs(bend) * step**2 / (gain * full_scale + 5.25 * bend * step**2) * 100
    write_keys(tmp_path / "linearity.txt", **keys)
    result = run_post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["inl_fine_pct"] == pytest.approx(expected["fine"], rel=2e-3)
    assert values["inl_coarse_pct"] == pytest.approx(expected["coarse"], rel=2e-3)
    assert 1.4 < expected["fine"] < 1.7


def noise_folder(folder, density=4.4e-7):
    frequency = flat_band(1.0, 1e8)
    write_wrdata(folder / "noise_100p.dat", ["frequency", "onoise_spectrum"], frequency, np.full(frequency.size, density))
    write_wrdata(folder / "noise_1n.dat", ["frequency", "onoise_spectrum"], frequency, np.full(frequency.size, 2 * density))
    write_wrdata(folder / "noise_gain.dat", ["time", "v(shp_out)"], TIME, cr_rc(TIME, 0.080, 1e-6, 2e-6))
    write_keys(folder / "noise.txt", gain_t0=2e-6, gain_q_e=1000, shot_fraction_lc_100p=0.68, shot_extra_100p=3.5e-11,
               shot_fraction_lc_1n=0.43, shot_extra_1n=5.7e-10)
    return folder


def test_noise(tmp_path):
    result = run_post("noise", noise_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["enc_e"] == pytest.approx(55.0, rel=1e-3)
    assert values["enc_1na_e"] == pytest.approx(110.0, rel=1e-3)
    assert values["residual9_e"] == pytest.approx(55.0 / 2.4609375, rel=1e-3)
    assert values["xlc_model_shot_fraction"] == pytest.approx(0.68)
    assert values["xlc_model_shot_fraction_1na"] == pytest.approx(0.43)


def test_noise_without_added_shot_noise(tmp_path):
    folder = noise_folder(tmp_path)
    write_keys(folder / "noise.txt", gain_t0=2e-6, gain_q_e=1000)
    result = run_post("noise", folder)
    assert result.returncode != 0
    assert "shot_fraction_lc_100p" in result.stderr
    assert result.stdout == ""


def trim_record(trip, delay=150e-9):
    time = np.arange(0, 100e-6, 10e-9)
    slope = 0.08 / 50e-6
    vth = 0.56 + slope * np.minimum(time, 100e-6 - time)
    seen = 0.56 + slope * np.minimum(time - delay, 100e-6 - (time - delay))
    disc = 1.8 / (1 + np.exp(-np.clip((seen - trip) / 2e-6, -50, 50)))
    return time, vth, disc


@pytest.mark.parametrize("with_vddd", [True, False])
def test_trim(tmp_path, with_vddd):
    before = trim_record(0.5952)
    after = trim_record(0.6008)
    ramps = [np.concatenate((first, second)) for first, second in zip(before, after)]
    ramps[0][before[0].size:] += 120e-6
    write_wrdata(tmp_path / "trim_ramps.dat", ["time", "v(vth)", "v(disc_out)"], *ramps)
    windows = {"before_start": 0.0, "before_stop": 100e-6, "after_start": 120e-6, "after_stop": 220e-6}
    write_keys(tmp_path / "trim.txt", gain_uv_e=80.0, agnd_v=0.6, **windows, **({"vddd_v": 1.8} if with_vddd else {}))
    result = run_post("trim", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_before_e"] == pytest.approx(60.0, abs=0.2)
    assert values["residual_e"] == pytest.approx(-10.0, abs=0.2)


def channel_folder(folder, done_at=5e-6):
    time = np.arange(0, 70e-6, 2e-9)
    starts_1000 = [10e-6 + 5e-6 * k for k in range(5)]
    starts_250 = [35e-6 + 5e-6 * k for k in range(5)]
    disc = np.zeros(time.size)
    for t0 in starts_1000[:4] + starts_250[1:2]:
        disc += 1.8 * np.clip((time - t0 - 1.0e-6) / 2e-9, 0, 1) - 1.8 * np.clip((time - t0 - 1.6e-6) / 2e-9, 0, 1)
    done = 1.8 * np.clip((time - done_at) / 2e-9, 0, 1)
    write_wrdata(folder / "channel_main.dat", ["time", "v(disc_out)", "v(done)"], time, disc, done)
    keys = {f"t1000_{k + 1}": t for k, t in enumerate(starts_1000)} | {f"t250_{k + 1}": t for k, t in enumerate(starts_250)}
    write_keys(folder / "channel.txt", vddd_v=1.8, **keys)
    return folder


def test_channel(tmp_path):
    result = run_post("channel", channel_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["count_1000 = 4", "count_250 = 1"]


def test_channel_before_calibration_is_refused(tmp_path):
    result = run_post("channel", channel_folder(tmp_path, done_at=12e-6))
    assert result.returncode != 0
    assert "channel_main.dat: done is low" in result.stderr
    assert result.stdout == ""


def test_truncated_pulse_file(tmp_path):
    pulse_folder(tmp_path)
    path = tmp_path / "pulse_coarse.dat"
    text = path.read_text()
    path.write_text(text[: len(text) - 25])
    result = run_post("pulse", tmp_path)
    assert result.returncode != 0
    assert "pulse_coarse.dat: last line" in result.stderr
    assert result.stdout == ""


def test_missing_file(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "noise_1n.dat").unlink()
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "noise_1n.dat: no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    noise_folder(tmp_path)
    (tmp_path / "noise_gain.dat").write_text("Error: no such vector v(shp_out)\n")
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert "noise_gain.dat" in result.stderr
    assert result.stdout == ""


def test_missing_key(tmp_path):
    pulse_folder(tmp_path)
    write_keys(tmp_path / "pulse.txt", fine_t0=2e-6, fine_q_e=1000, coarse_t0=2.5e-6)
    result = run_post("pulse", tmp_path)
    assert result.returncode != 0
    assert "pulse.txt: no key coarse_q_e" in result.stderr
    assert result.stdout == ""


def test_swapped_polarity_fails_the_post(tmp_path):
    pulse_folder(tmp_path)
    write_wrdata(tmp_path / "pulse_fine.dat", ["time", "v(shp_out)"], TIME, 1.2 - cr_rc(TIME, 0.080, 1e-6, 2e-6))
    result = run_post("pulse", tmp_path)
    assert result.returncode != 0
    assert "pulse_fine.dat" in result.stderr and "polarity swapped" in result.stderr


def test_no_run_folder(tmp_path):
    result = run_post("pulse", tmp_path / "absent")
    assert result.returncode != 0
    assert "no such folder" in result.stderr
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "subpix.post", "pulse"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_in_process_main(tmp_path, capsys):
    assert post.main(["pulse", "--dir", str(pulse_folder(tmp_path))]) == 0
    assert "tpeak_fine_us = " in capsys.readouterr().out
