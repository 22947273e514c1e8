#!/usr/bin/env python3
# ==============================================================================
# taps.py  Input reflection change caused by the detector taps
# ==============================================================================
"""Runs the sparam bench at typical in every band on two copies of the
project, one without the detector taps, and prints |delta Gamma| at RFIN."""

import pathlib
import re
import shutil
import sys

import sparam_runs

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "taps"
TAP_LINES = re.compile(r"^X(TI|TO|TS|DETI|DETO)\s", re.M)
LIMIT = 0.015


def copy(name, without_taps):
    place = WORK / name
    shutil.rmtree(place, ignore_errors=True)
    for folder in ("spice", "benches", "signoff"):
        shutil.copytree(ROOT / folder, place / folder)
    if without_taps:
        top = place / "spice" / "lna_top.sp"
        text, count = TAP_LINES.subn("* ", top.read_text())
        if count != 5:
            sys.exit(f"error: expected 5 tap lines in lna_top, found {count}")
        top.write_text(text)
    return place


def reflection(place):
    sparam_runs.run(place)
    found = {}
    for band in sparam_runs.BANDS:
        row = sparam_runs.table(place, band, "s11.txt", 3)
        found[band] = complex(row[0, 1], row[0, 2])
    return found


def main():
    with_taps = reflection(copy("with", False))
    without_taps = reflection(copy("without", True))
    worst = 0.0
    for band in sparam_runs.BANDS:
        change = abs(with_taps[band] - without_taps[band])
        worst = max(worst, change)
        print(f"band {band} GHz: |S11| {abs(with_taps[band]):.4f} with taps, "
              f"{abs(without_taps[band]):.4f} without, |delta Gamma| = {change:.4f}")
    print(f"taps_delta_gamma = {worst:.4f}  (budget {LIMIT})")


if __name__ == "__main__":
    main()
