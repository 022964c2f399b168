#!/usr/bin/env python3
# ==========================================================================
# model_records.py         Long records of the chip model
# ==========================================================================
"""Run the chip model with the parameters of one model bench run on a long
coherent SFDR record and on the trim search over the whole offset range,
and write doc/model_records.rst."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sfdr  # noqa: E402

POINTS = 4096
SIGNAL_BIN = 1983
TRIMMED_LIMIT_MV = 1.0


# ---- Inputs ------------------------------------------------------------------

def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}, line {number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}, line {number}: '{fields[1]}' is not a number") from None
    for name in ("trim_step_mv", "half_ratio", "offset_mv"):
        if name not in parameters:
            raise ValueError(f"{path} lacks {name}")
    return parameters


def read_trim(path):
    """Untrimmed offset, final code and trimmed offset of each search."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            untrimmed, code, trimmed = float(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}, line {number}: expected an offset, a code and an offset") from None
        if not 0 <= code <= 63:
            raise ValueError(f"{path}, line {number}: code {code} is outside 0 to 63")
        rows.append((untrimmed, code, trimmed))
    if not rows:
        raise ValueError(f"{path} holds no searches")
    return rows


# ---- Figures -----------------------------------------------------------------

def trim_summary(rows, step_mv, half_ratio=-0.5, limit_mv=TRIMMED_LIMIT_MV):
    """Trim range that the searches cover, their worst trimmed offset, and
    the searches that miss: outside the limit, or farther from zero than
    rounding allows while the code is not at an end of its range. A half
    element off its half step moves the rounding point by as much."""
    inside = [row for row in rows if 0 < row[1] < 63]
    if not inside:
        raise ValueError("no search ended inside the code range")
    rounding = (0.5 + abs(half_ratio + 0.5)) * step_mv + 1e-9
    worst = max(rows, key=lambda row: abs(row[2]))
    misses = [row for row in rows
              if abs(row[2]) > limit_mv or (0 < row[1] < 63 and abs(row[2]) > rounding)]
    covered = [row[0] for row in rows if abs(row[2]) <= limit_mv]
    return {
        "searches": len(rows),
        "covered_low": min(covered) if covered else math.nan,
        "covered_high": max(covered) if covered else math.nan,
        "worst": worst,
        "misses": misses,
    }


def miss_groups(rows, misses):
    """Misses split into runs of neighbouring searches of the sweep."""
    missed = set(misses)
    groups, current = [], []
    for row in rows:
        if row in missed:
            current.append(row)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)
    return groups


# ---- Runs --------------------------------------------------------------------

def run_model(top, bench, folder, arguments):
    binary = folder / f"{top}.vvp"
    sources = [ROOT / "benches" / bench, ROOT / "rtl" / "overhold_model.sv", ROOT / "rtl" / "trim_sar.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", top, *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ValueError(f"iverilog failed on {bench}:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or f"{top}: done" not in ran.stdout:
        raise ValueError(f"{top} did not finish, see {folder / (top + '.log')}")


def plusargs(parameters, fast):
    prefix = "fast_" if fast else "slow_"
    return [f"+{prefix}{name}={value:.9g}" for name, value in parameters.items()]


# ---- Record ------------------------------------------------------------------

def list_table(header, rows):
    """An RST list-table with a header row."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def document(run, parameters_path, fast, sfdr_figures, trim):
    worst_untrimmed, worst_code, worst_trimmed = trim["worst"]
    lines = [
        ".. Generated by scripts/model_records.py (make model-records); do not edit.",
        "",
        "Chip model records",
        "==================",
        "",
        f"These records come from the real-number chip model in Icarus, with the parameters that "
        f"the model bench measured on the transistors in {run} ({parameters_path}), "
        f"{'fast' if fast else 'slow'} range. They are model figures, not transistor figures.",
        "",
        "1. Coherent SFDR record",
        "-----------------------",
        "",
        f"The model held a 1.0 Vpp differential sine at bin {SIGNAL_BIN} of a {POINTS}-point "
        "coherent record, each sample read 0.5 ns before the next track edge, with the middle code.",
        "",
        *list_table(["Figure", "Value"], [
            ["SFDR", f"{sfdr_figures['sfdr_db']:.1f} dB"],
            ["Largest spur", f"bin {sfdr_figures['spur_bin']}"],
            ["Signal amplitude", f"{sfdr_figures['signal_v']:.5f} V"],
        ]),
        "The model's hold is linear apart from the slewing of its input stage, which has settled "
        "long before each sample is read, so this record bounds what the model can show and says "
        "nothing about the transistors' distortion. The specification's SFDR rows are judged on "
        "the transistors.",
        "",
        "2. Trim search over the offset range",
        "------------------------------------",
        "",
        f"Every untrimmed offset from {trim['rows'][0][0]:.2f} mV to {trim['rows'][-1][0]:.2f} mV "
        f"in steps of {trim['rows'][1][0] - trim['rows'][0][0]:.2f} mV was trimmed by its own search, "
        f"with a trim step of {trim['step_mv']:.4f} mV and a half element of {trim['half_ratio']:.4f} steps.",
        "",
        *list_table(["Figure", "Value"], [
            ["Searches", trim["searches"]],
            ["Untrimmed offsets trimmed to within 1 mV",
             f"{trim['covered_low']:.2f} to {trim['covered_high']:.2f} mV"],
            ["Worst trimmed offset",
             f"{worst_trimmed:.4f} mV (untrimmed {worst_untrimmed:.2f} mV, code {worst_code})"],
            ["Searches that missed", len(trim["misses"])],
        ]),
    ]
    if trim["misses"]:
        lines += ["The searches below missed, in runs of neighbouring offsets: their trimmed offset "
                  "lies outside 1 mV, or farther from zero than rounding allows (half a step, plus "
                  "the half element's error) with the code inside its range.", ""]
        groups = []
        for group in miss_groups(trim["rows"], trim["misses"]):
            codes = sorted({row[1] for row in group})
            worst = max(group, key=lambda row: abs(row[2]))[2]
            groups.append([f"{group[0][0]:.2f} to {group[-1][0]:.2f}", len(group),
                           ", ".join(map(str, codes)), f"{worst:.4f}"])
        lines += list_table(["Untrimmed (mV)", "Searches", "Codes", "Worst trimmed (mV)"], groups)
        lines.append("Offsets beyond the ends of the trim range leave the code at 0 or 63, and their "
                     "trimmed offset grows with them; the specification's untrimmed row keeps the "
                     "untrimmed offset within plus and minus 12 mV.")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters.txt of a model bench run")
    parser.add_argument("--run", required=True, help="the run that measured the parameters")
    parser.add_argument("--slow", action="store_true", help="the parameters are of the slow range")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--work", default="build/model/records")
    parser.add_argument("--doc", default="doc/model_records.rst")
    args = parser.parse_args(argv)

    fast = not args.slow
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        parameters = read_parameters(args.parameters)
        common = plusargs(parameters, fast) + [f"+fast={int(fast)}", f"+vdd={args.vdd:g}"]

        run_model("model_sfdr_tb", "model_sfdr_tb.sv", folder,
                  common + [f"+points={POINTS}", f"+bin={SIGNAL_BIN}", "+record=model_sfdr.txt"])
        samples = sfdr.read_samples(folder / "model_sfdr.txt", POINTS)
        power = sfdr.power_spectrum(samples)
        sfdr_figures = {
            "sfdr_db": sfdr.sfdr_db(samples, SIGNAL_BIN),
            "spur_bin": sfdr.largest_spur(power, SIGNAL_BIN),
            "signal_v": math.sqrt(2 * power[SIGNAL_BIN]),
        }

        run_model("model_trim_tb", "model_trim_tb.sv", folder, common + ["+record=model_trim.txt"])
        rows = read_trim(folder / "model_trim.txt")
        trim = trim_summary(rows, parameters["trim_step_mv"], parameters["half_ratio"])
        trim.update(rows=rows, step_mv=parameters["trim_step_mv"], half_ratio=parameters["half_ratio"])
    except ValueError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1

    Path(args.doc).write_text(document(args.run, args.parameters, fast, sfdr_figures, trim))
    print(f"sfdr_db = {sfdr_figures['sfdr_db']:.2f}")
    print(f"trim_searches = {trim['searches']}")
    print(f"trim_worst_mv = {trim['worst'][2]:.4f}")
    print(f"trim_misses = {len(trim['misses'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
