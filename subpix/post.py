"""Figures computed from what a Subpix bench wrote in its run folder."""

import argparse
import os
import pathlib
import sys

import numpy as np

from .counting import count_windows
from .files import MeasureError, key, read_keys, read_wrdata
from .linearity import inl_percent
from .noise import MAJORITY_OF_NINE, enc_electrons
from .peaking import peaking_select, pins_select, production_settings
from .pulse import pulse_peak
from .ring import ring as ring_swings
from .startup import MIN_SHAPER_GAIN, first_rise, settle_margin, step_gain
from .trim import offset_electrons, trip_points

RANGES = ("fine", "coarse")
LINEARITY_POINTS = 8
# peaking select: 1 with peak_long, -1 with peak_short, 0 with neither
PEAKING_SELECTS = (-1, 0, 1)
SELECT_TOLERANCE = 20e-9
CHANNEL_PULSES = 5
COUNT_WINDOW = 4e-6
# the start-up window closes this long before done crosses vddd/2, ahead of its edge
DONE_GUARD = 20e-9
# trip points must lie this far inside the measuring ramps of the trim bench (+-6 mV about the located point)
TRIP_MARGIN = 1.5e-3
# lowest high level that a disc_out on vddd can have (1.62 V supply, with margin)
MIN_LOGIC_HIGH = 1.0


class Run:
    """The run folder with its key files read once."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.key_files = {}

    def keys(self, file):
        if file not in self.key_files:
            self.key_files[file] = read_keys(self.folder / file)
        return self.key_files[file]

    def key(self, file, name):
        return key(self.keys(file), name, self.folder / file)

    def positive_key(self, file, name):
        value = self.key(file, name)
        if not value > 0:
            raise MeasureError(f"{self.folder / file}: {name} = {value:g} is not positive")
        return value

    def waveform(self, file, columns):
        path = self.folder / file
        _, data = read_wrdata(path, columns)
        return path, data


def peak(run, file, t0):
    path, data = run.waveform(file, 2)
    return pulse_peak(data[:, 0], data[:, 1], t0, polarity=-1, name=str(path))


def pulse(run):
    figures = {}
    for name in RANGES:
        t0 = run.key("pulse.txt", f"{name}_t0")
        charge = run.positive_key("pulse.txt", f"{name}_q_e")
        amplitude, peak_time = peak(run, f"pulse_{name}.dat", t0)
        figures[f"tpeak_{name}_us"] = (peak_time - t0) * 1e6
        figures[f"gain_{name}_uv_e"] = amplitude / charge * 1e6

    # the deck chose the peaking select from its own reading of the test pulse
    test_peak, _, select = read_test_pulse(run, "pulse.txt", "pulse_test.dat")
    figures["tpeak_test_us"] = test_peak * 1e6
    figures["peaking_select"] = int(select)
    return figures


def linearity(run):
    figures = {}
    for name in RANGES:
        charges, amplitudes = [], []
        for k in range(1, LINEARITY_POINTS + 1):
            charges.append(run.positive_key("linearity.txt", f"{name}_{k}_q_e"))
            t0 = run.key("linearity.txt", f"{name}_{k}_t0")
            amplitudes.append(peak(run, f"lin_{name}_{k}.dat", t0)[0])
        full_scale = run.positive_key("linearity.txt", f"{name}_fs_e")
        figures[f"inl_{name}_pct"] = inl_percent(charges, amplitudes, full_scale)
    return figures


def noise(run):
    charge = run.positive_key("noise.txt", "gain_q_e")
    amplitude, _ = peak(run, "noise_gain.dat", run.key("noise.txt", "gain_t0"))
    gain = amplitude / charge
    figures = {}
    for figure, file in (("enc_e", "noise_100p.dat"), ("enc_1na_e", "noise_1n.dat")):
        path, data = run.waveform(file, 2)
        try:
            figures[figure] = enc_electrons(data[:, 0], data[:, 1], gain)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    figures["residual9_e"] = figures["enc_e"] / MAJORITY_OF_NINE
    # part of 2qI that the kit's model gives the compensation device; the deck adds the rest
    for figure, leakage in (("xlc_model_shot_fraction", "100p"), ("xlc_model_shot_fraction_1na", "1n")):
        figures[figure] = run.positive_key("noise.txt", f"shot_fraction_lc_{leakage}")
        run.key("noise.txt", f"shot_extra_{leakage}")
    return figures


def logic_threshold(run, file, path, level):
    """Half of vddd, from the key vddd_v where the bench gives it, else from the high level seen."""
    if "vddd_v" in run.keys(file):
        return run.positive_key(file, "vddd_v") / 2
    high = float(np.max(level))
    if high < MIN_LOGIC_HIGH:
        raise MeasureError(f"{path}: disc_out never goes high (at most {high:.3g} V), and {file} gives no vddd_v")
    return high / 2


def trim(run):
    """Both ramps are in one record, trim_ramps.dat, cut by the windows that trim.txt gives."""
    gain = run.positive_key("trim.txt", "gain_uv_e") * 1e-6
    agnd = run.key("trim.txt", "agnd_v")
    path, data = run.waveform("trim_ramps.dat", 3)
    threshold = logic_threshold(run, "trim.txt", path, data[:, 2])
    figures = {}
    for figure, window in (("offset_before_e", "before"), ("residual_e", "after")):
        start = run.key("trim.txt", f"{window}_start")
        stop = run.key("trim.txt", f"{window}_stop")
        inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"{path}: the {window} window {start:g} to {stop:g} s holds no ramp")
        part = data[inside]
        rising, falling = trip_points(part[:, 0], part[:, 1], part[:, 2], threshold, name=f"{path} ({window})",
                                      margin=TRIP_MARGIN)
        figures[figure] = offset_electrons(agnd, rising, falling, gain)
    return figures


def channel(run):
    path, data = run.waveform("channel_main.dat", 3)
    time, disc, done = data[:, 0], data[:, 1], data[:, 2]
    threshold = run.positive_key("channel.txt", "vddd_v") / 2
    figures = {}
    for charge in (1000, 250):
        starts = [run.key("channel.txt", f"t{charge}_{k}") for k in range(1, CHANNEL_PULSES + 1)]
        not_done = [t0 for t0 in starts if np.interp(t0, time, done) < threshold]
        if not_done:
            raise MeasureError(f"{path}: done is low at the pulse at {not_done[0]:g} s, calibration not finished")
        try:
            figures[f"count_{charge}"] = count_windows(time, disc, starts, COUNT_WINDOW, threshold)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return figures


def startup(run):
    """Settle margin from the supply ramp, with both bands from the gain pulse after done.

    The settled levels and vddd come from the operating point of the same circuit
    (startup_op.txt), the rest from the transient (startup.dat, startup.txt).
    """
    path, data = run.waveform("startup.dat", 6)
    time, csa, shp, settle, trim3, done = data.T
    threshold = run.positive_key("startup_op.txt", "vddd_v") / 2
    if run.key("startup_op.txt", "settle_v") >= threshold:
        raise MeasureError(f"{run.folder / 'startup_op.txt'}: settle is high at the operating point")
    levels = (run.key("startup_op.txt", "csa_settled_v"), run.key("startup_op.txt", "shp_settled_v"))
    t0 = run.positive_key("startup.txt", "gain_t0")
    charge = run.positive_key("startup.txt", "gain_q_e")
    cinj = run.positive_key("startup.txt", "cinj_ff")
    if np.interp(t0, time, done) < threshold:
        raise MeasureError(f"{path}: done is low at the gain pulse at {t0:g} s, calibration not finished")
    try:
        csa_gain = step_gain(time, csa, t0, charge, polarity=1)
        shp_gain = step_gain(time, shp, t0, charge, polarity=-1)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if shp_gain < MIN_SHAPER_GAIN or csa_gain <= 0:
        before = float(np.interp(t0, time, csa))
        raise MeasureError(f"{path}: no answer to the gain pulse ({shp_gain * 1e6:.3g} uV/e- at shp_out, "
                           f"{csa_gain * 1e6:.3g} uV/e- at csa_out); csa_out is {before:.4g} V before the pulse "
                           f"against {levels[0]:.4g} V at the operating point")
    # The window ends just before done rises. cal falls on the same clock edge and kicks shp_out
    # through the threshold switch for some 60 ns, which is after the trim and not settling.
    done_at = first_rise(time, done, threshold)
    if done_at is None:
        raise MeasureError(f"{path}: done never rises")
    try:
        margin, decision, last = settle_margin(time, csa, shp, trim3, levels, (csa_gain, shp_gain), threshold,
                                               min(t0, done_at - DONE_GUARD))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    if np.interp(decision, time, settle) >= threshold:
        raise MeasureError(f"{path}: settle is high at the first trim decision")
    return {
        "settle_margin_us": margin * 1e6,
        "first_decision_us": decision * 1e6,
        "last_outside_us": last * 1e6,
        "gain_uv_per_e": shp_gain * 1e6,
        "csa_gain_uv_per_e": csa_gain * 1e6,
        "cinj_ff": cinj,
    }


def read_test_pulse(run, record, waveform):
    """Peaking of the test pulse from its waveform and as the deck read it, and the select it chose."""
    path = run.folder / record
    t0 = run.key(record, "test_t0")
    test_peak = peak(run, waveform, t0)[1] - t0
    deck_peak = run.positive_key(record, "test_tpeak_s")
    if abs(deck_peak - test_peak) > SELECT_TOLERANCE:
        raise MeasureError(f"{path}: the deck read the test pulse peaking at {deck_peak * 1e6:.4g} us, "
                           f"{waveform} peaks at {test_peak * 1e6:.4g} us")
    select = run.key(record, "select")
    if select not in PEAKING_SELECTS:
        raise MeasureError(f"{path}: select = {select:g} is none of {PEAKING_SELECTS}")
    return test_peak, deck_peak, select


def production_test(run):
    """The select that the production test run picked for this die, checked against its own record."""
    path = run.folder / "peaking.txt"
    test_peak, deck_peak, select = read_test_pulse(run, "peaking.txt", "peaking_test.dat")
    settings = production_settings()
    expected = peaking_select(deck_peak, settings["long_below"], settings["short_above"])
    if select != expected:
        raise MeasureError(f"{path}: select = {select:g}, but a test pulse peaking at {deck_peak * 1e6:.4g} us "
                           f"gives {expected}")
    return {"tpeak_test_us": test_peak * 1e6, "peaking_select": int(select)}


def select_pins(run, file, select, vddd_file=None):
    """The bench must have run with its pins at the select that the production test picked."""
    threshold = run.positive_key(vddd_file or file, "vddd_v") / 2
    long_v, short_v = run.key(file, "peak_long_v"), run.key(file, "peak_short_v")
    try:
        pins = pins_select(long_v, short_v, threshold)
    except MeasureError as error:
        raise MeasureError(f"{run.folder / file}: {error}") from None
    if pins != select:
        raise MeasureError(f"{run.folder / file}: the select pins give {pins} (peak_long {long_v:.3g} V, "
                           f"peak_short {short_v:.3g} V), the production test picked {select}")


RING_LEAKAGES = ("100p", "300p", "500p", "1n", "2n")


def ring(run):
    """Early and late peak-to-peak of csa_out after one pulse, at each leakage of benches/ring.sp."""
    t_inj = run.positive_key("ring.txt", "t_inj")
    figures = {}
    for leak in RING_LEAKAGES:
        path, data = run.waveform(f"ring_{leak}.dat", 2)
        early, late, growth = ring_swings(data[:, 0], data[:, 1], t_inj, name=str(path))
        label = leak.replace("p", "pa").replace("n", "na")
        figures[f"early_mv_{label}"] = early * 1e3
        figures[f"late_mv_{label}"] = late * 1e3
        figures[f"growth_{label}"] = growth
    return figures


BENCHES = {"pulse": pulse, "linearity": linearity, "noise": noise, "trim": trim, "channel": channel, "startup": startup,
           "ring": ring, "peaking": production_test}


def show(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m subpix.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"subpix.post {args.bench}: error: no run folder, set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2
    if not pathlib.Path(folder).is_dir():
        print(f"subpix.post {args.bench}: error: {folder}: no such folder", file=sys.stderr)
        return 2

    # every figure is computed before any is printed, so a failure prints none
    try:
        figures = BENCHES[args.bench](Run(folder))
    except MeasureError as error:
        print(f"subpix.post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
