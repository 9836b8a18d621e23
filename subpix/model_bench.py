"""Model bench: the CSA and shaper on transistors at one corner, the Verilog-A model fitted to them, and both compared."""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np

from . import peaking
from .files import MeasureError, key, read_keys, read_wrdata
from .linearity import inl_percent
from .model import (csa_step, draw_dac, krummenacher_pair, lsb_estimates, pair_linear_range, residual_statistics, search, unit_sigma,
                    worst_error_pct)
from .pulse import baseline, pulse_peak

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "cells" / "channel.spice"
INJECTION = ROOT / "benches" / "injection.inc"
PEAKING_TEST = ROOT / "benches" / "peaking_test.inc"
MODEL_OSDI = ROOT / "build" / "model" / "csa_shaper.osdi"

RANGES = {"fine": 3000, "coarse": 30000}
# charges from FIRST_FRACTION to full scale in POINTS even steps
FIRST_FRACTION = 0.1
POINTS = 6
FIT_POINT = 1
T_INJ = 1.5e-6
EDGE = 20e-9
# edges of the model's injection current pulse
RISE = 0.1e-9
T_STOP = 4.2e-6
Q_E = 1.602177e-19

# records
LINEARITY_STEPS = range(2, 101, 2)
RESIDUAL_LIMIT = 60
CALIBRATION_INPUTS = ("offset_mean_e", "offset_sigma_e", "lsb_e", "unit_sigma", "noise_e")

FINISHED = "model deck finished"

TRANSISTOR_DECK = """Subpix CSA and shaper on transistors for the model fit, whole channel
.include {header}
.include {netlist}
.include {channel}

.param coarse_on = 0
.param dv_inj = 0
.param t_inj = {t_inj:g}
.option num_threads=1

* supplies and references
vvdd vdd 0 {{vdd}}
vvddd vddd 0 {{vddd}}
vvssd vssd 0 0
vagnd agnd_src 0 0.6
ragnd agnd_src agnd 1k
vvth vth_src 0 0.56
rvth vth_src vth 1k
iiref vdd iref 1u

* static logic pins through their drivers
vcoarse coarse_src 0 {{vddd*coarse_on}}
rcoarse coarse_src coarse 100
vcal cal_src 0 0
rcal cal_src cal 100
vsettle settle_src 0 0
rsettle settle_src settle 100
vtrim4 trim4_src 0 {{vddd}}
rtrim4 trim4_src trim4 100
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 100
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 100
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 100
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 100
.include {peaking_test}

* detector: 100 fF, leakage drawn out of the input as the electron current
cdet in 0 100f
ileak in 0 100p

* injection, a falling step puts electrons into the input
vinj inj_src 0 pwl(0 0 {{t_inj}} 0 {{t_inj+{edge:g}}} {{-dv_inj}})
.include {injection}

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.save v(xch.shp_out) v(xch.csa_out) i(vcms) v(vdd) v(vddd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let q_e = {q_e}
let t_test = 2u + 10n
echo "t0 = {t0:g}" > model_tran.txt

* krummenacher pair at the corner's operating point
op
let ikrum = {input_side}[id] + {return_side}[id]
let pair_id = {return_side}[id]
let pair_gm = {return_side}[gm]
echo "ikrum_a = $&ikrum" >> model_tran.txt
echo "pair_id_a = $&pair_id" >> model_tran.txt
echo "pair_gm_s = $&pair_gm" >> model_tran.txt

* peaking select from the production test
let vdd_run = v(vdd)
let vddd_run = v(vddd)
set vdd_run = "$&vdd_run"
set vddd_run = "$&vddd_run"
alterparam vdd = $&test_vdd
alterparam vddd = $&test_vdd
alterparam dv_inj = 16m
alterparam t_inj = 2u
reset
option temp = $&test_temp
tran 5n 7u
let t_low = -1
meas tran t_low min_at v(xch.shp_out) from=$&t_test to=7u
if t_low < t_test
  echo "error: no test pulse peak"
  quit 1
end
let tpeak_test = t_low - t_test
let select = 0
if tpeak_test < long_below
  let select = 1
  alterparam long_on = 1
end
if tpeak_test > short_above
  let select = -1
  alterparam short_on = 1
end
echo "select = $&select" >> model_tran.txt
destroy all
alterparam vdd = $vdd_run
alterparam vddd = $vddd_run
alterparam dv_inj = 0
alterparam t_inj = {t_inj:g}

* injection capacitor at this corner, from its copy
reset
tran 10n 1.3u
let q_cm = integ(i(vcms))
let cinj = abs(q_cm[length(q_cm) - 1])
if cinj < 1f
  echo "error: no injection capacitance measured"
  quit 1
end
set cinj = "$&cinj"
destroy all

* each charge from the operating point
foreach coarse 0 1
  alterparam coarse_on = $coarse
  if $coarse = 1
    set range = coarse
    let q_full = {coarse_fs}
  else
    set range = fine
    let q_full = {fine_fs}
  end
  foreach point {points}
    let dv = q_full * ({first:g} + {step:g} * ($point - 1)) * q_e / $cinj
    alterparam dv_inj = $&dv
    reset
    tran 10n {t_stop:g}
    let q_cm = integ(i(vcms))
    let cinj_run = abs(q_cm[length(q_cm) - 1])
    if cinj_run < 1f
      echo "error: no injection capacitance measured"
      quit 1
    end
    let q = cinj_run * dv / q_e
    echo "{{$range}}_{{$point}}_q_e = $&q" >> model_tran.txt
    let shp = v(xch.shp_out)
    let csa = v(xch.csa_out)
    wrdata model_{{$range}}_{{$point}}.dat shp csa
    destroy all
  end
end
echo "{finished}"
quit 0
.endc
.end
"""

MODEL_DECK = """Subpix CSA and shaper model at the fitted parameters
.option num_threads=1

{models}

{instances}

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 5n {t_stop:g}
wrdata {output} {vectors}
echo "{finished}"
quit 0
.endc
.end
"""


def check_log(path):
    peaking.check_log(path, FINISHED)


def simulate(deck):
    peaking.simulate(deck, FINISHED)


def device_vector(device):
    name, _, _, _, model = device
    return f"@m.xch.xcsa.{name}.m{model}"


def write_transistor_deck(folder, header, netlist):
    input_side, return_side = krummenacher_pair(netlist.read_text(errors="replace"))
    deck = folder / "model_tran.sp"
    deck.write_text(TRANSISTOR_DECK.format(
        input_side=device_vector(input_side), return_side=device_vector(return_side), header=header, netlist=netlist, channel=CHANNEL, peaking_test=PEAKING_TEST, injection=INJECTION,
        t_inj=T_INJ, edge=EDGE, q_e=Q_E, t0=T_INJ + EDGE / 2, fine_fs=RANGES["fine"], coarse_fs=RANGES["coarse"],
        points=" ".join(str(point) for point in range(1, POINTS + 1)), first=FIRST_FRACTION,
        step=(1 - FIRST_FRACTION) / (POINTS - 1), t_stop=T_STOP,
        finished=FINISHED))
    peaking.write_spiceinit(folder)
    return deck


def transistor_peaks(folder):
    """Charges and shaper peaks of every run, the peaking select and the krummenacher pair's operating point."""
    keys = read_keys(folder / "model_tran.txt")
    text = folder / "model_tran.txt"
    t0 = key(keys, "t0", text)
    points = {}
    for name in RANGES:
        rows = []
        for point in range(1, POINTS + 1):
            charge = key(keys, f"{name}_{point}_q_e", text)
            if charge <= 0:
                raise MeasureError(f"{text}: {name}_{point}_q_e = {charge:g} is not positive")
            path = folder / f"model_{name}_{point}.dat"
            _, data = read_wrdata(path, 3)
            amplitude, peak_time = pulse_peak(data[:, 0], data[:, 1], t0, polarity=-1, name=str(path))
            rows.append({"charge": charge, "amplitude": amplitude, "peak_time": peak_time, "path": path,
                         "data": data})
        points[name] = rows
    pair = {name: key(keys, name, text) for name in ("ikrum_a", "pair_id_a", "pair_gm_s")}
    return t0, key(keys, "select", text), pair, points


def fit(t0, pair, points):
    """Model parameters of each range from its smallest charge, the return from the pair's operating point."""
    parameters = {}
    for name, rows in points.items():
        small = rows[FIT_POINT - 1]
        data, path = small["data"], str(small["path"])
        step = csa_step(data[:, 0], data[:, 2], t0, small["peak_time"], path)
        charge = small["charge"] * Q_E
        tpeak = small["peak_time"] - t0
        parameters[name] = {
            "cf": charge / step,
            "tau": tpeak,
            "gain": math.e * small["amplitude"] / step,
            "baseline": baseline(data[:, 0], data[:, 1], t0, path),
            "gain_v_per_e": small["amplitude"] / small["charge"],
        }

    ikrum, vlin = pair_linear_range(pair["ikrum_a"], pair["pair_id_a"], pair["pair_gm_s"])
    return {"ranges": parameters, "ikrum": ikrum, "vlin": vlin,
            "return": parameters["fine"]["cf"] * vlin / (ikrum / 2)}


def model_cards(parameters, gains=None):
    lines = []
    ranges = parameters["ranges"]
    for name, values in ranges.items():
        gain = values["gain"] if gains is None else gains[name]
        lines.append(f".model csa_{name} csa_shaper cf_fine={ranges['fine']['cf']:.6g} cf_coarse={ranges['coarse']['cf']:.6g} "
                     f"coarse={int(name == 'coarse')} ikrum={parameters['ikrum']:.6g} vlin={parameters['vlin']:.6g} "
                     f"tau1={values['tau']:.6g} tau2={values['tau']:.6g} gain={gain:.6g} baseline={values['baseline']:.6g}")
    return "\n".join(lines)


def injection_source(label, node, charge):
    """A current pulse that carries the charge out of the input during the source's edge."""
    current = charge * Q_E / (EDGE - RISE)
    start, stop = T_INJ, T_INJ + EDGE
    return (f"i{label} {node} 0 pwl(0 0 {start:.12g} 0 {start + RISE:.12g} {current:.8g} "
            f"{stop - RISE:.12g} {current:.8g} {stop:.12g} 0)")


def run_model(folder, name, parameters, charges, gains=None):
    """Every charge on its own model instance in one transient; returns the peak of each."""
    instances, vectors = [], []
    for range_name, values in charges.items():
        for point, charge in enumerate(values, start=1):
            label = f"{range_name}_{point}"
            instances.append(f"n{label} in_{label} out_{label} csa_{range_name}")
            instances.append(injection_source(label, f"in_{label}", charge))
            vectors.append(f"v(out_{label})")
    deck = folder / f"{name}.sp"
    output = f"{name}.dat"
    deck.write_text(MODEL_DECK.format(models=model_cards(parameters, gains), instances="\n".join(instances),
                                      osdi=MODEL_OSDI, t_stop=T_STOP, output=output, vectors=" ".join(vectors),
                                      finished=FINISHED))
    simulate(deck)
    _, data = read_wrdata(folder / output, len(vectors) + 1)
    peaks, column = {}, 1
    t0 = T_INJ + EDGE / 2
    for range_name, values in charges.items():
        peaks[range_name] = []
        for point in range(1, len(values) + 1):
            amplitude, _ = pulse_peak(data[:, 0], data[:, column], t0, polarity=-1,
                                      name=f"{folder / output} ({range_name} {point})")
            peaks[range_name].append(amplitude)
            column += 1
    return peaks


def calibrate_gains(folder, parameters, points):
    """Scale each range's shaper gain so that the model meets the transistors at the fit charge.

    The model's return droops the peak a little, which the transistor peak already holds, so the
    first guess e A / step is low by about the peaking time over the return time.
    """
    charges = {name: [rows[FIT_POINT - 1]["charge"]] for name, rows in points.items()}
    peaks = run_model(folder, "model_fit", parameters, charges)
    return {name: parameters["ranges"][name]["gain"] * points[name][FIT_POINT - 1]["amplitude"] / peaks[name][0]
            for name in points}


def write_parameters(path, parameters, gains):
    lines = [f"ikrum_a = {parameters['ikrum']:.6g}", f"vlin_v = {parameters['vlin']:.6g}"]
    for name, values in parameters["ranges"].items():
        lines += [f"cf_{name}_f = {values['cf']:.6g}", f"tau_{name}_s = {values['tau']:.6g}",
                  f"gain_{name} = {gains[name]:.6g}", f"baseline_{name}_v = {values['baseline']:.6g}"]
    path.write_text("\n".join(lines) + "\n")


def bench(folder, header, netlist):
    for path in (header, netlist, CHANNEL, INJECTION, PEAKING_TEST, MODEL_OSDI):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file" + (" (make model builds it)" if path == MODEL_OSDI else ""))
    simulate(write_transistor_deck(folder, header, netlist))
    t0, select, pair, points = transistor_peaks(folder)
    parameters = fit(t0, pair, points)
    gains = calibrate_gains(folder, parameters, points)
    write_parameters(folder / "model_parameters.txt", parameters, gains)

    charges = {name: [row["charge"] for row in rows] for name, rows in points.items()}
    model = run_model(folder, "model_compare", parameters, charges, gains)

    figures = {}
    for name, rows in points.items():
        transistor = [row["amplitude"] for row in rows]
        figures[f"peak_error_{name}_pct"] = abs(worst_error_pct(model[name], transistor))
    for name, values in parameters["ranges"].items():
        figures[f"gain_{name}_mv_per_ke"] = values["gain_v_per_e"] * 1e6
        figures[f"cf_{name}_ff"] = values["cf"] * 1e15
        figures[f"shaper_gain_{name}"] = gains[name]
        figures[f"tpeak_{name}_us"] = values["tau"] * 1e6
    figures["baseline_v"] = parameters["ranges"]["fine"]["baseline"]
    figures["ikrum_pa"] = parameters["ikrum"] * 1e12
    figures["vlin_mv"] = parameters["vlin"] * 1e3
    figures["return_us"] = parameters["return"] * 1e6
    figures["peaking_select"] = int(select)
    return figures


def read_parameters(path):
    """Model parameters as the bench wrote them in model_parameters.txt."""
    keys = read_keys(path)
    ranges = {name: {"cf": key(keys, f"cf_{name}_f", path), "tau": key(keys, f"tau_{name}_s", path),
                     "baseline": key(keys, f"baseline_{name}_v", path)} for name in RANGES}
    gains = {name: key(keys, f"gain_{name}", path) for name in RANGES}
    parameters = {"ranges": ranges, "ikrum": key(keys, "ikrum_a", path), "vlin": key(keys, "vlin_v", path)}
    return parameters, gains


def linearity_record(runs, out):
    """Peak against charge from the model at each corner's parameters, with the transistor points beside it."""
    charges = {name: [full * step / 100 for step in LINEARITY_STEPS] for name, full in RANGES.items()}
    out.mkdir(parents=True, exist_ok=True)
    rows, curve = [], ["corner,range,charge_e,model_mv"]
    for corner, folder in runs:
        parameters, gains = read_parameters(folder / "model_parameters.txt")
        peaks = run_model(out, f"linearity_{corner}", parameters, charges, gains)
        _, _, _, points = transistor_peaks(folder)
        for name, full in RANGES.items():
            model_inl = inl_percent(charges[name], peaks[name], full)
            transistor = points[name]
            transistor_inl = inl_percent([row["charge"] for row in transistor], [row["amplitude"] for row in transistor], full)
            gain_low = peaks[name][0] / charges[name][0]
            gain_full = peaks[name][-1] / charges[name][-1]
            rows.append((corner, name, model_inl, 100 * (gain_full / gain_low - 1), transistor_inl))
            curve += [f"{corner},{name},{charge:.6g},{peak * 1e3:.6g}" for charge, peak in zip(charges[name], peaks[name])]
    (out / "linearity.csv").write_text("\n".join(curve) + "\n")
    lines = ["| corner | range | model INL (% FS) | model gain at full scale against 2 % (%) | transistor INL, 6 points (% FS) |",
             "|---|---|---|---|---|"]
    lines += [f"| {corner} | {name} | {model:.3f} | {bend:+.3f} | {transistor:.3f} |"
              for corner, name, model, bend, transistor in rows]
    return "\n".join(lines)


def trim_samples(folder):
    """Offset before trim, residual and final code of every trim sample of a sign-off run folder."""
    samples = {}
    runs = sorted((folder / "spec" / "trim").glob("*_sample_*"))
    if not runs:
        raise MeasureError(f"{folder / 'spec' / 'trim'}: no trim samples")
    for run in runs:
        corner = run.name.rsplit("_sample_", 1)[0]
        figures = read_keys_from_log(run / "post.log", ("offset_before_e", "residual_e"))
        code = read_keys_from_log(run / "run.log", ("trim_code",))["trim_code"]
        samples.setdefault(corner, []).append((figures["offset_before_e"], figures["residual_e"], code))
    return samples


def read_keys_from_log(path, names):
    """The last value of each 'name = number' line in a log, every name required."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def enc_by_corner(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    enc = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) >= 3 and fields[0] == "enc":
            enc[fields[1]] = float(fields[2])
    if not enc:
        raise MeasureError(f"{path}: no enc rows")
    return enc


def calibration_inputs(folder):
    """Offset spread, DAC step and read noise at each corner, from a sign-off run folder."""
    enc = enc_by_corner(folder)
    inputs = {}
    for corner, samples in trim_samples(folder).items():
        if corner not in enc:
            raise MeasureError(f"{folder}: trim samples at {corner} but no enc there")
        before, after, codes = (np.array(column) for column in zip(*samples))
        inputs[corner] = {
            "samples": len(samples),
            "offset_mean_e": float(np.mean(before)),
            "offset_sigma_e": float(np.std(before, ddof=1)),
            "lsb_e": float(np.mean(lsb_estimates(before, after, codes))),
            "unit_sigma": unit_sigma(before, after, codes),
            "noise_e": enc[corner],
        }
    return inputs


def write_inputs(inputs, source):
    lines = [f"# generated by python3 -m subpix.model_bench calibration-inputs from {source}"]
    for corner, values in inputs.items():
        lines.append(f"\n[{corner}]")
        lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def calibration_record(inputs, pixels, seed):
    """Residual offset after trim at each corner: without noise, as the transistor trim bench sees it, then one and nine reads."""
    lines = ["| corner | read noise (e- rms) | reads | residual mean (e-) | residual sigma (e-) | worst (e-) "
             "| beyond 60 e- (%) |", "|---|---|---|---|---|---|---|"]
    for corner, values in inputs.items():
        for noise, reads in ((0.0, 1), (values["noise_e"], 1), (values["noise_e"], 9)):
            generator = np.random.default_rng(seed)
            offsets = values["offset_mean_e"] + values["offset_sigma_e"] * generator.standard_normal(pixels)
            dac = draw_dac(pixels, values["lsb_e"], values["unit_sigma"], generator)
            _, residuals = search(offsets, dac, values["lsb_e"], noise, reads, generator)
            stats = residual_statistics(residuals, RESIDUAL_LIMIT)
            lines.append(f"| {corner} | {noise:.1f} | {reads} | {stats['mean_e']:+.1f} | {stats['sigma_e']:.1f} "
                         f"| {stats['worst_e']:+.0f} | {stats['outside_pct']:.2f} |")
    return "\n".join(lines)


def run_bench():
    name = "subpix.model_bench"
    missing = [variable for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(variable)]
    if missing:
        print(f"{name}: error: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = bench(folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value if isinstance(value, int) else f'{value:.6g}'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m subpix.model_bench", description=__doc__)
    records = parser.add_subparsers(dest="record", help="a record from the model in place of the bench")
    linearity = records.add_parser("linearity", help="peak against charge at each corner's fitted parameters")
    linearity.add_argument("runs", nargs="+", metavar="CORNER=FOLDER", help="a model bench run folder of each corner")
    linearity.add_argument("--out", required=True, help="folder for the model decks and linearity.csv")
    inputs = records.add_parser("calibration-inputs", help="calibration inputs from a sign-off run folder")
    inputs.add_argument("folder", help="sign-off run folder, the one that holds spec/")
    inputs.add_argument("--source", help="the run named in the file's first line (default: the folder)")
    calibration = records.add_parser("calibration", help="residual offset after trim over many pixels")
    calibration.add_argument("inputs", help="inputs written by calibration-inputs")
    calibration.add_argument("--pixels", type=int, default=10000)
    calibration.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    if args.record is None:
        return run_bench()
    name = f"subpix.model_bench {args.record}"
    try:
        if args.record == "linearity":
            runs = []
            for run in args.runs:
                corner, separator, folder = run.partition("=")
                if not separator or not corner:
                    raise MeasureError(f"{run!r} is not CORNER=FOLDER")
                runs.append((corner, pathlib.Path(folder)))
            print(linearity_record(runs, pathlib.Path(args.out).resolve()))
        elif args.record == "calibration-inputs":
            print(write_inputs(calibration_inputs(pathlib.Path(args.folder)), args.source or args.folder), end="")
        else:
            path = pathlib.Path(args.inputs)
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            try:
                values = tomllib.loads(path.read_text())
            except tomllib.TOMLDecodeError as error:
                raise MeasureError(f"{path}: {error}") from None
            if not values:
                raise MeasureError(f"{path}: no corners")
            for corner, row in values.items():
                missing = [item for item in CALIBRATION_INPUTS if item not in row]
                if missing:
                    raise MeasureError(f"{path}: [{corner}] has no {', '.join(missing)}")
            print(calibration_record(values, args.pixels, args.seed))
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
