#!/usr/bin/env python3
# ==============================================================================
# tank_post.py  Tank resonance from a 1 A AC impedance sweep
# ==============================================================================

import math
import sys

import numpy as np

import measure


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", ["band_ghz"])
    freq, (impedance,) = measure.read_sweep(folder / "tank.txt", 1)
    band_ghz = measure.positive(params["band_ghz"], "band_ghz")

    # Peak search
    magnitude = np.abs(impedance)
    if len(freq) < 3:
        raise measure.MeasureError(f"tank.txt holds {len(freq)} points, too few")
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freq) - 1):
        edge = "first" if peak == 0 else "last"
        raise measure.MeasureError(
            f"tank peak is the {edge} point of the sweep ({freq[peak] / 1e9:.6g} GHz)")

    # The parabola on log frequency goes through 1/|Z|^2 rather than |Z|,
    # because near a resonance 1/|Z|^2 is almost exactly quadratic there and
    # the vertex then does not lean toward the higher neighbour.
    around = slice(peak - 1, peak + 2)
    for value in magnitude[around]:
        measure.positive(value, "|Z| near the peak")
    log_centre, least = measure.parabola_vertex(
        np.log(freq[around]), 1 / magnitude[around] ** 2, maximum=False)
    centre_ghz = math.exp(log_centre) / 1e9
    peak_ohm = 1 / math.sqrt(measure.positive(least, "1/|Z|^2 at the vertex"))

    return {
        "centre_ghz":       centre_ghz,
        "centre_error_pct": 100 * (centre_ghz - band_ghz) / band_ghz,
        "peak_ohm":         peak_ohm,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
