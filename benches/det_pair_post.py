#!/usr/bin/env python3
# ==============================================================================
# det_pair_post.py  Reading ratio of the detector pair against conv_db
# ==============================================================================

import sys

import detector_post
import measure


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", detector_post.NAMES)
    time, (det_in, det_out, rf_in, rf_out, vdd) = measure.read_transient(folder / "det.txt", 5)

    # Readings
    d_in = detector_post.reading(time, det_in, vdd, params, "v(det_in)")
    d_out = detector_post.reading(time, det_out, vdd, params, "v(det_out)")
    raw_db = measure.ratio_db(d_out, d_in, "detector pair", power=True)

    # Pin amplitudes, which the taps' loads on the two sources set a little apart
    freq = measure.positive(params["band_ghz"], "band_ghz") * 1e9
    start, stop = measure.whole_cycles(params["on_start"], params["on_stop"], 1 / freq, "on")
    (in_amplitude,) = measure.tone_amplitudes(time, rf_in, start, stop, [freq], "v(rfin)")
    (out_amplitude,) = measure.tone_amplitudes(time, rf_out, start, stop, [freq], "v(rfout)")
    pins_db = measure.ratio_db(out_amplitude, in_amplitude, "pin ratio")

    return {
        "din_mv":         d_in * 1e3,
        "dout_mv":        d_out * 1e3,
        "raw_db":         raw_db,
        "pins_db":        pins_db,
        "ratio_error_db": raw_db - params["conv_db"] - pins_db,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
