#!/usr/bin/env python3
# ==============================================================================
# detector_post.py  Detector gain reading against the pin gain
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import measure
from measure import MeasureError

NAMES    = ["band_ghz", "conv_db", "off_start", "off_stop", "on_start", "on_stop"]
WINDOWS  = Path(__file__).resolve().parents[1] / "rtl" / "selftest_windows.svh"
TONE_DBM = -25
BANDS    = {2.3: "2G3", 2.5: "2G5", 3.5: "3G5", 5.8: "5G8"}
CONSTANT = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*([0-9]+)\s*;", re.M)


# ------------------------------------------------------------------------------
# Self-test windows
# ------------------------------------------------------------------------------

def constants(path, names):
    found = {}
    for name, value in CONSTANT.findall(measure.read_text(path)):
        if name in found:
            raise MeasureError(f"{Path(path).name} sets {name} twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{Path(path).name} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def edges(path, band_ghz):
    """Lower and upper edge of a band's window in raw dB."""
    label = BANDS.get(band_ghz)
    if label is None:
        raise MeasureError(f"band_ghz {band_ghz:g} is not a band centre")
    scale, lower, upper = constants(path, ["WINDOW_SCALE", f"LOWER_{label}", f"UPPER_{label}"])
    if not 0 < lower < upper or scale <= 0:
        raise MeasureError(f"{Path(path).name}: the {label} window {lower} to {upper} over {scale} is empty")
    return 10 * math.log10(lower / scale), 10 * math.log10(upper / scale)


def mismatch_shift(path):
    """Detector mismatch shift in dB that the windows were set with."""
    (shift,) = constants(path, ["SHIFT_MDB"])
    return shift / 1000


def accept_margin(raw_db, lower_db, upper_db, shift_db):
    """Least distance of a good part's raw reading inside its window, less
    the shift by which its own detector pair may read further out."""
    return min(raw_db - lower_db, upper_db - raw_db) - shift_db


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------


def reading(time, det, vdd, params, what):
    level = vdd - det
    on = measure.window_mean(time, level, params["on_start"], params["on_stop"], f"{what} on")
    off = measure.window_mean(time, level, params["off_start"], params["off_stop"], f"{what} off")

    # A working detector output falls with RF on, which raises vdd - det
    change = on - off
    if not change > 0:
        raise measure.MeasureError(
            f"{what} reading is {change * 1e3:.6g} mV, its output did not fall with RF on")
    return change


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", NAMES + ["rf_dbm"])
    time, (det_in, det_out, rf_in, rf_out, vdd) = measure.read_transient(folder / "det.txt", 5)

    # Detector readings
    d_in = reading(time, det_in, vdd, params, "v(det_in)")
    d_out = reading(time, det_out, vdd, params, "v(det_out)")
    raw_db = measure.ratio_db(d_out, d_in, "detector", power=True)
    reading_db = raw_db - params["conv_db"]

    # Pin amplitudes
    freq = measure.positive(params["band_ghz"], "band_ghz") * 1e9
    start, stop = measure.whole_cycles(params["on_start"], params["on_stop"], 1 / freq, "on")
    (in_amplitude,) = measure.tone_amplitudes(time, rf_in, start, stop, [freq], "v(rfin)")
    (out_amplitude,) = measure.tone_amplitudes(time, rf_out, start, stop, [freq], "v(rfout)")
    pins_db = measure.ratio_db(out_amplitude, in_amplitude, "pin gain")

    # RF left on the pins against the smaller reading
    ripple_in = measure.window_peak_to_peak(
        time, vdd - det_in, params["on_start"], params["on_stop"], "v(det_in) ripple")
    ripple_out = measure.window_peak_to_peak(
        time, vdd - det_out, params["on_start"], params["on_stop"], "v(det_out) ripple")
    ripple_ratio = max(ripple_in, ripple_out) / min(d_in, d_out)

    figures = {
        "din_mv":        d_in * 1e3,
        "dout_mv":       d_out * 1e3,
        "raw_db":        raw_db,
        "reading_db":    reading_db,
        "pins_db":       pins_db,
        "gain_error_db": reading_db - pins_db,
        "ripple_in_uv":  ripple_in * 1e6,
        "ripple_out_uv": ripple_out * 1e6,
        "ripple_ratio":  ripple_ratio,
    }

    # A part at the self-test tone against its band's window
    if params["rf_dbm"] == TONE_DBM:
        lower_db, upper_db = edges(WINDOWS, params["band_ghz"])
        figures["window_accept_margin_db"] = accept_margin(raw_db, lower_db, upper_db, mismatch_shift(WINDOWS))
    return figures


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
