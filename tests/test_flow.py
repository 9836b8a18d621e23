import pathlib

import pytest

from subpix.files import MeasureError
from subpix.flow_bench import drc_markers, route_metrics, setup_problems, slacks, total_power_w, violators

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_drc_markers_counted():
    assert drc_markers(CASES / "flow_drc_clean.rpt") == 0
    assert drc_markers(CASES / "flow_drc_markers.rpt") == 2


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_absent.rpt"])
def test_drc_report_garbled_or_missing_fails(name):
    with pytest.raises(MeasureError):
        drc_markers(CASES / name)


def test_route_metrics_known_answer():
    assert route_metrics(CASES / "flow_route.json") == (2, 1)


@pytest.mark.parametrize("name", ["flow_route_missing.json", "flow_drc_markers.rpt"])
def test_route_metrics_missing_key_or_not_json_fails(name):
    with pytest.raises(MeasureError):
        route_metrics(CASES / name)


def test_violators_counted():
    assert violators(CASES / "flow_checks_clean.rpt") == 0
    assert violators(CASES / "flow_checks_violators.rpt") == 3


def test_violators_truncated_fails():
    with pytest.raises(MeasureError):
        violators(CASES / "flow_checks_truncated.rpt")


def test_slacks_per_corner_in_either_order():
    text = (CASES / "flow_sta.log").read_text()
    reversed_text = "\n".join(reversed(text.splitlines()))
    for log in (text, reversed_text):
        assert slacks(log, "slow") == (396.3629, 0.6376)
        assert slacks(log, "fast") == (398.5352, 0.1615)


def test_negative_slack_kept_with_its_sign():
    assert slacks("subpix_flow corner=fast setup_ns=2.5000 hold_ns=-0.0420\n", "fast") == (2.5, -0.042)


@pytest.mark.parametrize("text", [
    "",
    "subpix_flow corner=slow setup_ns=396.36",
    "subpix_flow corner=slow setup_ns=nan hold_ns=0.2",
    "subpix_flow corner=slow setup_ns=1e+30 hold_ns=0.2",
    "subpix_flow corner=slow setup_ns=1.0 hold_ns=0.2\nsubpix_flow corner=slow setup_ns=1.0 hold_ns=0.2",
])
def test_slacks_missing_unconstrained_or_repeated_fails(text):
    with pytest.raises(MeasureError):
        slacks(text, "slow")


def test_total_power_known_answer():
    assert total_power_w(CASES / "flow_power.rpt") == pytest.approx(6.681467e-06, rel=1e-6)


def test_total_power_truncated_fails():
    with pytest.raises(MeasureError):
        total_power_w(CASES / "flow_power_truncated.rpt")


def test_setup_problems_counted():
    assert setup_problems(CASES / "flow_checks_clean.rpt") == 0
    assert setup_problems(CASES / "flow_check_setup.rpt") == 3 + 8 + 9


def test_setup_problems_truncated_fails():
    with pytest.raises(MeasureError):
        setup_problems(CASES / "flow_check_setup_truncated.rpt")
