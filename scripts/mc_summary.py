#!/usr/bin/env python3
# ==========================================================================
# mc_summary.py            Mismatch run statistics per row
# ==========================================================================
"""Mean, sigma and worst sample of each row of a `signoff sim` mismatch run,
with every sample outside its limit, as an RST table; or, with --by-corner,
the worst value of each row at each corner of a run without mismatch."""

import argparse
import csv
import math
import pathlib
import sys
import tomllib


def read_limits(toml_paths):
    """(low, high) by row name from signoff limit files. A row declared with
    neither bound is reported only, as (-inf, inf)."""
    limits = {}
    for path in toml_paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            limits[row["name"]] = (row.get("min", -math.inf), row.get("max", math.inf))
    return limits


def reported_only(low, high):
    return low == -math.inf and high == math.inf


def margin(value, low, high):
    """Distance inside the nearer limit, negative outside it; a row without
    limits ranks its values by distance from zero, farthest least."""
    return -abs(value) if reported_only(low, high) else min(value - low, high - value)


def read_values(csv_path):
    """Samples by row name from spec/values.csv, as (where, value) pairs."""
    rows = {}
    with open(csv_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{csv_path}: header lacks row, where or value")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{csv_path}: value not a number: {record}") from None
            rows.setdefault(record["row"], []).append((record["where"], value))
    if not rows:
        raise ValueError(f"{csv_path}: no values")
    return rows


def summarise(samples, low, high):
    """Mean, sigma, the sample with the least margin to its limits and the
    samples outside them."""
    if len(samples) < 2:
        raise ValueError("a mismatch summary needs two samples or more")
    values = [value for _, value in samples]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = min(samples, key=lambda sample: margin(sample[1], low, high))
    outside = [sample for sample in samples if not low <= sample[1] <= high]
    return mean, sigma, worst, outside


def worst_by_corner(samples, low, high):
    """The value with the least margin at each corner, keyed by the corner
    name that begins each 'where', in the order the corners first appear."""
    corners = {}
    for where, value in samples:
        corner = where.split()[0] if where.split() else ""
        if not corner:
            raise ValueError(f"no corner in '{where}'")
        least = margin(value, low, high)
        if corner not in corners or least < corners[corner][2]:
            corners[corner] = (where, value, least)
    return {corner: (where, value, reported_only(low, high) or least >= 0)
            for corner, (where, value, least) in corners.items()}


def render_corners(rows, limits_by_row):
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Corner", "     - Worst", "     - Limit", "     - Met"]
    for name, samples in rows.items():
        low, high = limits_by_row[name]
        limit = ", ".join(part for part in (
            f"at least {low:g}" if low != -math.inf else "",
            f"at most {high:g}" if high != math.inf else "") if part) or "none"
        for corner, (where, value, met) in worst_by_corner(samples, low, high).items():
            verdict = "reported only" if reported_only(low, high) else "met" if met else "missed"
            out += [f"   * - {name}", f"     - {corner}", f"     - {value:.5g} ({where})",
                    f"     - {limit}", f"     - {verdict}"]
    return "\n".join(out)


def render(rows, limits_by_row):
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Samples", "     - Mean", "     - Sigma",
           "     - Worst", "     - Outside the limit"]
    for name, samples in rows.items():
        low, high = limits_by_row[name]

        # rows without mismatch run once
        if len(samples) == 1:
            where, value = samples[0]
            inside = "none" if low <= value <= high else f"{value:.4g} ({where})"
            out += [f"   * - {name}", "     - 1, no mismatch", f"     - {value:.4g}",
                    "     - ", f"     - {value:.4g} ({where})", f"     - {inside}"]
            continue

        mean, sigma, worst, outside = summarise(samples, low, high)
        missed = "; ".join(f"{value:.4g} ({where})" for where, value in outside) or "none"
        out += [f"   * - {name}", f"     - {len(samples)}", f"     - {mean:.4g}",
                f"     - {sigma:.4g}", f"     - {worst[1]:.4g} ({worst[0]})", f"     - {missed}"]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of a signoff sim run")
    parser.add_argument("limits", nargs="+", help="signoff TOML files holding the rows")
    parser.add_argument("--by-corner", action="store_true",
                        help="the worst value of each row at each corner, for runs without mismatch")
    args = parser.parse_args(argv)

    rows = read_values(pathlib.Path(args.run) / "spec" / "values.csv")
    limits = read_limits(args.limits)
    missing = [name for name in rows if name not in limits]
    if missing:
        raise SystemExit(f"mc_summary: no limit found for {', '.join(missing)}")
    print(render_corners(rows, limits) if args.by_corner else render(rows, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
