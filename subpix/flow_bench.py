"""Results of the sequencer's OpenROAD flow: routing and electrical violations, slack at the slow
and fast Liberty (OpenSTA, one corner a session), and power at typical."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

from .files import MeasureError

FLOW = pathlib.Path("build") / "flow"
RESULTS = FLOW / "results" / "sky130hd" / "subpix_seq" / "base"
LOGS = FLOW / "logs" / "sky130hd" / "subpix_seq" / "base"
REPORTS = FLOW / "reports" / "sky130hd" / "subpix_seq" / "base"
STA_SCRIPT = pathlib.Path("flow") / "sta.tcl"
SDC = pathlib.Path("flow") / "subpix_seq.sdc"

LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}

SLACK_LINE = re.compile(r"^subpix_flow corner=(\w+) setup_ns=(\S+) hold_ns=(\S+)$", re.MULTILINE)
VIOLATOR = re.compile(r"^\S+\s+-?\d+(\.\d+)?\s+-?\d+(\.\d+)?\s+-?\d+(\.\d+)?\s+\(VIOLATED\)$")
CHECK_HEADINGS = ("max slew", "max capacitance", "max fanout")
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+)\.$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.MULTILINE)
# OpenSTA's worst slack with nothing constrained
NO_PATH = 1e29


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def drc_markers(path):
    """Markers in a detailed-route DRC report: one 'violation type:' line each, any other
    line indented under it. An empty report is a clean route."""
    markers = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line[0].isspace() or markers == 0:
            raise MeasureError(f"{path}:{number}: unexpected line in the DRC report: {line.strip()[:80]}")
    return markers


def route_metrics(path):
    """Routing DRC errors and antenna violations that the detailed router wrote."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    values = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise MeasureError(f"{path}: {key} missing or not a count")
        values[key] = value
    return values["detailedroute__route__drc_errors"], values["detailedroute__antenna__violating__nets"]


def violators(path):
    """Pins or nets listed as violators by report_check_types -violators; empty means none."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text in CHECK_HEADINGS or text.startswith("Pin ") or text.startswith("Net ") \
                or set(text) == {"-"}:
            continue
        if not VIOLATOR.match(text):
            raise MeasureError(f"{path}:{number}: unexpected line in the check report: {text[:80]}")
        count += 1
    return count


def setup_problems(path):
    """Items that check_setup -verbose lists (unconstrained endpoints, missing delays, unclocked
    registers, loops); every warning must list as many items as it counts."""
    counted = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        warning = SETUP_WARNING.match(line)
        if warning:
            counted.append([int(warning.group(1)), 0])
        elif line[0].isspace() and counted:
            counted[-1][1] += 1
        else:
            raise MeasureError(f"{path}:{number}: unexpected line in check_setup: {line.strip()[:80]}")
    for expected, listed in counted:
        if listed != expected:
            raise MeasureError(f"{path}: a warning counts {expected} items but lists {listed}")
    return sum(expected for expected, _ in counted)


def slacks(text, corner):
    """Setup and hold slack in ns from the sta session's summary line."""
    matches = [match for match in SLACK_LINE.findall(text) if match[0] == corner]
    if len(matches) != 1:
        raise MeasureError(f"sta {corner}: {len(matches)} slack lines, expected exactly one")
    values = []
    for word in matches[0][1:]:
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"sta {corner}: slack '{word}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"sta {corner}: slack {word}, no constrained path")
        values.append(value)
    return tuple(values)


def total_power_w(path):
    """Total power in W from the Total row of report_power."""
    matches = POWER_TOTAL.findall(read_text(path))
    if len(matches) != 1:
        raise MeasureError(f"{path}: {len(matches)} Total rows, expected exactly one")
    try:
        internal, switching, leakage, total = (float(word) for word in matches[0])
    except ValueError:
        raise MeasureError(f"{path}: unreadable Total row") from None
    if not (total > 0 and math.isclose(internal + switching + leakage, total, rel_tol=0.01)):
        raise MeasureError(f"{path}: Total row does not add up ({matches[0]})")
    return total


def run_sta(work, corner):
    environment = dict(os.environ,
                       SUBPIX_LIB=os.path.expandvars(LIBERTY.format(CORNERS[corner])),
                       SUBPIX_CORNER=corner,
                       SUBPIX_RESULTS=str(RESULTS.resolve()),
                       SUBPIX_OUT=str(work),
                       SUBPIX_SDC=str(SDC.resolve()))
    for name in ("6_final.v", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise MeasureError(f"{RESULTS / name}: no such file (run make flow)")
    if not pathlib.Path(environment["SUBPIX_LIB"]).is_file():
        raise MeasureError(f"{environment['SUBPIX_LIB']}: no such file")
    result = subprocess.run(["sta", "-no_init", "-exit", str(STA_SCRIPT.resolve())],
                            capture_output=True, text=True, env=environment)
    (work / f"{corner}_sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"sta {corner} failed (exit {result.returncode}), see {work / (corner + '_sta.log')}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/seq-work/flow-bench"))
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    try:
        markers = drc_markers(REPORTS / "5_route_drc.rpt")
        route_errors, antenna_nets = route_metrics(LOGS / "5_2_route.json")
        if route_errors != markers:
            raise MeasureError(f"router counts {route_errors} DRC errors, its report lists {markers}")
        print(f"routing DRC markers: {markers}, antenna violations: {antenna_nets} nets")
        violations = markers + antenna_nets

        figures = {}
        for corner in ("slow", "fast"):
            text = run_sta(work, corner)
            setup, hold = slacks(text, corner)
            electrical = {check: violators(work / f"{corner}_{check}.rpt")
                          for check in ("slew", "capacitance", "fanout")}
            unconstrained = setup_problems(work / f"{corner}_check_setup.rpt")
            print(f"{corner} ({CORNERS[corner]}): max slew {electrical['slew']}, max capacitance "
                  f"{electrical['capacitance']}, max fanout {electrical['fanout']} violators, "
                  f"{unconstrained} items in check_setup")
            violations += sum(electrical.values()) + unconstrained
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold

        run_sta(work, "typical")
        power_uw = total_power_w(work / "typical_power.rpt") * 1e6
    except (MeasureError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print("power at tt_025C_1v80 with a 2 MHz clock, inputs toggling once in ten cycles")
    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"power_uw = {power_uw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
