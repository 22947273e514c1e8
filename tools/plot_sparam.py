#!/usr/bin/env python3
# ==============================================================================
# plot_sparam.py  Datasheet plot of S21 and S11 in every band
# ==============================================================================
"""Runs the sparam bench at typical in the four bands and writes
doc/sparam_typical.png from the sweeps that the bench leaves behind."""

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

import sparam_runs  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def sweep(band):
    data = sparam_runs.table(ROOT, band, "sweep.txt", 9)
    frequency = data[:, 0] / 1e9
    s11 = data[:, 1] + 1j * data[:, 2]
    s21 = data[:, 4] + 1j * data[:, 5]
    return frequency, 20 * numpy.log10(abs(s21)), 20 * numpy.log10(abs(s11))


def main():
    sparam_runs.run(ROOT)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for band in sparam_runs.BANDS:
        frequency, s21, s11 = sweep(band)
        top.plot(frequency, s21, label=f"{band} GHz state")
        bottom.plot(frequency, s11)
    top.axhspan(8, 20, color="0.9")
    bottom.axhline(-6, color="0.5", linestyle="--")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    top.legend(fontsize=8)
    top.set_title("alolna4 with the extracted core, typical corner (1.2 V, 27 C)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sparam_typical.png", dpi=90)


if __name__ == "__main__":
    main()
