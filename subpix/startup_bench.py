"""Start-up bench: operating point and supply-ramp transient of one channel, run once a corner."""

import argparse
import os
import pathlib
import re
import sys

from . import peaking
from .files import MeasureError
from .peaking import pin_levels
from .post import Run, production_test, select_pins, show, startup

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "startup_fixture.inc"
CHANNEL = ROOT / "cells" / "channel.spice"
SEQUENCER_MODEL = ROOT / "build" / "cosim" / "subpix_seq_product_model.inc"
SEQUENCER = ROOT / "benches" / "sequencer_cosim.inc"
SEQUENCER_RTL = ROOT / "rtl" / "subpix_seq.sv"

T_SUPPLY = "10u"
T_RELEASE = 20e-6
T_SCALE = 1.5e-6
CLOCK_PERIOD = 500e-9
# the nine-read search ends some 70 us after the long count
SEARCH_ALLOWANCE = 130e-6
PULSE_RECORD = 40e-6
GAIN_CHARGE_E = 1000
DEFAULT_LEAKAGE = "100p"

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
LEAKAGE = re.compile(r"^(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnu]?)$", re.IGNORECASE)

FINISHED = "startup deck finished"

COMMON = """.include {header}
.include {netlist}
.include {channel}

.param agnd_v = 0.6
.param vth_v = 0.56
.param ileak_a = {leakage}
.param t_supply = {t_supply}
.param t_release = {t_release}
.param t_gain = {t_gain}

* peaking select that the production test picked for this die
.param long_on = {long_on} short_on = {short_on}

.include {fixture}
.option method=gear reltol=1e-4 num_threads=1
"""

OP_DECK = """Subpix start-up settled levels, operating point with the sequencer outputs low
{common}
* sequencer outputs as the co-simulation gives them at the operating point
vdone done 0 0
vcal cal 0 0
vsettle settle 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
set num_threads=1
op
let csa_settled = v(xch.csa_out)
let shp_settled = v(xch.shp_out)
let settle_op = v(settle)
let vddd_op = v(vddd)
echo "csa_settled_v = $&csa_settled" > startup_op.txt
echo "shp_settled_v = $&shp_settled" >> startup_op.txt
echo "settle_v = $&settle_op" >> startup_op.txt
echo "vddd_v = $&vddd_op" >> startup_op.txt
echo "{finished}"
.endc
.end
"""

TRAN_DECK = """Subpix start-up from a supply ramp with the product sequencer
{common}
* product sequencer, with its settle phase and long count after reset, and its clock
.include {sequencer_model}
.include {sequencer}

.save v(xch.csa_out) v(xch.shp_out) v(settle) v(trim3) v(done) i(vcms) v(peak_long) v(peak_short)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let q_e = 1.602177e-19

* The maximum step is one clock period, which the edges of the gain pulse shorten;
* the clock's edges are digital events and shorten no step.
* The run stops once to scale the pulse from the capacitor measured in the first microsecond.
stop when time = {t_scale}
tran 10n {t_stop} 0 {max_step} uic
meas tran i_cm avg i(vcms) from=0.4u to=1.1u
let cinj = abs(i_cm) / 1e6
let dv_gain = {charge} * q_e / cinj
let cinj_ff = cinj * 1e15
alter einj gain = $&dv_gain
resume

meas tran peak_long_v avg v(peak_long) from={t_supply} to={t_stop}
meas tran peak_short_v avg v(peak_short) from={t_supply} to={t_stop}
wrdata startup.dat v(xch.csa_out) v(xch.shp_out) v(settle) v(trim3) v(done)
echo "gain_t0 = {t_gain}" > startup.txt
echo "peak_long_v = $&peak_long_v" >> startup.txt
echo "peak_short_v = $&peak_short_v" >> startup.txt
echo "gain_q_e = {charge}" >> startup.txt
echo "cinj_ff = $&cinj_ff" >> startup.txt
echo "{finished}"
.endc
.end
"""


def leakage_amperes(text):
    match = LEAKAGE.match(text.strip())
    if not match:
        raise ValueError(f"leakage {text!r} is not a number with an optional suffix f, p, n or u")
    return float(match[1]) * SUFFIXES[match[2].lower()]


def long_count(path=SEQUENCER_RTL):
    """The product LONG_WAIT, the default of the parameter in the RTL."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    match = re.search(r"parameter\s+int\s+LONG_WAIT\s*=\s*(\d+)\s*[,)]", path.read_text())
    if not match:
        raise MeasureError(f"{path}: no default for LONG_WAIT")
    return int(match[1])


def gain_time(cycles):
    """The gain pulse follows the long count from reset and the search after it."""
    return round(T_RELEASE + cycles * CLOCK_PERIOD + SEARCH_ALLOWANCE, 9)


def write_decks(folder, header, netlist, leakage, t_gain, select):
    """Both decks hold the same circuit: the fixture with the channel at the header's corner."""
    long_on, short_on = pin_levels(select)
    t_stop = f"{t_gain + PULSE_RECORD:g}"
    common = COMMON.format(header=header, netlist=netlist, channel=CHANNEL, leakage=leakage, t_supply=T_SUPPLY,
                           t_release=f"{T_RELEASE:g}", t_gain=f"{t_gain:g}", long_on=long_on, short_on=short_on,
                           fixture=FIXTURE)
    op_deck = folder / "startup_op.sp"
    tran_deck = folder / "startup_tran.sp"
    op_deck.write_text(OP_DECK.format(common=common, finished=FINISHED))
    tran_deck.write_text(TRAN_DECK.format(common=common, sequencer_model=SEQUENCER_MODEL, sequencer=SEQUENCER, t_scale=f"{T_SCALE:g}",
                                          t_stop=t_stop, t_supply=T_SUPPLY, max_step=f"{CLOCK_PERIOD:g}",
                                          charge=GAIN_CHARGE_E, t_gain=f"{t_gain:g}", finished=FINISHED))
    peaking.write_spiceinit(folder)
    return op_deck, tran_deck


def check_log(path):
    peaking.check_log(path, FINISHED)


def simulate(deck):
    peaking.simulate(deck, FINISHED)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m subpix.startup_bench", description=__doc__)
    parser.add_argument("--leakage", default=DEFAULT_LEAKAGE, help="detector leakage, e.g. 100p, 0, 1n")
    args = parser.parse_args(argv)

    name = "subpix.startup_bench"
    missing = [variable for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(variable)]
    if missing:
        print(f"{name}: error: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return 2
    try:
        leakage = leakage_amperes(args.leakage)
    except ValueError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    try:
        for path in (header, netlist, FIXTURE, CHANNEL, SEQUENCER_MODEL, SEQUENCER):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file" + (" (make cosim writes it)" if path == SEQUENCER_MODEL else ""))
        t_gain = gain_time(long_count())

        # production test in its own process, because the sequencer can run only once in one
        peaking.run_test(folder, header, netlist)
        run = Run(folder)
        test = production_test(run)
        op_deck, tran_deck = write_decks(folder, header, netlist, args.leakage, t_gain, test["peaking_select"])

        # the operating point is quick, so a circuit without one stops before the long transient
        simulate(op_deck)
        simulate(tran_deck)
        figures = startup(run)
        select_pins(run, "startup.txt", test["peaking_select"], vddd_file="startup_op.txt")
        figures.update(test)
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    figures["leakage_pa"] = leakage * 1e12
    for figure, value in figures.items():
        print(f"{figure} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
