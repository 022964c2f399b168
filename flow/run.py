#!/usr/bin/env python3
# ==========================================================================
# run.py                   Stock OpenROAD flow and timing of trim_sar
# ==========================================================================

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "trim_sar.sdc"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
RESULTS = pathlib.Path("results/sky130hd/trim_sar/base")
LOGS = pathlib.Path("logs/sky130hd/trim_sar/base")
CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
           "hold_slack_fast_ns", "routing_violations")


class FlowError(Exception):
    pass


# ---- Report reading ---------------------------------------------------------

UNIT = re.compile(r"^\s*time 1ns\s*$", re.MULTILINE)
START = re.compile(r"^Startpoint: ", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
CHECK = re.compile(r"library (setup|hold|recovery|removal) time|output external delay")
SLACK = re.compile(r"^\s*(-?)(\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
SIDE = {"max": ("setup", "recovery", "output"), "min": ("hold", "removal", "output")}


def read_paths(text):
    """(path type, check, slack in ns) of each path of an OpenSTA
    report_checks report that follows report_units."""
    if not UNIT.search(text):
        raise ValueError("the report does not give its time unit as 1ns")
    blocks = START.split(text)[1:]
    if not blocks:
        raise ValueError("the report holds no path")

    paths = []
    for block in blocks:
        name = block.splitlines()[0].strip()
        path_type = PATH_TYPE.search(block)
        check = CHECK.search(block)
        slacks = SLACK.findall(block)
        if not path_type or not check or len(slacks) != 1:
            raise ValueError(f"unreadable path from {name}")
        sign, magnitude, verdict = slacks[0]
        if bool(sign) != (verdict == "VIOLATED"):
            raise ValueError(f"slack of the path from {name} disagrees with its verdict")
        kind = check.group(1) or "output"
        if kind not in SIDE[path_type.group(1)]:
            raise ValueError(f"{kind} check on a {path_type.group(1)} path from {name}")
        paths.append((path_type.group(1), kind, float(sign + magnitude)))
    return paths


def worst_slacks(paths):
    """Worst setup slack (setup, recovery and outputs) and worst hold slack
    (hold, removal and outputs). Every one of the four register checks must
    be among the paths."""
    present = {kind for _, kind, _ in paths}
    missing = [kind for kind in ("setup", "recovery", "hold", "removal") if kind not in present]
    if missing:
        raise ValueError(f"the report has no {', '.join(missing)} path")
    setup = min(slack for path_type, _, slack in paths if path_type == "max")
    hold = min(slack for path_type, _, slack in paths if path_type == "min")
    return setup, hold


def routing_violations(text):
    """Detailed-routing violations left after the last iteration, from the
    metrics that the detailed router writes."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the routing metrics are no JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ValueError("the routing metrics hold no count of violations")
    return count


# ---- Flow -------------------------------------------------------------------

def orfs_command(work, period, cores):
    return ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
            f"TRIM_CLOCK_PERIOD={period}"]


def orfs_environment(work):
    # ORFS runs one of its scripts through the python3 of PATH, which may be
    # a virtual environment without PyYAML. PATH is given the interpreter
    # that ORFS's PYTHON_EXE names.
    python = os.environ.get("PYTHON_EXE") or "/usr/bin/python3"
    if subprocess.run([python, "-c", "import yaml"], capture_output=True).returncode:
        raise FlowError(f"{python} cannot import yaml, which ORFS needs")
    folder = work / "bin"
    folder.mkdir(exist_ok=True)
    link = folder / "python3"
    link.unlink(missing_ok=True)
    link.symlink_to(python)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PYTHON_EXE=python)


def variable(work, period, environment, name):
    result = subprocess.run(orfs_command(work, period, 1) + [f"print-{name}"], cwd=work,
                            env=environment, capture_output=True, text=True)
    values = [line[len(name) + 2:].strip() for line in result.stdout.splitlines()
              if line.startswith(f"{name}: ")]
    if result.returncode or len(values) != 1 or not values[0]:
        raise FlowError(f"ORFS does not give {name}: {result.stderr.strip()}")
    return values[0]


def run_flow(work, period, environment, cores):
    for name in STAGE_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # The flow stops at finish. Its own LVS target is not run, because it
    # fails as installed.
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(orfs_command(work, period, cores) + ["finish"], cwd=work,
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("ORFS failed, see " + str(log) + "\n" + "\n".join(tail))
    print(f"flow: {wall:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU", file=sys.stderr)


def corner_report(work, period, corner, liberty):
    environment = dict(os.environ, TRIM_LIBERTY=liberty, TRIM_NETLIST=str(work / RESULTS / "6_final.v"),
                       TRIM_SPEF=str(work / RESULTS / "6_final.spef"), TRIM_SDC_FILE=str(SDC),
                       TRIM_CLOCK_PERIOD=str(period))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                            env=environment, capture_output=True, text=True)
    report = work / f"timing_{corner}.rpt"
    report.write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {report}")
    return result.stdout


def measure(work, period, environment):
    figures = {}
    for corner in CORNERS:
        liberty = variable(work, period, environment, f"{corner.upper()}_LIB_FILES")
        report = corner_report(work, period, corner, liberty)
        try:
            setup, hold = worst_slacks(read_paths(report))
        except ValueError as error:
            raise FlowError(f"{corner} corner: {error}") from None
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    metrics = work / LOGS / "5_2_route.json"
    try:
        figures["routing_violations"] = routing_violations(metrics.read_text())
    except OSError as error:
        raise FlowError(f"cannot read {metrics}: {error.strerror}") from None
    except ValueError as error:
        raise FlowError(f"{metrics}: {error}") from None
    return figures


# ---- Main -------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on trim_sar and print its slack.")
    parser.add_argument("--work", type=pathlib.Path, default=pathlib.Path("build/flow"))
    parser.add_argument("--period", type=float, default=200.0, help="clock period in ns")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    if "FLOW_HOME" not in os.environ:
        print("run.py: FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    period = f"{args.period:g}"

    try:
        environment = orfs_environment(work)
        run_flow(work, period, environment, args.cores)
        figures = measure(work, period, environment)
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if name == "routing_violations" else f"{name} = {value:.4f}")
    missed = [name for name in FIGURES[:4] if figures[name] < 0]
    if figures["routing_violations"]:
        missed.append("routing_violations")
    print(f"period {period} ns: " + ("closed" if not missed else "missed on " + ", ".join(missed)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
