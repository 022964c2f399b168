# ==========================================================================
# test_datasheet.py        Readers and figures of the datasheet script
# ==========================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import InputError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "run" / "overhold"


def case_lines():
    rows, corners = datasheet.read_config(CASES / "case.toml")
    table = datasheet.read_table(RUN / "spec" / "table.md")
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    return rows, table, values, corners


def line_of(lines, name):
    return next(line for line in lines if line.row.name == name)


# ---- Rows ----------------------------------------------------------------------

def test_least_typical_and_greatest_in_either_order():
    rows, table, values, _ = case_lines()
    lines = datasheet.assemble(rows, table, values)

    # settling_fast lists 0.3 at tt first, loop_pm_slow 60.5 at tt first and
    # its least in the middle, so neither answer follows from the order.
    settling = line_of(lines, "settling_fast").summary
    assert (settling.minimum, settling.maximum) == (0.1, 0.3)
    assert datasheet.typical_text(settling) == "0.3"
    margin = line_of(lines, "loop_pm_slow").summary
    assert (margin.minimum, margin.maximum) == (55, 70)
    assert datasheet.typical_text(margin) == "60.5"

    reordered = datasheet.assemble(rows, table, list(reversed(values)))
    assert line_of(reordered, "settling_fast").summary.minimum == 0.1
    assert line_of(reordered, "loop_pm_slow").summary.maximum == 70
    assert datasheet.typical_text(line_of(reordered, "settling_fast").summary) == "0.3"


def test_typical_names_each_range_and_spread_of_samples():
    rows, table, values, _ = case_lines()
    lines = datasheet.assemble(rows, table, values)
    assert datasheet.typical_text(line_of(lines, "switch_vgs").summary) == "1.6 (fast), 1.5 (slow)"
    assert datasheet.typical_text(line_of(lines, "offset_trimmed_fast").summary) == "-0.4 to 0.2"


def test_missed_row_keeps_its_figure_and_row_without_run_is_not_measured():
    rows, table, values, _ = case_lines()
    lines = datasheet.assemble(rows, table, values)
    missed = line_of(lines, "loop_pm_slow")
    assert missed.status_text() == "missed, 55 deg at ss_hot fast=0"
    model = line_of(lines, "model_fast")
    assert model.status == "not measured" and model.summary is None
    assert datasheet.typical_text(model.summary) == "not measured"
    absent = line_of(lines, "ron_input")
    assert absent.status == "not measured" and absent.limit == ""


def test_netlists_of_rows():
    rows, table, values, _ = case_lines()
    lines = datasheet.assemble(rows, table, values)
    assert line_of(lines, "settling_fast").row.netlist == "extracted core"
    assert line_of(lines, "ron_input").row.netlist == "schematic"
    assert line_of(lines, "model_fast").row.netlist == "model"
    assert [line.row.locked for line in lines].count(False) == 2


def test_table_that_disagrees_with_values_fails():
    rows, table, values, _ = case_lines()
    table[0]["Least"] = "0.2"
    with pytest.raises(InputError, match="least"):
        datasheet.assemble(rows, table, values)


def test_row_of_run_unknown_to_configuration_fails():
    rows, table, values, _ = case_lines()
    table.append(dict(table[0], Row="A row of another configuration"))
    with pytest.raises(InputError, match="no configuration names"):
        datasheet.assemble(rows, table, values)


def test_places():
    where = datasheet.parse_where("ss_hot fast=0 sample 3")
    assert (where.corner, where.fast, where.sample) == ("ss_hot", 0, 3)
    where = datasheet.parse_where("ff_cold fast=1, 3sigma of 6 samples")
    assert (where.corner, where.fast, where.sample) == ("ff_cold", 1, None)
    assert datasheet.parse_where("ss_cold fast=1 tone=1").params == (("tone", "1"),)
    assert datasheet.parse_where("tt").fast is None
    for garbled in ("", "tt fast=2", "tt sample", "tt fast"):
        with pytest.raises(InputError):
            datasheet.parse_where(garbled)


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_header.csv", "values_netlist.csv",
                                  "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(InputError):
        datasheet.read_values(CASES / name)


# ---- Printed figures --------------------------------------------------------------

def test_printed_figures():
    log = RUN / "spec" / "offset" / "tt_fast_1_sample_1" / "run.log"
    assert datasheet.printed(log, "untrimmed_mv") == 3.25
    assert datasheet.printed(log, "ready_v") == 1.8
    assert datasheet.printed(log, "settle_error_mv") is None


@pytest.mark.parametrize("name", ["repeats_disagree.log", "not_finite.log", "garbled.log", "absent.log"])
def test_garbled_printed_figures_fail(name):
    with pytest.raises(InputError):
        datasheet.printed(CASES / name, "untrimmed_mv" if "garbled" not in name else "trimmed_mv")


def test_offset_samples_and_their_check_against_values():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    samples = datasheet.read_offsets(RUN / "spec" / "offset", values)
    found = {(sample.corner, sample.fast, sample.sample): (sample.untrimmed, sample.trimmed)
             for sample in samples}
    assert found == {("tt", 1, 1): (3.25, 0.2), ("tt", 1, 2): (-4.5, -0.4), ("ss_hot", 0, 1): (1.5, None)}

    table = datasheet.offset_table(samples)
    assert table[0] == ("tt", 1, 2, [3.25, -4.5], [0.2, -0.4])
    assert table[1] == ("ss_hot", 0, 1, [1.5], [])

    wrong = [value if value.row != "offset_trimmed_fast" or value.where.sample != 2
             else datasheet.Value(value.row, value.where, 0.4, value.unit, value.netlist) for value in values]
    with pytest.raises(InputError, match="values.csv"):
        datasheet.read_offsets(RUN / "spec" / "offset", wrong)


# ---- Model runs ----------------------------------------------------------------------

def test_model_runs_read_and_unprinted_figures_are_not_measured():
    runs = datasheet.read_model_runs(RUN / "spec" / "model")
    assert runs[("tt", 1)].figures["transistor_settling_ns"] == 15.7
    assert runs[("tt", 1)].parameters == {"unity_mhz": 65.08, "pole2_mhz": 431.2}
    assert runs[("tt", 0)].parameters is None
    assert all(value is None for value in runs[("ss_cold", 1)].figures.values())


def test_model_runs_without_tt_in_a_range_fail(tmp_path):
    shutil.copytree(RUN / "spec" / "model", tmp_path / "model")
    shutil.rmtree(tmp_path / "model" / "tt_fast_0")
    with pytest.raises(InputError, match="slow range"):
        datasheet.read_model_runs(tmp_path / "model")


def model_run(corner, error):
    return datasheet.ModelRun(corner, 1, Path("."), {"settling_time_error_pct": error}, None)


@pytest.mark.parametrize("errors, worst", [
    ({"tt": -8.4, "ss_hot": -13.2, "ss_cold": 23.6, "ff_cold": -3.2}, "ss_cold"),
    ({"tt": 8.4, "ss_hot": -23.6, "ss_cold": 13.2, "ff_cold": None}, "ss_hot"),
])
def test_worst_model_corner_in_either_order(errors, worst):
    runs = {(corner, 1): model_run(corner, error) for corner, error in errors.items()}
    runs[("tt", 0)] = datasheet.ModelRun("tt", 0, Path("."), {"settling_time_error_pct": -99.0}, None)
    assert datasheet.worst_corner(runs, 1) == worst


# ---- Settling waves -------------------------------------------------------------------

def test_step_from_the_last_flip_edge():
    time = numpy.linspace(0, 400e-9, 40001)
    flip = numpy.where(((time > 100e-9) & (time < 150e-9)) | (time > 250e-9), 1.8, 0.0)
    tau = 2e-9
    after = numpy.clip(time - 250e-9, 0, None)
    signal = numpy.where(time < 250e-9, 0.0, 0.5 - 0.5 * numpy.exp(-after / tau))

    edge = datasheet.last_rising(time, flip, 0.9)
    assert edge == pytest.approx(250e-9, abs=0.02e-9)

    step = datasheet.step_of(time, signal, edge)
    assert step.settling == pytest.approx(tau * math.log(1000), rel=2e-3)
    assert step.error_mv[step.time < 0][-1] == pytest.approx(-500, rel=1e-6)
    assert step.error_mv[-1] == 0.0


def test_wave_without_flip_edge_fails():
    time = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(InputError):
        datasheet.last_rising(time, numpy.zeros(11), 0.9)


# ---- Run names and records ------------------------------------------------------------

def test_run_named_by_the_checkout_when_newer_than_its_commit(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{}")
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    name = datasheet.run_name([report], None)
    assert name.startswith(f"sign-off run of commit {commit}")
    assert datasheet.run_name([report], "given words") == "given words"


def test_run_older_than_the_commit_or_outside_a_checkout_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text("{}")
    os.utime(report, (1_000_000, 1_000_000))
    with pytest.raises(InputError, match="older than commit"):
        datasheet.run_name([report], None)
    with pytest.raises(InputError, match="not a git checkout"):
        datasheet.run_name([report], None, root=tmp_path)


def test_readme_diagram_and_ports():
    readme = (CASES / "readme.md").read_text()
    assert datasheet.readme_diagram(readme) == [" in --> hold --> out"]
    header, rows = datasheet.readme_ports(readme)
    assert header == ["Port", "Direction", "Function"]
    assert rows[1] == ["out", "out", "held output"]
    with pytest.raises(InputError):
        datasheet.readme_ports("# Case\n")


def test_record_tables_and_highest_clock():
    title, tables = datasheet.rst_tables(CASES / "sweep.rst")
    assert title == "Sweep record"
    assert [table.section for table in tables] == ["1. Highest clock", "2. Notes"]
    assert tables[1].rows[1] == ["Cells", "134 in all, 48 taps besides"]
    assert datasheet.highest_clock(tables[0]) == 4.5
    assert datasheet.highest_clock(tables[1]) is None

    # the shortest met period wins wherever it stands in the table
    tables[0].rows[1:] = list(reversed(tables[0].rows[1:]))
    assert datasheet.highest_clock(tables[0]) == 4.5
    tables[0].rows[2][0] = "fast"
    with pytest.raises(InputError):
        datasheet.highest_clock(tables[0])


def test_record_without_table_fails():
    with pytest.raises(InputError):
        datasheet.rst_tables(CASES / "no_table.rst")


# ---- Whole script ------------------------------------------------------------------------

def test_script_fails_without_a_run(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    status = datasheet.main([str(tmp_path / "overhold"), str(tmp_path / "ota"), "--out", str(out)])
    assert status == 1
    assert "no sign-off run" in capsys.readouterr().err
    assert not out.exists()


def test_run_folders_of_a_range_given_on_the_command_line(tmp_path):
    shutil.copytree(RUN / "spec" / "model" / "tt_fast_1", tmp_path / "tt_fast_1.0")
    shutil.copytree(RUN / "spec" / "model" / "tt_fast_0", tmp_path / "tt_fast_0.0")
    (tmp_path / "tt_fast_1_tone_1").mkdir()
    assert set(datasheet.run_folders(tmp_path)) == {("tt", 1, None), ("tt", 0, None)}


def test_list_table_with_an_empty_cell():
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ",
             "   * - VCM", "     -", "     - 0.9", ""]
    rows, _ = datasheet.list_table_rows(lines, 1, "case")
    assert rows == [["Parameter", "Min", "Typ"], ["VCM", "", "0.9"]]


# ---- Loop gain -------------------------------------------------------------------

def test_loop_gain_of_both_ranges_from_the_loop_bench():
    loops = datasheet.read_loops(RUN / "spec" / "loop")
    (frequency, loop, figures), (_, slow_loop, slow_figures) = loops
    assert figures == {"unity_mhz": 50.0, "pm_deg": 90.0}
    assert slow_figures["unity_mhz"] == 15.0
    assert abs(loop[0]) == pytest.approx(980.6, rel=1e-3)
    assert numpy.degrees(numpy.angle(slow_loop[2])) == pytest.approx(-81.47, abs=0.01)


def test_loop_gain_without_a_slow_run_or_with_a_garbled_file_fails(tmp_path):
    shutil.copytree(RUN / "spec" / "loop", tmp_path / "loop")
    shutil.rmtree(tmp_path / "loop" / "tt_fast_0")
    with pytest.raises(InputError, match="slow range"):
        datasheet.read_loops(tmp_path / "loop")
    shutil.copytree(RUN / "spec" / "loop" / "tt_fast_0", tmp_path / "loop" / "tt_fast_0")
    (tmp_path / "loop" / "tt_fast_1" / "loop_gain.txt").write_text("1e4 2.0\n1e5 1.0\n")
    with pytest.raises(InputError, match="columns"):
        datasheet.read_loops(tmp_path / "loop")
