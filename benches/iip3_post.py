#!/usr/bin/env python3
# ==============================================================================
# iip3_post.py  Two-tone input IP3 and IM3 slope at the output pin
# ==============================================================================

import sys

import measure

NAMES = ["f1_hz", "f2_hz", "lower_dbm", "upper_dbm", "t_start", "t_stop"]

# The follower clips near -6.5 dBm out, so a tone above this level does not
# give a cubic IM3.
MAX_TONE_DBM = -25.0
LEAST_STEP_DB = 1.0


def tone_levels(path, params, pin_dbm, what):
    time, (output,) = measure.read_transient(path, 1)

    f1, f2 = params["f1_hz"], params["f2_hz"]
    start, stop = measure.whole_cycles(params["t_start"], params["t_stop"], 1 / (f2 - f1), what)

    # The window fits f2 - f1 a whole number of times, which keeps the tones
    # apart, but each negative-frequency image also falls on the IM3 bins
    # unless f1 + f2 fits as well.
    images = (f1 + f2) * (stop - start)
    if abs(images - round(images)) > 0.01:
        raise measure.MeasureError(
            f"f1 + f2 makes {images:.4f} cycles in the window, not a whole number, "
            "so tone images leak into the IM3 bins")

    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = measure.tone_amplitudes(time, output, start, stop, tones, f"{what} v(rfout)")
    fund_low, fund_high, im3_low, im3_high = (
        measure.dbm(amplitude, f"{what} {name}")
        for amplitude, name in zip(amplitudes, ["f1", "f2", "2*f1-f2", "2*f2-f1"]))
    return {
        "fund": (fund_low, fund_high),
        "im3":  (im3_low, im3_high),
        "iip3": (pin_dbm + (fund_low - im3_low) / 2, pin_dbm + (fund_high - im3_high) / 2),
    }


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", NAMES)

    # Tone plan
    f1, f2 = params["f1_hz"], params["f2_hz"]
    if not 0 < 2 * f1 - f2 < f1 < f2:
        raise measure.MeasureError(
            f"tones f1 = {f1:.6g} Hz and f2 = {f2:.6g} Hz, need 0 < 2*f1 - f2 and f1 < f2")
    lower_dbm, upper_dbm = params["lower_dbm"], params["upper_dbm"]
    if upper_dbm > MAX_TONE_DBM:
        raise measure.MeasureError(
            f"tones at {upper_dbm:.6g} dBm, above {MAX_TONE_DBM:g} dBm where the output clips")
    step_db = upper_dbm - lower_dbm
    if not step_db >= LEAST_STEP_DB:
        raise measure.MeasureError(
            f"levels {lower_dbm:.6g} and {upper_dbm:.6g} dBm, the higher must lie at least "
            f"{LEAST_STEP_DB:g} dB above the lower")

    lower = tone_levels(folder / "iip3_lower.txt", params, lower_dbm, "lower")
    upper = tone_levels(folder / "iip3_upper.txt", params, upper_dbm, "upper")

    # The IM3 side whose slope lies farther from 3 is reported
    slopes = [(upper["im3"][side] - lower["im3"][side]) / step_db for side in range(2)]
    slope = max(slopes, key=lambda value: abs(value - 3))

    return {
        "iip3_dbm":       min(lower["iip3"]),
        "iip3_low_dbm":   lower["iip3"][0],
        "iip3_high_dbm":  lower["iip3"][1],
        "im3_slope":      slope,
        "iip3_upper_dbm": min(upper["iip3"]),
        "gain_db":        sum(lower["fund"]) / 2 - lower_dbm,
        "gain_upper_db":  sum(upper["fund"]) / 2 - upper_dbm,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
