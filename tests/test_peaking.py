import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from subpix.channel_bench import write_deck
from subpix.files import MeasureError
from subpix.peaking import (TEST_FINISHED, check_log, peaking_select, pin_levels, pins_select, production_settings,
                            spice_number, write_test_deck)
from subpix.post import Run, production_test, select_pins
from waveforms import cr_rc, write_keys, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIME = np.arange(0, 7e-6, 5e-9)
T0 = 2.01e-6
LONG_BELOW, SHORT_ABOVE = 0.97e-6, 1.25e-6


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def record_folder(folder, tpeak=1.3e-6, deck_tpeak=None, select=-1):
    write_wrdata(folder / "peaking_test.dat", ["time", "shp"], TIME, cr_rc(TIME, 0.08, tpeak, T0))
    write_keys(folder / "peaking.txt", test_t0=T0, test_tpeak_s=tpeak if deck_tpeak is None else deck_tpeak, select=select)
    return folder


# selection rule

@pytest.mark.parametrize("tpeak, select", [(0.90e-6, 1), (0.9699e-6, 1), (0.97e-6, 0), (1.10e-6, 0), (1.25e-6, 0),
                                           (1.2501e-6, -1), (1.40e-6, -1)])
def test_select_known_answer(tpeak, select):
    assert peaking_select(tpeak, LONG_BELOW, SHORT_ABOVE) == select


@pytest.mark.parametrize("tpeak", [0.0, -1e-6, float("nan")])
def test_select_needs_a_peaking_time(tpeak):
    with pytest.raises(MeasureError, match="not positive"):
        peaking_select(tpeak, LONG_BELOW, SHORT_ABOVE)


def test_settings_of_the_production_test():
    settings = production_settings()
    assert settings == pytest.approx({"test_temp": 27, "test_vdd": 1.8, "long_below": 0.97e-6, "short_above": 1.25e-6})


@pytest.mark.parametrize("case, message", [("peaking_settings_missing.inc", "no .csparam short_above"),
                                           ("peaking_settings_garbled.inc", "long_below: '0.97uu' is not a SPICE number"),
                                           ("peaking_settings_swapped.inc", "below short_above"),
                                           ("peaking_settings_absent.inc", "no such file")])
def test_settings_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        production_settings(CASES / case)


@pytest.mark.parametrize("text, value", [("0.97u", 0.97e-6), ("27", 27.0), ("1.8", 1.8), ("16m", 16e-3), ("2Meg", 2e6),
                                         ("-40", -40.0), ("1e-6", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "1.2.3", "nokit"])
def test_spice_number_refused(text):
    with pytest.raises(ValueError):
        spice_number(text)


# select pins

@pytest.mark.parametrize("select, levels", [(1, (1, 0)), (0, (0, 0)), (-1, (0, 1))])
def test_pin_levels(select, levels):
    assert pin_levels(select) == levels


def test_pin_levels_refused():
    with pytest.raises(ValueError):
        pin_levels(2)


@pytest.mark.parametrize("long_v, short_v, select", [(1.62, 0.0, 1), (0.0, 1.62, -1), (0.0, 0.0, 0), (1e-6, 2e-6, 0)])
def test_pins_select(long_v, short_v, select):
    assert pins_select(long_v, short_v, 0.81) == select


def test_both_pins_high_is_refused():
    with pytest.raises(MeasureError, match="both peak_long"):
        pins_select(1.8, 1.8, 0.9)


@pytest.mark.parametrize("select, long_v, short_v, ok", [(-1, 0.0, 1.98, True), (1, 1.98, 0.0, True),
                                                         (-1, 1.98, 0.0, False), (1, 0.0, 1.98, False),
                                                         (0, 0.0, 1.98, False)])
def test_select_pins_of_a_run(tmp_path, select, long_v, short_v, ok):
    write_keys(tmp_path / "channel.txt", vddd_v=1.98, peak_long_v=long_v, peak_short_v=short_v)
    if ok:
        select_pins(Run(tmp_path), "channel.txt", select)
    else:
        with pytest.raises(MeasureError, match=f"production test picked {select}"):
            select_pins(Run(tmp_path), "channel.txt", select)


def test_select_pins_without_pin_levels(tmp_path):
    write_keys(tmp_path / "trim.txt", vddd_v=1.8, peak_long_v=0.0)
    with pytest.raises(MeasureError, match="no key peak_short_v"):
        select_pins(Run(tmp_path), "trim.txt", 0)


# production test record

@pytest.mark.parametrize("tpeak, select", [(1.3e-6, -1), (0.9e-6, 1), (1.1e-6, 0)])
def test_production_test_record(tmp_path, tpeak, select):
    values = production_test(Run(record_folder(tmp_path, tpeak, select=select)))
    assert values["peaking_select"] == select
    assert values["tpeak_test_us"] == pytest.approx(tpeak * 1e6, abs=0.005)


def test_deck_reading_that_disagrees_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="peaking_test.dat peaks at 1.3"):
        production_test(Run(record_folder(tmp_path, 1.3e-6, deck_tpeak=1.2e-6, select=0)))


def test_select_against_the_rule_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="select = 0, but .* gives -1"):
        production_test(Run(record_folder(tmp_path, 1.3e-6, select=0)))


def test_unknown_select_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="select = 2 is none of"):
        production_test(Run(record_folder(tmp_path, 1.3e-6, select=2)))


def test_truncated_test_record(tmp_path):
    record_folder(tmp_path)
    path = tmp_path / "peaking_test.dat"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    with pytest.raises(MeasureError, match="peaking_test.dat"):
        production_test(Run(tmp_path))


def test_swapped_test_pulse(tmp_path):
    record_folder(tmp_path)
    write_wrdata(tmp_path / "peaking_test.dat", ["time", "shp"], TIME, 1.2 - cr_rc(TIME, 0.08, 1.3e-6, T0))
    with pytest.raises(MeasureError, match="polarity swapped"):
        production_test(Run(tmp_path))


def test_missing_test_keys(tmp_path):
    record_folder(tmp_path)
    (tmp_path / "peaking.txt").unlink()
    with pytest.raises(MeasureError, match="peaking.txt: no such file"):
        production_test(Run(tmp_path))


# logs and decks

def test_log_complete():
    check_log(CASES / "peaking_test.log", TEST_FINISHED)


@pytest.mark.parametrize("case, message", [("peaking_test_cut.log", "stopped before the end"),
                                           ("peaking_test_no_peak.log", "error: no test pulse peak"),
                                           ("peaking_test_absent.log", "no such file")])
def test_log_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        check_log(CASES / case, TEST_FINISHED)


def test_test_deck(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text = write_test_deck(tmp_path, header, netlist).read_text()
    for line in (f".include {header}", f".include {netlist}", "alterparam vdd = $&test_vdd", "alterparam vddd = $&test_vdd",
                 "option temp = $&test_temp", "vtrim4 trim4_src 0 {vddd}", "ileak in 0 100p",
                 "xch in agnd vth iref coarse cal settle peak_long peak_short trim4"):
        assert line in text
    # the sample draws its die in the order of the co-simulated benches
    assert text.index("peaking_test.inc") < text.index("injection.inc") < text.index("\nxch ")
    assert "seq_cosim" not in text and "sequencer" not in text


@pytest.mark.parametrize("select, line", [(1, ".param long_on = 1 short_on = 0"), (-1, ".param long_on = 0 short_on = 1"),
                                          (0, ".param long_on = 0 short_on = 0")])
def test_bench_deck(tmp_path, select, line):
    text = write_deck(tmp_path, "trim", tmp_path / "header.spice", tmp_path / "cells.spice", select).read_text()
    assert text.startswith("Subpix channel: threshold offset")
    assert line in text
    assert text.index(line) < text.index("benches/trim.sp")
    body = (ROOT / "benches" / "trim.sp").read_text()
    assert not body.startswith("Subpix") and ".lib" not in body and "\n.end\n" not in body


def test_fixture_drives_the_select_pins():
    fixture = (ROOT / "benches" / "channel_fixture.inc").read_text()
    assert "settle peak_long peak_short trim4" in fixture and "settle 0 0 trim4" not in fixture
    assert "vpeak_long peak_long_src 0 {vddd*long_on}" in fixture
    assert "vpeak_short peak_short_src 0 {vddd*short_on}" in fixture


def test_fixture_draws_the_die_as_the_production_test():
    """Kit devices ahead of the channel would shift the mismatch draws against the test deck."""
    fixture = (ROOT / "benches" / "channel_fixture.inc").read_text()
    ahead = fixture[:fixture.index("\nxch ")]
    assert ".include injection.inc" in ahead
    assert not [line for line in ahead.splitlines() if line.lower().startswith("x")]


# bench command

def channel_outputs(folder, select=-1, long_v=0.0, short_v=1.62):
    record_folder(folder, 1.3e-6, select=select)
    time = np.arange(0, 150e-6, 5e-9)
    starts = [97e-6 + 5e-6 * k for k in range(10)]
    disc = np.zeros(time.size)
    for t0 in starts[:5]:
        disc += 1.62 * (np.clip((time - t0 - 1e-6) / 2e-9, 0, 1) - np.clip((time - t0 - 1.5e-6) / 2e-9, 0, 1))
    done = 1.62 * np.clip((time - 75e-6) / 2e-9, 0, 1)
    write_wrdata(folder / "channel_main.dat", ["time", "v(disc_out)", "v(done)"], time, disc, done)
    times = {f"t1000_{k + 1}": starts[k] for k in range(5)} | {f"t250_{k + 1}": starts[k + 5] for k in range(5)}
    write_keys(folder / "channel.txt", vddd_v=1.62, peak_long_v=long_v, peak_short_v=short_v, **times)
    write_keys(folder / "channel_figures.txt", power_uw=40.6, trim_code=14)
    return folder


def bench(tmp_path, outputs, logs):
    """Runs the command with an ngspice that copies outputs into the run folder and prints each log in turn."""
    binary = tmp_path / "bin"
    binary.mkdir()
    count = tmp_path / "count"
    count.write_text("")
    ngspice = binary / "ngspice"
    cases = " ".join(f"'{log}'" for log in logs)
    ngspice.write_text(f"#!/bin/sh\ncp {outputs}/* .\necho x >> '{count}'\nset -- {cases}\n"
                       f"shift $(($(wc -l < '{count}') - 1))\ncat \"$1\"\n")
    ngspice.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* made up\n")
    env = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    command = [sys.executable, "-m", "subpix.channel_bench", "channel"]
    return folder, subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def channel_log(tmp_path):
    log = tmp_path / "channel_run.log"
    log.write_text("No. of Data Rows : 29000\nchannel deck finished\n")
    return log


def test_bench_figures(tmp_path):
    (tmp_path / "outputs").mkdir()
    outputs = channel_outputs(tmp_path / "outputs")
    folder, result = bench(tmp_path, outputs, [CASES / "peaking_test.log", channel_log(tmp_path)])
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peaking_select"] == -1 and values["count_1000"] == 5 and values["count_250"] == 0
    assert values["power_uw"] == pytest.approx(40.6) and values["tpeak_test_us"] == pytest.approx(1.3, abs=0.005)
    assert ".param long_on = 0 short_on = 1" in (folder / "channel_run.sp").read_text()


def test_bench_refuses_a_run_at_another_select(tmp_path):
    (tmp_path / "outputs").mkdir()
    outputs = channel_outputs(tmp_path / "outputs", long_v=0.0, short_v=0.0)
    _, result = bench(tmp_path, outputs, [CASES / "peaking_test.log", channel_log(tmp_path)])
    assert result.returncode == 1
    assert "the select pins give 0" in result.stderr and result.stdout == ""


def test_bench_stops_after_a_cut_test(tmp_path):
    (tmp_path / "outputs").mkdir()
    outputs = channel_outputs(tmp_path / "outputs")
    folder, result = bench(tmp_path, outputs, [CASES / "peaking_test_cut.log", channel_log(tmp_path)])
    assert result.returncode == 1
    assert "peaking_test.log" in result.stderr and "stopped before the end" in result.stderr
    assert not (folder / "channel_run.sp").exists() and result.stdout == ""


def test_bench_outside_signoff():
    env = dict(os.environ, SIGNOFF_DIR="")
    result = subprocess.run([sys.executable, "-m", "subpix.channel_bench", "trim"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_DIR" in result.stderr
