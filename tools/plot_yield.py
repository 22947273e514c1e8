#!/usr/bin/env python3
# ==============================================================================
# plot_yield.py  Generates doc/yield.png (make yield)
# ==============================================================================

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RUNS    = ROOT / "build" / "yield" / "signoff" / "spec" / "yield"
OUTPUT  = ROOT / "doc" / "yield.png"
BANDS   = {"2g3": 2.3, "2g5": 2.5, "3g5": 3.5, "5g8": 5.8}
CORNERS = ("slow_hot", "fast_cold")
FOLDER  = re.compile(r"^(slow_hot|fast_cold)_vdd_1\.08_sample_(\d+)$")
LINE    = re.compile(r"^(\w+) = (\S+)$")


class YieldError(Exception):
    pass


def read_sample(text):
    """Tank centre errors by band and in_window of one yield run."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise YieldError(f"{line.strip()} is not a number") from None
    names = ["in_window"] + [f"error_{band}_pct" for band in BANDS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise YieldError("no " + ", ".join(missing))
    if figures["in_window"] not in (0.0, 1.0):
        raise YieldError(f"in_window is {figures['in_window']}")
    return {band: figures[f"error_{band}_pct"] for band in BANDS}, figures["in_window"]


def read_runs(folder):
    samples = {corner: [] for corner in CORNERS}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = FOLDER.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        try:
            errors, inside = read_sample(log.read_text())
        except (OSError, YieldError) as error:
            raise YieldError(f"{log}: {error}") from None
        samples[match.group(1)].append((errors, inside))
    for corner in CORNERS:
        if not samples[corner]:
            raise YieldError(f"no yield runs at {corner} in {folder}")
    return samples


def draw(samples):
    figure, panel = plt.subplots(figsize=(6, 3.4))
    for offset, (corner, colour) in zip((-0.06, 0.06), zip(CORNERS, ("tab:red", "tab:blue"))):
        runs = samples[corner]
        share = sum(inside for _, inside in runs) / len(runs)
        for index, band in enumerate(BANDS):
            errors = [errors[band] for errors, _ in runs]
            panel.scatter([index + offset] * len(errors), errors, s=6, color=colour, alpha=0.5,
                          label=f"{corner}, 1.08 V: {len(runs)} samples, {share:.0%} in window"
                          if index == 0 else None)
    panel.axhspan(-8, 8, color="0.92", zorder=0)
    panel.set_xticks(range(len(BANDS)), [f"{value} GHz" for value in BANDS.values()])
    panel.set_ylabel("Model tank centre error (%)")
    panel.set_ylim(-10, 10)
    panel.grid(True, axis="y", linewidth=0.3)
    panel.legend(fontsize=7, loc="lower right")
    panel.set_title("alolna4 tank yield, model on the extracted core (make yield)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


def main():
    try:
        samples = read_runs(RUNS)
    except YieldError as error:
        print(f"error: {error}")
        return 1
    draw(samples)
    for corner in CORNERS:
        runs = samples[corner]
        worst = max((value for errors, _ in runs for value in errors.values()), key=abs)
        print(f"{corner}: {len(runs)} samples, {sum(inside for _, inside in runs):g} in window, "
              f"worst error {worst:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
