# ==============================================================================
# test_iip3_post.py  Two-tone IIP3 and IM3 slope from synthetic waveforms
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

F1        = 3.495e9
F2        = 3.505e9
LOWER_DBM = -35.0
UPPER_DBM = -30.0


def amplitude(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_output(path, pin_dbm, gain_db, iip3_low, iip3_high, f2):
    rng = np.random.default_rng(31)
    steps = rng.uniform(0.8, 1.2, 40000) / (80 * f2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 130e-9], 130e-9)

    fund = pin_dbm + gain_db
    tones = [
        (F1, fund, 0.3),
        (f2, fund, 1.3),
        (2 * F1 - f2, fund - 2 * (iip3_low - pin_dbm), 2.1),
        (2 * f2 - F1, fund - 2 * (iip3_high - pin_dbm), 0.7),
        (2 * F1, fund - 45, 0.0),
        (F1 + f2, fund - 45, 0.5),
    ]
    output = 0.6 + sum(amplitude(power) * np.cos(2 * np.pi * freq * time + phase)
                       for freq, power, phase in tones)

    # Start-up swing before the window
    output += 0.05 * np.exp(-time / 3e-9) * np.sin(2 * np.pi * 1.1e9 * time)
    np.savetxt(path, np.column_stack([time, output]), fmt="% .12e")


def write_run(folder, iip3_low, iip3_high, gain_db=15.0, slopes=(3.0, 3.0), compression_db=0.0,
              f2=F2, **overrides):
    # The upper run's IM3 rises by slope times the level step on each side;
    # its IIP3 follows from that and from the gain lost to compression.
    step = UPPER_DBM - LOWER_DBM
    write_output(folder / "iip3_lower.txt", LOWER_DBM, gain_db, iip3_low, iip3_high, f2)
    upper_gain = gain_db - compression_db
    upper = []
    for iip3, slope in zip((iip3_low, iip3_high), slopes):
        im3 = LOWER_DBM + gain_db - 2 * (iip3 - LOWER_DBM) + slope * step
        upper.append(UPPER_DBM + (UPPER_DBM + upper_gain - im3) / 2)
    write_output(folder / "iip3_upper.txt", UPPER_DBM, upper_gain, upper[0], upper[1], f2)

    params = {"f1_hz": F1, "f2_hz": f2, "lower_dbm": LOWER_DBM, "upper_dbm": UPPER_DBM,
              "t_start": 25e-9, "t_stop": 125.5e-9}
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


def test_cubic_slope(tmp_path):
    write_run(tmp_path, -10.0, -10.0)
    figures = iip3_post.evaluate(tmp_path)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["iip3_upper_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["gain_upper_db"] == pytest.approx(15.0, abs=0.02)


# Gain falls 0.9 dB in the upper run while IM3 rises 2.4 or 3.4 dB per dB,
# so the upper run's IIP3 moves by (3 - slope) * 5 / 2 - 0.45 dB
@pytest.mark.parametrize("slope, upper_iip3", [(2.4, -8.95), (3.4, -11.45)])
def test_compressed_slope(tmp_path, slope, upper_iip3):
    write_run(tmp_path, -10.0, -10.0, slopes=(slope, slope), compression_db=0.9)
    figures = iip3_post.evaluate(tmp_path)
    assert figures["im3_slope"] == pytest.approx(slope, abs=0.02)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper_iip3, abs=0.05)
    assert figures["gain_upper_db"] == pytest.approx(14.1, abs=0.02)


@pytest.mark.parametrize("slopes, worst", [
    ((3.1, 2.6), 2.6),
    ((2.6, 3.1), 2.6),
    ((3.5, 2.8), 3.5),
    ((2.8, 3.5), 3.5),
])
def test_slope_farthest_from_cubic(tmp_path, slopes, worst):
    write_run(tmp_path, -10.0, -12.0, slopes=slopes)
    assert iip3_post.evaluate(tmp_path)["im3_slope"] == pytest.approx(worst, abs=0.02)


def test_command_line(tmp_path):
    write_run(tmp_path, -8.0, -14.0, gain_db=12.0)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3_post.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_slope",
                             "iip3_upper_dbm", "gain_db", "gain_upper_db"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-14.0, abs=0.05)
    assert float(figures["im3_slope"]) == pytest.approx(3.0, abs=0.02)
    assert float(figures["gain_db"]) == pytest.approx(12.0, abs=0.02)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, message", [
    ("short_window", "no whole cycle"),
    ("late_window", "outside the data"),
    ("leaky_plan", "not a whole number"),
    ("swapped_tones", "need 0 < 2\\*f1 - f2"),
    ("no_level", "missing upper_dbm"),
    ("swapped_levels", "at least 1 dB above"),
    ("equal_levels", "at least 1 dB above"),
    ("loud_tones", "above -25 dBm"),
    ("no_upper_run", "iip3_upper.txt is missing"),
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
    elif fault == "no_level":
        write_run(tmp_path, -8.0, -14.0, upper_dbm=None)
    elif fault == "swapped_levels":
        write_run(tmp_path, -8.0, -14.0, lower_dbm=UPPER_DBM, upper_dbm=LOWER_DBM)
    elif fault == "equal_levels":
        write_run(tmp_path, -8.0, -14.0, upper_dbm=LOWER_DBM)
    elif fault == "loud_tones":
        write_run(tmp_path, -8.0, -14.0, upper_dbm=-20.0)
    elif fault == "no_upper_run":
        write_run(tmp_path, -8.0, -14.0)
        (tmp_path / "iip3_upper.txt").unlink()
    with pytest.raises(measure.MeasureError, match=message):
        iip3_post.evaluate(tmp_path)


@pytest.mark.parametrize("name", ["iip3_lower.txt", "iip3_upper.txt"])
def test_truncated_file(tmp_path, capsys, name):
    write_run(tmp_path, -8.0, -14.0)
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[: len(text) // 2 - 10])
    assert measure.run(iip3_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
