#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py  Characteristics table from a sign-off run
# ==============================================================================
"""Writes an rst table of every row of a configuration from the values.csv of
one signoff run: limit, least, greatest, margin and source. With --bound, the
rows that a second configuration judges on the other fringe bound take their
least and greatest over both runs, so that the margin is the worse one."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

SAMPLE = re.compile(r" sample \d+$")
BAND = re.compile(r"\bband_ghz=([0-9.]+)")

# Source of each bench's figures, in the datasheet's terms
SOURCES = {
    "model":          "model (extracted blocks)",
    "yield":          "model (extracted blocks)",
    "selftest":       "logic (Icarus)",
    "selftest_flow":  "routed logic (OpenROAD)",
    "selftest_noise": "logic (Icarus) with noise estimated by .noise on the extracted blocks",
    "resistor_noise": "schematic (lone resistor)",
    "kit_rules":      "drawn layout",
}


class TableError(Exception):
    pass


def load_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    path = pathlib.Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(name)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Values of each row, with where it was measured."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
                if not math.isfinite(number):
                    raise TableError(f"{path}: value of {line['row']} is {line['value']}")
                values.setdefault(line["row"], []).append((line["where"], number))
    except OSError as error:
        raise TableError(str(error)) from None
    return values


def judged(row, points):
    """The figures that the row is judged on: the mean over the samples at each
    point where the row asks for a mean, else every value."""
    if row.get("statistic") != "mean":
        return [value for _, value in points]
    groups = {}
    for where, value in points:
        groups.setdefault(SAMPLE.sub("", where), []).append(value)
    return [sum(group) / len(group) for group in groups.values()]


def margin(row, least, greatest):
    """Distance of the worst figure inside its limits; negative when outside."""
    sides = []
    if "min" in row:
        sides.append(least - row["min"])
    if "max" in row:
        sides.append(row["max"] - greatest)
    if not sides:
        raise TableError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def words(text):
    """Row text for rst, where a bar would open a substitution."""
    return text.replace("|", "\\|")


def source(row, both=False):
    bench = row["figure"].split(".")[0]
    text = SOURCES.get(bench, "extracted blocks")
    return f"{text}, both bounds" if both else text


def joined(rows, values, bound_rows, bound_values, bound):
    """Values of the rows that the second bound judges too, from both runs,
    and the names of those rows."""
    names = {row["name"] for row in rows}
    both = set()
    every = dict(values)
    for row in bound_rows:
        name = row["name"]
        if name not in names:
            raise TableError(f"row {name} of the {bound} run is not a row of the configuration")
        points = bound_values.get(name)
        if not points:
            raise TableError(f"row {name} has no value in the {bound} run")
        every[name] = values.get(name, []) + [(f"{bound} {where}", value) for where, value in points]
        both.add(name)
    return every, both


def table(rows, values, both=frozenset()):
    lines = []
    for row in rows:
        points = values.get(row["name"])
        if not points:
            raise TableError(f"row {row['name']} has no value in the run")
        figures = judged(row, points)
        least, greatest = min(figures), max(figures)
        kind = " (stretch)" if row.get("stretch") else ""
        lines += [
            f"   * - {words(row['about'])}{kind}",
            f"     - {limit_text(row)}",
            f"     - {least:.4g}",
            f"     - {greatest:.4g}",
            f"     - {margin(row, least, greatest):.3g}",
            f"     - {source(row, row['name'] in both)}",
        ]
    return lines


def band_table(rows, values, names):
    """Typical value and the range over the corners in each band, for the rows
    named, measured at the corners' own supply and temperature."""
    by_name = {row["name"]: row for row in rows}
    bands = []
    cells = {}
    for name in names:
        if name not in by_name:
            raise TableError(f"no row {name} in the configuration")
        for where, value in values.get(name, []):
            parts = where.split()
            match = BAND.search(where)
            if not match:
                raise TableError(f"row {name} has no band at {where!r}")
            band = float(match.group(1))
            if band not in bands:
                bands.append(band)
            cells.setdefault((name, band), []).append((parts[0], value))
    bands.sort()

    lines = ["   * - Row"] + [f"     - {band:g} GHz" for band in bands]
    for name in names:
        unit = by_name[name].get("unit", "")
        lines.append(f"   * - {words(by_name[name]['about'])}" + (f" ({unit})" if unit else ""))
        for band in bands:
            points = cells.get((name, band))
            if not points:
                raise TableError(f"row {name} has no value at {band:g} GHz")
            typical = [value for corner, value in points if corner == "typical"]
            if len(typical) != 1:
                raise TableError(f"row {name} has {len(typical)} typical values at {band:g} GHz")
            every = [value for _, value in points]
            lines.append(f"     - {typical[0]:.4g} ({min(every):.4g} to {max(every):.4g})")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="words naming the run, for the intro sentence")
    parser.add_argument("--bands", help="rows, with commas between them, for a table by band")
    parser.add_argument("--bound", nargs=2, metavar=("CONFIG", "VALUES"),
                        help="configuration and values.csv of the run on the other fringe bound")
    parser.add_argument("--bound-name", default="kit-ng", help="word naming the other bound")
    args = parser.parse_args()

    try:
        rows = load_rows(args.config)
        values = read_values(args.values)
        every, both = values, set()
        if args.bound:
            every, both = joined(rows, values, load_rows(args.bound[0]), read_values(args.bound[1]),
                                 args.bound_name)
        body = table(rows, every, both)
        by_band = band_table(rows, values, args.bands.split(",")) if args.bands else []
    except TableError as error:
        print(f"error: {error}")
        return 1

    header = [
        f".. Generated by tools/datasheet_table.py from the {args.run}. Do not edit.",
        "",
        f"The table below gives every row of {args.config} in the {args.run}.",
    ]
    if both:
        header += [
            "Rows whose source says both bounds take their least and greatest over",
            f"this run and the run of {args.bound[0]} on the {args.bound_name} netlist, so",
            "that the margin is the worse of the two.",
        ]
    header += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Least",
        "     - Greatest",
        "     - Margin",
        "     - Source",
    ]
    text = header + body
    if by_band:
        text += [
            "",
            "The table below gives the typical value of the main rows in each band",
            "state and, in parentheses, the range over the corners of the same run.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
        ] + by_band
    pathlib.Path(args.output).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
