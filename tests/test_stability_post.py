# ==============================================================================
# test_stability_post.py  Rollett factor and delta on synthetic two-ports
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import stability_post  # noqa: E402


def textbook(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def write_sweep(folder, freq, s11, s21, s12, s22):
    columns = []
    for value in (s11, s21, s12, s22):
        value = np.broadcast_to(value, freq.shape)
        columns += [freq, value.real, value.imag]
    np.savetxt(folder / "sp.txt", np.column_stack(columns), fmt="% .10e")


def amplifier(freq, worst_ghz, width_ghz=1.5):
    # Feedback S12 grows around worst_ghz, and far below 0.5 GHz and above
    # 15 GHz, where it must be ignored
    ghz = freq / 1e9
    bump = np.exp(-(((ghz - worst_ghz) / width_ghz) ** 2))
    outside = (ghz < 0.5) | (ghz > 15.0)
    s12 = (0.02 + 0.08 * bump + 0.3 * outside) * np.exp(1j * (0.4 + 0.1 * ghz))
    s21 = 3.0 * np.exp(-1j * 0.3 * ghz)
    s11 = 0.3 * np.exp(-1j * 0.2 * ghz)
    s22 = 0.4 * np.exp(-1j * 0.5 * ghz)
    return s11, s21, s12, s22


FREQ = np.arange(1, 65) * 0.25e9


def test_attenuator(tmp_path):
    # Matched 6 dB pad, K = (1 + 0.25**2) / (2 * 0.25)
    freq = np.linspace(0.5e9, 15e9, 30)
    write_sweep(tmp_path, freq, 0.0, 0.5, 0.5, 0.0)
    figures = stability_post.evaluate(tmp_path)
    assert figures["k_min"] == pytest.approx(2.125, rel=1e-9)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("worst_ghz", [3.0, 12.0, 15.0])
def test_amplifier(tmp_path, worst_ghz):
    parts = amplifier(FREQ, worst_ghz, width_ghz=0.3 if worst_ghz == 15.0 else 1.5)
    write_sweep(tmp_path, FREQ, *parts)
    k, delta = textbook(*parts)
    keep = (FREQ >= 0.5e9) & (FREQ <= 15e9)

    figures = stability_post.evaluate(tmp_path)
    assert figures["k_min"] == pytest.approx(np.min(k[keep]), rel=1e-9)
    assert figures["k_min_ghz"] == pytest.approx(worst_ghz, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(np.max(delta[keep]), rel=1e-9)
    assert np.min(k) < figures["k_min"] - 0.1


def test_command_line(tmp_path):
    write_sweep(tmp_path, FREQ, *amplifier(FREQ, 12.0))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "stability_post.py"), str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["k_min", "k_min_ghz", "delta_max"]
    assert float(figures["k_min_ghz"]) == pytest.approx(12.0)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.6e9, 15e9), (0.5e9, 14e9)])
def test_short_sweep(tmp_path, low, high):
    freq = np.linspace(low, high, 40)
    write_sweep(tmp_path, freq, *amplifier(freq, 3.0))
    with pytest.raises(measure.MeasureError, match="needs 0.5 to 15 GHz"):
        stability_post.evaluate(tmp_path)


@pytest.mark.parametrize("fault", ["unilateral", "columns", "nan", "missing"])
def test_faults(tmp_path, capsys, fault):
    s11, s21, s12, s22 = amplifier(FREQ, 3.0)
    if fault == "unilateral":
        s12 = np.where(FREQ == 5e9, 0.0, s12)
    write_sweep(tmp_path, FREQ, s11, s21, s12, s22)
    data = np.loadtxt(tmp_path / "sp.txt")
    if fault == "columns":
        np.savetxt(tmp_path / "sp.txt", data[:, :9], fmt="% .10e")
    elif fault == "nan":
        data[20, 4] = np.nan
        np.savetxt(tmp_path / "sp.txt", data, fmt="% .10e")
    elif fault == "missing":
        (tmp_path / "sp.txt").unlink()

    assert measure.run(stability_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
