"""Count-rate and recovery benches: seeded trains of 1,000 e- pulses into the channel at a fixed trim code."""

import dataclasses
import pathlib
import sys

import numpy as np

from . import peaking
from .channel_bench import command_main
from .files import MeasureError, read_wrdata
from .peaking import pin_levels
from .post import Run, production_test, select_pins
from .rate import baselines, count_edges, counted_pulses, level, poisson_arrivals, pwl_text, recovery_delay, staircase

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "rate_fixture.inc"
CHANNEL = ROOT / "cells" / "channel.spice"

FINISHED = "rate deck finished"
T_GAIN = 5e-6
T_ON = 20e-6
MAX_STEP = 100e-9
# rest level over the last 10 us before the first pulse
REST_WINDOW = 10e-6
# baseline: shp_out over the 300 ns before a pulse that follows 10 us without one
QUIET_GAP = 10e-6
BASELINE_WINDOW = 300e-9
# a pulse counts if disc_out rises within this time of its arrival
COUNT_WIDTH = 4e-6
# end of the record after the last pulse, so that its edge is in
TAIL = 15e-6


@dataclasses.dataclass
class Case:
    name: str
    corners: list
    stop: float
    pulses: np.ndarray
    judged: tuple = (0.0, 0.0)


def rate_case(name, rate, seed, settle, count):
    """A beam of count judged pulses at rate, after settle seconds of the same beam."""
    start = T_ON + settle
    arrivals = poisson_arrivals(rate, int(1.5 * settle * rate) + 2 * count + 50, seed, T_ON)
    judged = arrivals[arrivals >= start][:count]
    if judged.size < count:
        raise MeasureError(f"{name}: {judged.size} pulses after the settling time, {count} needed")
    corners, used = staircase(arrivals[arrivals <= judged[-1]])
    judged = used[used >= start]
    return Case(name, corners, float(judged[-1] + TAIL), used, (float(start), float(judged[-1])))


def recovery_case(name, hit_e, delays):
    """One hit of hit_e electrons at T_ON, then one 1,000 e- pulse at each delay."""
    units = hit_e / 1000
    corners = [(0.0, 0.0), (T_ON, 0.0), (T_ON + 20e-9, -units)]
    level_now = -units
    pulses = T_ON + np.asarray(delays, dtype=float)
    for t in pulses:
        corners += [(float(t), level_now), (float(t) + 20e-9, level_now - 1)]
        level_now -= 1
    return Case(name, corners, float(pulses[-1] + TAIL), pulses)


# Trains of the count-rate bench. The steady cases run 1 ms of the same beam first, five
# time constants of the leakage compensation at 100 pA, before the judged pulses.
RATE_CASES = (
    ("rest_100k", 100e3, 1, 0.0, 100),
    ("steady_100k", 100e3, 2, 1e-3, 100),
)
SWEEP_CASES = (
    ("steady_50k", 50e3, 3, 1e-3, 50),
    ("steady_200k", 200e3, 4, 1e-3, 200),
)

# Recovery: each hit in runs whose 1,000 e- pulses fall 10 us apart, the runs offset from one
# another, so that the delays together step by 2 us while no two pulses of a run pile up.
RECOVERY_CASES = (
    ("hit_3000", 3000, [2e-6 * k + 10e-6 * j for j in range(4) for k in range(1, 6)], 5),
    ("hit_30000", 30000, [10e-6 * j + 2e-6 * k for j in range(20) for k in range(1, 6)], 5),
)

DECK = """{title}
.include {header}
.include {netlist}
.include {channel}

.param t_gain = {t_gain}
* peaking select that the production test picked for this die
.param long_on = {long_on} short_on = {short_on}

.include {fixture}

* trains, one staircase a case in units of 1,000 e-
{trains}

.option method=gear reltol=1e-4 num_threads=1
.save v(xch.shp_out) v(disc_out) v(xch.csa_out) i(vcms) v(vddd) v(peak_long) v(peak_short)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* injection capacitor from its copy
tran 10n 1.3u
meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
let dv1000 = 1000 * q_e / cinj
let cinj_ff = cinj * 1e15
set dv1000 = "$&dv1000"
echo "cinj_ff = $&cinj_ff" > rate.txt

* gain from one 1,000 e- pulse, threshold 500 e- toward the pulse
alter egain gain = $dv1000
tran 5n {t_gain_end}
meas tran shp_base avg v(xch.shp_out) from={t_base} to={t_gain}
meas tran shp_min min v(xch.shp_out) from={t_gain} to={t_gain_end}
meas tran vddd_v avg v(vddd) from={t_base} to={t_gain}
meas tran peak_long_v avg v(peak_long) from={t_base} to={t_gain}
meas tran peak_short_v avg v(peak_short) from={t_base} to={t_gain}
let gain = (shp_base - shp_min) / 1000
let gain_uv = gain * 1e6
let vth_set = shp_base - 500 * gain
echo "gain_uv_e = $&gain_uv" >> rate.txt
echo "shp_base = $&shp_base" >> rate.txt
echo "vth_v = $&vth_set" >> rate.txt
echo "vddd_v = $&vddd_v" >> rate.txt
echo "peak_long_v = $&peak_long_v" >> rate.txt
echo "peak_short_v = $&peak_short_v" >> rate.txt
alter vvth dc = $&vth_set
alter egain gain = 0

{runs}
echo "{finished}"
.endc
.end
"""

RUN = """* case {name}
alter etrain_{name} gain = $dv1000
tran 5n {stop} 0 {max_step}
wrdata {name}.dat v(xch.shp_out) v(disc_out) v(xch.csa_out)
alter etrain_{name} gain = 0
"""


def trains_text(cases):
    """One pwl source and one unity-chain E source a case, in series from train_in to ground."""
    lines = []
    for index, case in enumerate(cases):
        low = "0" if index == len(cases) - 1 else f"train_{index + 1}"
        high = "train_in" if index == 0 else f"train_{index}"
        lines.append(f"vtrain_{case.name} unit_{case.name} 0 {pwl_text(case.corners)}")
        lines.append(f"etrain_{case.name} {high} {low} unit_{case.name} 0 0")
    return "\n".join(lines)


def write_deck(folder, header, netlist, title, cases, select):
    long_on, short_on = pin_levels(select)
    runs = "\n".join(RUN.format(name=case.name, stop=f"{case.stop:.9g}", max_step=f"{MAX_STEP:g}") for case in cases)
    deck = pathlib.Path(folder) / "rate_run.sp"
    deck.write_text(DECK.format(title=title, header=header, netlist=netlist, channel=CHANNEL, fixture=FIXTURE,
                                long_on=long_on, short_on=short_on, t_gain=f"{T_GAIN:g}",
                                t_base=f"{T_GAIN - 1e-6:g}", t_gain_end=f"{T_GAIN + 6e-6:g}",
                                trains=trains_text(cases), runs=runs, finished=FINISHED))
    return deck


def record(run, case):
    path = run.folder / f"{case.name}.dat"
    _, data = read_wrdata(path, 4)
    return path, data


def rate_figures(run, cases):
    gain = run.positive_key("rate.txt", "gain_uv_e") * 1e-6
    threshold = run.positive_key("rate.txt", "vddd_v") / 2
    figures = {}
    for case in cases:
        path, data = record(run, case)
        time, shp, disc, csa = data.T
        start, last = case.judged
        try:
            rest = level(time, shp, T_ON - REST_WINDOW, T_ON - 50e-9)
            csa_rest = level(time, csa, T_ON - REST_WINDOW, T_ON - 50e-9)
            pulses = int(np.count_nonzero((case.pulses >= start) & (case.pulses <= last)))
            edges = count_edges(time, disc, threshold, start, last + COUNT_WIDTH)
            samples = baselines(time, shp, case.pulses, rest, gain, QUIET_GAP, BASELINE_WINDOW, start, last)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        after = time >= T_ON
        figures[f"counted_{case.name}_pct"] = 100.0 * edges / pulses
        figures[f"pulses_{case.name}"] = pulses
        figures[f"baseline_{case.name}_e"] = float(np.mean(samples))
        figures[f"baseline_{case.name}_spread_e"] = float(np.ptp(samples))
        figures[f"baseline_samples_{case.name}"] = int(samples.size)
        figures[f"csa_swing_{case.name}_mv"] = float(np.max(np.abs(csa[after] - csa_rest))) * 1e3
    figures["gain_uv_e"] = gain * 1e6
    return figures


def recovery_figures(run, cases):
    threshold = run.positive_key("rate.txt", "vddd_v") / 2
    figures = {}
    for name, hit, _, runs in RECOVERY_CASES:
        delays, counts = [], []
        for case in [case for case in cases if case.name.startswith(f"{name}_")]:
            path, data = record(run, case)
            try:
                counted = counted_pulses(data[:, 0], data[:, 2], threshold, case.pulses, COUNT_WIDTH)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            delays += list(case.pulses - T_ON)
            counts += list(counted)
        order = np.argsort(delays)
        delay = recovery_delay(0.0, np.asarray(delays)[order], np.asarray(counts)[order])
        figures[f"recovery_{hit}_us"] = delay * 1e6
    figures["gain_uv_e"] = run.positive_key("rate.txt", "gain_uv_e")
    return figures


def rate_cases(table=RATE_CASES):
    return [rate_case(name, rate, seed, settle, count) for name, rate, seed, settle, count in table]


def sweep_cases():
    return rate_cases(SWEEP_CASES)


def recovery_cases():
    """Each hit's delays dealt into runs, every run taking every runs-th delay."""
    cases = []
    for name, hit, delays, runs in RECOVERY_CASES:
        delays = sorted(delays)
        for index in range(runs):
            cases.append(recovery_case(f"{name}_{index}", hit, delays[index::runs]))
    return cases


BENCHES = {
    "rate": ("Subpix count rate: Poisson 1,000 e- pulses at a fixed trim code", rate_cases, rate_figures),
    "rate_sweep": ("Subpix count rate at 50 and 200 kcps", sweep_cases, rate_figures),
    "recovery": ("Subpix recovery: 1,000 e- pulses after a 3,000 e- and a 30,000 e- hit", recovery_cases,
                 recovery_figures),
}


def run_bench(bench, folder, header, netlist):
    for path in (header, netlist, CHANNEL, FIXTURE):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    title, make_cases, figures_of = BENCHES[bench]
    cases = make_cases()

    peaking.run_test(folder, header, netlist)
    run = Run(folder)
    test = production_test(run)
    peaking.simulate(write_deck(folder, header, netlist, title, cases, test["peaking_select"]), FINISHED)
    select_pins(run, "rate.txt", test["peaking_select"])
    figures = figures_of(run, cases)
    figures.update(test)
    return figures


def main(argv=None):
    return command_main("subpix.rate_bench", __doc__, BENCHES, run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
