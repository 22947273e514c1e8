#!/usr/bin/env python3
# ==============================================================================
# change_noise.py  Noise of a DET pin change per read pattern
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import runs
from runs import measure

import det_noise_post  # noqa: E402

BENCH    = "det_noise"
NETLISTS = ["fringe", "kit"]
CORNERS  = ["typical", "slow_cold", "slow_hot", "fast_cold"]
CODES    = 4096

# Self-test sequencer, point conversions of one pin
SPACING  = 1.3e-6
GAP      = 4.5e-6

# Tester's DC voltmeter, one power-line cycle a read
APERTURE = 20e-3
PERIOD   = 100e-3


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def sequencer(conversions):
    """conversions point samples of each level, the first tone-on one GAP
    after the last tone-off one."""
    first_on = (conversions - 1) * SPACING + GAP
    return [(k * SPACING, -1 / conversions, 0.0) for k in range(conversions)] \
        + [(first_on + k * SPACING, 1 / conversions, 0.0) for k in range(conversions)]


def voltmeter(alternations):
    """Reads of APERTURE every PERIOD, off and on by turns, the change being
    the mean of the alternations."""
    return [(k * PERIOD, (1 if k % 2 else -1) / alternations, APERTURE) for k in range(2 * alternations)]


def counts(text, what):
    try:
        values = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what} must be whole numbers with commas between them") from None
    if not values or min(values) < 1:
        raise argparse.ArgumentTypeError(f"{what} must be 1 or more")
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_folders(root):
    """(netlist, corner) -> folder of the eight det_noise runs under root."""
    folders = {}
    for netlist in NETLISTS:
        for corner in CORNERS:
            folder = Path(root) / netlist / "spec" / BENCH / corner
            if not folder.is_dir():
                raise measure.MeasureError(f"{folder} is missing")
            folders[(netlist, corner)] = folder
    return folders


def figures(folder, patterns):
    """Code size and, for each pin and pattern, the variance parts."""
    vdd = measure.read_params(folder / "params.txt", ["vdd"])["vdd"]
    code = measure.positive(vdd, f"vdd of {folder}") / CODES
    table = {}
    for pin in det_noise_post.PINS:
        freq, density = det_noise_post.read_spectrum(folder / f"noise_{pin}.txt")
        det_noise_post.covers(freq, *det_noise_post.SWEEP_HZ, f"{folder} det_{pin}")
        for name, samples in patterns.items():
            try:
                table[(pin, name)] = det_noise_post.change_variance(freq, density, samples)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{folder}, det_{pin}, {name}: {error}") from None
    return code, table


def total(parts):
    return math.sqrt(parts["extension"] + parts["dense"] + parts["high"])


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def block(title, names, heads, results):
    lines = [title, f"{'':<23}" + "".join(f"{head:>18}" for head in heads),
             f"{'netlist':<8} {'corner':<10} {'pin':<3}" + f"{'codes':>10}{'uV':>8}" * len(names)]
    worst = {name: 0.0 for name in names}
    for (netlist, corner), (code, table) in results.items():
        for pin in det_noise_post.PINS:
            cells = ""
            for name in names:
                value = total(table[(pin, name)])
                worst[name] = max(worst[name], value / code)
                cells += f"{value / code:10.3f}{value * 1e6:8.1f}"
            lines.append(f"{netlist:<8} {corner:<10} {pin:<3}" + cells)
    lines.append(f"{'worst':<23}" + "".join(f"{worst[name]:10.3f}{'':8}" for name in names))
    return [line.rstrip() for line in lines]


def extension_share(names, results):
    shares = [parts["extension"] / total(parts)**2 for _, table in results.values()
              for (_, name), parts in table.items() if name in names]
    return 100 * min(shares), 100 * max(shares)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="rms noise of a DET pin change per read pattern")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("folder", nargs="?", help="one det_noise run folder")
    source.add_argument("--runs", help="folder holding the fringe and kit signoff outputs")
    parser.add_argument("--conversions", default="16,32", type=lambda text: counts(text, "--conversions"),
                        help="conversions a level of the sequencer")
    parser.add_argument("--alternations", default="4,16", type=lambda text: counts(text, "--alternations"),
                        help="off-on alternations of the tester")
    options = parser.parse_args(argv)

    sequences = {f"sequencer_{count}": sequencer(count) for count in [1, *options.conversions]}
    reads = {f"voltmeter_{count}": voltmeter(count) for count in [1, *options.alternations]}
    try:
        if options.runs:
            folders = run_folders(options.runs)
        else:
            folder = Path(options.folder)
            if not folder.is_dir():
                raise measure.MeasureError(f"{folder} is missing")
            folders = {("run", folder.name): folder}
        results = {key: figures(folder, {**sequences, **reads}) for key, folder in folders.items()}
        provenance = runs.revision()
    except measure.MeasureError as error:
        print("error: " + " ".join(str(error).split()))
        return 1

    source = options.runs or options.folder
    low, high = extension_share(reads, results)
    lines = [f"DET pin change noise, rms, from the .noise spectra in {source}, {provenance}",
             "ngspice's devices are silent in transient, so every figure is an estimate from .noise.",
             f"Below {det_noise_post.SWEEP_HZ[0]:g} Hz the density is extended as 1/f. That part carries "
             f"{low:.0f} to {high:.0f} % of the voltmeter's variance.",
             "Codes are of each corner's VDD/4096.", ""]
    lines += block(f"Self-test sequencer, point conversions {SPACING * 1e6:g} us apart on each pin, "
                   f"{GAP * 1e6:g} us from the last tone-off to the first tone-on",
                   list(sequences), [f"N = {count}" for count in [1, *options.conversions]], results)
    lines += [""]
    lines += block(f"Tester's voltmeter, reads of {APERTURE * 1e3:g} ms every {PERIOD * 1e3:g} ms, "
                   f"mean of M off-on alternations",
                   list(reads), [f"M = {count}" for count in [1, *options.alternations]], results)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
