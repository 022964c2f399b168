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


def turned_margin(a0, f1, f2, f0, q, turn):
    """Unity-gain frequency and phase margin of the two-pole loop gain times
    the all-pass factor of pm_lifted_body.sp, whose gain is 1 everywhere and
    whose phase is a whole turn away from zero well above f0."""
    unity, pm = two_pole_margin(a0, f1, f2)
    x = unity / f0
    phase = 2 * math.degrees(math.atan2(x / q, 1 - x * x))
    return unity, pm + turn * (phase - 360)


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


# The lifted cases start near +60 degrees at 10 kHz and pass +180 degrees
# near 21 kHz, as the loop bench's network does, so a phase unwrapped from
# the lowest frequency reads 360 degrees too much (432 and 391 degrees).
@pytest.mark.parametrize("case, f2, turn", [
    ("pm_lifted", 3e8, 1),       # 72 degrees
    ("pm_lifted_low", 3e7, 1),   # 31 degrees, under the specification's 60
    ("pm_dipped", 3e8, -1),      # 72 degrees, turned the other way
])
def test_phase_margin_turned(case, f2, turn):
    unity, pm = turned_margin(1e3, 1e5, f2, 2e4, 1, turn)
    figures = run(case)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.1)
    assert figures["unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)


def test_phase_margin_leading_at_crossover():
    assert run("pm_leading").get("pm_deg") is None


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
