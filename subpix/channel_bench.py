"""Channel and trim benches: the production test of the die picks the peaking select, then the co-simulated deck runs with it."""

import argparse
import os
import pathlib
import sys

from .files import MeasureError, read_keys
from .peaking import CHANNEL, pin_levels, run_test, simulate
from .post import Run, channel, production_test, select_pins, show, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER_MODEL = ROOT / "build" / "cosim" / "subpix_seq_model.inc"

BENCHES = {
    "channel": ("Subpix channel: nine-read calibration, gain, idle power and count", channel),
    "trim": ("Subpix channel: threshold offset before and after a one-read calibration", trim),
}

DECK = """{title}
.include {header}
.include {netlist}
.include {channel}

* peaking select that the production test picked for this die
.param long_on = {long_on} short_on = {short_on}

.include {body}
.end
"""


def body(bench):
    return ROOT / "benches" / f"{bench}.sp"


def write_deck(folder, bench, header, netlist, select):
    long_on, short_on = pin_levels(select)
    deck = pathlib.Path(folder) / f"{bench}_run.sp"
    deck.write_text(DECK.format(title=BENCHES[bench][0], header=header, netlist=netlist, channel=CHANNEL,
                                long_on=long_on, short_on=short_on, body=body(bench)))
    return deck


def run_bench(bench, folder, header, netlist):
    for path in (header, netlist, CHANNEL, body(bench), SEQUENCER_MODEL):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file" + (" (make cosim writes it)" if path == SEQUENCER_MODEL else ""))
    # production test in its own process, because the sequencer can run only once in one
    run_test(folder, header, netlist)
    run = Run(folder)
    test = production_test(run)

    simulate(write_deck(folder, bench, header, netlist, test["peaking_select"]), f"{bench} deck finished")
    figures = dict(read_keys(folder / f"{bench}_figures.txt"))
    select_pins(run, f"{bench}.txt", test["peaking_select"])
    figures.update(BENCHES[bench][1](run))
    figures.update(test)
    return figures


def command_main(module, description, benches, run_bench, argv=None):
    """Entry of a command bench that signoff runs: one bench of benches, figures printed as name = value."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}", description=description)
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)

    name = f"{module} {args.bench}"
    missing = [variable for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(variable)]
    if missing:
        print(f"{name}: error: {', '.join(missing)} not set; run it through signoff sim", file=sys.stderr)
        return 2

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = run_bench(args.bench, folder, pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                            pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    except MeasureError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {show(value)}")
    return 0


def main(argv=None):
    return command_main("subpix.channel_bench", __doc__, BENCHES, run_bench, argv)


if __name__ == "__main__":
    sys.exit(main())
