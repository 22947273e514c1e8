# ==============================================================================
# test_plots.py  Curve readers of the datasheet plots
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_detector  # noqa: E402
import plot_sparam  # noqa: E402
import plot_tank  # noqa: E402
from runs import measure  # noqa: E402

PNG_LIMIT = 150e3


def write_sweep(path, freq, vectors):
    columns = []
    for value in vectors:
        columns += [freq, np.real(value), np.imag(value)]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def test_sparam_curves(tmp_path):
    freq = np.linspace(1e9, 8e9, 15)
    ones = np.ones(len(freq))
    write_sweep(tmp_path / "sweep.txt", freq, [0.5 * ones, -4j * ones, 0.1j * ones])
    ghz, (s21, s11, s22) = plot_sparam.curves(tmp_path)
    assert ghz == pytest.approx(freq / 1e9)
    assert s21 == pytest.approx(np.full(len(freq), 12.0412), abs=1e-3)
    assert s11 == pytest.approx(np.full(len(freq), -6.0206), abs=1e-3)
    assert s22 == pytest.approx(np.full(len(freq), -20.0), abs=1e-3)


@pytest.mark.parametrize("fault, message", [("missing", "missing"), ("columns", "expected 9"),
                                            ("nan", "is nan")])
def test_sparam_faults(tmp_path, fault, message):
    freq = np.linspace(1e9, 8e9, 15)
    vectors = [np.full(len(freq), 0.5 + 0j)] * (2 if fault == "columns" else 3)
    if fault != "missing":
        write_sweep(tmp_path / "sweep.txt", freq, vectors)
    if fault == "nan":
        text = (tmp_path / "sweep.txt").read_text().replace("5.0000000000e-01", "nan", 1)
        (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        plot_sparam.curves(tmp_path)


def test_sparam_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_sparam, "OUTPUT", tmp_path / "sparam.png")
    freq = np.linspace(1e9, 8e9, 141) / 1e9
    sweeps = {band: (freq, [15 - (freq - float(band)) ** 2, -10 + 0 * freq, -11 + 0 * freq])
              for band in ["2.3", "2.5", "3.5", "5.8"]}
    plot_sparam.draw(sweeps, "signoff sim case")
    assert 0 < (tmp_path / "sparam.png").stat().st_size < PNG_LIMIT


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_tank_curve(tmp_path):
    freq = np.linspace(1.75e9, 5.25e9, 9)
    write_sweep(tmp_path / "tank.txt", freq, [np.full(len(freq), 300 - 400j)])
    ghz, magnitude = plot_tank.curve(tmp_path)
    assert ghz == pytest.approx(freq / 1e9)
    assert magnitude == pytest.approx(np.full(len(freq), 500.0))


def test_tank_garbled(tmp_path):
    (tmp_path / "tank.txt").write_text("1e9 300 -400\n2e9 300 four\n")
    with pytest.raises(measure.MeasureError):
        plot_tank.curve(tmp_path)


def test_tank_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_tank, "OUTPUT", tmp_path / "tank.png")
    sweeps = {}
    for band in ["2.3", "2.5", "3.5", "5.8"]:
        freq = np.linspace(0.5, 1.5, 801) * float(band)
        sweeps[band] = (freq, 100 / np.abs(1 + 3j * (freq / float(band) - float(band) / freq)))
    plot_tank.draw(sweeps, "signoff sim case")
    assert 0 < (tmp_path / "tank.png").stat().st_size < PNG_LIMIT


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def test_detector_readings(monkeypatch):
    figures = {"low": {"din_mv": 0.2, "dout_mv": 0.3}, "high": {"din_mv": 2.5, "dout_mv": 1.5}}
    monkeypatch.setattr(plot_detector.detector_post, "evaluate", lambda folder: figures[folder])
    inputs, outputs = plot_detector.readings(["low", "high"])
    assert list(inputs) == [0.2, 2.5]
    assert list(outputs) == [0.3, 1.5]
    inputs, outputs = plot_detector.readings(["high", "low"])
    assert list(inputs) == [2.5, 0.2]
    assert list(outputs) == [1.5, 0.3]


def test_detector_missing_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        plot_detector.readings([tmp_path])


def test_detector_draw(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_detector, "OUTPUT", tmp_path / "detector.png")
    power = np.array(plot_detector.POWERS, dtype=float)
    plot_detector.draw(0.75 * 10 ** ((power + 40) / 10), 0.99 * 10 ** ((power + 40) / 10), "case")
    assert 0 < (tmp_path / "detector.png").stat().st_size < PNG_LIMIT
