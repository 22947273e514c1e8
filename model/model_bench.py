#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Model gain, tank centre and noise against transistor S21
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import lna_model  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def evaluate(folder):
    band_ghz = blocks.setting("BAND_GHZ")
    if band_ghz not in blocks.BAND_CODES:
        raise MeasureError(f"band_ghz {band_ghz} is none of {list(blocks.BAND_CODES)}")
    vdd, temp = blocks.setting("VDD"), blocks.setting("TEMP")
    header, netlist = blocks.simulation_files()
    band_hz = band_ghz * 1e9
    omega = 2 * math.pi * band_hz
    code = blocks.BAND_CODES[band_ghz]

    # Block runs
    core = blocks.find_core(measure.read_text(netlist))
    match_parts, tank_parts, rfout_parts = blocks.split_top(blocks.top_parts())
    on_run = blocks.run_core(folder, header, netlist, core, (1, 1, 1), [band_hz], vdd)
    off_run = blocks.run_core(folder, header, netlist, core, (0, 0, 0), [band_hz], vdd)
    buffer = blocks.run_buffer(folder, header, netlist, rfout_parts, [band_hz])
    measured = {name: value[0] for name, value in blocks.run_passives(
        folder, header, match_parts + tank_parts, band_hz, [band_hz]).items()}

    # Model
    stage = blocks.stage_model(omega, on_run["op"], core, match_parts, measured)
    tank = blocks.tank_model(omega, on_run, off_run, 0, buffer["input"][0], tank_parts,
                             measured, stage)
    amplifier = lna_model.Amplifier(stage, tank, buffer["gain"][0], temp + 273.15)
    gain = lna_model.gain_db(band_hz, amplifier, code)
    centre = lna_model.tank_centre(tank, code, band_hz)

    # Transistors
    s21_db = 20 * math.log10(measure.positive(
        abs(blocks.run_amplifier(folder, header, netlist, band_ghz)), "|S21|"))

    return figures(gain, s21_db, centre, band_hz,
                   lna_model.noise_figure_db(band_hz, amplifier, code),
                   lna_model.loaded_resistance(tank, code, centre), tank, stage)


def figures(gain, s21_db, centre, band_hz, nf_db, loaded_ohm, tank, stage):
    """Printed figures. The error is the model's gain less the transistors' S21."""
    return {
        "gain_error_db":     gain - s21_db,
        "gain_db":           gain,
        "s21_db":            s21_db,
        "centre_ghz":        centre / 1e9,
        "centre_error_pct":  lna_model.centre_error_pct(centre, band_hz),
        "nf_db":             nf_db,
        "loaded_ohm":        loaded_ohm,
        "fixed_ff":          tank.fixed_capacitance * 1e15,
        "m1_gm_ms":          stage.m1.gm * 1e3,
        "m1_cgs_ff":         stage.m1.cgs * 1e15,
        "m1_cgd_ff":         stage.m1.cgd * 1e15,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
