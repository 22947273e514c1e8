#!/usr/bin/env python3
# ==============================================================================
# iip3_post.py  Two-tone input IP3 at the output pin
# ==============================================================================

import sys

import measure

NAMES = ["f1_hz", "f2_hz", "pin_dbm", "t_start", "t_stop"]


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", NAMES)
    time, (output,) = measure.read_transient(folder / "iip3.txt", 1)

    # Tone plan
    f1, f2, pin_dbm = params["f1_hz"], params["f2_hz"], params["pin_dbm"]
    if not 0 < 2 * f1 - f2 < f1 < f2:
        raise measure.MeasureError(
            f"tones f1 = {f1:.6g} Hz and f2 = {f2:.6g} Hz, need 0 < 2*f1 - f2 and f1 < f2")
    start, stop = measure.whole_cycles(params["t_start"], params["t_stop"], 1 / (f2 - f1), "iip3")

    # The window fits f2 - f1 a whole number of times, which keeps the tones
    # apart, but each negative-frequency image also falls on the IM3 bins
    # unless f1 + f2 fits as well.
    images = (f1 + f2) * (stop - start)
    if abs(images - round(images)) > 0.01:
        raise measure.MeasureError(
            f"f1 + f2 makes {images:.4f} cycles in the window, not a whole number, "
            "so tone images leak into the IM3 bins")

    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    amplitudes = measure.tone_amplitudes(time, output, start, stop, tones, "v(rfout)")
    fund_low, fund_high, im3_low, im3_high = (
        measure.dbm(amplitude, name)
        for amplitude, name in zip(amplitudes, ["f1", "f2", "2*f1-f2", "2*f2-f1"]))

    iip3_low = pin_dbm + (fund_low - im3_low) / 2
    iip3_high = pin_dbm + (fund_high - im3_high) / 2
    return {
        "iip3_dbm":      min(iip3_low, iip3_high),
        "iip3_low_dbm":  iip3_low,
        "iip3_high_dbm": iip3_high,
        "gain_db":       (fund_low + fund_high) / 2 - pin_dbm,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
