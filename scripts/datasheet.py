#!/usr/bin/env python3
# ==========================================================================
# datasheet.py             Datasheet and its plots from a sign-off run
# ==========================================================================
"""Write doc/datasheet.rst and the plots in doc/datasheet/ from the folders
that `signoff run` leaves for signoff/overhold.toml and signoff/ota.toml."""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import model_measure  # noqa: E402
import results_table  # noqa: E402
import sfdr  # noqa: E402

BAND_MV = 0.5
RANGES = (1, 0)
RANGE_NAME = {1: "fast", 0: "slow"}
CLOCK_MHZ = {1: 5, 0: 1}
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_cold_rc", "ff_hot_low")
PLOT_SIZE = (8, 5)
PLOT_DPI = 100
PLOT_BYTES = 100_000

# ---- Netlists ---------------------------------------------------------------
# values.csv calls every whole-hold figure 'schematic' because the blocks
# around the core are schematic; the core itself is the extracted layout.

NETLIST_OF_BENCH = results_table.NETLIST_OF_BENCH
CSV_NETLIST = {"extracted core alone": "layout"}
# Commands that simulate no cell are 'configured' in values.csv.
CELLLESS_COMMANDS = ("logic", "flow")

TRIM_ROWS = ("offset_untrimmed_fast", "offset_untrimmed_slow", "offset_trimmed_fast",
             "offset_trimmed_slow", "offset_tone", "offset_middle", "trim_range", "trim_step",
             "trim_half", "trim_carry", "cm_error_codes", "trim_logic_code")
TIMING_BENCHES = ("logic", "flow")

# ---- Model parameters -------------------------------------------------------

PARAMETER_WORDS = {
    "unity_mhz": ("Unity-gain frequency of the fitted loop", "MHz"),
    "pole2_mhz": ("Second pole", "MHz"),
    "pole3_mhz": ("Third pole", "MHz"),
    "slew_v_per_us": ("Slew rate, differential", "V/us"),
    "jump": ("Charge-sharing jump at the flip edge, over the final value", ""),
    "gain_error": ("Static gain error, fraction", ""),
    "flip_delay_ns": ("Flip edge after the falling clock edge", "ns"),
    "share_ns": ("Charge sharing, from the flip edge", "ns"),
    "offset_mv": ("Untrimmed offset at the middle code", "mV"),
    "trim_step_mv": ("Trim step at the hold input", "mV"),
    "half_ratio": ("Half element over the code step", ""),
}
SETTLING_FIGURES = (
    ("transistor_settling_ns", "Transistors, full scale", "ns"),
    ("model_settling_ns", "Model, full scale", "ns"),
    ("settling_time_error_pct", "Difference, full scale", "%"),
    ("transistor_small_step_ns", "Transistors, 20 mV", "ns"),
    ("model_small_step_ns", "Model, 20 mV", "ns"),
    ("small_step_error_pct", "Difference, 20 mV", "%"),
)

# ---- Conditions -------------------------------------------------------------

CONDITIONS = (
    ("Input signal, differential", "1.0 Vpp"),
    ("Input common mode", "0.9 V"),
    ("Common-mode reference (vcm)", "0.9 V"),
    ("Bias current (ibias), sunk by the IP", "10 uA"),
    ("Clock (clk), fast range (fast high)", "5 MHz"),
    ("Clock (clk), slow range (fast low)", "1 MHz"),
    ("Load on each output", "1 pF"),
)
LARGEST_COPY = 12


class InputError(Exception):
    pass


# ==== Reading ================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None


def parse_number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{source}: {text} is not finite")
    return value


# ---- Places -----------------------------------------------------------------

@dataclass(frozen=True)
class Where:
    corner: str
    fast: int | None = None
    sample: int | None = None
    params: tuple = ()


def parse_where(text):
    """'ss_hot fast=1 sample 3', 'tt fast=0, 3sigma of 6 samples', 'tt'."""
    fields = text.split(",")[0].split()
    if not fields or not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0]):
        raise InputError(f"'{text}' names no corner")
    fast, sample, params = None, None, []
    index = 1
    while index < len(fields):
        word = fields[index]
        if word == "sample" and index + 1 < len(fields) and fields[index + 1].isdigit():
            sample = int(fields[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise InputError(f"'{text}': cannot read '{word}'")
        if name == "fast":
            if value not in ("0", "1"):
                raise InputError(f"'{text}': fast={value}")
            fast = int(value)
        else:
            params.append((name, value))
        index += 1
    return Where(fields[0], fast, sample, tuple(params))


# ---- Values -----------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    where: Where
    value: float
    unit: str
    netlist: str


def read_values(path):
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header is {header}, expected row, where, value, unit, netlist")
    values = []
    for line_number, cells in enumerate(reader, start=2):
        if not cells:
            continue
        if len(cells) != 5:
            raise InputError(f"{path}:{line_number}: {len(cells)} cells, expected 5")
        row, where, text, unit, netlist = cells
        if netlist not in ("schematic", "layout", "configured"):
            raise InputError(f"{path}:{line_number}: netlist '{netlist}'")
        values.append(Value(row, parse_where(where), parse_number(text, f"{path}:{line_number}"), unit,
                            netlist))
    return values


# ---- Printed figures --------------------------------------------------------

def printed(path, name):
    """The figure that a run printed as 'name = number', or None when the run
    printed none. Repeats must agree, because signoff judges each of them."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), flags=re.MULTILINE)
    if not found:
        return None
    values = {parse_number(text, f"{path}, {name}") for text in found}
    if len(values) > 1:
        raise InputError(f"{path} prints {name} as {', '.join(found)}")
    return values.pop()


def read_pairs(path):
    pairs = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path}:{line_number}: expected a name and a value")
        pairs[fields[0]] = parse_number(fields[1], f"{path}:{line_number}")
    if not pairs:
        raise InputError(f"{path} is empty")
    return pairs


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise InputError(f"{path} holds no report")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise InputError(f"{path} has no '{key}'")
    return report


def read_table(path):
    try:
        return results_table.read_table(path)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(str(error)) from None


# ---- Configuration ----------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    locked: bool
    config: str

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def netlist(self):
        label = NETLIST_OF_BENCH.get(self.bench)
        if label is None:
            raise InputError(f"row {self.name}: no netlist is known for bench {self.bench}")
        return label


def read_config(path, rows=None, corners=None):
    """Rows and corners of a signoff configuration and what it includes."""
    rows = [] if rows is None else rows
    corners = {} if corners is None else corners
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if "include" in data:
        read_config(ROOT / data["include"], rows, corners)
    locked = str(path).endswith(".limits.toml")
    config = Path(path).name.replace(".limits", "")
    for spec in data.get("spec", []):
        try:
            rows.append(Row(spec["name"], spec["figure"], spec["about"], spec.get("unit", ""),
                            locked, config))
        except KeyError as error:
            raise InputError(f"{path}: a [[spec]] row lacks {error}") from None
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return rows, corners


# ==== Rows ===================================================================

@dataclass
class Summary:
    minimum: float
    maximum: float
    typical: dict


def summarize(values):
    """Least and greatest value of a row, and its tt values by range."""
    if not values:
        return None
    typical = {}
    for value in values:
        if value.where.corner == "tt":
            typical.setdefault(value.where.fast, []).append(value.value)
    numbers = [value.value for value in values]
    return Summary(min(numbers), max(numbers), typical)


def figure(value):
    return f"{value:.5g}"


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return figure(low) if figure(low) == figure(high) else f"{figure(low)} to {figure(high)}"


def typical_text(summary):
    if summary is None or not summary.typical:
        return "not measured"
    if len(summary.typical) == 1:
        return spread(next(iter(summary.typical.values())))
    order = sorted(summary.typical, key=lambda fast: -1 if fast is None else -fast)
    return ", ".join(f"{spread(summary.typical[fast])} ({RANGE_NAME.get(fast, 'no range')})"
                     for fast in order)


@dataclass
class Line:
    row: Row
    limit: str
    unit: str
    status: str
    worst: str
    where: str
    summary: Summary | None

    @property
    def missed(self):
        return self.status.startswith("missed")

    def status_text(self):
        text = self.status
        if self.missed and self.worst:
            text += f", {self.worst} {self.unit} at {self.where}".replace("  ", " ")
        return text


def plain_status(status):
    """Sign-off's status without the netlist, which the datasheet names itself."""
    return re.sub(r"\s+on the (schematic|layout)\b", "", status).strip()


def agree(first, second, relative=1e-4):
    return abs(first - second) <= relative * max(abs(first), abs(second)) + 1e-12


def assemble(rows, table, values):
    """One line a row, from the run's table and values; a row that the run
    lacks is not measured, and a row of the run that no configuration names
    fails."""
    by_about = {}
    for entry in table:
        if entry["Row"] in by_about:
            raise InputError(f"the run's table holds '{entry['Row']}' twice")
        by_about[entry["Row"]] = entry
    lines = []
    for row in rows:
        entry = by_about.pop(row.about, None)
        own = [value for value in values if value.row == row.name]
        expected = ("configured" if row.bench in CELLLESS_COMMANDS
                    else CSV_NETLIST.get(row.netlist, "schematic"))
        if any(value.netlist != expected for value in own):
            raise InputError(f"row {row.name}: values.csv names a netlist other than '{expected}'")
        summary = summarize(own)
        if entry is None:
            lines.append(Line(row, "", row.unit, "not measured", "", "", None))
            continue
        if not entry["Status"].startswith("not measured") and summary is None:
            raise InputError(f"row {row.name} is '{entry['Status']}' with no value in values.csv")
        bounds = (("Least", summary.minimum), ("Greatest", summary.maximum)) if summary else ()
        for column, value in bounds:
            if not entry.get(column):
                continue
            if not agree(parse_number(entry[column], f"row {row.name}, {column}"), value):
                raise InputError(f"row {row.name}: {column.lower()} {entry[column]} in the table, "
                                 f"{figure(value)} in values.csv")
        lines.append(Line(row, entry["Limit"], entry["Unit"] or row.unit, plain_status(entry["Status"]),
                          entry["Worst"], entry["Where"], summary))
    if by_about:
        raise InputError("rows of the run that no configuration names: " + "; ".join(by_about))
    return lines


# ==== Run folders ============================================================

# signoff sim names a range given on its command line fast_1.0, a sign-off run fast_1.
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)_fast_(?P<fast>[01])(?:\.0)?"
                        r"(?:_sample_(?P<sample>\d+))?$")


def run_folders(folder):
    """Run folders of one bench by (corner, range, sample); other runs of the
    bench (the tone case) are left out."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"{folder} does not exist")
    found = {}
    for path in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(path.name)
        if path.is_dir() and match:
            sample = int(match["sample"]) if match["sample"] else None
            found[(match["corner"], int(match["fast"]), sample)] = path
    if not found:
        raise InputError(f"{folder} holds no run folders")
    return found


# ---- Offset -----------------------------------------------------------------

@dataclass
class OffsetSample:
    corner: str
    fast: int
    sample: int
    untrimmed: float | None
    trimmed: float | None


def read_offsets(folder, values):
    """Untrimmed and trimmed offset of every mismatch sample, checked against
    the run's values.csv where that holds the same sample."""
    listed = {}
    for value in values:
        if value.row.startswith("offset_untrimmed") or value.row.startswith("offset_trimmed"):
            kind = "untrimmed" if "untrimmed" in value.row else "trimmed"
            listed[(kind, value.where.corner, value.where.fast, value.where.sample)] = value.value
    samples = []
    for (corner, fast, sample), path in run_folders(folder).items():
        if sample is None:
            continue
        log = path / "run.log"
        figures = {}
        for kind in ("untrimmed", "trimmed"):
            figures[kind] = printed(log, f"{kind}_mv")
            other = listed.get((kind, corner, fast, sample))
            if figures[kind] is not None and other is not None and not agree(figures[kind], other):
                raise InputError(f"{log}: {kind}_mv = {figures[kind]}, values.csv {other}")
        samples.append(OffsetSample(corner, fast, sample, figures["untrimmed"], figures["trimmed"]))
    if not samples:
        raise InputError(f"{folder} holds no mismatch samples")
    return samples


def offset_table(samples):
    """Least and greatest offset before and after trim at each corner and range."""
    groups = {}
    for sample in samples:
        groups.setdefault((sample.corner, sample.fast), []).append(sample)
    table = []
    for (corner, fast), group in sorted(groups.items(), key=lambda item: range_then_corner(*item[0])):
        before = [sample.untrimmed for sample in group if sample.untrimmed is not None]
        after = [sample.trimmed for sample in group if sample.trimmed is not None]
        table.append((corner, fast, len(group), before, after))
    return table


def range_then_corner(corner, fast):
    return -fast, corner_key(corner)


def corner_key(corner):
    return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER)


# ---- Model runs -------------------------------------------------------------

MODEL_FIGURES = ("unity_mhz", "pm_deg", "fit_unity_mhz", "fit_error_db", "fit_error_deg",
                 "slew_v_per_us", "jump_pct", "gain_error_pct", "offset_mv", "trim_step_mv",
                 "half_ratio", "transistor_settling_ns", "model_settling_ns",
                 "settling_time_error_pct", "transistor_small_step_ns", "model_small_step_ns",
                 "small_step_error_pct")


@dataclass
class ModelRun:
    corner: str
    fast: int
    folder: Path
    figures: dict
    parameters: dict | None


def command_log(folder):
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise InputError(f"{folder} has no command.log")


def read_model_runs(folder):
    runs = {}
    for (corner, fast, sample), path in run_folders(folder).items():
        if sample is not None:
            continue
        log = command_log(path)
        figures = {name: printed(log, name) for name in MODEL_FIGURES}
        parameters = None
        if (path / "model_parameters.txt").exists():
            parameters = read_pairs(path / "model_parameters.txt")
        runs[(corner, fast)] = ModelRun(corner, fast, path, figures, parameters)
    for fast in RANGES:
        if ("tt", fast) not in runs:
            raise InputError(f"{folder} has no model run at tt in the {RANGE_NAME[fast]} range")
    return runs


def read_loops(folder):
    """Loop gain at tt in both ranges, with the margin and unity-gain
    frequency that each run printed, from the loop bench's run folders."""
    folders = run_folders(folder)
    loops = []
    for fast in RANGES:
        path = folders.get(("tt", fast, None))
        if path is None:
            raise InputError(f"{folder} has no loop run at tt in the {RANGE_NAME[fast]} range")
        try:
            frequency, real, imaginary = model_measure.read_columns(path / "loop_gain.txt", 3)
        except ValueError as error:
            raise InputError(str(error)) from None
        figures = {name: printed(path / "run.log", name) for name in ("unity_mhz", "pm_deg")}
        loops.append((frequency, real + 1j * imaginary, figures))
    return loops


def worst_corner(runs, fast):
    """Corner of the range whose settling time differs most from the
    transistors', among those that printed it."""
    measured = [run for (corner, run_fast), run in runs.items()
                if run_fast == fast and run.figures["settling_time_error_pct"] is not None]
    if not measured:
        return None
    worst = max(measured, key=lambda run: (abs(run.figures["settling_time_error_pct"]),
                                            -corner_key(run.corner)))
    return worst.corner


# ---- Settling waves ---------------------------------------------------------

def last_rising(time, signal, level):
    above = numpy.asarray(signal) >= level
    edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(edges) == 0:
        raise InputError(f"the flip phase never rises through {level:g} V")
    index = edges[-1]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


@dataclass
class Step:
    time: numpy.ndarray
    error_mv: numpy.ndarray
    settling: float


def step_of(time, signal, flip):
    """The held output after its last flip edge, as error against the value
    at the end of the record, and its settling time to the 0.5 mV band."""
    final = float(signal[-1])
    try:
        settling = model_measure.settling_time(time, signal, flip, time[-1], final, BAND_MV * 1e-3)
    except ValueError as error:
        raise InputError(f"settling from {flip:.4g} s: {error}") from None
    keep = time >= flip - 5e-9
    return Step(time[keep] - flip, 1e3 * (signal[keep] - final), settling)


def read_steps(run, supply):
    folder = run.folder
    try:
        time, vdiff, flip_phase, _ = model_measure.read_columns(folder / "settling_wave.txt", 4)
        model_time, model_vdiff = model_measure.read_columns(folder / "model_wave.txt", 2)
    except ValueError as error:
        raise InputError(str(error)) from None
    flip = last_rising(time, flip_phase, supply / 2)

    flips = [parse_number(text, f"{folder}/model.log") * 1e-9
             for text in re.findall(r"^flip\s+(\S+)\s*$", read_text(folder / "model.log"), flags=re.MULTILINE)]
    if not flips:
        raise InputError(f"{folder}/model.log reports no flip edge")
    model_flip = min(flips, key=lambda when: abs(when - flip))

    transistors = step_of(time, vdiff, flip)
    model = step_of(model_time * 1e-9, model_vdiff, model_flip)

    # The plot must show the step that the bench measured.
    for step, name in ((transistors, "transistor_settling_ns"), (model, "model_settling_ns")):
        bench = run.figures[name]
        if bench is not None and abs(step.settling * 1e9 - bench) > max(0.5, 0.02 * bench):
            raise InputError(f"{folder}: the wave settles in {step.settling * 1e9:.4g} ns, "
                             f"the bench printed {name} = {bench}")
    return transistors, model


# ==== Run names and documents ================================================

def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else None


def run_name(report_paths, given, root=ROOT):
    """The commit and date of the sign-off run, from the checkout that made
    it: report.json holds neither, so the run must be newer than the commit
    that the checkout stands at."""
    if given:
        return given
    commit = git(root, "rev-parse", "--short", "HEAD")
    committed = git(root, "log", "-1", "--format=%ct")
    if not commit or not committed:
        raise InputError(f"{root} is not a git checkout, so it names no commit; give --run")
    made = min(Path(path).stat().st_mtime for path in report_paths)
    if made < int(committed):
        raise InputError(f"the sign-off run is older than commit {commit}, so it was not that commit's; "
                         "give --run")
    changed = git(root, "status", "--porcelain", "--untracked-files=no")
    local = " with local changes" if changed else ""
    date = datetime.datetime.fromtimestamp(made, datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"sign-off run of commit {commit}{local} on {date}"


def readme_section(text, title):
    match = re.search(rf"^## \d+\. {re.escape(title)}\s*$(.*?)(?=^## |\Z)", text,
                      flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise InputError(f"the README has no section '{title}'")
    return match[1]


def readme_diagram(text):
    match = re.search(r"^```\s*$(.*?)^```\s*$", readme_section(text, "Block diagram"),
                      flags=re.MULTILINE | re.DOTALL)
    if not match or not match[1].strip():
        raise InputError("the README's block diagram has no drawing")
    return match[1].strip("\n").splitlines()


def readme_ports(text):
    lines = [line for line in readme_section(text, "Ports").splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise InputError("the README's ports section has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    if any(len(row) != len(header) for row in rows):
        raise InputError("the README's port table has rows of the wrong length")
    return header, rows


# ---- Other documents --------------------------------------------------------

@dataclass
class Record:
    title: str
    section: str
    rows: list


def rst_tables(path):
    """Title and list-tables of an RST document, each with its section."""
    lines = read_text(path).splitlines()
    title, section, tables = None, "", []
    index = 0
    while index < len(lines):
        line = lines[index]
        underline = lines[index + 1] if index + 1 < len(lines) else ""
        ruled = re.fullmatch(r"([=\-~^])\1+", underline.strip())
        if line.strip() and ruled and len(underline.strip()) >= len(line.strip()):
            if underline.strip()[0] == "=" and title is None:
                title = line.strip()
            else:
                section = line.strip()
            index += 2
            continue
        if line.strip() == ".. list-table::":
            rows, index = list_table_rows(lines, index + 1, path)
            tables.append(Record(title or "", section, rows))
            continue
        index += 1
    if title is None:
        raise InputError(f"{path} has no title")
    if not tables:
        raise InputError(f"{path} holds no list-table")
    return title, tables


def list_table_rows(lines, index, path):
    rows = []
    while index < len(lines):
        line = lines[index]
        stripped = line.strip()
        if not stripped or stripped.startswith(":"):
            if rows and not stripped and (index + 1 >= len(lines) or not lines[index + 1].startswith("  ")):
                break
            index += 1
            continue
        if not line.startswith("  "):
            break
        if stripped.startswith("* - ") or stripped == "* -":
            rows.append([stripped[3:].strip()])
        elif (stripped.startswith("- ") or stripped == "-") and rows:
            # a lone dash is an empty cell
            rows[-1].append(stripped[1:].strip())
        elif rows:
            rows[-1][-1] += " " + stripped
        else:
            raise InputError(f"{path}:{index + 1}: cannot read the table line '{stripped}'")
        index += 1
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise InputError(f"{path}: a list-table has rows of unequal length")
    return rows, index


def section_number(section):
    match = re.match(r"(\d+)\.\s+(.*)", section)
    return f"section {match[1]} ({match[2]})" if match else f"section '{section}'"


# ==== Plots ==================================================================

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is missing; run make venv") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure_, path, note):
    figure_.text(0.5, 0.01, textwrap.fill(note, 150), ha="center", va="bottom", fontsize=7, color="0.35")
    figure_.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure_)
    size = path.stat().st_size
    if size > PLOT_BYTES:
        raise InputError(f"{path} is {size} bytes, more than {PLOT_BYTES}")


def decade_above(value):
    return 10 ** math.ceil(math.log10(max(abs(value), 2.0)))


def error_limits(steps):
    """Decades that hold every step, and at least the band with room around it."""
    low = min(float(numpy.min(step.error_mv)) for step in steps)
    high = max(float(numpy.max(step.error_mv)) for step in steps)
    return (-decade_above(low) if low < 0 else -2.0), (decade_above(high) if high > 0 else 2.0)


def plot_settling(plt, panels, fast, path, note):
    figure_, axes = plt.subplots(1, len(panels), figsize=PLOT_SIZE, sharey=True, squeeze=False)
    limits = error_limits([step for panel in panels for step in panel[1:3]])
    for axis, (corner, transistors, model, run) in zip(axes[0], panels):
        span = 2.2 * max(transistors.settling, model.settling) * 1e9
        axis.axhspan(-BAND_MV, BAND_MV, color="tab:green", alpha=0.15, label="0.5 mV band")
        axis.plot(transistors.time * 1e9, transistors.error_mv, color="tab:blue", lw=1.2,
                  label="transistors, extracted core")
        axis.plot(model.time * 1e9, model.error_mv, color="tab:orange", lw=1.2, ls="--", label="model")
        for step, color in ((transistors, "tab:blue"), (model, "tab:orange")):
            axis.axvline(step.settling * 1e9, color=color, lw=0.8, ls=":")
        axis.set_yscale("symlog", linthresh=1.0, linscale=2.0)
        axis.set_xlim(-2, span)
        axis.set_ylim(*limits)
        difference = run.figures["settling_time_error_pct"]
        axis.set_title(f"{corner}: {transistors.settling * 1e9:.1f} ns against {model.settling * 1e9:.1f} ns"
                       + (f" ({difference:+.1f} %)" if difference is not None else ""))
        axis.set_xlabel("time from the flip edge (ns)")
    axes[0][0].set_ylabel("held output less its final value (mV)")
    axes[0][0].legend(loc="lower right", fontsize=8)
    figure_.suptitle(f"Full-scale step, {RANGE_NAME[fast]} range ({CLOCK_MHZ[fast]} MS/s)")
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure_, path, note)


def plot_spectrum(plt, samples, limit_db, path, note):
    power = sfdr.power_spectrum(samples)
    spur = sfdr.largest_spur(power, sfdr.SIGNAL_BIN)
    level = 10 * numpy.log10(numpy.maximum(power[1:], 1e-30) / power[sfdr.SIGNAL_BIN])
    floor = max(-200, 20 * math.floor(float(numpy.min(level)) / 20))
    bins = numpy.arange(1, len(power))
    order = sfdr.harmonic_order(spur, sfdr.SIGNAL_BIN, sfdr.POINTS)
    figure_, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.vlines(bins, floor, level, color="tab:blue", lw=2)
    axis.plot([spur], [level[spur - 1]], "o", color="tab:red",
              label=f"largest spur, bin {spur}" + (f" (harmonic {order})" if order else "")
              + f": SFDR {sfdr.sfdr_db(samples, sfdr.SIGNAL_BIN):.1f} dB")
    if limit_db is not None:
        axis.axhline(-limit_db, color="tab:red", lw=0.8, ls="--", label=f"specification's {limit_db:g} dB")
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, len(power))
    axis.set_xlabel(f"bin of the {sfdr.POINTS}-point record")
    axis.set_ylabel("power relative to the signal (dBc)")
    axis.set_title(f"Held samples at tt, fast range, 1.0 Vpp differential at bin {sfdr.SIGNAL_BIN}")
    axis.legend(loc="upper left", fontsize=8)
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure_, path, note)


def plot_loop(plt, loops, path, note):
    figure_, (magnitude, phase) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for fast, (frequency, loop, figures), color in zip(RANGES, loops, ("tab:blue", "tab:orange")):
        label = f"{RANGE_NAME[fast]} range"
        unity, margin = figures["unity_mhz"], figures["pm_deg"]
        if unity is not None and margin is not None:
            label += f": {unity:.1f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)), color=color, label=label)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(loop))), color=color)
        if unity is not None:
            for axis in (magnitude, phase):
                axis.axvline(unity * 1e6, color=color, lw=0.8, ls=":")
    magnitude.axhline(0, color="0.3", lw=0.8)
    phase.axhline(-180, color="0.3", lw=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain T of the hold phase at tt, opened at the OTA input")
    magnitude.legend(loc="lower left", fontsize=8)
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure_, path, note)


def plot_offsets(plt, samples, limits, path, note):
    corners = sorted({sample.corner for sample in samples}, key=corner_key)
    figure_, axes = plt.subplots(1, 2, figsize=PLOT_SIZE)
    titles = ("Before trim (middle code)", "After the trim search")
    for axis, kind, title in zip(axes, ("untrimmed", "trimmed"), titles):
        for fast, marker, color, shift in ((1, "o", "tab:blue", -0.12), (0, "s", "tab:orange", 0.12)):
            points = [(corners.index(sample.corner) + shift, getattr(sample, kind)) for sample in samples
                      if sample.fast == fast and getattr(sample, kind) is not None]
            if points:
                axis.plot(*zip(*points), marker, color=color, ms=5, mfc="none" if fast == 0 else color,
                          label=f"{RANGE_NAME[fast]} range")
        for bound in limits.get(kind, ()):
            axis.axhline(bound, color="tab:red", lw=0.8, ls="--")
        axis.set_xticks(range(len(corners)), corners)
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.set_title(title)
        axis.set_ylabel("input-referred offset (mV)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure_.suptitle("Offset of every mismatch sample, extracted core")
    figure_.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure_, path, note)


# ==== Document ===============================================================

class Document:
    def __init__(self):
        self.lines = []
        self.number = 0

    def heading(self, text):
        self.number += 1
        title = f"{self.number}. {text}"
        self.lines += [title, "-" * len(title), ""]

    def subheading(self, text):
        self.lines += [text, "~" * len(text), ""]

    def text(self, paragraph):
        self.lines += textwrap.wrap(" ".join(paragraph.split()), 76, break_on_hyphens=False) + [""]

    def bullets(self, items):
        for item in items:
            wrapped = textwrap.wrap(" ".join(item.split()), 74, break_on_hyphens=False)
            self.lines += ["- " + wrapped[0]] + ["  " + line for line in wrapped[1:]]
        self.lines.append("")

    def literal(self, lines):
        self.lines += ["::", ""] + ["   " + line for line in lines] + [""]

    def table(self, header, rows, widths=None):
        self.lines += [".. list-table::", "   :header-rows: 1"]
        if widths:
            self.lines.append("   :widths: " + " ".join(str(width) for width in widths))
        self.lines.append("")
        for row in [header] + rows:
            cells = [cell_text(cell) for cell in row]
            self.lines.append(f"   * - {cells[0]}")
            self.lines += [f"     - {cell}" for cell in cells[1:]]
        self.lines.append("")

    def figure(self, target, caption, width=None):
        self.lines += [f".. figure:: {target}"]
        if width:
            self.lines.append(f"   :width: {width}")
        self.lines.append("")
        self.lines += ["   " + line for line in textwrap.wrap(" ".join(caption.split()), 73,
                                                             break_on_hyphens=False)]
        self.lines.append("")


def cell_text(value):
    text = " ".join(str(value).split())
    return text.replace("*", r"\*") if text else "none"


def row_table(document, lines, sentence):
    document.text(sentence)
    header = ["Row", "Minimum", "Typical (tt)", "Maximum", "Limit", "Unit", "Status", "Netlist"]
    rows = []
    for line in lines:
        summary = line.summary
        rows.append([line.row.about,
                     figure(summary.minimum) if summary else "not measured",
                     typical_text(summary),
                     figure(summary.maximum) if summary else "not measured",
                     line.limit or "not in this run",
                     line.unit or "none",
                     line.status_text(),
                     line.row.netlist])
    document.table(header, rows, widths=[30, 9, 14, 9, 12, 5, 14, 9])


@dataclass
class Inputs:
    run: str
    model_run: str
    reports: dict
    lines: list
    corners: dict
    offsets: list
    model_runs: dict
    sfdr_samples: numpy.ndarray
    loops: list
    steps: dict
    readme: str
    docs: Path


def copy_records(document, title, tables, words=""):
    """Tables of a record kept beside the datasheet, each named by its
    document and section. Long tables are named and left out."""
    for table in tables:
        where = f"{title}, {section_number(table.section)}"
        if len(table.rows) - 1 > LARGEST_COPY:
            document.text(f"{where} also holds a table of {len(table.rows) - 1} rows "
                          f"({', '.join(table.rows[0])}), which is not copied here.")
            continue
        document.text(f"The table below is copied from {where}, which names the run that made it. {words}")
        document.table(table.rows[0], table.rows[1:])


def highest_clock(table):
    """Shortest period of a sweep table at which every figure was met, in ns,
    or None for a table that is no such sweep."""
    header = [cell.lower() for cell in table.rows[0]]
    periods = [index for index, cell in enumerate(header) if cell.startswith("period")]
    if not periods or "result" not in header:
        return None
    period, result = periods[0], header.index("result")
    met = []
    for row in table.rows[1:]:
        match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*(ns)?", row[period])
        if not match:
            raise InputError(f"the sweep's period '{row[period]}' is not in ns")
        if row[result].lower() == "met":
            met.append(float(match[1]))
    return min(met) if met else None


def flow_records(document, path):
    if not path.exists():
        document.text("The highest clock at which the trim logic closes timing is not yet recorded.")
        return
    title, tables = rst_tables(path)
    sweeps = [(table, highest_clock(table)) for table in tables]
    sweeps = [(table, period) for table, period in sweeps if period is not None]
    if not sweeps:
        raise InputError(f"{path} holds no sweep of clock periods with a met result")
    table, period = sweeps[-1]
    document.text(f"The trim logic closes timing down to a clock period of {period:g} ns "
                  f"({1e3 / period:.0f} MHz), the shortest period met in the sweep of {title}, "
                  f"{section_number(table.section)}, against 200 ns in the fast range.")
    copy_records(document, title, [table])


def write_document(inputs, out):
    document = Document()
    lines_by = {"electrical": [], "trim": [], "timing": [], "model": []}
    for line in inputs.lines:
        if line.row.bench in TIMING_BENCHES:
            lines_by["timing"].append(line)
        elif line.row.bench == "model":
            lines_by["model"].append(line)
        elif line.row.name in TRIM_ROWS:
            lines_by["trim"].append(line)
        else:
            lines_by["electrical"].append(line)
    run = inputs.run
    verdicts = " and ".join(f"SIGNOFF {report['verdict']} for signoff/{name}.toml"
                            for name, report in inputs.reports.items())

    document.lines += [
        ".. " + "=" * 74,
        ".. datasheet.rst            Overhold datasheet, generated",
        ".. " + "=" * 74,
        *textwrap.wrap(f"Generated by scripts/datasheet.py (make datasheet) from the {run}"
                       + (f" and the model bench of the {inputs.model_run}" if inputs.model_run != run else "")
                       + ". Edit the generator and rerun it instead of editing this file.",
                       73, initial_indent=".. ", subsequent_indent=".. "),
        "",
        "Overhold datasheet",
        "==================",
        "",
    ]

    # Design
    document.heading("Design")
    document.text(
        "Overhold is a fully differential track-and-hold on SKY130 1.8 V devices, made for the "
        "front end of a 10-bit SAR converter. A bottom-plate flip-around sampler with bootstrapped "
        "NMOS switches drives a folded-cascode OTA, whose output common mode is set by a "
        "switched-capacitor CMFB built from the kit's MIM capacitors. A 6-bit current DAC on the "
        "folding nodes removes the OTA's offset, and its code is found at power-up by a "
        "successive-approximation search in SystemVerilog.")
    document.bullets([
        "1.0 Vpp differential input, held at 5 MS/s (fast range) or 1 MS/s (slow range), "
        "selected by a static pin",
        "Bootstrapped NMOS switches, each gate referred to its own driven terminal to stay within "
        "the 1.8 V rating",
        "Folded-cascode OTA with a common-centroid input pair and a switched-capacitor CMFB",
        "Offset trim at power-up through a 6-bit offset-binary current DAC with a half-step element",
        "1.7 to 1.9 V supply, -40 to 125 C",
        "Drawn core (OTA with CMFB) checked by DRC and LVS and simulated as its extracted layout "
        "inside the whole hold",
    ])

    # Block diagram
    document.heading("Block diagram")
    document.text("The signal path is drawn on the first line and the support blocks below it.")
    document.literal(readme_diagram(inputs.readme))

    # Pins
    document.heading("Pins")
    document.text("The top-level subcircuit is overhold, and its ports are listed below.")
    header, rows = readme_ports(inputs.readme)
    document.table(header, rows, widths=[15, 10, 55])

    # Operating conditions
    document.heading("Operating conditions")
    supplies = [corner["vdd"] for corner in inputs.corners.values()]
    temperatures = [corner["temp"] for corner in inputs.corners.values()]
    typical = inputs.corners.get("tt", {})
    if "vdd" not in typical or "temp" not in typical:
        raise InputError("the configuration has no tt corner")
    document.text("The hold is specified over the conditions below. The supply and temperature "
                  "ranges are those of the sign-off corners.")
    conditions = [["Supply (vdd)", f"{min(supplies):g} to {max(supplies):g} V, {typical['vdd']:g} V typical"],
                  ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C, "
                                  f"{typical['temp']:g} C typical"]]
    conditions += [list(condition) for condition in CONDITIONS]
    if (inputs.docs / "input_cm.rst").exists():
        # the range itself is measured, and its record is copied below
        conditions = [[name, "0.8 to 1.0 V, 0.9 V typical (measured, see below)"]
                      if name == "Input common mode" else [name, value] for name, value in conditions]
    document.table(["Condition", "Value"], conditions, widths=[40, 40])
    document.text("The sign-off corners are listed below. Slow corners take high resistance and "
                  "capacitance and the fast one low. Only the switch stress rows take ff_cold_rc.")
    corner_rows = [[name, corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    corner.get("res", "typical")]
                   for name, corner in sorted(inputs.corners.items(), key=lambda item: corner_key(item[0]))]
    document.table(["Corner", "Devices", "Supply", "Temperature", "R and C"], corner_rows)
    document.subheading("Input common-mode range")
    if (inputs.docs / "input_cm.rst").exists():
        copy_records(document, *rst_tables(inputs.docs / "input_cm.rst"))
    else:
        document.text("The benches hold the input common mode at 0.9 V. The trimmed offset and the "
                      "settling error at 0.8 V and 1.0 V of input common mode are not yet recorded.")

    # Electrical characteristics
    document.heading("Electrical characteristics")
    document.text(
        f"The figures below come from the {run}, whose verdicts were {verdicts}. Every bench of the "
        "whole hold simulates the extracted layout of the drawn core with the other blocks as "
        "schematic transistors (extracted core). The block benches of the bootstrapped switch, clock "
        "generator, comparator and trim logic are schematic, and the core's own loop row simulates "
        "its extracted layout alone (extracted). Minimum and maximum are taken over every corner, "
        "range and sample of a row, and the typical column gives its figures at tt. A figure that "
        "the run did not produce is written as not measured.")
    specification = [line for line in lines_by["electrical"] if line.row.locked]
    own = [line for line in lines_by["electrical"] if not line.row.locked]
    document.subheading("Specification's rows")
    row_table(document, specification, "The rows of the specification are listed below.")
    document.subheading("Budgets and bench checks")
    row_table(document, own, "The project's own rows, which hold the blocks to their budgets and "
                             "check the benches, are listed below.")
    document.subheading("Plots")
    document.figure("datasheet/sfdr.png",
                    f"Spectrum of the 64 held samples of the SFDR bench at tt in the fast range, "
                    f"extracted core, from the {run}.")
    document.figure("datasheet/loop_gain.png",
                    f"Loop gain of the hold phase at tt in both ranges, extracted core, from the loop "
                    f"bench in the {run}. The dotted lines mark the unity-gain frequency.")

    # Timing
    document.heading("Timing")
    document.text(
        "The hold tracks while clk is high and samples as clk falls, so the hold window is the "
        "low half of the clock period at the benches' 50 % duty cycle. While rst_n is low the hold "
        "runs normally at the middle code (32 with the half-step element on). The rising edge of "
        "rst_n, synchronized inside the trim logic, starts the trim search, during which the input "
        "switches stay open. The range pin fast is static, so a change of range needs a new reset.")
    document.text("The clock and control timing is listed below.")
    document.table(["Signal", "Condition", "Value"], [
        ["clk", "fast range (fast high)", "5 MHz, 100 ns hold window"],
        ["clk", "slow range (fast low)", "1 MHz, 500 ns hold window"],
        ["rst_n", "low", "Middle code held and search reset. Must be low while vdd, ibias and clk "
                         "come up, and rise at least two clocks after they are up and at least 1.53 us "
                         "after vdd and ibias start to rise. Rising two clocks after a faster supply "
                         "ramp fails, because the trim DAC's reference is still starting: at ff and "
                         "125 C in the fast range the search then ends outside ±1 mV for untrimmed "
                         "offsets near 16 codes."],
        ["ready", "after rst_n rises", "high at the 41st rising edge of clk (8.2 us fast, 41 us slow)"],
    ], widths=[10, 25, 45])
    row_table(document, lines_by["timing"], f"The trim logic's rows from the logic bench, the reset "
                                             f"and wake-up tests and the stock OpenROAD flow, in the "
                                             f"{run}, are listed below.")
    document.subheading("Highest clock of the trim logic")
    flow_records(document, inputs.docs / "flow.rst")

    # Trim
    document.heading("Trim")
    document.text(
        "The trim DAC steers current into the folding nodes with a 6-bit offset-binary code. Its "
        "half-step element is on for every comparison of the search and off once the search ends, "
        "so the search rounds instead of truncating. The search runs the OTA open loop with both "
        "inputs at vcm and reads the sign of its offset with the comparator. The offset rows run "
        "fixed-seed mismatch samples at every corner in both ranges.")
    row_table(document, lines_by["trim"], f"The trim rows, from the {run}, are listed below.")
    document.text("The offset before and after trim at each corner and range, read from the run "
                  "of each mismatch sample, is listed below.")
    offset_rows = []
    for corner, fast, count, before, after in offset_table(inputs.offsets):
        offset_rows.append([corner, RANGE_NAME[fast], str(count),
                            spread(before) if before else "not measured",
                            spread(after) if after else "not measured"])
    document.table(["Corner", "Range", "Samples", "Untrimmed (mV)", "Trimmed (mV)"], offset_rows)
    document.figure("datasheet/offset.png",
                    f"Offset of every mismatch sample before and after trim, both ranges (filled "
                    f"fast, open slow), extracted core, from the {run}. The dashed lines are the "
                    f"specification's limits.")

    # Layout
    document.heading("Layout")
    document.text(layout_sentence(inputs.reports.get("ota"), run))
    document.table(["Check", "Result"], layout_rows(inputs.reports.get("ota")), widths=[25, 55])
    document.figure("ota_layout.png",
                    "Drawn core, the OTA with its CMFB, drawn from its GDS by scripts/layout_png.py "
                    "(make layout-plot). The picture is not redrawn with this datasheet.",
                    width="45%")

    # Model
    document.heading("Chip model")
    document.text(
        "The real-number SystemVerilog model takes its parameters from block runs of the "
        "transistors, with the extracted core, at the corner and range of the comparison. Its "
        f"settling time to the 0.5 mV band is compared with the transistors' on the same full-scale "
        f"step. The figures below the model's rows come from the model bench of the {inputs.model_run}.")
    row_table(document, lines_by["model"], f"The model's rows, from the {run}, are listed below.")
    model_tables(document, inputs.model_runs)
    for fast in RANGES:
        if inputs.steps[fast]:
            corners = " and ".join(panel[0] for panel in inputs.steps[fast])
            document.figure(f"datasheet/settling_{RANGE_NAME[fast]}.png",
                            f"Held output after a full-scale step in the {RANGE_NAME[fast]} range at "
                            f"{corners}, from the flip edge, transistors with the extracted core "
                            f"against the model, from the {inputs.model_run}. The dotted lines mark "
                            f"each settling time to the 0.5 mV band.")
    document.subheading("Records of the model")
    if (inputs.docs / "model_records.rst").exists():
        copy_records(document, *rst_tables(inputs.docs / "model_records.rst"),
                     words="Its figures come from the model.")
    else:
        document.text("The model's long records are not yet recorded.")

    # Open rows
    document.heading("Rows not met")
    open_lines = [line for line in inputs.lines if not line.status.startswith(("met", "measured"))]
    if open_lines:
        document.text(f"The rows below were not met in the {run}, with the reason that sign-off "
                      "gives for each.")
        document.table(["Row", "Status", "Reason"],
                       [[line.row.about, line.status_text(), pending_reason(inputs.reports, line)]
                        for line in open_lines], widths=[40, 20, 40])
    else:
        document.text(f"Every row was met in the {run}.")

    out.write_text("\n".join(document.lines).rstrip() + "\n")


def pending_reason(reports, line):
    report = reports.get(line.row.config.removesuffix(".toml"))
    if report:
        for item in report["checks"].get("spec", {}).get("items", []):
            if item.get("name") == line.row.name:
                return item.get("pending") or item.get("text") or "none given"
    if "stretch" in line.status:
        return "stretch row, which gates nothing"
    if not line.limit:
        return "the run has no such row"
    return "none given"


def layout_sentence(report, run):
    if report is None:
        raise InputError("the run of signoff/ota.toml is missing")
    return (f"The drawn core was checked by signoff/ota.toml in the {run}, whose results are listed "
            "below. Its extraction is capacitance only.")


def layout_rows(report):
    checks = report["checks"]
    rows = []
    area = report["figures"].get("ota.area_um2")
    rows.append(["Area", f"{area:g} um2" if area is not None else "not measured"])
    for name, words in (("drc", "DRC, KLayout and Magic"), ("lvs", "LVS, Netgen"), ("pex", "Extraction")):
        check = checks.get(name)
        if check is None:
            rows.append([words, "not run"])
            continue
        texts = "; ".join(item["text"] for item in check.get("items", []))
        rows.append([words, f"{check['status']}: {texts}" if texts else check["status"]])
    for item in checks.get("faults", {}).get("items", []):
        caught = item["text"].split(":")[0]
        rows.append([f"Planted fault {item['name']}", f"{item['status']}, {caught}"])
    return rows


def model_tables(document, runs):
    for fast in RANGES:
        corners = sorted({corner for corner, run_fast in runs if run_fast == fast}, key=corner_key)
        with_parameters = [corner for corner in corners if runs[(corner, fast)].parameters]
        if with_parameters:
            names = []
            for corner in with_parameters:
                names += [name for name in runs[(corner, fast)].parameters if name not in names]
            document.text(f"The model's parameters in the {RANGE_NAME[fast]} range, from the block runs "
                          "of the transistors with the extracted core, are listed below.")
            rows = []
            for name in names:
                words, unit = PARAMETER_WORDS.get(name, (name, ""))
                rows.append([words, unit or "none"] +
                            [figure(runs[(corner, fast)].parameters[name])
                             if name in runs[(corner, fast)].parameters else "not measured"
                             for corner in with_parameters])
            document.table(["Parameter", "Unit"] + with_parameters, rows)
        document.text(f"The settling times to the 0.5 mV band in the {RANGE_NAME[fast]} range, from the "
                      "flip edge, are listed below.")
        rows = []
        for name, words, unit in SETTLING_FIGURES:
            rows.append([words, unit] + [figure(runs[(corner, fast)].figures[name])
                                         if runs[(corner, fast)].figures[name] is not None
                                         else "not measured" for corner in corners])
        document.table(["Settling time", "Unit"] + corners, rows)


# ==== Main ===================================================================

def row_bounds(lines, name):
    """Bounds of a row as its limit text gives them."""
    for line in lines:
        if line.row.name == name and line.limit:
            return [float(text) for text in re.findall(r"at (?:least|most) (-?[\d.]+)", line.limit)]
    return []


def offset_limits(lines):
    return {kind: row_bounds(lines, f"offset_{kind}_fast") for kind in ("untrimmed", "trimmed")}


def check_extracted_core(folder):
    netlists = Path(folder) / "netlists"
    if not (netlists / "ota.spice").is_file() or (netlists / "ota.schematic.spice").exists():
        raise InputError(f"{folder} did not simulate the extracted core (no netlists/ota.spice)")


def gather(args):
    overhold, ota = Path(args.overhold), Path(args.ota)
    for folder in (overhold, ota):
        if not (folder / "report.json").is_file():
            raise InputError(f"{folder} holds no sign-off run (no report.json)")
    reports = {"overhold": read_report(overhold), "ota": read_report(ota)}
    check_extracted_core(overhold)

    tables = [read_table(overhold / "spec" / "table.md"), read_table(ota / "spec" / "table.md")]
    values = read_values(overhold / "spec" / "values.csv") + read_values(ota / "spec" / "values.csv")
    rows, corners = read_config(ROOT / "signoff" / "overhold.toml")
    ota_rows, _ = read_config(ROOT / "signoff" / "ota.toml")
    lines = assemble(rows + ota_rows, tables[0] + tables[1], values)

    readme_path = Path(args.readme)
    readme = read_text(readme_path)
    run_words = run_name([overhold / "report.json", ota / "report.json"], args.run)

    model_folder = Path(args.model) if args.model else overhold / "spec" / "model"
    if args.model and not args.model_run:
        raise InputError("--model needs --model-run to name that run")
    model_runs = read_model_runs(model_folder)

    offsets = read_offsets(overhold / "spec" / "offset", values)
    try:
        samples = sfdr.read_samples(overhold / "spec" / "sfdr" / "tt_fast_1" / sfdr.RECORD)
    except ValueError as error:
        raise InputError(str(error)) from None
    computed = sfdr.sfdr_db(samples, sfdr.SIGNAL_BIN)
    for value in values:
        if value.row == "sfdr" and value.where.corner == "tt" and abs(value.value - computed) > 0.01:
            raise InputError(f"SFDR at tt is {computed:.4f} dB from the samples, {value.value} in values.csv")

    loops = read_loops(overhold / "spec" / "loop")

    # tt, and the corner where the model's settling time is furthest off
    steps = {}
    for fast in RANGES:
        worst = worst_corner(model_runs, fast)
        steps[fast] = []
        for corner in ["tt"] + ([worst] if worst not in (None, "tt") else []):
            if "vdd" not in corners.get(corner, {}):
                raise InputError(f"corner {corner} has no supply in the configuration")
            run = model_runs[(corner, fast)]
            steps[fast].append((corner, *read_steps(run, corners[corner]["vdd"]), run))

    return Inputs(run_words, args.model_run or run_words, reports, lines, corners, offsets, model_runs,
                  samples, loops, steps, readme, Path(args.docs))


def make_plots(inputs, folder):
    plt = pyplot()
    folder.mkdir(parents=True, exist_ok=True)

    bounds = row_bounds(inputs.lines, "sfdr")
    plot_spectrum(plt, inputs.sfdr_samples, bounds[0] if bounds else None, folder / "sfdr.png",
                  f"extracted core, {inputs.run}")
    plot_loop(plt, inputs.loops, folder / "loop_gain.png", f"extracted core, {inputs.run}")
    plot_offsets(plt, inputs.offsets, offset_limits(inputs.lines), folder / "offset.png",
                 f"extracted core, {inputs.run}")
    for fast in RANGES:
        plot_settling(plt, inputs.steps[fast], fast, folder / f"settling_{RANGE_NAME[fast]}.png",
                      f"transistors with the extracted core against the model, {inputs.model_run}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("overhold", nargs="?", default=str(ROOT / "build" / "signoff" / "overhold"),
                        help="run folder of signoff/overhold.toml")
    parser.add_argument("ota", nargs="?", default=str(ROOT / "build" / "signoff" / "ota"),
                        help="run folder of signoff/ota.toml")
    parser.add_argument("--run", help="words naming the run, where the checkout does not")
    parser.add_argument("--model", help="model bench folder of another run, in place of OVERHOLD/spec/model")
    parser.add_argument("--model-run", help="words naming the run of --model")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--docs", default=str(ROOT / "doc"), help="folder of the records beside the datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        inputs = gather(args)
        make_plots(inputs, out.parent / "datasheet")
        write_document(inputs, out)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out} and its plots from the {inputs.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
