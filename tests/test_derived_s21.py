# ==============================================================================
# test_derived_s21.py  S21 from the gain reading and a known S11
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import derived_s21  # noqa: E402
from runs import measure  # noqa: E402


@pytest.mark.parametrize("s11, shift_db", [
    (0, 0.0),
    (-1 / 3, -3.5218),
    (1 / 3, 2.4988),
    (0.5j, 0.9691),
    (-0.5j, 0.9691),
    (0.4 * cmath.exp(2.5j), -2.8476),
])
def test_known(s11, shift_db):
    assert derived_s21.derive(12.0, s11) == pytest.approx(12.0 + shift_db, abs=1e-3)


def test_sign_of_s11():
    # 1 - S11 in place of 1 + S11 swaps the two shifts
    assert derived_s21.derive(0.0, -1 / 3) < -3.5
    assert derived_s21.derive(0.0, 1 / 3) > 2.4
    assert derived_s21.derive(0.0, -0.2) == pytest.approx(20 * math.log10(0.8), abs=1e-9)


@pytest.mark.parametrize("reading_db, s11, message", [
    (12.0, -1.0, "less than 1"),
    (12.0, 1.2, "less than 1"),
    (float("nan"), 0.1, "nan"),
    (float("inf"), 0.1, "inf"),
])
def test_derive_faults(reading_db, s11, message):
    with pytest.raises(measure.MeasureError, match=message):
        derived_s21.derive(reading_db, s11)


# ------------------------------------------------------------------------------
# Sparam run folders
# ------------------------------------------------------------------------------

def write_run(folder, band_ghz=3.5, s11=-0.3 + 0.1j, s21=5.0 - 2.0j, s11_ghz=None):
    freq = 1e9 + 50e6 * np.arange(141)
    s11_sweep = np.full(len(freq), 0.6 + 0.0j)
    s21_sweep = np.full(len(freq), 1.0 + 0.0j)
    s22_sweep = np.full(len(freq), 0.2 + 0.0j)
    s21_sweep[np.isclose(freq, band_ghz * 1e9)] = s21
    columns = []
    for value in (s11_sweep, s21_sweep, s22_sweep):
        columns += [freq, value.real, value.imag]
    np.savetxt(folder / "sweep.txt", np.column_stack(columns), fmt="% .10e")
    hertz = (s11_ghz or band_ghz) * 1e9
    (folder / "s11.txt").write_text(f"{hertz: .10e} {s11.real: .10e} {s11.imag: .10e}\n")


@pytest.mark.parametrize("band_ghz", [2.3, 2.5, 3.5, 5.8])
def test_characterized(tmp_path, band_ghz):
    write_run(tmp_path, band_ghz)
    s11, s21_db = derived_s21.characterized(tmp_path, band_ghz)
    assert s11 == pytest.approx(-0.3 + 0.1j, abs=1e-12)
    assert s21_db == pytest.approx(20 * math.log10(abs(5.0 - 2.0j)), abs=1e-9)


# Derived above and below the simulated figure, so the difference keeps its sign
@pytest.mark.parametrize("reading_db, s21, error_db", [
    (15.0, 10 ** (14.0 / 20), 1.0 + 20 * math.log10(0.7)),
    (15.0, 10 ** (16.0 / 20), -1.0 + 20 * math.log10(0.7)),
])
def test_row(tmp_path, reading_db, s21, error_db):
    write_run(tmp_path, 3.5, s11=-0.3 + 0.0j, s21=s21)
    s11, s21_db = derived_s21.characterized(tmp_path, 3.5)
    row = derived_s21.row(3.5, reading_db, s11, s21_db)
    assert row["derived_db"] == pytest.approx(reading_db + 20 * math.log10(0.7), abs=1e-9)
    assert row["error_db"] == pytest.approx(error_db, abs=1e-9)
    assert row["s11_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert f"{row['error_db']:+.3f}" in derived_s21.table([row])


@pytest.mark.parametrize("fault, message", [
    ("no_s11", "s11.txt is missing"),
    ("no_sweep", "sweep.txt is missing"),
    ("s11_text", "not a number|could not convert"),
    ("s11_band", "not the one point at 3.5 GHz"),
    ("s11_two", "holds 2 points"),
    ("sweep_columns", "expected 9"),
    ("sweep_band", "no point at 3.5 GHz"),
])
def test_faults(tmp_path, fault, message):
    write_run(tmp_path, 3.5, s11_ghz=2.3 if fault == "s11_band" else None)
    if fault == "no_s11":
        (tmp_path / "s11.txt").unlink()
    elif fault == "no_sweep":
        (tmp_path / "sweep.txt").unlink()
    elif fault == "s11_text":
        (tmp_path / "s11.txt").write_text("3.5e9 -0.3 garbled\n")
    elif fault == "s11_two":
        line = (tmp_path / "s11.txt").read_text()
        (tmp_path / "s11.txt").write_text(line + line.replace("3.5000", "3.6000"))
    elif fault == "sweep_columns":
        data = np.loadtxt(tmp_path / "sweep.txt")
        np.savetxt(tmp_path / "sweep.txt", data[:, :6], fmt="% .10e")
    elif fault == "sweep_band":
        data = np.loadtxt(tmp_path / "sweep.txt")
        np.savetxt(tmp_path / "sweep.txt", data[:40], fmt="% .10e")

    with pytest.raises(measure.MeasureError, match=message):
        derived_s21.characterized(tmp_path, 3.5)
