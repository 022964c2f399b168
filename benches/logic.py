#!/usr/bin/env python3
# ==========================================================================
# logic.py                 Trim logic bench and reset test in Icarus
# ==========================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Top module, sources and the figure that each bench prints at its end
BENCHES = (
    ("logic_tb", ("benches/logic_tb.sv", "rtl/overhold_model.sv", "rtl/trim_sar.sv"), "failures"),
    ("reset_tb", ("benches/reset_tb.sv", "rtl/trim_sar.sv"), "unknown_outputs"),
    ("wake_tb", ("benches/reset_tb.sv", "rtl/trim_sar.sv"), "ready_in_trim"),
)


class BenchError(Exception):
    pass


# ---- Figures -------------------------------------------------------------------

def figure(text, name):
    """The count that a bench prints as its last line, 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [line for line in lines if re.match(rf"{re.escape(name)}\b", line)]
    if not named:
        raise BenchError(f"no '{name}' line in the bench's output")
    if len(named) > 1:
        raise BenchError(f"'{name}' printed {len(named)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", named[0])
    if not match:
        raise BenchError(f"unreadable line '{named[0]}'")
    if lines[-1] != named[0]:
        raise BenchError(f"'{name}' is not the bench's last line")
    return int(match.group(1))


def report_lines(text, name):
    """The bench's own lines other than its figure, for the log."""
    return [line for line in text.splitlines()
            if line.strip() and not re.match(rf"{re.escape(name)}\b", line.strip())]


# ---- Runs ------------------------------------------------------------------------

def call(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit status {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result


def run_bench(top, sources, folder):
    """Compiles and runs one bench in folder and returns its output."""
    image = folder / f"{top}.vvp"
    for stale in (image, folder / f"{top}.log"):
        stale.unlink(missing_ok=True)
    paths = [str(ROOT / source) for source in sources]
    compiled = call(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *paths],
                    folder, f"iverilog {top}")
    ran = call(["vvp", "-n", str(image)], folder, f"vvp {top}")
    (folder / f"{top}.log").write_text(compiled.stderr + ran.stdout + ran.stderr)
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim logic bench and reset test")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        if not args.work:
            raise BenchError("no run folder: give --work or set SIGNOFF_DIR")
        folder = Path(args.work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        figures = {}
        for top, sources, name in BENCHES:
            output = run_bench(top, sources, folder)
            figures[name] = figure(output, name)
            for line in report_lines(output, name):
                print(line)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
