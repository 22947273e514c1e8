#!/usr/bin/env python3
# ==============================================================================
# stability_post.py  Rollett factor and delta over 0.5 to 15 GHz
# ==============================================================================

import sys

import numpy as np

import measure

LOW_HZ  = 0.5e9
HIGH_HZ = 15e9
SLACK   = 1e-6


def evaluate(folder):
    freq, (s11, s21, s12, s22) = measure.read_sweep(folder / "sp.txt", 4)

    # Band limits
    if freq[0] > LOW_HZ * (1 + SLACK) or freq[-1] < HIGH_HZ * (1 - SLACK):
        raise measure.MeasureError(
            f"sp.txt covers {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz, "
            f"needs {LOW_HZ / 1e9:g} to {HIGH_HZ / 1e9:g} GHz")
    keep = (freq >= LOW_HZ * (1 - SLACK)) & (freq <= HIGH_HZ * (1 + SLACK))
    freq = freq[keep]

    # K and delta
    k, delta = measure.rollett(freq, s11[keep], s21[keep], s12[keep], s22[keep])
    undefined = np.flatnonzero(~np.isfinite(k))
    if undefined.size:
        raise measure.MeasureError(
            f"K is undefined at {freq[undefined[0]] / 1e9:.6g} GHz, where S12*S21 is zero")
    worst = int(np.argmin(k))

    return {
        "k_min":     float(k[worst]),
        "k_min_ghz": float(freq[worst] / 1e9),
        "delta_max": float(np.max(delta)),
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
