#!/usr/bin/env python3
# ==============================================================================
# taps.py  Input reflection change caused by the detector taps
# ==============================================================================
"""Runs the sparam bench at typical in every band on two copies of the
project, one without the detector taps, and prints |delta Gamma| at RFIN."""

import subprocess
import sys

import derived_s21
import runs
from runs import measure

WORK   = runs.ROOT / "build" / "taps"
OUT    = "build/signoff/taps"
CONFIG = "signoff/alolna4.toml"
LIMIT  = 0.015

TAPS  = ("XDET ",)


def copy(name, without_taps):
    place = runs.project_copy(WORK / name)
    if without_taps:
        top = place / "spice" / "lna_top.sp"
        top.write_text(drop_taps(top.read_text()))
    return place


def drop_taps(text):
    """lna_top without det_pair, which holds the taps and both detectors."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(TAPS)]
    if len(lines) - len(kept) != len(TAPS):
        raise measure.MeasureError(f"expected {len(TAPS)} tap lines in lna_top, "
                                   f"found {len(lines) - len(kept)}")
    return "".join(kept)


def reflection(place):
    runs.simulate("sparam", OUT, config=CONFIG, root=place, band_ghz=runs.BANDS)
    found = {}
    for band in runs.BANDS:
        folder = runs.run_folder(OUT, "sparam", root=place, band_ghz=band)
        found[band], _ = derived_s21.characterized(folder, float(band))
    return found


def main():
    try:
        with_taps = reflection(copy("with", False))
        without_taps = reflection(copy("without", True))
    except (measure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"error: {error}")
        return 1

    worst = 0.0
    for band in runs.BANDS:
        change = abs(with_taps[band] - without_taps[band])
        worst = max(worst, change)
        print(f"band {band} GHz: |S11| {abs(with_taps[band]):.4f} with taps, "
              f"{abs(without_taps[band]):.4f} without, |delta Gamma| = {change:.4f}")
    print(f"taps_delta_gamma = {worst:.4f}  (budget {LIMIT})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
