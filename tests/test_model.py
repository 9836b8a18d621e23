import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from subpix import MeasureError
from subpix.model import (MID_CODE, csa_step, draw_dac, krummenacher_pair, lsb_estimates, pair_linear_range, peak_errors_pct, search,
                          unit_sigma, worst_error_pct)
from subpix.model_bench import (POINTS, Q_E, RANGES, check_log, fit, read_keys_from_log, run_model,
                                transistor_peaks)
from waveforms import cr_rc, write_keys, write_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
T0 = 1.51e-6
TAU = 1.1e-6
GAIN_V_PER_E = {"fine": 80e-6, "coarse": 8e-6}
CSA_V_PER_E = {"fine": 32e-6, "coarse": 3.2e-6}
BASELINE = 0.5995
CSA_BASELINE = 0.607


def record():
    return np.arange(0, 4.2e-6, 7e-9)


def csa_record(time, step):
    return CSA_BASELINE + step * (time >= T0)


def write_run(folder, polarity=-1):
    """A bench folder of CR-RC pulses with known gain and a csa step, as the transistor deck writes it."""
    time = record()
    keys = {"t0": T0, "select": 0, "ikrum_a": 8e-12, "pair_id_a": 4e-12, "pair_gm_s": 1.06e-10}
    for name, full in RANGES.items():
        for point in range(1, POINTS + 1):
            charge = full * (0.1 + 0.9 * (point - 1) / (POINTS - 1))
            keys[f"{name}_{point}_q_e"] = charge
            shp = cr_rc(time, -polarity * GAIN_V_PER_E[name] * charge, TAU, T0, level=BASELINE)
            write_wrdata(folder / f"model_{name}_{point}.dat", ["time", "shp", "csa"], time, shp,
                         csa_record(time, CSA_V_PER_E[name] * charge))
    write_keys(folder / "model_tran.txt", **keys)
    return folder


def test_known_cr_rc_pulses_give_their_parameters(tmp_path):
    t0, select, pair, points = transistor_peaks(write_run(tmp_path))
    assert t0 == T0 and select == 0
    for name in RANGES:
        for row in points[name]:
            assert row["amplitude"] == pytest.approx(GAIN_V_PER_E[name] * row["charge"], rel=1e-4)
            assert row["peak_time"] - T0 == pytest.approx(TAU, abs=3e-9)

    parameters = fit(t0, pair, points)
    for name in RANGES:
        values = parameters["ranges"][name]
        assert values["cf"] == pytest.approx(Q_E / CSA_V_PER_E[name], rel=1e-6)
        assert values["tau"] == pytest.approx(TAU, abs=3e-9)
        assert values["gain"] == pytest.approx(math.e * GAIN_V_PER_E[name] / CSA_V_PER_E[name], rel=1e-4)
        assert values["baseline"] == pytest.approx(BASELINE, abs=1e-9)
    assert parameters["ikrum"] == pytest.approx(8e-12)
    assert parameters["vlin"] == pytest.approx(2 * 4e-12 / 1.06e-10)
    assert parameters["return"] == pytest.approx(parameters["ranges"]["fine"]["cf"] * parameters["vlin"] / 4e-12)


def test_swapped_polarity_fails(tmp_path):
    with pytest.raises(MeasureError, match="polarity swapped"):
        transistor_peaks(write_run(tmp_path, polarity=1))


def test_falling_csa_step_fails():
    time = record()
    with pytest.raises(MeasureError, match="expected polarity"):
        csa_step(time, csa_record(time, -0.01), T0, T0 + TAU)
    assert csa_step(time, csa_record(time, 0.0096), T0, T0 + TAU) == pytest.approx(0.0096)


def test_truncated_waveform_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "model_truncated.dat", tmp_path / f"model_coarse_{POINTS}.dat")
    with pytest.raises(MeasureError, match="truncated or garbled"):
        transistor_peaks(tmp_path)


def test_garbled_keys_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "model_garbled.txt", tmp_path / "model_tran.txt")
    with pytest.raises(MeasureError, match="not 'key = number'"):
        transistor_peaks(tmp_path)


def test_missing_charge_fails(tmp_path):
    write_run(tmp_path)
    lines = (tmp_path / "model_tran.txt").read_text().splitlines()
    (tmp_path / "model_tran.txt").write_text("\n".join(line for line in lines if not line.startswith("fine_3_q_e")))
    with pytest.raises(MeasureError, match="no key fine_3_q_e"):
        transistor_peaks(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model_fine_1.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        transistor_peaks(tmp_path)


@pytest.mark.parametrize("model, transistor, worst", [
    ([1.0, 1.02, 0.97], [1.0, 1.0, 1.0], -3.0),
    ([0.97, 1.02, 1.0], [1.0, 1.0, 1.0], -3.0),
    ([1.04, 0.98], [1.0, 1.0], 4.0),
    ([0.98, 1.04], [1.0, 1.0], 4.0),
])
def test_worst_error_in_both_orders(model, transistor, worst):
    assert worst_error_pct(model, transistor) == pytest.approx(worst)


def test_error_is_in_percent_of_the_transistor_peak():
    assert list(peak_errors_pct([0.22, 0.11], [0.2, 0.1])) == pytest.approx([10.0, 10.0])
    assert worst_error_pct([0.1], [0.2]) == pytest.approx(-50.0)


@pytest.mark.parametrize("model, transistor", [([1.0, 1.0], [1.0]), ([], []), ([1.0], [0.0]), ([float("nan")], [1.0])])
def test_bad_peak_lists_fail(model, transistor):
    with pytest.raises(MeasureError):
        worst_error_pct(model, transistor)


def test_pair_linear_range():
    ikrum, vlin = pair_linear_range(8e-12, 4e-12, 4e-12 / 0.035)
    assert ikrum == pytest.approx(8e-12)
    assert vlin == pytest.approx(0.07)
    with pytest.raises(MeasureError, match="unbalanced"):
        pair_linear_range(8e-12, 7.9e-12, 1e-10)
    with pytest.raises(MeasureError, match="positive"):
        pair_linear_range(8e-12, 4e-12, -1e-10)


def test_ideal_dac_steps():
    dac = draw_dac(3, 25.0, 0.0, np.random.default_rng(1))
    assert dac.shape == (3, 32)
    assert list(dac[0]) == pytest.approx([25.0 * (code - MID_CODE) for code in range(32)])


@pytest.mark.parametrize("offset, code", [(101.6, 12), (-89.7, 19), (0.0, 16), (15.0, 15), (-500.0, 31), (500.0, 0)])
def test_noise_free_search(offset, code):
    # a high read drops the bit, so a positive offset ends below mid-scale
    generator = np.random.default_rng(3)
    dac = draw_dac(1, 26.0, 0.0, generator)
    codes, residuals = search([offset], dac, 26.0, 0.0, 1, generator)
    assert codes[0] == code
    assert residuals[0] == pytest.approx(offset + 26.0 * (code - MID_CODE))
    if 0 < code < 31:
        assert -13.0 <= residuals[0] < 13.0


def test_nine_reads_beat_one_read():
    spreads = {}
    for reads in (1, 9):
        generator = np.random.default_rng(5)
        offsets = 50.0 * generator.standard_normal(4000)
        dac = draw_dac(offsets.size, 26.0, 0.0, generator)
        _, residuals = search(offsets, dac, 26.0, 40.0, reads, generator)
        spreads[reads] = np.std(residuals)
    assert spreads[9] < 0.6 * spreads[1]
    assert 7.5 < spreads[9] < 25.0


def test_lsb_and_unit_mismatch_from_trim_samples():
    before = [101.6, -89.7, 30.0, 5.0]
    codes = [12, 19, 15, 16]
    after = [before[0] - 4 * 26.0, before[1] + 3 * 26.0, before[2] - 26.0, before[3]]
    assert list(lsb_estimates(before, after, codes)) == pytest.approx([26.0, 26.0, 26.0])
    assert unit_sigma(before, after, codes) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError, match="at least 2"):
        lsb_estimates([5.0, 6.0], [5.0, 6.0], [16, 16])


def test_log_must_reach_its_end(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Circuit: deck\nmodel deck finished\n")
    check_log(log)
    log.write_text("Circuit: deck\n")
    with pytest.raises(MeasureError, match="stopped before the end"):
        check_log(log)
    log.write_text("Error: no such vector\nmodel deck finished\n")
    with pytest.raises(MeasureError, match="line 1"):
        check_log(log)


def test_log_keys(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trim_code = 12\nresidual_e = -4.9\n")
    assert read_keys_from_log(log, ("trim_code",)) == {"trim_code": 12.0}
    with pytest.raises(MeasureError, match="no offset_before_e"):
        read_keys_from_log(log, ("offset_before_e", "residual_e"))


@pytest.mark.skipif(not (shutil.which("openvaf") and shutil.which("ngspice")), reason="openvaf or ngspice missing")
def test_model_peaks_as_its_equations(tmp_path, monkeypatch):
    osdi = tmp_path / "csa_shaper.osdi"
    source = pathlib.Path(__file__).parent.parent / "model" / "csa_shaper.va"
    subprocess.run(["openvaf", str(source), "-o", str(osdi)], check=True, capture_output=True)
    monkeypatch.setattr("subpix.model_bench.MODEL_OSDI", osdi)
    cf, tau, gain = 5e-15, 1e-6, 6.8
    ranges = {name: {"cf": cf * (10 if name == "coarse" else 1), "tau": tau, "baseline": 0.6} for name in RANGES}
    # a return of 7 ms leaves the peak at gain / e times the step q / cf
    parameters = {"ranges": ranges, "ikrum": 1e-16, "vlin": 0.07}
    charges = {"fine": [300.0, 3000.0], "coarse": [30000.0]}
    peaks = run_model(tmp_path, "model_check", parameters, charges, {name: gain for name in RANGES})
    for name, values in charges.items():
        for charge, peak in zip(values, peaks[name]):
            assert peak == pytest.approx(gain / math.e * charge * Q_E / ranges[name]["cf"], rel=2e-3)


def test_krummenacher_pair_by_its_tail():
    text = (CASES / "model_csa_pair.spice").read_text()
    input_side, return_side = krummenacher_pair(text)
    assert input_side == ("xka", "ikrum_half", "krum_in", "ikrum", "sky130_fd_pr__nfet_01v8")
    assert return_side == ("xkb", "fb", "agnd", "ikrum", "sky130_fd_pr__nfet_01v8")
    stacked = text.replace("xka ikrum_half krum_in ikrum", "xka1 ikrum_half krum_in ka vss sky130_fd_pr__nfet_01v8\nxka2 ka krum_in ikrum")
    assert krummenacher_pair(stacked)[0][0] == "xka2"


@pytest.mark.parametrize("old, new, match", [
    ("xkb fb agnd ikrum", "xkb fb agnd kb", "1 nfets"),
    ("xkb fb agnd ikrum", "xkb fb krum_in ikrum", "0 of them"),
    (".subckt csa ", ".subckt csa_old ", "no subcircuit csa"),
])
def test_krummenacher_pair_not_found(old, new, match):
    text = (CASES / "model_csa_pair.spice").read_text().replace(old, new)
    with pytest.raises(MeasureError, match=match):
        krummenacher_pair(text)
