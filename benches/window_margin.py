#!/usr/bin/env python3
# ==============================================================================
# window_margin.py  Parts just outside 8 and 20 dB against the windows
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import limit_parts  # noqa: E402
import measure  # noqa: E402
from detector_post import WINDOWS, edges  # noqa: E402


def margins(raised_raw, lowered_raw, lower_db, upper_db):
    """Distance of each part outside its window, positive when it fails."""
    return raised_raw - upper_db, lower_db - lowered_raw


def evaluate(folder):
    header, netlist = blocks.simulation_files()
    band_ghz = blocks.setting("BAND_GHZ")
    lower_db, upper_db = edges(WINDOWS, band_ghz)
    bench = limit_parts.Bench(folder, header, netlist, band_ghz)

    figures = {}
    for name in ("raised", "lowered"):
        trim, s21 = bench.part(name)
        figures.update(bench.figures(name, trim, s21))
    upper_margin, lower_margin = margins(figures["raised_raw_db"], figures["lowered_raw_db"], lower_db, upper_db)
    return {
        "window_reject_margin_db": min(upper_margin, lower_margin),
        "upper_margin_db":         upper_margin,
        "lower_margin_db":         lower_margin,
        "upper_edge_db":           upper_db,
        "lower_edge_db":           lower_db,
        **figures,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
