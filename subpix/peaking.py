"""Production test of the peaking select, run in its own ngspice process ahead of a co-simulated bench."""

import pathlib
import re
import subprocess
import sys
import time

from .files import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
PEAKING_TEST = ROOT / "benches" / "peaking_test.inc"
INJECTION = ROOT / "benches" / "injection.inc"
CHANNEL = ROOT / "cells" / "channel.spice"

TEST_SETTINGS = ("test_temp", "test_vdd", "long_below", "short_above")
TEST_FINISHED = "peaking test finished"

# the kit's usual ngspice settings, as sign-off gives its own decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# a stop prints "tran simulation interrupted", which is expected
LOG_FAULTS = re.compile(r"\berror\b|mismatched|timestep too small|transient op|aborted|can ?not be reused", re.IGNORECASE)

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
CSPARAM = re.compile(r"^\s*\.csparam\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)

# Same circuit and control as the test in benches/pulse.sp. Kit devices come in the
# order of the co-simulated benches (injection capacitors, then the channel), so that a
# mismatch sample draws the same die here and in the bench that follows.
TEST_DECK = """Subpix production test of the peaking select, fine pulse with the nominal code
.include {header}
.include {netlist}
.include {channel}

.param dv_inj = 16m
.param t_inj = 2u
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

* static logic pins through their drivers, code 10000
vcoarse coarse_src 0 0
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

* detector and injection
cdet in 0 100f
ileak in 0 100p
vinj inj_src 0 pwl(0 0 {{t_inj}} 0 {{t_inj+20n}} {{-dv_inj}})
.include {injection}

xch in agnd vth iref coarse cal settle peak_long peak_short trim4 trim3 trim2 trim1 trim0 disc_out vdd vddd 0 vssd channel

.save v(xch.shp_out)

.control
set wr_singlescale
set wr_vecnames
let t0 = 2u + 10n

alterparam vdd = $&test_vdd
alterparam vddd = $&test_vdd
reset
option temp = $&test_temp
tran 5n 7u
let t_low = -1
meas tran t_low min_at v(xch.shp_out) from=$&t0 to=7u
if t_low lt t0
  echo "error: no test pulse peak"
  quit 1
end
let tpeak_test = t_low - t0
let select = 0
if tpeak_test lt long_below
  let select = 1
end
if tpeak_test gt short_above
  let select = -1
end

echo "test_t0 = $&t0" > peaking.txt
echo "test_tpeak_s = $&tpeak_test" >> peaking.txt
echo "select = $&select" >> peaking.txt
let shp = v(xch.shp_out)
wrdata peaking_test.dat shp
echo "{finished}"
.endc
.end
"""


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def production_settings(path=PEAKING_TEST):
    """Temperature, supply and both peaking limits of the production test, from its include."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    settings = {}
    for line in path.read_text(errors="replace").splitlines():
        match = CSPARAM.match(line)
        if match and match[1] in TEST_SETTINGS:
            try:
                settings[match[1]] = spice_number(match[2])
            except ValueError as error:
                raise MeasureError(f"{path}: {match[1]}: {error}") from None
    missing = [name for name in TEST_SETTINGS if name not in settings]
    if missing:
        raise MeasureError(f"{path}: no .csparam {', '.join(missing)}")
    if not 0 < settings["long_below"] < settings["short_above"]:
        raise MeasureError(f"{path}: long_below must be positive and below short_above")
    return settings


def peaking_select(tpeak, long_below, short_above):
    """The select of a die whose test pulse peaks at tpeak: 1 long, -1 short, 0 neither."""
    if not tpeak > 0:
        raise MeasureError(f"test pulse peaking {tpeak:g} s is not positive")
    if tpeak < long_below:
        return 1
    if tpeak > short_above:
        return -1
    return 0


def pin_levels(select):
    """long_on and short_on, the levels in units of vddd at which the bench drives the select pins."""
    if select not in (-1, 0, 1):
        raise ValueError(f"select = {select!r} is none of -1, 0 and 1")
    return int(select == 1), int(select == -1)


def pins_select(long_v, short_v, threshold):
    """The select that the pin voltages of a run give."""
    long_high, short_high = long_v > threshold, short_v > threshold
    if long_high and short_high:
        raise MeasureError(f"both peak_long ({long_v:.3g} V) and peak_short ({short_v:.3g} V) are high")
    return 1 if long_high else -1 if short_high else 0


def write_test_deck(folder, header, netlist):
    deck = pathlib.Path(folder) / "peaking_test.sp"
    deck.write_text(TEST_DECK.format(header=header, netlist=netlist, channel=CHANNEL, peaking_test=PEAKING_TEST,
                                     injection=INJECTION, finished=TEST_FINISHED))
    return deck


def write_spiceinit(folder):
    (pathlib.Path(folder) / ".spiceinit").write_text(SPICEINIT)


def run_test(folder, header, netlist):
    """The production test of this die in its own ngspice process, in the run folder."""
    write_spiceinit(folder)
    simulate(write_test_deck(folder, header, netlist), TEST_FINISHED)


def check_log(path, finished):
    """A log counts only if ngspice reached the deck's last line and reported no fault on the way."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        if LOG_FAULTS.search(line):
            raise MeasureError(f"{path}: line {number}: {line.strip()}")
    if not any(line.strip() == finished for line in lines):
        raise MeasureError(f"{path}: ngspice stopped before the end of the deck (no '{finished}')")


def simulate(deck, finished):
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"{deck.name}: {time.monotonic() - started:.0f} s, log {log}", file=sys.stderr)
    check_log(log, finished)
    if result.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {result.returncode}")
