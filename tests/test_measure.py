# ==========================================================================
# test_measure.py          Known-answer tests of the benches' measurements
# ==========================================================================
"""Each case in tests/cases/measure feeds one of the measurement fragments
under benches/measure, the same files that the benches include, with
signals whose answer is known, and reads what it prints."""

import math
from pathlib import Path

import pytest

from ngspice_case import figures_of

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def run(case):
    return figures_of(CASES, case)


def two_pole_margin(a0, f1, f2):
    """Unity-gain frequency and phase margin of a0/((1+s/w1)(1+s/w2))."""
    low, high = f1, 100 * a0 * f1
    for _ in range(200):
        f = math.sqrt(low * high)
        gain = a0 / math.hypot(1, f / f1) / math.hypot(1, f / f2)
        low, high = (f, high) if gain > 1 else (low, f)
    pm = 180 - math.degrees(math.atan(f / f1)) - math.degrees(math.atan(f / f2))
    return f, pm


# ---- Held-value error -------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("held_a_worst", 1.0),   # A is the worse of the two
    ("held_b_worst", 0.7),   # B is the worse of the two
    ("held_a_low", 1.0),     # an error below the final value counts the same
    ("held_slow", 0.797),    # B still settling at its own end, read against 2 us later
])
def test_held_error(case, expected):
    assert run(case)["settle_error_mv"] == pytest.approx(expected, abs=0.005)


def test_held_error_missing_final_read():
    assert run("held_missing").get("settle_error_mv") is None


# ---- Switch stress probe ----------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("stress_first", 2.0),          # switch 1, for 0.2 us of the run
    ("stress_first_swapped", 2.0),  # the same with its terminals swapped
    ("stress_last", 2.4),           # switch 7, against its lower terminal
])
def test_stress_probe(case, expected):
    assert run(case)["switch_vgs_v"] == pytest.approx(expected, abs=0.005)


def test_stress_probe_missing_pin():
    assert run("stress_missing").get("switch_vgs_v") is None


# ---- Phase margin -----------------------------------------------------------

@pytest.mark.parametrize("case, f2", [("pm_wide", 20e6), ("pm_narrow", 2e6)])
def test_phase_margin(case, f2):
    unity, pm = two_pole_margin(1e4, 1e3, f2)
    figures = run(case)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_phase_margin_positive_feedback():
    assert run("pm_positive").get("pm_deg") is None


def test_phase_margin_no_unity_crossing():
    assert run("pm_no_unity").get("pm_deg") is None


# ---- Static copy's operating point -----------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("static_top", 3.0),    # the top plate is the worse of the two
    ("static_ctrl", 5.0),   # the control node is the worse of the two
])
def test_static_point(case, expected):
    assert run(case)["op_error_mv"] == pytest.approx(expected, abs=0.01)


def test_static_point_missing_node():
    assert run("static_no_ctrl").get("op_error_mv") is None
