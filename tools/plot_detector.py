#!/usr/bin/env python3
# ==============================================================================
# plot_detector.py  Generates doc/detector_typical.png (make plots)
# ==============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402
from runs import measure  # noqa: E402

import detector_post  # noqa: E402

OUT      = "build/signoff/plots_detector"
OUTPUT   = runs.ROOT / "doc" / "detector_typical.png"
BAND     = "3.5"
POWERS   = [-50, -45, -40, -35, -30, -25]


def readings(folders):
    """Input and output readings in mV, in the order of POWERS."""
    inputs, outputs = [], []
    for folder in folders:
        figures = detector_post.evaluate(folder)
        inputs.append(figures["din_mv"])
        outputs.append(figures["dout_mv"])
    return np.array(inputs), np.array(outputs)


def draw(inputs, outputs, caption):
    figure, panel = plt.subplots(figsize=(6, 3.8))
    power = np.array(POWERS, dtype=float)
    panel.semilogy(power, outputs, "o-", linewidth=1.2, markersize=4, label="DET_OUT")
    panel.semilogy(power, inputs, "s-", linewidth=1.2, markersize=4, label="DET_IN")

    # A square-law reading rises one decade for every 10 dB
    for start in (inputs[0], outputs[0]):
        panel.semilogy(power, start * 10 ** ((power - power[0]) / 10), color="0.6",
                       linestyle=":", linewidth=0.8)
    panel.semilogy([], [], color="0.6", linestyle=":", linewidth=0.8, label="square law from -50 dBm")

    panel.set_xlabel("Available input power at 3.5 GHz (dBm)")
    panel.set_ylabel("Detector reading (mV)")
    panel.grid(True, which="both", linewidth=0.3)
    panel.legend(fontsize=7)
    panel.set_title("alolna4 detector readings, 3.5 GHz state, extracted core, typical", fontsize=9)
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT, dpi=90)


def main():
    try:
        revision = runs.revision()
        command = runs.simulate("detector_power", OUT, band_ghz=[BAND], rf_dbm=POWERS)
        folders = [runs.run_folder(OUT, "detector_power", band_ghz=BAND, rf_dbm=power) for power in POWERS]
        inputs, outputs = readings(folders)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1
    draw(inputs, outputs, f"{command} (circuit of {revision})")
    for power, d_in, d_out in zip(POWERS, inputs, outputs):
        print(f"{power:4d} dBm: DET_IN {d_in:.4f} mV, DET_OUT {d_out:.4f} mV")
    print(f"wrote {OUTPUT.relative_to(runs.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
