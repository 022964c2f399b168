# ==========================================================================
# test_model_records.py    Known-answer tests of the model records
# ==========================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_records"
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402


def test_parameters_are_read():
    parameters = model_records.read_parameters(CASES / "parameters.txt")
    assert parameters["trim_step_mv"] == 0.55
    assert parameters["half_ratio"] == -0.5


@pytest.mark.parametrize("case", ["parameters_garbled.txt", "parameters_no_step.txt", "missing.txt"])
def test_bad_parameters_fail(case):
    with pytest.raises(ValueError):
        model_records.read_parameters(CASES / case)


def test_trim_summary_of_a_known_sweep():
    rows = model_records.read_trim(CASES / "trim.txt")
    summary = model_records.trim_summary(rows, 0.55)
    assert summary["searches"] == 5
    assert summary["covered_low"] == -10.0 and summary["covered_high"] == 5.0
    # the two clamped ends are misses, the worst of which comes first
    assert summary["worst"] == (-20.0, 0, -2.675)
    assert [row[0] for row in summary["misses"]] == [-20.0, 20.0]


def test_worst_is_found_in_either_order():
    rows = [(1.0, 30, 0.2), (2.0, 28, -0.26)]
    assert model_records.trim_summary(rows, 0.55)["worst"][2] == -0.26
    assert model_records.trim_summary(rows[::-1], 0.55)["worst"][2] == -0.26


def test_a_residual_over_half_a_step_inside_the_range_is_a_miss():
    rows = [(0.0, 32, 0.30), (1.0, 30, 0.1)]
    assert [row[0] for row in model_records.trim_summary(rows, 0.55)["misses"]] == [0.0]


@pytest.mark.parametrize("case", ["trim_bad_code.txt", "trim_short.txt"])
def test_bad_trim_records_fail(case):
    with pytest.raises(ValueError):
        model_records.read_trim(CASES / case)


def test_misses_are_grouped_by_neighbours():
    rows = model_records.read_trim(CASES / "trim.txt")
    summary = model_records.trim_summary(rows, 0.55)
    groups = model_records.miss_groups(rows, summary["misses"])
    assert [[row[0] for row in group] for group in groups] == [[-20.0], [20.0]]


def test_the_half_elements_error_moves_the_rounding_limit():
    rows = [(0.0, 31, -0.27575), (1.0, 30, 0.1)]
    assert len(model_records.trim_summary(rows, 0.5514, -0.5)["misses"]) == 1
    assert model_records.trim_summary(rows, 0.5514, -0.4998)["misses"] == []
