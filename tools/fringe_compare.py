#!/usr/bin/env python3
# ==============================================================================
# fringe_compare.py  Merged extraction against Magic's per-finger netlist
# ==============================================================================
"""Runs the tank and sparam benches at typical in every band state, once on
the merged netlists that sign-off simulates and once on Magic's own
netlists with one device a finger, and fails when they part by more than
0.5 % of tank centre or 0.3 dB of S11 or S21."""

import sys

import runs
from runs import measure

CONFIG  = "signoff/alolna4.toml"
OUT     = "build/fringe"
NETLIST = {
    "merged":     {},
    "per_finger": {"core":      "build/extracted/lna_core.spice",
                   "buffer":    "build/extracted/out_buffer.spice",
                   "bias":      "build/extracted/lna_bias.spice",
                   "detectors": "build/extracted/det_pair.spice"},
}
LIMITS  = {"centre_pct": 0.5, "s11_db": 0.3, "s21_db": 0.3}


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def figures(path, names):
    """The figures names among the "name = number" lines of path."""
    return runs.require(runs.read_figures(path), names, str(path))


def simulate(variant):
    out = f"{OUT}/{variant}"
    defines = []
    for name, path in NETLIST[variant].items():
        if not (runs.ROOT / path).is_file():
            raise measure.MeasureError(f"{path} is missing (make extract writes it)")
        defines += ["-D", f"{name}={path}"]
    command = runs.simulate(["tank", "sparam"], out, config=CONFIG, defines=defines,
                            band_ghz=runs.BANDS)
    values = {}
    for band in runs.BANDS:
        tank = runs.run_folder(out, "tank", band_ghz=band)
        sparam = runs.run_folder(out, "sparam", band_ghz=band)
        values[band] = {**figures(tank / "post.log", ["centre_ghz"]),
                        **figures(sparam / "run.log", ["s11_db", "s21_db"])}
    return values, command


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def differences(merged, per_finger):
    """Merged less per-finger in each band: centre in % of the per-finger
    centre, S11 and S21 in dB."""
    if set(merged) != set(per_finger) or not merged:
        raise measure.MeasureError(f"band states differ: {sorted(merged)} against {sorted(per_finger)}")
    result = {}
    for band in merged:
        a, b = merged[band], per_finger[band]
        centre = measure.positive(b["centre_ghz"], f"per-finger centre at {band} GHz")
        result[band] = {
            "centre_pct": 100.0 * (a["centre_ghz"] / centre - 1.0),
            "s11_db":     a["s11_db"] - b["s11_db"],
            "s21_db":     a["s21_db"] - b["s21_db"],
        }
    return result


def worst(result):
    """Largest magnitude of each difference, with its band."""
    found = {}
    for band, values in result.items():
        for name, value in values.items():
            if name not in found or abs(value) > abs(found[name][0]):
                found[name] = (value, band)
    return found


def misses(result):
    return [f"{name} {value:+.4g} at {band} GHz (limit {LIMITS[name]})"
            for name, (value, band) in sorted(worst(result).items()) if abs(value) > LIMITS[name]]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        merged, command = simulate("merged")
        per_finger, _ = simulate("per_finger")
        result = differences(merged, per_finger)
    except measure.MeasureError as error:
        print(f"fringe_compare: error: {error}", file=sys.stderr)
        return 1

    print(f"fringe_compare: {command}, {runs.revision()}")
    print("band_ghz  centre_pct  s11_db   s21_db   (merged less per-finger)")
    for band in runs.BANDS:
        values = result[band]
        print(f"{band:8s}  {values['centre_pct']:+9.4f}  {values['s11_db']:+7.4f}  {values['s21_db']:+7.4f}")
    failed = misses(result)
    for line in failed:
        print(f"fringe_compare: miss: {line}")
    print(f"fringe_compare: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
