#!/usr/bin/env python3
# ==============================================================================
# decap_lead.py  Stability and gain with a longer cascode decap lead
# ==============================================================================
"""Runs the stability and sparam benches on the fringe netlist at every
corner and band, in a copy of the project whose lna_top takes the given
lead_um, and prints K, delta and S21 for each run."""

import argparse
import csv
import io
import re
import subprocess
import sys

import runs
from runs import measure

WORK    = runs.ROOT / "build" / "decap_lead"
CONFIG  = "signoff/alolna4.toml"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
DEFAULT = re.compile(r"\blead_um=(\d+(?:\.\d+)?)\b")

# row of the configuration, figure printed
ROWS = {"stability_k": "k_min", "stability_delta": "delta_max", "gain": "gain_db"}
LIMITS = {"k_min": (1.0, None), "delta_max": (None, 1.0), "gain_db": (8.0, 20.0)}


# ------------------------------------------------------------------------------
# Copy with the lead
# ------------------------------------------------------------------------------
def lead_default(text):
    """The one lead_um default of lna_top, in um."""
    found = DEFAULT.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"lna_top holds {len(found)} lead_um defaults, expected one")
    return float(found[0])


def set_lead(text, lead_um):
    """lna_top with its one lead_um default replaced."""
    lead_default(text)
    return DEFAULT.sub(f"lead_um={lead_um:g}", text)


def copy(lead_um):
    place = runs.project_copy(WORK / f"lead_{lead_um:g}")
    top = place / "spice" / "lna_top.sp"
    top.write_text(set_lead(top.read_text(), lead_um))
    return place


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read_values(path, corners, bands):
    """K, delta and gain of every corner and band from a values.csv."""
    table = {}
    for record in csv.DictReader(io.StringIO(measure.read_text(path))):
        name = ROWS.get(record.get("row"))
        if name is None:
            continue
        match = re.fullmatch(r"(\w+) band_ghz=([0-9.]+)", record.get("where") or "")
        if not match:
            raise measure.MeasureError(f"{path}: row {record['row']} at {record.get('where')!r}")
        key = (match.group(1), float(match.group(2)))
        value = measure.parse_number(record.get("value") or "", f"{path} {record['row']}")
        if name in table.setdefault(key, {}):
            raise measure.MeasureError(f"{path}: {record['row']} twice at {record['where']}")
        table[key][name] = value

    for corner in corners:
        for band in bands:
            missing = [name for name in ROWS.values() if name not in table.get((corner, float(band)), {})]
            if missing:
                raise measure.MeasureError(f"{path}: no {', '.join(missing)} at {corner} {band} GHz")
    return table


def worst(table):
    """Least K, greatest delta and the gain range over the table."""
    if not table:
        raise measure.MeasureError("no runs to judge")
    k_key = min(table, key=lambda key: table[key]["k_min"])
    delta_key = max(table, key=lambda key: table[key]["delta_max"])
    gains = [table[key]["gain_db"] for key in table]
    return {"k_min": (table[k_key]["k_min"], k_key),
            "delta_max": (table[delta_key]["delta_max"], delta_key),
            "gain_db": (min(gains), max(gains))}


def held(figures):
    """True when every figure of one run holds its row's limits."""
    for name, (low, high) in LIMITS.items():
        if low is not None and figures[name] < low:
            return False
        if high is not None and figures[name] > high:
            return False
    return True


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--lead", type=float, default=1000.0, help="lead_um of the copy")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", default="3")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    runs.CORES = options.jobs

    try:
        place = copy(options.lead)
        out = f"build/signoff/decap_lead_{options.lead:g}"
        command = runs.simulate(["stability", "sparam"], out, config=CONFIG, root=place,
                                corner=",".join(corners), missed_rows=True, band_ghz=runs.BANDS)
        table = read_values(place / out / "spec" / "values.csv", corners, runs.BANDS)
    except (measure.MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}")
        return 1

    print(f"decap lead {options.lead:g} um ({options.lead:g} pH), fringe netlist, {runs.revision()}")
    print(f"run: {command}")
    print(f"{'corner':<10} {'band':>5} {'K min':>9} {'delta max':>10} {'S21 dB':>8}  rows")
    for corner in corners:
        for band in runs.BANDS:
            figures = table[(corner, float(band))]
            print(f"{corner:<10} {band:>5} {figures['k_min']:9.3f} {figures['delta_max']:10.4f} "
                  f"{figures['gain_db']:8.2f}  {'held' if held(figures) else 'MISSED'}")
    found = worst(table)
    (k, k_at), (delta, delta_at), (low, high) = found["k_min"], found["delta_max"], found["gain_db"]
    print(f"k_min = {k:.4f}  ({k_at[0]}, {k_at[1]:g} GHz)")
    print(f"delta_max = {delta:.4f}  ({delta_at[0]}, {delta_at[1]:g} GHz)")
    print(f"gain_min_db = {low:.3f}")
    print(f"gain_max_db = {high:.3f}")
    return 0 if all(held(figures) for figures in table.values()) else 2


if __name__ == "__main__":
    sys.exit(main())
