# ==============================================================================
# test_iip3_post.py  Two-tone IIP3 from synthetic output waveforms
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import iip3_post  # noqa: E402
import measure  # noqa: E402

F1      = 3.495e9
F2      = 3.505e9
PIN_DBM = -40.0


def amplitude(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_run(folder, iip3_low, iip3_high, gain_db=15.0, f2=F2, **overrides):
    rng = np.random.default_rng(31)
    steps = rng.uniform(0.8, 1.2, 40000) / (80 * f2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 130e-9], 130e-9)

    fund = PIN_DBM + gain_db
    tones = [
        (F1, fund, 0.3),
        (f2, fund, 1.3),
        (2 * F1 - f2, fund - 2 * (iip3_low - PIN_DBM), 2.1),
        (2 * f2 - F1, fund - 2 * (iip3_high - PIN_DBM), 0.7),
        (2 * F1, fund - 45, 0.0),
        (F1 + f2, fund - 45, 0.5),
    ]
    output = 0.6 + sum(amplitude(power) * np.cos(2 * np.pi * freq * time + phase)
                       for freq, power, phase in tones)

    # Start-up swing before the window
    output += 0.05 * np.exp(-time / 3e-9) * np.sin(2 * np.pi * 1.1e9 * time)
    np.savetxt(folder / "iip3.txt", np.column_stack([time, output]), fmt="% .12e")

    params = {"f1_hz": F1, "f2_hz": f2, "pin_dbm": PIN_DBM, "t_start": 25e-9, "t_stop": 125.5e-9}
    params.update(overrides)
    text = "".join(f"{name} = {value:.10e}\n" for name, value in params.items() if value is not None)
    (folder / "params.txt").write_text(text)


@pytest.mark.parametrize("iip3_low, iip3_high", [(-10.0, -14.0), (-14.0, -10.0), (-11.0, -12.5)])
def test_sides(tmp_path, iip3_low, iip3_high):
    write_run(tmp_path, iip3_low, iip3_high)
    figures = iip3_post.evaluate(tmp_path)
    assert figures["iip3_low_dbm"] == pytest.approx(iip3_low, abs=0.05)
    assert figures["iip3_high_dbm"] == pytest.approx(iip3_high, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(min(iip3_low, iip3_high), abs=0.05)
    assert figures["gain_db"] == pytest.approx(15.0, abs=0.02)


def test_command_line(tmp_path):
    write_run(tmp_path, -8.0, -14.0, gain_db=12.0)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3_post.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-14.0, abs=0.05)
    assert float(figures["gain_db"]) == pytest.approx(12.0, abs=0.02)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, message", [
    ("short_window", "no whole cycle"),
    ("late_window", "outside the data"),
    ("leaky_plan", "not a whole number"),
    ("swapped_tones", "need 0 < 2\\*f1 - f2"),
    ("no_pin", "missing pin_dbm"),
])
def test_faults(tmp_path, fault, message):
    if fault == "short_window":
        write_run(tmp_path, -8.0, -14.0, t_stop=120e-9)
    elif fault == "late_window":
        write_run(tmp_path, -8.0, -14.0, t_start=35e-9, t_stop=135e-9)
    elif fault == "leaky_plan":
        write_run(tmp_path, -8.0, -14.0, f2=3.5053e9)
    elif fault == "swapped_tones":
        write_run(tmp_path, -8.0, -14.0, f1_hz=F2, f2_hz=F1)
    elif fault == "no_pin":
        write_run(tmp_path, -8.0, -14.0, pin_dbm=None)
    with pytest.raises(measure.MeasureError, match=message):
        iip3_post.evaluate(tmp_path)


def test_truncated_file(tmp_path, capsys):
    write_run(tmp_path, -8.0, -14.0)
    text = (tmp_path / "iip3.txt").read_text()
    (tmp_path / "iip3.txt").write_text(text[: len(text) // 2 - 10])
    assert measure.run(iip3_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
