#!/usr/bin/env python3
# ==============================================================================
# derived_s21.py  S21 from the detector gain reading and S11
# ==============================================================================

import math
import sys
from pathlib import Path

import runs
from runs import measure

import detector_post  # noqa: E402

SPARAM_OUT   = "build/signoff/derived_s21_sparam"
DETECTOR_OUT = "build/signoff/derived_s21_detector"
RF_DBM       = -40
FREQ_RTOL    = 1e-9


def derive(reading_db, s11):
    """S21 in dB from the pin gain reading |V(out)/V(in)| and complex S11.

    With a 50 ohm source and load, V(in) = V_source (1 + S11) / 2 and
    S21 = 2 V(out) / V_source, so S21 = V(out)/V(in) x (1 + S11).
    """
    if not math.isfinite(reading_db):
        raise measure.MeasureError(f"gain reading is {reading_db}")
    if not abs(s11) < 1:
        raise measure.MeasureError(f"|S11| is {abs(s11):.6g}, a passive input needs less than 1")
    return reading_db + 20 * math.log10(abs(1 + s11))


def characterized(folder, band_ghz):
    """Complex S11 and S21 in dB at the band centre, from a sparam bench run."""
    folder = Path(folder)
    freq, (s11,) = measure.read_sweep(folder / "s11.txt", 1)
    if len(freq) != 1 or not math.isclose(freq[0], band_ghz * 1e9, rel_tol=FREQ_RTOL):
        raise measure.MeasureError(
            f"s11.txt holds {len(freq)} points from {freq[0] / 1e9:.6g} GHz, "
            f"not the one point at {band_ghz:.6g} GHz")

    # The sweep holds every band centre on its 50 MHz grid
    sweep, (_, s21, _) = measure.read_sweep(folder / "sweep.txt", 3)
    at = [k for k, hertz in enumerate(sweep) if math.isclose(hertz, band_ghz * 1e9, rel_tol=FREQ_RTOL)]
    if len(at) != 1:
        raise measure.MeasureError(f"sweep.txt holds no point at {band_ghz:.6g} GHz")
    return complex(s11[0]), measure.ratio_db(abs(s21[at[0]]), 1.0, "S21")


def row(band_ghz, reading_db, s11, s21_db):
    derived = derive(reading_db, s11)
    return {
        "band_ghz":   band_ghz,
        "reading_db": reading_db,
        "s11_db":     measure.ratio_db(abs(s11), 1.0, "S11"),
        "derived_db": derived,
        "s21_db":     s21_db,
        "error_db":   derived - s21_db,
    }


def table(rows):
    lines = ["| Band (GHz) | Reading (dB) | S11 (dB) | Derived S21 (dB) | Simulated S21 (dB) | Derived less simulated (dB) |",
             "|---|---|---|---|---|---|"]
    for entry in rows:
        lines.append(f"| {entry['band_ghz']:g} | {entry['reading_db']:.3f} | {entry['s11_db']:.2f} "
                     f"| {entry['derived_db']:.3f} | {entry['s21_db']:.3f} | {entry['error_db']:+.3f} |")
    return "\n".join(lines)


def main():
    try:
        revision = runs.revision()
        sparam = runs.simulate("sparam", SPARAM_OUT, band_ghz=runs.BANDS)
        detector = runs.simulate("detector_power", DETECTOR_OUT, band_ghz=runs.BANDS, rf_dbm=[RF_DBM])
        rows = []
        for band in runs.BANDS:
            reading = detector_post.evaluate(
                runs.run_folder(DETECTOR_OUT, "detector_power", band_ghz=band, rf_dbm=RF_DBM))
            s11, s21_db = characterized(runs.run_folder(SPARAM_OUT, "sparam", band_ghz=band), float(band))
            rows.append(row(float(band), reading["reading_db"], s11, s21_db))
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1

    print()
    print(table(rows))
    print()
    print(f"Runs: {sparam}; {detector}; {revision}, extracted core, typical")
    return 0


if __name__ == "__main__":
    sys.exit(main())
