# ==========================================================================
# test_trim_ratio.py       Known-answer tests of the trim DAC ratios
# ==========================================================================

from pathlib import Path

import pytest

from ngspice_case import figures_of

CASES = Path(__file__).resolve().parent / "cases" / "trim_ratio"


def run(case):
    return figures_of(CASES, case)


# ---- Half step ----------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("half_minus", -0.5),     # one unit on foldp, as the search needs
    ("half_plus", 0.5),       # the same unit on foldn
    ("half_quarter", -0.25),  # half a unit on foldp
])
def test_half_ratio(case, expected):
    assert run(case)["half_ratio"] == pytest.approx(expected, abs=0.005)


# ---- Major carry --------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("half_minus", 0.0),
    ("half_quarter", 0.25),   # judged against the mean step, not the local one
])
def test_carry_error(case, expected):
    assert run(case)["carry_error"] == pytest.approx(expected, abs=0.005)


# ---- Inputs that must give no figure --------------------------------------

def test_missing_output():
    assert run("half_missing").get("half_ratio") is None


@pytest.mark.parametrize("case", ["code_falling", "code_stuck"])
def test_output_not_rising(case):
    figures = run(case)
    assert figures.get("half_ratio") is None
    assert figures.get("carry_error") is None
