#!/usr/bin/env python3
# ==============================================================================
# plot_sparam.py  Generates doc/sparam_typical.png (make plots)
# ==============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402
from runs import measure  # noqa: E402

OUT    = "build/signoff/plots_sparam"
OUTPUT = runs.ROOT / "doc" / "sparam_typical.png"


def curves(folder):
    freq, (s11, s21, s22) = measure.read_sweep(folder / "sweep.txt", 3)
    return freq / 1e9, [20 * np.log10(np.abs(value)) for value in (s21, s11, s22)]


def draw(sweeps, caption):
    figure, panels = plt.subplots(3, 1, figsize=(6, 7), sharex=True)
    for band, (freq, traces) in sweeps.items():
        for panel, trace in zip(panels, traces):
            panel.plot(freq, trace, linewidth=1.2,
                       label=f"{band} GHz (EN {runs.STATES[band]})")

    # Specification limits at the band centres
    panels[0].axhspan(8, 20, color="0.92")
    panels[1].axhline(-6, color="0.5", linestyle="--", linewidth=0.8)
    for panel, name in zip(panels, ["S21", "S11", "S22"]):
        panel.set_ylabel(f"{name} (dB)")
        panel.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=7, ncol=2)
    panels[2].set_xlabel("Frequency (GHz)")
    panels[0].set_title("alolna4 S-parameters, extracted core, typical (1.2 V, 27 C)", fontsize=9)
    figure.text(0.01, 0.005, caption, fontsize=5.5, color="0.3")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(OUTPUT, dpi=90)


def main():
    try:
        revision = runs.revision()
        command = runs.simulate("sparam", OUT, band_ghz=runs.BANDS)
        sweeps = {band: curves(runs.run_folder(OUT, "sparam", band_ghz=band)) for band in runs.BANDS}
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    draw(sweeps, f"{command} (circuit of {revision})")
    print(f"wrote {OUTPUT.relative_to(runs.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
