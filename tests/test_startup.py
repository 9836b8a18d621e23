import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from subpix.files import MeasureError, read_wrdata
from subpix.startup import last_outside, settle_margin, step_gain
from subpix.startup_bench import FINISHED, check_log, gain_time, leakage_amperes, long_count, write_decks
from test_peaking import record_folder
from waveforms import write_keys, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE_TEXT = (ROOT / "benches" / "startup_fixture.inc").read_text()
TIME = np.arange(0, 400e-6, 0.1e-6)
T_GAIN = 300e-6
CSA_LEVEL, SHP_LEVEL = 0.58, 0.60
CSA_GAIN, SHP_GAIN = 32e-6, 80e-6


def settling(level, start, settle_time, tau=10e-6):
    """Away from level by start until settle_time, then an exponential return."""
    away = np.where(TIME < settle_time, start, start * np.exp(-(TIME - settle_time) / tau))
    return level + away


def gain_pulse(signal, gain, polarity, charge=1000, t0=T_GAIN, tau=1e-6):
    x = np.clip((TIME - t0) / tau, 0, None)
    return signal + polarity * gain * charge * x * np.exp(1 - x)


def step_up(t_rise, high=1.8):
    return np.where(TIME >= t_rise, high, 0.0)


def record(csa_settle=50e-6, shp_settle=40e-6, decision=200e-6, settle_fall=100e-6, answer=True, shp_polarity=-1):
    csa = gain_pulse(settling(CSA_LEVEL, 0.5, csa_settle), CSA_GAIN if answer else 0, 1)
    shp = gain_pulse(settling(SHP_LEVEL, -0.2, shp_settle), SHP_GAIN if answer else 0, shp_polarity)
    return csa, shp, step_up(0) - step_up(settle_fall), step_up(decision), step_up(decision + 50e-6)


def expected_exit(start, settle_time, band, tau=10e-6):
    return settle_time + tau * np.log(abs(start) / band)


def test_margin_known_answer():
    csa, shp, _, trim3, _ = record()
    margin, decision, last = settle_margin(TIME, csa, shp, trim3, (CSA_LEVEL, SHP_LEVEL), (CSA_GAIN, SHP_GAIN), 0.9, T_GAIN)
    exit_csa = expected_exit(0.5, 50e-6, 10 * CSA_GAIN)
    assert decision == pytest.approx(200e-6, abs=0.1e-6)
    assert last == pytest.approx(exit_csa, abs=0.2e-6)
    assert margin == pytest.approx(200e-6 - exit_csa, abs=0.3e-6)


@pytest.mark.parametrize("csa_settle, shp_settle", [(50e-6, 120e-6), (120e-6, 50e-6)])
def test_margin_takes_the_later_signal(csa_settle, shp_settle):
    csa, shp, _, trim3, _ = record(csa_settle, shp_settle)
    margin, _, last = settle_margin(TIME, csa, shp, trim3, (CSA_LEVEL, SHP_LEVEL), (CSA_GAIN, SHP_GAIN), 0.9, T_GAIN)
    later = max(expected_exit(0.5, csa_settle, 10 * CSA_GAIN), expected_exit(-0.2, shp_settle, 10 * SHP_GAIN))
    assert last == pytest.approx(later, abs=0.2e-6)


def test_margin_negative_when_still_away():
    csa, shp, _, trim3, _ = record(csa_settle=250e-6)
    margin, _, _ = settle_margin(TIME, csa, shp, trim3, (CSA_LEVEL, SHP_LEVEL), (CSA_GAIN, SHP_GAIN), 0.9, T_GAIN)
    assert margin < -50e-6


def test_railed_csa_is_never_settled():
    _, shp, _, trim3, _ = record()
    csa = np.full_like(TIME, 1.28)
    margin, _, _ = settle_margin(TIME, csa, shp, trim3, (CSA_LEVEL, SHP_LEVEL), (CSA_GAIN, SHP_GAIN), 0.9, T_GAIN)
    assert margin < 0


def test_no_decision_fails():
    csa, shp, _, _, _ = record()
    with pytest.raises(MeasureError, match="no trim decision"):
        settle_margin(TIME, csa, shp, np.zeros_like(TIME), (CSA_LEVEL, SHP_LEVEL), (CSA_GAIN, SHP_GAIN), 0.9, T_GAIN)


def test_step_gain_and_polarity():
    csa, shp, _, _, _ = record()
    assert step_gain(TIME, shp, T_GAIN, 1000, -1) == pytest.approx(SHP_GAIN, rel=1e-3)
    assert step_gain(TIME, csa, T_GAIN, 1000, 1) == pytest.approx(CSA_GAIN, rel=1e-3)
    assert step_gain(TIME, shp, T_GAIN, 1000, 1) < 1e-9


def test_last_outside_inside_throughout():
    assert last_outside(TIME, np.full_like(TIME, 0.6), 0.6, 1e-3, T_GAIN) == TIME[0]


def startup_folder(folder, **options):
    csa, shp, settle, trim3, done = record(**options)
    write_wrdata(folder / "startup.dat", ["time", "csa", "shp", "settle", "trim3", "done"], TIME, csa, shp, settle, trim3, done)
    write_keys(folder / "startup.txt", gain_t0=T_GAIN, gain_q_e=1000, cinj_ff=10.04, peak_long_v=0.0, peak_short_v=0.0)
    record_folder(folder, 1.1e-6, select=0)
    write_keys(folder / "startup_op.txt", csa_settled_v=CSA_LEVEL, shp_settled_v=SHP_LEVEL, settle_v=0.0, vddd_v=1.8)
    return folder


def run_post(folder):
    command = [sys.executable, "-m", "subpix.post", "startup", "--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_post_startup(tmp_path):
    result = run_post(startup_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_margin_us"] == pytest.approx((200e-6 - expected_exit(0.5, 50e-6, 10 * CSA_GAIN)) * 1e6, abs=0.5)
    assert values["gain_uv_per_e"] == pytest.approx(80, rel=1e-3)
    assert values["last_outside_us"] == pytest.approx(expected_exit(0.5, 50e-6, 10 * CSA_GAIN) * 1e6, abs=0.2)
    assert values["cinj_ff"] == pytest.approx(10.04)


def test_post_startup_no_answer(tmp_path):
    result = run_post(startup_folder(tmp_path, answer=False))
    assert result.returncode != 0
    assert "no answer" in result.stderr
    assert "settle_margin_us" not in result.stdout


def test_post_startup_settle_high_at_decision(tmp_path):
    result = run_post(startup_folder(tmp_path, settle_fall=250e-6))
    assert result.returncode != 0
    assert "settle is high" in result.stderr


@pytest.mark.parametrize("case", ["truncated.dat", "garbled.dat"])
def test_post_startup_bad_record(tmp_path, case):
    startup_folder(tmp_path)
    shutil.copy(CASES / case, tmp_path / "startup.dat")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup.dat" in result.stderr


def test_post_startup_without_operating_point(tmp_path):
    startup_folder(tmp_path)
    (tmp_path / "startup_op.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "startup_op.txt: no such file" in result.stderr
    assert "settle_margin_us" not in result.stdout


def test_post_startup_operating_point_incomplete(tmp_path):
    startup_folder(tmp_path)
    shutil.copy(CASES / "startup_op_missing.txt", tmp_path / "startup_op.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no key shp_settled_v" in result.stderr


def test_post_startup_settle_high_at_operating_point(tmp_path):
    startup_folder(tmp_path)
    write_keys(tmp_path / "startup_op.txt", csa_settled_v=CSA_LEVEL, shp_settled_v=SHP_LEVEL, settle_v=1.8, vddd_v=1.8)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settle is high at the operating point" in result.stderr


def test_post_startup_names_a_railed_csa(tmp_path):
    startup_folder(tmp_path, answer=False)
    result = run_post(tmp_path)
    assert f"against {CSA_LEVEL:.4g} V at the operating point" in result.stderr


# bench command

def test_log_complete():
    check_log(CASES / "startup_op.log")


def test_log_garbled():
    with pytest.raises(MeasureError, match=f"stopped before the end of the deck .*{FINISHED}"):
        check_log(CASES / "startup_op_garbled.log")


def test_log_cosim_mismatch():
    with pytest.raises(MeasureError, match="line 11: .*mismatched XSPICE/co-simulator input counts"):
        check_log(CASES / "startup_tran_cosim.log")


def test_log_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        check_log(tmp_path / "startup_op.log")


@pytest.mark.parametrize("text, amperes", [("100p", 100e-12), ("0", 0.0), ("1n", 1e-9), ("1.5e-10", 1.5e-10)])
def test_leakage(text, amperes):
    assert leakage_amperes(text) == pytest.approx(amperes)


@pytest.mark.parametrize("text", ["", "1nA", "-1n", "1n; .include x", "nokit"])
def test_leakage_refused(text):
    with pytest.raises(ValueError):
        leakage_amperes(text)


def test_decks_hold_one_circuit(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    op_deck, tran_deck = write_decks(tmp_path, header, netlist, "1n", 4.3e-3, -1)
    op, tran = op_deck.read_text(), tran_deck.read_text()
    common = op[op.index(".include"):op.index(".option")]
    assert common in tran
    for line in (f".include {header}", f".include {netlist}", ".param ileak_a = 1n", f".include {ROOT / 'benches' / 'startup_fixture.inc'}",
                 "channel.spice", ".param long_on = 0 short_on = 1"):
        assert line in common
    assert "settle peak_long peak_short trim4" in FIXTURE_TEXT and "vpeak_short peak_short_src 0 dc {vddd*short_on}" in FIXTURE_TEXT
    assert "d_cosim" not in op and "seq_cosim" not in op
    for node in ("done", "cal", "settle", "trim4", "trim3", "trim2", "trim1", "trim0"):
        assert f"v{node} {node} 0 0" in op
    assert "subpix_seq_product_model.inc" in tran and "sequencer_cosim.inc" in tran and "\nop\n" not in tran
    assert "tran 10n 0.00434 0 5e-07 uic" in tran
    assert "vstep step 0 pwl(0 0 {t_gain} 0 {t_gain+20n} -1)" in FIXTURE_TEXT and ".param t_gain = 0.0043" in common
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_gain_pulse_follows_the_long_count(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module subpix_seq #(\n    parameter int SETTLE_WAIT = 2000,\n    parameter int LONG_WAIT = 8000,\n")
    assert long_count(rtl) == 8000
    assert gain_time(8000) == pytest.approx(4.15e-3)
    assert gain_time(long_count()) > 20e-6 + long_count() * 500e-9


def test_long_count_missing(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module subpix_seq #(parameter int WAIT = 8000)\n")
    with pytest.raises(MeasureError, match="no default for LONG_WAIT"):
        long_count(rtl)


def bench(tmp_path, fake_log, outputs=None, **environment):
    """Runs the command with an ngspice that copies outputs into the run folder and prints, for the
    production test, its case log, then fake_log for every deck after it."""
    binary = tmp_path / "bin"
    binary.mkdir()
    ngspice = binary / "ngspice"
    copy = f"cp {outputs}/* .\n" if outputs else ""
    test_case = CASES / "peaking_test.log"
    ngspice.write_text(f"#!/bin/sh\n{copy}if [ \"$2\" = peaking_test.sp ]; then cat '{test_case}'; else cat '{fake_log}'; fi\n")
    ngspice.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* made up\n")
    env = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    env.update(environment)
    command = [sys.executable, "-m", "subpix.startup_bench"]
    return folder, subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def test_bench_stops_on_a_garbled_operating_point(tmp_path):
    (tmp_path / "outputs").mkdir()
    folder, result = bench(tmp_path, CASES / "startup_op_garbled.log", record_folder(tmp_path / "outputs"))
    assert result.returncode == 1
    assert "startup_op.log" in result.stderr and "stopped before the end" in result.stderr
    assert "settle_margin_us" not in result.stdout
    assert not (folder / "startup_tran.log").exists()


def test_bench_without_operating_point_output(tmp_path):
    (tmp_path / "outputs").mkdir()
    outputs = startup_folder(tmp_path / "outputs")
    (outputs / "startup_op.txt").unlink()
    _, result = bench(tmp_path, CASES / "startup_op.log", outputs)
    assert result.returncode == 1
    assert "startup_op.txt: no such file" in result.stderr
    assert "settle_margin_us" not in result.stdout


def test_bench_figures(tmp_path):
    (tmp_path / "outputs").mkdir()
    _, result = bench(tmp_path, CASES / "startup_op.log", startup_folder(tmp_path / "outputs"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_margin_us"] == pytest.approx((200e-6 - expected_exit(0.5, 50e-6, 10 * CSA_GAIN)) * 1e6, abs=0.5)
    assert values["leakage_pa"] == pytest.approx(100)


def test_bench_outside_signoff(tmp_path):
    _, result = bench(tmp_path, CASES / "startup_op.log", SIGNOFF_NETLIST="")
    assert result.returncode == 2
    assert "SIGNOFF_NETLIST" in result.stderr


def kicked_folder(folder, kick_at):
    startup_folder(folder)
    path = folder / "startup.dat"
    names, data = read_wrdata(path, 6)
    kick = (TIME >= kick_at) & (TIME < kick_at + 2e-6)
    data[kick, 2] += 30 * SHP_GAIN
    write_wrdata(path, ["time", "csa", "shp", "settle", "trim3", "done"], *data.T)
    return folder


def test_post_startup_ignores_the_kick_at_done(tmp_path):
    result = run_post(kicked_folder(tmp_path, 250e-6))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_margin_us"] > 0


def test_post_startup_counts_a_kick_during_the_search(tmp_path):
    result = run_post(kicked_folder(tmp_path, 220e-6))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_margin_us"] < -15


def test_one_digital_clock_for_every_cosimulated_bench():
    """The sequencer clock is a d_osc event source in the shared include, never an analog edge."""
    shared = (ROOT / "benches" / "sequencer_cosim.inc").read_text()
    assert "d_osc" in shared and "freq_array=[2e6 2e6]" in shared
    assert "aseq_clock seq_clock_ctl clk_d seq_clock" in shared
    for fixture in ("startup_fixture.inc", "channel_fixture.inc"):
        text = (ROOT / "benches" / fixture).read_text()
        assert "vclk" not in text and "pulse(" not in text
