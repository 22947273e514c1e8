# ==============================================================================
# test_detector_post.py  Detector gain reading from synthetic test-mode runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import detector_post  # noqa: E402
import measure  # noqa: E402

BAND_GHZ = 3.5
WINDOWS  = {"off_start": 5e-9, "off_stop": 15e-9, "on_start": 25e-9, "on_stop": 38e-9}


def write_run(folder, d_in=0.5e-3, d_out=5e-3, pins_db=8.2, conv_db=1.5,
              ripple_in=0.2e-3, ripple_out=0.2e-3, rf_dbm=-40, **overrides):
    freq = BAND_GHZ * 1e9
    rng = np.random.default_rng(21)
    steps = rng.uniform(0.4, 1.6, 7000) / (40 * freq)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 40e-9], 40e-9)

    # RF turns on at 20 ns and the detectors settle within 2 ns
    on = time >= 20e-9
    settle = np.where(on, 1 - np.exp(-(time - 20e-9) / 0.4e-9), 0.0)
    carrier = np.sin(2 * np.pi * freq * time)

    # The supply droops with RF on, so a reading that ignores vdd is wrong
    vdd = 1.2 - 4e-3 * settle
    second = np.sin(4 * np.pi * freq * time + 0.3) * on
    det_in = vdd - 0.25 - d_in * settle + ripple_in * second
    det_out = vdd - 0.31 - d_out * settle + ripple_out * second
    rf_in = 5e-3 * carrier * on
    rf_out = 0.6 + 5e-3 * 10 ** (pins_db / 20) * np.sin(2 * np.pi * freq * time + 2.0) * on

    columns = []
    for value in (det_in, det_out, rf_in, rf_out, vdd):
        columns += [time, value]
    np.savetxt(folder / "det.txt", np.column_stack(columns), fmt="% .10e")

    params = {"band_ghz": BAND_GHZ, "rf_dbm": rf_dbm, "conv_db": conv_db, **WINDOWS}
    params.update(overrides)
    text = "".join(f"{name} = {value:.10e}\n" for name, value in params.items() if value is not None)
    (folder / "params.txt").write_text(text)


def test_readings(tmp_path):
    write_run(tmp_path)
    figures = detector_post.evaluate(tmp_path)
    assert figures["din_mv"] == pytest.approx(0.5, abs=0.005)
    assert figures["dout_mv"] == pytest.approx(5.0, abs=0.005)
    assert figures["raw_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["reading_db"] == pytest.approx(8.5, abs=0.05)
    assert figures["pins_db"] == pytest.approx(8.2, abs=0.05)
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=0.05)
    assert figures["ripple_in_uv"] == pytest.approx(400, abs=8)
    assert figures["ripple_out_uv"] == pytest.approx(400, abs=8)
    assert figures["ripple_ratio"] == pytest.approx(0.8, abs=0.02)


# Ripple amplitudes and readings in both orders: the larger ripple over the
# smaller reading, whichever pin each one sits on
@pytest.mark.parametrize("d_in, d_out, ripple_in, ripple_out, ratio", [
    (0.5e-3, 5e-3, 10e-6, 40e-6, 0.16),
    (0.5e-3, 5e-3, 40e-6, 10e-6, 0.16),
    (5e-3, 0.5e-3, 10e-6, 40e-6, 0.16),
    (2e-3, 0.8e-3, 1e-6, 3e-6, 0.0075),
])
def test_ripple_ratio(tmp_path, d_in, d_out, ripple_in, ripple_out, ratio):
    write_run(tmp_path, d_in=d_in, d_out=d_out, ripple_in=ripple_in, ripple_out=ripple_out)
    figures = detector_post.evaluate(tmp_path)
    assert figures["ripple_in_uv"] == pytest.approx(2e6 * ripple_in, rel=0.02)
    assert figures["ripple_out_uv"] == pytest.approx(2e6 * ripple_out, rel=0.02)
    assert figures["ripple_ratio"] == pytest.approx(ratio, rel=0.03)


def test_unsettled_window_counts_as_ripple(tmp_path):
    # The on window opens while the readings still settle, so the drift
    # through the window adds to the ripple
    write_run(tmp_path, ripple_in=0.0, ripple_out=0.0, on_start=20.5e-9, on_stop=38e-9)
    figures = detector_post.evaluate(tmp_path)
    drift = 5e-3 * (np.exp(-0.5 / 0.4) - np.exp(-18 / 0.4))
    assert figures["ripple_out_uv"] == pytest.approx(1e6 * drift, rel=0.02)
    assert figures["ripple_ratio"] > 1


def test_conversion_sign(tmp_path):
    write_run(tmp_path, conv_db=-2.0, pins_db=12.0)
    figures = detector_post.evaluate(tmp_path)
    assert figures["reading_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=0.05)


def test_command_line(tmp_path):
    write_run(tmp_path)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "detector_post.py"), str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["din_mv", "dout_mv", "raw_db", "reading_db", "pins_db", "gain_error_db",
                             "ripple_in_uv", "ripple_out_uv", "ripple_ratio"]
    assert float(figures["gain_error_db"]) == pytest.approx(0.3, abs=0.05)


# ------------------------------------------------------------------------------
# Accept margin at the self-test tone
# ------------------------------------------------------------------------------

SELFTEST_WINDOWS = """localparam int WINDOW_SCALE = 1024;
localparam int SHIFT_MDB    = 150;   // comment
localparam int LOWER_3G5    = 512;
localparam int UPPER_3G5    = 16384;
"""


def test_accept_margin_sides():
    # The nearer edge counts, whichever side it lies on, less the shift
    assert detector_post.accept_margin(1.0, -2.0, 10.0, 0.1) == pytest.approx(2.9)
    assert detector_post.accept_margin(9.0, -2.0, 10.0, 0.1) == pytest.approx(0.9)
    assert detector_post.accept_margin(11.0, -2.0, 10.0, 0.1) == pytest.approx(-1.1)
    assert detector_post.accept_margin(-3.0, -2.0, 10.0, 0.0) == pytest.approx(-1.0)


def test_accept_margin_at_the_tone(tmp_path, monkeypatch):
    # raw 10 dB in a window of -3.01 to +12.04 dB, 0.15 dB of shift
    windows = tmp_path / "selftest_windows.svh"
    windows.write_text(SELFTEST_WINDOWS)
    monkeypatch.setattr(detector_post, "WINDOWS", windows)
    write_run(tmp_path, rf_dbm=-25)
    figures = detector_post.evaluate(tmp_path)
    assert detector_post.mismatch_shift(windows) == pytest.approx(0.15)
    assert figures["window_accept_margin_db"] == pytest.approx(12.041 - 10.0 - 0.15, abs=0.05)

    # Away from the tone no margin is taken
    write_run(tmp_path, rf_dbm=-40)
    assert "window_accept_margin_db" not in detector_post.evaluate(tmp_path)


@pytest.mark.parametrize("text, message", [
    (SELFTEST_WINDOWS.replace("SHIFT_MDB", "SHIFT"), "lacks SHIFT_MDB"),
    (SELFTEST_WINDOWS.replace("LOWER_3G5", "LOWER_2G3"), "lacks LOWER_3G5"),
    (SELFTEST_WINDOWS + "localparam int SHIFT_MDB = 1;\n", "twice"),
])
def test_accept_margin_faults(tmp_path, monkeypatch, text, message):
    windows = tmp_path / "selftest_windows.svh"
    windows.write_text(text)
    monkeypatch.setattr(detector_post, "WINDOWS", windows)
    write_run(tmp_path, rf_dbm=-25)
    with pytest.raises(measure.MeasureError, match=message):
        detector_post.evaluate(tmp_path)


def test_missing_level_fails(tmp_path):
    write_run(tmp_path, rf_dbm=None)
    with pytest.raises(measure.MeasureError):
        detector_post.evaluate(tmp_path)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_rising_detector_fails(tmp_path, capsys):
    write_run(tmp_path, d_out=-5e-3)
    assert measure.run(detector_post.evaluate, [str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: v(det_out) reading is -4.99")


def test_swapped_windows_fail(tmp_path):
    write_run(tmp_path, off_start=WINDOWS["on_start"], off_stop=WINDOWS["on_stop"],
              on_start=WINDOWS["off_start"], on_stop=WINDOWS["off_stop"])
    with pytest.raises(measure.MeasureError, match="did not fall"):
        detector_post.evaluate(tmp_path)


@pytest.mark.parametrize("fault", ["stuck", "no_conv", "late_window", "columns", "text", "silent_rf"])
def test_faults(tmp_path, capsys, fault):
    if fault == "no_conv":
        write_run(tmp_path, conv_db=None)
    elif fault == "late_window":
        write_run(tmp_path, on_stop=41e-9)
    else:
        write_run(tmp_path)
        data = np.loadtxt(tmp_path / "det.txt")
        if fault == "stuck":
            data[:, 1] = 0.95
            np.savetxt(tmp_path / "det.txt", data, fmt="% .10e")
        elif fault == "columns":
            np.savetxt(tmp_path / "det.txt", data[:, :8], fmt="% .10e")
        elif fault == "silent_rf":
            data[:, 5] = 0.0
            np.savetxt(tmp_path / "det.txt", data, fmt="% .10e")
        else:
            lines = (tmp_path / "det.txt").read_text().splitlines()
            lines[300] = lines[300].replace("e-", "e-x", 1)
            (tmp_path / "det.txt").write_text("\n".join(lines) + "\n")

    assert measure.run(detector_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
