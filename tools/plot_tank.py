#!/usr/bin/env python3
# ==============================================================================
# plot_tank.py  Generates doc/tank_typical.png (make plots)
# ==============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402
from runs import measure  # noqa: E402

OUT    = "build/signoff/plots_tank"
OUTPUT = runs.ROOT / "doc" / "tank_typical.png"


def curve(folder):
    freq, (impedance,) = measure.read_sweep(folder / "tank.txt", 1)
    return freq / 1e9, np.abs(impedance)


def draw(sweeps, caption):
    figure, panel = plt.subplots(figsize=(6, 3.6))
    for band, (freq, magnitude) in sweeps.items():
        line, = panel.plot(freq, magnitude, linewidth=1.2,
                           label=f"{band} GHz (EN {runs.STATES[band]})")
        panel.axvline(float(band), color=line.get_color(), linestyle=":", linewidth=0.8)
    panel.set_xlabel("Frequency (GHz)")
    panel.set_ylabel("|Z| at the tank node (ohm)")
    panel.grid(True, linewidth=0.3)
    panel.legend(fontsize=7)
    panel.set_title("alolna4 tank impedance, extracted core, typical (1.2 V, 27 C)", fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT, dpi=90)


def main():
    try:
        revision = runs.revision()
        command = runs.simulate("tank", OUT, band_ghz=runs.BANDS)
        sweeps = {band: curve(runs.run_folder(OUT, "tank", band_ghz=band)) for band in runs.BANDS}
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    draw(sweeps, f"{command} (circuit of {revision})")
    print(f"wrote {OUTPUT.relative_to(runs.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
