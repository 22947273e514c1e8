#!/usr/bin/env python3
# ==============================================================================
# bracket.py  Signed-off figures beside the kit's multi-finger netlist
# ==============================================================================
"""Runs the tank, sparam and noise benches at the four corners in every band
state twice: on the netlists that sign-off simulates (gate fringe whole) and
on the same merged netlists with only the fringe that the kit's ng scaling
leaves. Prints every row figure of both beside each other, as a table for
the design notes, and the misses of the second. Recorded, not gated."""

import csv
import sys

import runs
from runs import measure

CONFIG  = "signoff/alolna4.toml"
OUT     = "build/bracket"
CORNERS = "typical,slow_cold,slow_hot,fast_cold"
BENCHES = ["tank", "sparam", "noise"]
NETLIST = {
    "signed_off": {},
    "kit_ng":     {"core": "build/pex/lna_core_kit.spice", "buffer": "build/pex/out_buffer_kit.spice"},
}

# Row, its label, least, greatest and the band it holds in (None: every band)
ROWS = [
    ("gain",            "S21 (dB)",        8,    20,   None),
    ("input_match",     "S11 (dB)",        None, -6,   None),
    ("input_match_5g8", "S11 5.8 GHz (dB)", None, -8,  "5.8"),
    ("noise_figure",    "NF (dB)",         None, 5,    None),
    ("tank_centre",     "Tank (%)",        -8,   8,    None),
]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_values(path):
    """Row values of a spec/values.csv, keyed by (row, where)."""
    text = measure.read_text(path)
    values = {}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise measure.MeasureError(f"{path} has no row, where and value columns")
    for line in reader:
        values[(line["row"], line["where"])] = measure.parse_number(line["value"], f"{path} {line['row']}")
    return values


def simulate(variant):
    defines = []
    for name, path in NETLIST[variant].items():
        if not (runs.ROOT / path).is_file():
            raise measure.MeasureError(f"{path} is missing (make bracket writes it)")
        defines += ["-D", f"{name}={path}"]
    out = f"{OUT}/{variant}"
    # Rows may miss on the kit-ng netlist; compare() fails on a missing figure
    command = runs.simulate(BENCHES, out, config=CONFIG, defines=defines, corner=CORNERS,
                            missed_rows=True, band_ghz=runs.BANDS)
    return read_values(runs.ROOT / out / "spec" / "values.csv"), command


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def places():
    return [(corner, band) for corner in CORNERS.split(",") for band in runs.BANDS]


def miss(value, least, greatest):
    """Amount by which value lies outside [least, greatest], else 0."""
    if least is not None and value < least:
        return value - least
    if greatest is not None and value > greatest:
        return value - greatest
    return 0.0


def compare(signed_off, kit_ng):
    """Table lines (row, corner, band, signed-off, kit-ng, miss of kit-ng)."""
    lines = []
    for row, _, least, greatest, only in ROWS:
        for corner, band in places():
            if only and band != only:
                continue
            where = f"{corner} band_ghz={band}"
            for values, name in ((signed_off, "signed-off"), (kit_ng, "kit-ng")):
                if (row, where) not in values:
                    raise measure.MeasureError(f"{name} run has no {row} at {where}")
            a, b = signed_off[(row, where)], kit_ng[(row, where)]
            lines.append((row, corner, band, a, b, miss(b, least, greatest)))
    return lines


def table(lines):
    """reStructuredText list-table, one line a corner and band state."""
    labels = {row: label for row, label, *_ in ROWS}
    grouped = {}
    for row, corner, band, a, b, missed in lines:
        grouped.setdefault((corner, band), {})[row] = (a, b, missed)
    text = [".. list-table::", "   :header-rows: 1", "", "   * - Corner, band (GHz)"]
    text += [f"     - {labels[row]}" for row, *_ in ROWS]
    for (corner, band), rows in grouped.items():
        text.append(f"   * - {corner}, {band}")
        for row, *_ in ROWS:
            if row not in rows:
                text.append("     -")
                continue
            a, b, missed = rows[row]
            mark = f" (misses by {abs(missed):.2f})" if missed else ""
            text.append(f"     - {a:.2f} / {b:.2f}{mark}")
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        signed_off, command = simulate("signed_off")
        kit_ng, _ = simulate("kit_ng")
        lines = compare(signed_off, kit_ng)
    except measure.MeasureError as error:
        print(f"bracket: error: {error}", file=sys.stderr)
        return 1

    print(f"bracket: {command}, {runs.revision()}")
    print("bracket: each cell is signed-off / kit-ng")
    print(table(lines))
    missed = [line for line in lines if line[5]]
    for row, corner, band, a, b, amount in missed:
        print(f"bracket: miss on kit-ng: {row} {b:.3f} at {corner} {band} GHz, by {abs(amount):.3f}")
    print(f"bracket: {len(missed)} of {len(lines)} figures miss on the kit-ng netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
