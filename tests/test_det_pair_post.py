# ==============================================================================
# test_det_pair_post.py  Detector pair ratio from synthetic runs
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import det_pair_post  # noqa: E402
import measure  # noqa: E402

BAND_GHZ = 3.5
WINDOWS  = {"off_start": 5e-9, "off_stop": 15e-9, "on_start": 25e-9, "on_stop": 38e-9}


def write_run(folder, d_in=20e-3, d_out=2e-3, pins_db=0.0, conv_db=-11.8, **overrides):
    freq = BAND_GHZ * 1e9
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.4, 1.6, 7000) / (40 * freq)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 40e-9], 40e-9)

    # Tones on both pins from 20 ns, readings settled within 2 ns
    on = time >= 20e-9
    settle = np.where(on, 1 - np.exp(-(time - 20e-9) / 0.4e-9), 0.0)
    vdd = 1.2 - 2e-3 * settle
    det_in = vdd - 0.06 - d_in * settle
    det_out = vdd - 0.12 - d_out * settle
    rf_in = 18e-3 * np.sin(2 * np.pi * freq * time) * on
    rf_out = 18e-3 * 10 ** (pins_db / 20) * np.sin(2 * np.pi * freq * time + 0.7) * on

    columns = []
    for value in (det_in, det_out, rf_in, rf_out, vdd):
        columns += [time, value]
    np.savetxt(folder / "det.txt", np.column_stack(columns), fmt="% .10e")

    params = {"band_ghz": BAND_GHZ, "conv_db": conv_db, **WINDOWS}
    params.update(overrides)
    text = "".join(f"{name} = {value:.10e}\n" for name, value in params.items() if value is not None)
    (folder / "params.txt").write_text(text)


def test_known_ratio(tmp_path):
    # 10 log10(2 / 20) = -10 dB, less conv_db -11.8 dB and 0.3 dB of pins
    write_run(tmp_path, pins_db=0.3)
    figures = det_pair_post.evaluate(tmp_path)
    assert figures["din_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["dout_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["raw_db"] == pytest.approx(-10.0, abs=0.01)
    assert figures["pins_db"] == pytest.approx(0.3, abs=0.01)
    assert figures["ratio_error_db"] == pytest.approx(1.5, abs=0.02)


# Readings and pin amplitudes in both orders, so a swapped pin or ratio shows
@pytest.mark.parametrize("d_in, d_out, pins_db, error_db", [
    (20e-3, 2e-3, 0.0, 1.8),
    (2e-3, 20e-3, 0.0, 21.8),
    (10e-3, 10e-3, 0.5, 11.3),
    (10e-3, 10e-3, -0.5, 12.3),
])
def test_orders(tmp_path, d_in, d_out, pins_db, error_db):
    write_run(tmp_path, d_in=d_in, d_out=d_out, pins_db=pins_db)
    assert det_pair_post.evaluate(tmp_path)["ratio_error_db"] == pytest.approx(error_db, abs=0.02)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "det_pair_post.py"), str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["din_mv", "dout_mv", "raw_db", "pins_db", "ratio_error_db"]
    assert float(figures["ratio_error_db"]) == pytest.approx(1.8, abs=0.02)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_rising_detector_fails(tmp_path, capsys):
    write_run(tmp_path, d_in=-20e-3)
    assert measure.run(det_pair_post.evaluate, [str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: v(det_in) reading is -20")


def test_missing_conversion_fails(tmp_path, capsys):
    write_run(tmp_path, conv_db=None)
    assert measure.run(det_pair_post.evaluate, [str(tmp_path)]) == 1
    assert "missing conv_db" in capsys.readouterr().out


def test_missing_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "det.txt").unlink()
    assert measure.run(det_pair_post.evaluate, [str(tmp_path)]) == 1
    assert "det.txt is missing" in capsys.readouterr().out


# det_pair_garbled.txt was written by hand in the wrdata layout, with a
# letter O in one number and a short last row
def test_garbled_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    shutil.copy(CASES / "det_pair_garbled.txt", tmp_path / "det.txt")
    assert measure.run(det_pair_post.evaluate, [str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: det.txt")
