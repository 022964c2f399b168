# ==========================================================================
# test_flow_report.py      Slack and violations read from flow reports
# ==========================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ---- Slack ------------------------------------------------------------------

def test_known_paths():
    paths = run.read_paths(read("known.rpt"))
    assert paths == [("max", "setup", 97.5206), ("max", "recovery", 99.9619),
                     ("max", "output", 97.7664), ("min", "hold", 0.6205),
                     ("min", "removal", 0.1683), ("min", "output", 1.1153)]


def test_setup_and_removal_worst():
    setup, hold = run.worst_slacks(run.read_paths(read("known.rpt")))
    assert setup == pytest.approx(97.5206)
    assert hold == pytest.approx(0.1683)


def test_recovery_and_hold_worst():
    setup, hold = run.worst_slacks(run.read_paths(read("swapped.rpt")))
    assert setup == pytest.approx(99.9619)
    assert hold == pytest.approx(0.6205)


def test_violated_path_is_negative():
    setup, hold = run.worst_slacks(run.read_paths(read("violated.rpt")))
    assert setup == pytest.approx(-0.2694)
    assert hold == pytest.approx(0.1658)


# ---- Bad reports ------------------------------------------------------------

def test_missing_unit_fails():
    text = read("known.rpt").replace(" time 1ns\n", "")
    with pytest.raises(ValueError, match="unit"):
        run.read_paths(text)


def test_other_unit_fails():
    with pytest.raises(ValueError, match="unit"):
        run.read_paths(read("known.rpt").replace(" time 1ns", " time 1ps"))


def test_empty_report_fails():
    with pytest.raises(ValueError, match="no path"):
        run.read_paths(" time 1ns\nNo paths found.\n")


def test_truncated_report_fails():
    text = read("known.rpt")
    with pytest.raises(ValueError, match="unreadable"):
        run.read_paths(text[:text.rindex("slack (MET)")])


def test_slack_against_verdict_fails():
    text = read("known.rpt").replace("0.1683   slack (MET)", "-0.1683   slack (MET)")
    with pytest.raises(ValueError, match="verdict"):
        run.read_paths(text)


def test_garbled_slack_fails():
    text = read("known.rpt").replace("0.6205   slack (MET)", "0.6x05   slack (MET)")
    with pytest.raises(ValueError, match="unreadable"):
        run.read_paths(text)


def test_missing_asynchronous_checks_fail():
    paths = [path for path in run.read_paths(read("known.rpt")) if path[1] != "recovery"]
    with pytest.raises(ValueError, match="recovery"):
        run.worst_slacks(paths)
    paths = [path for path in run.read_paths(read("known.rpt")) if path[1] != "removal"]
    with pytest.raises(ValueError, match="removal"):
        run.worst_slacks(paths)


# ---- Routing ----------------------------------------------------------------

def test_violations_after_last_iteration():
    assert run.routing_violations(read("route.json")) == 0
    assert run.routing_violations(read("route_violations.json")) == 7


def test_missing_violation_count_fails():
    with pytest.raises(ValueError, match="no count"):
        run.routing_violations(read("global_route.json"))


def test_garbled_metrics_fail():
    text = read("route.json")
    with pytest.raises(ValueError, match="no JSON"):
        run.routing_violations(text[:len(text) // 2])
    with pytest.raises(ValueError, match="no count"):
        run.routing_violations(text.replace('"detailedroute__route__drc_errors": 0',
                                            '"detailedroute__route__drc_errors": "0"'))
