# ==========================================================================
# test_results_table.py    README results table generator
# ==========================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results"


def test_rows_keep_their_figures_and_order():
    block = results_table.render([CASES / "table.md"], "a test run")
    rows = [line for line in block.splitlines() if line.startswith("| ") and "Row" not in line]
    assert rows[0] == "| Supply power, fast range | at most 3.5 | 1.1155 | mW | tt fast=1 | extracted core | met |"
    assert rows[1].startswith("| SFDR") and rows[1].endswith("| extracted core | not measured |")
    assert "from a test run" in block


def test_netlist_follows_the_bench_of_each_row():
    block = results_table.render([CASES / "netlists.md"], "a test run")
    netlists = [line.split("|")[6].strip() for line in block.splitlines()
                if line.startswith("| ") and "Row" not in line]
    assert netlists == ["schematic", "model", "RTL", "routed logic", "extracted core alone"]


def test_row_that_no_configuration_holds_fails():
    with pytest.raises(ValueError):
        results_table.render([CASES / "unknown_row.md"], "a test run")


def test_configuration_without_a_row_figure_fails():
    with pytest.raises(ValueError):
        results_table.render([CASES / "table.md"], "a test run", configs=[CASES / "no_figure.toml"])


def test_readme_block_is_replaced_in_place():
    text = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    assert results_table.replace_block(text, "NEW") == "head\nNEW\ntail\n"


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        results_table.read_table(CASES / "garbled.md")


def test_missing_table_fails():
    assert results_table.main([str(CASES / "absent.md"), "--run", "x"]) == 1


def test_readme_without_markers_fails():
    with pytest.raises(ValueError):
        results_table.replace_block("no markers here", "NEW")
