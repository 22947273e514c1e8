#!/usr/bin/env python3
# ==============================================================================
# plot_sparam.py  Datasheet plot of S21 and S11 in every band
# ==============================================================================
"""Runs the sparam bench at typical in the four bands and writes
doc/sparam_typical.png from the sweeps that the bench leaves behind."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = ["2.3", "2.5", "3.5", "5.8"]


def sweep(band):
    files = list(ROOT.glob(f"build/signoff/alolna4.sim.sparam/spec/sparam/typical_band_ghz_{band}/sweep.txt"))
    if len(files) != 1:
        sys.exit(f"error: no sweep for band {band}")
    data = numpy.loadtxt(files[0], ndmin=2)
    if data.shape[1] != 9:
        sys.exit(f"error: {files[0]} has {data.shape[1]} columns, not 9")
    frequency = data[:, 0] / 1e9
    s11 = data[:, 1] + 1j * data[:, 2]
    s21 = data[:, 4] + 1j * data[:, 5]
    return frequency, 20 * numpy.log10(abs(s21)), 20 * numpy.log10(abs(s11))


def main():
    subprocess.run(["signoff", "sim", "signoff/alolna4.toml", "sparam", "--corner", "typical",
                    "--at", "band_ghz=" + ",".join(BANDS)], cwd=ROOT, check=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for band in BANDS:
        frequency, s21, s11 = sweep(band)
        top.plot(frequency, s21, label=f"{band} GHz state")
        bottom.plot(frequency, s11)
    top.axhspan(8, 20, color="0.9")
    bottom.axhline(-6, color="0.5", linestyle="--")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    top.legend(fontsize=8)
    top.set_title("alolna4 schematic, typical corner (1.2 V, 27 C)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sparam_typical.png", dpi=90)


if __name__ == "__main__":
    main()
