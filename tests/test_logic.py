# ==========================================================================
# test_logic.py            Figures read from the Icarus logic benches
# ==========================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

def read(name):
    return (CASES / name).read_text()


# ---- Figures ------------------------------------------------------------------

def test_known_failures():
    assert logic.figure(read("logic_tb.log"), "failures") == 3


def test_known_unknown_outputs():
    assert logic.figure(read("reset_tb.log"), "unknown_outputs") == 12


def test_known_ready_in_trim():
    assert logic.figure(read("wake_tb.log"), "ready_in_trim") == 69


def test_report_lines_keep_checks_and_drop_figure():
    lines = logic.report_lines(read("logic_tb.log"), "failures")
    assert len(lines) == 4
    assert lines[0].endswith("final code 62, expected 63")
    assert not any(line.startswith("failures") for line in lines)


# ---- Bad output -----------------------------------------------------------------

def test_missing_figure_fails():
    text = read("logic_tb.log").replace("failures = 3\n", "")
    with pytest.raises(logic.BenchError, match="no 'failures' line"):
        logic.figure(text, "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.BenchError, match="no 'failures' line"):
        logic.figure(read("reset_tb.log"), "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = -3", "failures = 2.5",
                                  "failures=3", "failures = "])
def test_garbled_figure_fails(line):
    text = read("logic_tb.log").replace("failures = 3", line)
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.figure(text, "failures")


def test_repeated_figure_fails():
    text = read("logic_tb.log") + "failures = 0\n"
    with pytest.raises(logic.BenchError, match="2 times"):
        logic.figure(text, "failures")


@pytest.mark.parametrize("line", ["ready_in_trim = 6 9", "ready_in_trim = x", "ready_in_trim: 69"])
def test_garbled_ready_in_trim_fails(line):
    text = read("wake_tb.log").replace("ready_in_trim = 69", line)
    with pytest.raises(logic.BenchError, match="unreadable|no 'ready_in_trim' line"):
        logic.figure(text, "ready_in_trim")


def test_missing_ready_in_trim_fails():
    text = read("wake_tb.log").replace("ready_in_trim = 69\n", "")
    with pytest.raises(logic.BenchError, match="no 'ready_in_trim' line"):
        logic.figure(text, "ready_in_trim")


def test_figure_before_the_end_fails():
    text = read("reset_tb.log") + "reset_tb: mid-search, clock running: watch did not finish\n"
    with pytest.raises(logic.BenchError, match="last line"):
        logic.figure(text, "unknown_outputs")


# ---- Runs ------------------------------------------------------------------------

def test_known_bench_run(tmp_path):
    output = logic.run_bench("known_tb", ["tests/cases/logic/known_tb.sv"], tmp_path)
    assert logic.figure(output, "failures") == 2
    assert (tmp_path / "known_tb.log").is_file()


# ---- Wake-up test ------------------------------------------------------------------

# Each of the 24 cases of a copy whose DONE state keeps trim high ends in
# DONE with trim and ready high, which the bench counts as all 64 clocks of
# the case. The copy whose SETTLE and DONE never clear trim, zero or strobe
# fails that end in 11 cases and holds ready with trim for 6 and 5 clocks in
# two more.
@pytest.mark.parametrize("copy, count", [("rtl/trim_sar.sv", 0),
                                         ("tests/cases/logic/trim_sar_done_trim.sv", 24 * 64),
                                         ("tests/cases/logic/trim_sar_no_exit.sv", 11 * 64 + 6 + 5)])
def test_wake_bench_counts(tmp_path, copy, count):
    output = logic.run_bench("wake_tb", ["benches/reset_tb.sv", copy], tmp_path)
    assert logic.figure(output, "ready_in_trim") == count


def test_wake_bench_names_each_case(tmp_path):
    output = logic.run_bench("wake_tb", ["benches/reset_tb.sv",
                                         "tests/cases/logic/trim_sar_no_exit.sv"], tmp_path)
    lines = logic.report_lines(output, "ready_in_trim")
    assert "wake_tb: state 0, other flops high: ready high with trim high at 6 of 64 clocks" in lines
    assert ("wake_tb: state 4, other flops as in a search: not ending with ready high "
            "and trim, zero and strobe low") in lines
    assert len(lines) == 13


def test_silent_bench_fails(tmp_path):
    output = logic.run_bench("silent_tb", ["tests/cases/logic/silent_tb.sv"], tmp_path)
    with pytest.raises(logic.BenchError, match="no 'failures' line"):
        logic.figure(output, "failures")


def test_fatal_bench_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="vvp fatal_tb failed"):
        logic.run_bench("fatal_tb", ["tests/cases/logic/fatal_tb.sv"], tmp_path)


def test_broken_bench_fails_and_leaves_no_image(tmp_path):
    (tmp_path / "broken_tb.vvp").write_text("stale image\n")
    with pytest.raises(logic.BenchError, match="iverilog broken_tb failed"):
        logic.run_bench("broken_tb", ["tests/cases/logic/broken_tb.sv"], tmp_path)
    assert not (tmp_path / "broken_tb.vvp").exists()


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--work", str(tmp_path / "run")]) == 1
    assert "iverilog" in capsys.readouterr().err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert "run folder" in capsys.readouterr().err
