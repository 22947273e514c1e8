#!/usr/bin/env python3
# ==============================================================================
# window_margin.py  Parts just outside 8 and 20 dB against the windows
# ==============================================================================

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import limit_parts  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOWS = ROOT / "rtl" / "selftest_windows.svh"
NAMES   = {2.3: "2G3", 2.5: "2G5", 3.5: "3G5", 5.8: "5G8"}

CONSTANT = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([0-9]+)\s*;", re.M)


def edges(path, band_ghz):
    """Lower and upper edge of a band's window in raw dB."""
    found = {}
    for name, value in CONSTANT.findall(measure.read_text(path)):
        if name in found:
            raise MeasureError(f"{Path(path).name} sets {name} twice")
        found[name] = int(value)
    label = NAMES.get(band_ghz)
    if label is None:
        raise MeasureError(f"band_ghz {band_ghz:g} is not a band centre")
    names = ["WINDOW_SCALE", f"LOWER_{label}", f"UPPER_{label}"]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{Path(path).name} lacks {', '.join(missing)}")
    scale, lower, upper = (found[name] for name in names)
    if not 0 < lower < upper or scale <= 0:
        raise MeasureError(f"{Path(path).name}: the {label} window {lower} to {upper} over {scale} is empty")
    return 10 * math.log10(lower / scale), 10 * math.log10(upper / scale)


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
