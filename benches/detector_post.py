#!/usr/bin/env python3
# ==============================================================================
# detector_post.py  Detector gain reading against the pin gain
# ==============================================================================

import sys

import measure

NAMES = ["band_ghz", "conv_db", "off_start", "off_stop", "on_start", "on_stop"]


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
    params = measure.read_params(folder / "params.txt", NAMES)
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

    return {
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


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
