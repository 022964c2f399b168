#!/usr/bin/env python3
# ==========================================================================
# model.py                 Chip model against the transistors
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_measure as measure  # noqa: E402

BAND = 0.5e-3

# Leaf cells come from signoff's netlist, the drawn core extracted, so the
# decks' own copies of them are left out.
LEAF_FILES = {f"{name}.sp" for name in
              ("ota", "cmfb", "bias", "trimdac", "bootstrap", "comparator", "clockgen")}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


# ---- Decks ---------------------------------------------------------------------

def flatten(path, root):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(root)))
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if target.parent == (root / "circuits").resolve() and target.name in LEAF_FILES:
            continue
        lines.extend(flatten(target, root))
    return lines


def kit_cells(text):
    """Subcircuits of the kit's standard cells that the text instantiates,
    from the kit's SPICE library, as signoff supplies them to its own decks."""
    names = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    if not names:
        return ""
    library = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
               / "spice" / "sky130_fd_sc_hd.spice").read_text()
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", library,
                             flags=re.MULTILINE | re.DOTALL | re.IGNORECASE):
        if match.group(1) in names:
            found[match.group(1)] = match.group(0)
    missing = names - set(found)
    if missing:
        raise BenchError(f"the kit's library lacks {', '.join(sorted(missing))}")
    return "\n".join(found[name] for name in sorted(names))


def compose(deck, root, environment, params=None, extra=""):
    """The bench deck with its includes in line, after signoff's header and
    netlist, with some of its .param lines replaced and lines added."""
    title, *body = flatten(deck, root)
    text = "\n".join(body)
    for name, value in (params or {}).items():
        text, count = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck}: .param {name} found {count} times")
    text = re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE | re.IGNORECASE)
    return (f"{title}\n.include {environment['SIGNOFF_HEADER']}\n"
            f".include {environment['SIGNOFF_NETLIST']}\n{kit_cells(text)}\n{text}\n{extra}\n.end\n")


def run_ngspice(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice stopped with status {status} on {deck.name}, see {log.name}")
    return output


def printed(output, name, source):
    values = re.findall(rf"^{name} = (\S+)\s*$", output, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{source} printed {name} {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{source} printed {name} = {values[0]}") from None


# ---- Block runs ------------------------------------------------------------------

# The settling deck's lead-in lets the CMFB settle from power-up, which
# takes clocks rather than time once the 1 us supply ramp is over. The slow
# range runs ten clocks instead of 18: they moved the held value by less
# than 1 uV at ss_cold and ss_hot, at half the run time. The fast range
# keeps all 18, because at ten its 20 mV sample came one clock after the
# ramp, with the output common mode still 160 mV high and settling slowly
# through the hold.
LEAD_IN = {True: 18, False: 10}
SETTLING_EXTRA = """
.save v(xdut.flip) v(clk)
.control
set wr_singlescale
wrdata settling_wave.txt vdiff v(xdut.flip) v(clk)
.endc
"""

# The loop deck's clocked copy only sets the boosted flip gates of the static
# copy here. Four clocks instead of 16 moved the unity-gain frequency and
# phase margin at tt by less than 0.02 %, though that copy's operating point
# is then too far from settled for the deck's own op_error check.
LOOP_EXTRA = """
.control
set wr_singlescale
wrdata loop_gain.txt tloop
.endc
"""


def settling_run(root, environment, folder, fast):
    deck = root / "benches" / "settling.sp"
    output = run_ngspice("settling", compose(deck, root, environment, {"nclk": LEAD_IN[fast]},
                                             SETTLING_EXTRA), folder)
    time, vdiff, flip, clk = measure.read_columns(folder / "settling_wave.txt", 4)
    return {
        "time": time, "vdiff": vdiff, "flip": flip, "clk": clk,
        "gain_error": printed(output, "gain_error_pct", "settling deck") / 100,
    }


def loop_run(root, environment, folder):
    deck = root / "benches" / "loop.sp"
    run_ngspice("loop", compose(deck, root, environment, {"nclk": 4}, LOOP_EXTRA), folder)
    frequency, real, imaginary = measure.read_columns(folder / "loop_gain.txt", 3)
    return frequency, real + 1j * imaginary


def trimdac_run(root, environment, folder):
    deck = root / "benches" / "trimdac.sp"
    output = run_ngspice("trimdac", compose(deck, root, environment), folder)
    return {name: printed(output, name, "trim DAC deck")
            for name in ("offset_middle_mv", "trim_step_mv", "half_ratio")}


# ---- Step timing -------------------------------------------------------------------
# The settling deck's clock and samples: -FS, +FS and +FS at its last three
# clocks, the 20 mV sample at the clock before them, and the last sample
# held 2 us.

def timing(fast):
    nclk = LEAD_IN[fast]
    period = 200e-9 if fast else 1e-6
    tclk = 100e-9
    return {
        "period": period, "tclk": tclk, "nclk": nclk,
        "small_end": tclk + (nclk - 3) * period - 0.5e-9,
        "large_end": tclk + nclk * period - 0.5e-9,
        "final": tclk + nclk * period + 2e-6,
        "small_fall": tclk + (nclk - 4) * period + period / 2,
        "large_fall": tclk + (nclk - 1) * period + period / 2,
    }


def step_figures(time, vdiff, flips, steps):
    """Settling times of the 20 mV and the full-scale sample, each from its
    flip edge to the last entry into the 0.5 mV band around its final
    value: the end of its own hold for 20 mV, the 2 us hold for full scale."""
    small_final = measure.value_at(time, vdiff, steps["small_end"])
    large_final = measure.value_at(time, vdiff, steps["final"])
    small = measure.settling_time(time, vdiff, flips[0], steps["small_end"], small_final, BAND)
    large = measure.settling_time(time, vdiff, flips[1], steps["final"], large_final, BAND)
    return small, large, large_final


# ---- Model run ---------------------------------------------------------------------

def model_run(root, folder, fast, parameters, supply):
    prefix = "fast_" if fast else "slow_"
    binary = folder / "model.vvp"
    compile_status = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-s", "model_step_tb",
         str(root / "benches" / "model_step_tb.sv"), str(root / "rtl" / "overhold_model.sv"),
         str(root / "rtl" / "trim_sar.sv")],
        cwd=folder, capture_output=True, text=True)
    if compile_status.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_status.stderr}")
    arguments = [f"+{prefix}{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+fast={int(fast)}", f"+vdd={supply:g}", f"+nclk={LEAD_IN[fast]}",
                  "+wave=model_wave.txt"]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder,
                            capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model_step_tb: done" not in result.stdout:
        raise BenchError("the model run did not finish, see model.log")
    time, vdiff = measure.read_columns(folder / "model_wave.txt", 2)
    flips = [float(line.split()[1]) * 1e-9 for line in result.stdout.splitlines()
             if line.startswith("flip ")]
    return time * 1e-9, vdiff, flips


# ---- Bench -----------------------------------------------------------------------------

def parameters_of(root, environment, folder, fast, supply):
    """Model parameters from the three block decks, and the transistors'
    own figures beside them."""
    frequency, loop = loop_run(root, environment, folder)
    unity, margin = measure.unity_and_margin(frequency, loop)
    fit_unity, pole2, pole3, fit_db, fit_deg = measure.fit_loop(frequency, loop, unity / 10, 3 * unity)

    steps = timing(fast)
    wave = settling_run(root, environment, folder, fast)
    time, vdiff = wave["time"], wave["vdiff"]
    flips = [measure.rising_crossing(time, wave["flip"], supply / 2, steps[key])
             for key in ("small_fall", "large_fall")]
    clock_fall = measure.falling_crossing(time, wave["clk"], supply / 2, steps["large_fall"] - 5e-9)
    shared_at, shared = measure.charge_sharing(time, vdiff, flips[1], 2e-9, 0.1e-9)
    slew = measure.slew_rate(time, vdiff, shared_at, flips[1] + 0.3 * steps["period"], 1e-9)
    small, large, final = step_figures(time, vdiff, flips, steps)

    trim = trimdac_run(root, environment, folder)

    parameters = {
        "unity_mhz": fit_unity / 1e6,
        "pole2_mhz": pole2 / 1e6,
        "pole3_mhz": pole3 / 1e6,
        "slew_v_per_us": slew / 1e6,
        "jump": shared / final,
        "gain_error": wave["gain_error"],
        "flip_delay_ns": (flips[1] - clock_fall) * 1e9,
        "share_ns": (shared_at - flips[1]) * 1e9,
        "offset_mv": trim["offset_middle_mv"],
        "trim_step_mv": trim["trim_step_mv"],
        "half_ratio": trim["half_ratio"],
    }
    transistors = {
        "unity_mhz": unity / 1e6, "pm_deg": margin, "fit_error_db": fit_db, "fit_error_deg": fit_deg,
        "small": small, "large": large, "flips": flips,
    }
    return parameters, transistors


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        fast = float(environment["SIGNOFF_FAST"]) > 0.5
        supply = float(environment["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            environment[name]
    except (KeyError, ValueError) as error:
        print(f"model: the environment lacks {error}", file=sys.stderr)
        return 1
    root = Path.cwd()
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    try:
        parameters, transistors = parameters_of(root, environment, folder, fast, supply)
        (folder / "model_parameters.txt").write_text(
            "".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

        model_time, model_vdiff, model_flips = model_run(root, folder, fast, parameters, supply)
        if len(model_flips) < 2:
            raise BenchError("the model run reported fewer than two flip edges")
        flips = [min(model_flips, key=lambda t: abs(t - flip)) for flip in transistors["flips"]]
        small, large, _ = step_figures(model_time, model_vdiff, flips, timing(fast))
    except (BenchError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "unity_mhz": transistors["unity_mhz"],
        "pm_deg": transistors["pm_deg"],
        "fit_unity_mhz": parameters["unity_mhz"],
        "fit_pole2_mhz": parameters["pole2_mhz"],
        "fit_pole3_mhz": parameters["pole3_mhz"],
        "fit_error_db": transistors["fit_error_db"],
        "fit_error_deg": transistors["fit_error_deg"],
        "slew_v_per_us": parameters["slew_v_per_us"],
        "jump_pct": 100 * parameters["jump"],
        "gain_error_pct": 100 * parameters["gain_error"],
        "flip_delay_ns": parameters["flip_delay_ns"],
        "share_ns": parameters["share_ns"],
        "offset_mv": parameters["offset_mv"],
        "trim_step_mv": parameters["trim_step_mv"],
        "half_ratio": parameters["half_ratio"],
        "transistor_settling_ns": transistors["large"] * 1e9,
        "model_settling_ns": large * 1e9,
        "settling_time_error_pct": 100 * (large - transistors["large"]) / transistors["large"],
        "transistor_small_step_ns": transistors["small"] * 1e9,
        "model_small_step_ns": small * 1e9,
        "small_step_error_pct": 100 * (small - transistors["small"]) / transistors["small"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
