#!/usr/bin/env python3
# ==============================================================================
# function_post.py  Transducer gain from the function transient
# ==============================================================================

import sys

import measure


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", ["band_ghz", "t_start", "t_stop"])
    time, (output, emf) = measure.read_transient(folder / "fn.txt", 2)

    freq = measure.positive(params["band_ghz"], "band_ghz") * 1e9
    start, stop = measure.whole_cycles(params["t_start"], params["t_stop"], 1 / freq, "gain")
    (out_amplitude,) = measure.tone_amplitudes(time, output, start, stop, [freq], "v(rfout)")
    (emf_amplitude,) = measure.tone_amplitudes(time, emf, start, stop, [freq], "v(emf)")

    # The EMF is twice the available voltage across a matched 50 ohm load
    return {"gain_db": measure.ratio_db(2 * out_amplitude, emf_amplitude, "gain")}


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
