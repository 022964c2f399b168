# ==========================================================================
# test_mc_summary.py       Mismatch summary on known samples
# ==========================================================================

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc_summary"
sys.path.insert(0, str(ROOT / "scripts"))

import mc_summary  # noqa: E402


def test_known_mean_sigma_and_worst():
    rows = mc_summary.read_values(CASES / "known" / "spec" / "values.csv")
    mean, sigma, worst, outside = mc_summary.summarise(rows["trimmed"], -1, 1)
    assert mean == pytest.approx(0.25)
    assert sigma == pytest.approx(math.sqrt(2.45 / 3))
    assert worst == ("tt fast=1.0 sample 4", 1.3)
    assert outside == [("tt fast=1.0 sample 4", 1.3)]


def test_worst_and_outside_of_either_sign():
    rows = mc_summary.read_values(CASES / "reversed" / "spec" / "values.csv")
    mean, _, worst, outside = mc_summary.summarise(rows["trimmed"], -1, 1)
    assert mean == pytest.approx(-0.25)
    assert worst == ("tt fast=1.0 sample 4", -1.3)
    assert outside == [("tt fast=1.0 sample 4", -1.3)]

    rows = mc_summary.read_values(CASES / "known" / "spec" / "values.csv")
    _, _, worst, outside = mc_summary.summarise(rows["untrimmed"], -12, 12)
    assert worst[1] in (-5, 5)
    assert outside == []


def test_limits_from_toml():
    limits = mc_summary.read_limits([CASES / "limits.toml"])
    assert limits == {"trimmed": (-1, 1), "untrimmed": (-12, 12)}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        mc_summary.read_values(CASES / "garbled" / "spec" / "values.csv")


def test_missing_run_fails():
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "mc_summary.py"), str(CASES / "absent"), str(CASES / "limits.toml")],
        capture_output=True, text=True)
    assert result.returncode != 0


def test_row_without_limit_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nfigure = "x.y"\nmax = 1\n')
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "mc_summary.py"), str(CASES / "known"), str(limits)],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "no limit" in result.stderr


def test_row_declared_without_limit_is_reported(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "trimmed"\nfigure = "x.y"\n')
    rows = mc_summary.read_values(CASES / "corners" / "spec" / "values.csv")
    low, high = mc_summary.read_limits([limits])["trimmed"]
    assert (low, high) == (-math.inf, math.inf)
    worst = mc_summary.worst_by_corner(rows["trimmed"], low, high)
    assert worst["ss_cold"] == ("ss_cold fast=0", -0.8, True)
    assert worst["ff_hot_low"] == ("ff_hot_low fast=1", 1.2, True)
    assert mc_summary.worst_by_corner(list(reversed(rows["trimmed"])), low, high) == worst
    _, _, worst_sample, outside = mc_summary.summarise(rows["trimmed"], low, high)
    assert worst_sample == ("ff_hot_low fast=1", 1.2) and outside == []
    _, _, worst_sample, _ = mc_summary.summarise(list(reversed(rows["trimmed"])), low, high)
    assert worst_sample == ("ff_hot_low fast=1", 1.2)
    table = mc_summary.render_corners({"trimmed": rows["trimmed"]}, {"trimmed": (low, high)})
    assert "reported only" in table and "missed" not in table


def test_worst_by_corner_in_both_orders():
    rows = mc_summary.read_values(CASES / "corners" / "spec" / "values.csv")
    worst = mc_summary.worst_by_corner(rows["trimmed"], -1, 1)
    assert worst["ss_cold"] == ("ss_cold fast=0", -0.8, True)
    assert worst["ff_hot_low"] == ("ff_hot_low fast=1", 1.2, False)

    reversed_rows = list(reversed(rows["trimmed"]))
    assert mc_summary.worst_by_corner(reversed_rows, -1, 1) == worst


def test_value_without_corner_fails():
    with pytest.raises(ValueError):
        mc_summary.worst_by_corner([("", 0.1)], -1, 1)
