"""Icarus benches of the sequencer: the self-checking bench and the reset test."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from .files import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = pathlib.Path("rtl") / "subpix_seq.sv"
BENCH = pathlib.Path("verif") / "subpix_seq_tb.sv"
RESET_BENCH = pathlib.Path("verif") / "subpix_seq_reset_tb.sv"

# (name, settle wait, long count): the product, short waits with a settle phase, and the
# co-simulation build of the benches that start from the operating point (Makefile cosim)
BUILDS = [("product", 3000, 9000), ("short", 8, 40), ("cosim-bench", 0, 16)]

OUTPUT_BITS = 8

SUMMARY = re.compile(r"^summary settle_wait=(\d+) long_wait=(\d+) checks=(\d+) failures=(\d+)$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset summary settle_wait=(\d+) long_wait=(\d+) samples=(\d+) unknown=(\d+)$", re.MULTILINE)
FAILURE = re.compile(r"^FAIL ", re.MULTILINE)
UNKNOWN = re.compile(r"^UNKNOWN ", re.MULTILINE)


def one_match(pattern, text, what):
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise MeasureError(f"{what}: {len(matches)} summary lines, expected exactly one")
    return [int(value) for value in matches[0]]


def bench_failures(text, settle_wait, long_wait):
    """Failures of one self-checking run, from its printed summary and FAIL lines."""
    settle, long, checks, failures = one_match(SUMMARY, text, "sequencer bench")
    if (settle, long) != (settle_wait, long_wait):
        raise MeasureError(f"sequencer bench ran waits {settle}/{long}, expected {settle_wait}/{long_wait}")
    if checks <= 0:
        raise MeasureError("sequencer bench made no checks")
    listed = len(FAILURE.findall(text))
    if listed != failures:
        raise MeasureError(f"sequencer bench counts {failures} failures but lists {listed}")
    return failures


def reset_unknowns(text, settle_wait, long_wait):
    """Output bits seen unknown in one reset run, from its summary and UNKNOWN lines."""
    settle, long, samples, unknown = one_match(RESET_SUMMARY, text, "reset test")
    if (settle, long) != (settle_wait, long_wait):
        raise MeasureError(f"reset test ran waits {settle}/{long}, expected {settle_wait}/{long_wait}")
    if samples <= 0:
        raise MeasureError("reset test took no samples")
    if unknown > OUTPUT_BITS:
        raise MeasureError(f"reset test counts {unknown} unknown bits of {OUTPUT_BITS}")
    listed = len(UNKNOWN.findall(text))
    if listed != unknown:
        raise MeasureError(f"reset test counts {unknown} unknown outputs but lists {listed}")
    return unknown


def run(command, what):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{what} failed (exit {result.returncode}): {result.stderr.strip()[-2000:]}")
    return result.stdout


def simulate(work, top, source, name, settle_wait, long_wait):
    vvp = work / f"{top}_{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", top,
         f"-P{top}.SETTLE_WAIT={settle_wait}", f"-P{top}.LONG_WAIT={long_wait}",
         str(RTL), str(source)], f"iverilog {top} ({name})")
    text = run(["vvp", "-n", str(vvp)], f"vvp {top} ({name})")
    (work / f"{top}_{name}.log").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=["bench", "reset"])
    parser.add_argument("--out", type=pathlib.Path, help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    work = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/seq-work/" + args.test))
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    # sources are named from the working folder, the project's root, so that a patched copy is simulated
    if not RTL.is_file():
        os.chdir(ROOT)

    total = 0
    try:
        for name, settle_wait, long_wait in BUILDS:
            if args.test == "bench":
                text = simulate(work, "subpix_seq_tb", BENCH, name, settle_wait, long_wait)
                count = bench_failures(text, settle_wait, long_wait)
                for line in text.splitlines():
                    if line.startswith("FAIL ") or line.startswith("noisy results"):
                        print(f"{name}: {line}")
                print(f"{name} build (settle {settle_wait}, long count {long_wait}): {count} failures")
            else:
                text = simulate(work, "subpix_seq_reset_tb", RESET_BENCH, name, settle_wait, long_wait)
                count = reset_unknowns(text, settle_wait, long_wait)
                for line in text.splitlines():
                    if line.startswith("UNKNOWN "):
                        print(f"{name}: {line}")
                print(f"{name} build (settle {settle_wait}, long count {long_wait}): {count} unknown output bits")
            total += count
    except (MeasureError, OSError) as error:
        print(f"sequencer {args.test}: {error}", file=sys.stderr)
        return 1

    if args.test == "bench":
        print(f"failures = {total}")
    else:
        print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
