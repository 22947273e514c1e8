#!/usr/bin/env python3
# ==============================================================================
# yield_bench.py  Model tank centres of one mismatch sample in all bands
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import lna_model  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOW_PCT = 8.0


def worst_error(errors):
    """The signed error of largest magnitude, the first one on a tie."""
    if not errors:
        raise MeasureError("no tank centre to judge")
    worst = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(worst):
            worst = error
    return worst


def in_window(errors, window=WINDOW_PCT):
    return int(all(abs(error) <= window for error in errors))


def centres(folder):
    """Model tank centre of every band, all from this sample's block runs."""
    vdd = blocks.setting("VDD")
    header, netlist = blocks.simulation_files()
    bands_hz = [band * 1e9 for band in blocks.BANDS_GHZ]

    # Block runs
    core = blocks.find_core(measure.read_text(netlist))
    match_parts, tank_parts, rfout_parts = blocks.split_top(blocks.top_parts())
    on_run = blocks.run_core(folder, header, netlist, core, (1, 1, 1), bands_hz, vdd)
    off_run = blocks.run_core(folder, header, netlist, core, (0, 0, 0), bands_hz, vdd)
    buffer = blocks.run_buffer(folder, header, netlist, rfout_parts, bands_hz)

    found = {}
    for row, band_ghz in enumerate(blocks.BANDS_GHZ):
        band_hz = band_ghz * 1e9
        omega = 2 * math.pi * band_hz

        # The inductors have their Q of 10 at the band, as in the tank bench
        measured = {name: value[0] for name, value in blocks.run_passives(
            folder, header, match_parts + tank_parts, band_hz, [band_hz],
            name=f"passives_{band_ghz:g}").items()}
        stage = blocks.stage_model(omega, on_run["op"], core, match_parts, measured)
        tank = blocks.tank_model(omega, on_run, off_run, row, buffer["input"][row],
                                 tank_parts, measured, stage)
        found[band_ghz] = lna_model.tank_centre(tank, blocks.BAND_CODES[band_ghz], band_hz)
    return found


def evaluate(folder):
    found = centres(folder)
    errors = [lna_model.centre_error_pct(found[band], band * 1e9) for band in blocks.BANDS_GHZ]
    figures = {"in_window": in_window(errors), "worst_error_pct": worst_error(errors)}
    for band, error in zip(blocks.BANDS_GHZ, errors):
        figures[f"error_{band:g}_pct".replace(".", "g")] = error
    return figures


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
