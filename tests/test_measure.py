# ==============================================================================
# test_measure.py  Shared readers, windows and tone amplitudes
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def jittered_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.6, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_columns(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", delimiter=" ")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_params_print_echo_and_plot_prefix(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("band_ghz = 3.5000000000e+00\n\nconv_db = -9.87\nconst.f1_hz = 3.495000e+09\n")
    params = measure.read_params(path, ["band_ghz", "conv_db", "f1_hz"])
    assert params == {"band_ghz": 3.5, "conv_db": -9.87, "f1_hz": 3.495e9}


@pytest.mark.parametrize("text, message", [
    ("band_ghz = 3.5\n", "missing t_stop"),
    ("band_ghz = 3.5\nt_stop = 4e-9x\n", "not a number"),
    ("band_ghz = 3.5\nt_stop = nan\n", "value is nan"),
    ("band_ghz = 3.5\nt_stop 4e-9\n", "cannot parse"),
    ("band_ghz = 3.5\nt_stop = 4e-9\nband_ghz = 2.3\n", "given twice"),
])
def test_params_faults(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_params(path, ["band_ghz", "t_stop"])


def test_params_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_params(tmp_path / "params.txt", ["band_ghz"])


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def test_transient_reads_pairs(tmp_path):
    time = jittered_time(1e-9, 1e-11, 1)
    path = tmp_path / "tr.txt"
    write_columns(path, [time, 2 * time, time, -time])
    read_time, (first, second) = measure.read_transient(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, 2 * time) and np.allclose(second, -time)


@pytest.mark.parametrize("fault, message", [
    ("columns", "3 columns, expected 4"),
    ("nan", "is nan"),
    ("text", "tr.txt"),
    ("shifted", "differs from column 1"),
    ("backwards", "backwards at row"),
    ("empty", "no data"),
    ("header", "tr.txt"),
    ("comment", "tr.txt"),
])
def test_transient_faults(tmp_path, fault, message):
    time = jittered_time(1e-9, 1e-11, 2)
    value = np.sin(time * 1e10)
    path = tmp_path / "tr.txt"
    write_columns(path, [time, value, time, value])
    lines = path.read_text().splitlines()

    if fault == "columns":
        write_columns(path, [time, value, time])
    elif fault == "nan":
        value[7] = np.nan
        write_columns(path, [time, value, time, value])
    elif fault == "text":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "shifted":
        write_columns(path, [time, value, time + 1e-12, value])
    elif fault == "backwards":
        lines[4], lines[5] = lines[5], lines[4]
        path.write_text("\n".join(lines) + "\n")
    elif fault == "empty":
        path.write_text("\n")
    elif fault == "header":
        path.write_text("time v(rfout) time v(emf)\n" + "\n".join(lines) + "\n")
    elif fault == "comment":
        path.write_text("\n".join(lines[:9] + ["# restart"] + lines[9:]) + "\n")

    with pytest.raises(measure.MeasureError, match=message):
        measure.read_transient(path, 2)


def test_sweep_reads_complex(tmp_path):
    freq = np.array([1e9, 2e9, 3e9])
    path = tmp_path / "ac.txt"
    write_columns(path, [freq, [1, 2, 3], [-1, 0, 1]])
    read_freq, (value,) = measure.read_sweep(path, 1)
    assert np.allclose(read_freq, freq)
    assert np.allclose(value, [1 - 1j, 2, 3 + 1j])


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_window_mean_is_time_weighted():
    # Dense points on a high level, sparse points on a low one
    time = np.concatenate((np.linspace(0, 1, 3), np.linspace(1.001, 2, 500)))
    value = np.where(time <= 1, 0.0, 1.0)
    mean = measure.window_mean(time, value, 0.0, 2.0, "level")
    assert mean == pytest.approx(0.4995 + 0.0005 / 2, abs=1e-9)
    assert abs(np.mean(value) - mean) > 0.3


def test_window_mean_interpolates_edges():
    time = jittered_time(10.0, 0.37, 3)
    mean = measure.window_mean(time, 3 * time, 2.25, 7.75, "ramp")
    assert mean == pytest.approx(3 * 5.0, rel=1e-12)


@pytest.mark.parametrize("reader", [measure.window_mean, measure.window_peak_to_peak])
@pytest.mark.parametrize("start, stop, message", [
    (-1.0, 5.0, "outside the data"),
    (5.0, 11.0, "outside the data"),
    (6.0, 5.0, "empty"),
    (5.01, 5.02, "too few"),
])
def test_window_faults(reader, start, stop, message):
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(measure.MeasureError, match=message):
        reader(time, time, start, stop, "level")


def test_peak_to_peak_inside_window():
    # A spike outside the window must not count, a ramp's edges must
    time = jittered_time(10.0, 0.01, 5)
    value = 0.5 + 0.002 * np.sin(2 * np.pi * time) + np.where(time > 9.0, 1.0, 0.0)
    assert measure.window_peak_to_peak(time, value, 1.0, 8.0, "ripple") == pytest.approx(0.004, rel=1e-3)
    ramp = measure.window_peak_to_peak(time, 3 * time, 2.25, 7.75, "ramp")
    assert ramp == pytest.approx(3 * 5.5, rel=1e-12)


def test_whole_cycles():
    start, stop = measure.whole_cycles(1e-9, 3.9e-9, 1 / 2.5e9, "gain")
    assert start == 1e-9 and stop == pytest.approx(1e-9 + 7 / 2.5e9)
    with pytest.raises(measure.MeasureError, match="no whole cycle"):
        measure.whole_cycles(1e-9, 1.3e-9, 1 / 2.5e9, "gain")


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def test_tone_amplitude_on_uneven_steps():
    freq = 3.5e9
    time = jittered_time(5e-9, 1 / (100 * freq), 4)
    value = 0.6 + 0.7 * np.sin(2 * np.pi * freq * time + 0.4) + 0.1 * np.sin(4 * np.pi * freq * time)
    start, stop = measure.whole_cycles(1.1e-9, 4.9e-9, 1 / freq, "tone")
    (amplitude,) = measure.tone_amplitudes(time, value, start, stop, [freq], "tone")
    assert amplitude == pytest.approx(0.7, rel=2e-3)


def test_weak_tone_beside_strong_ones():
    # Fixed 2 ps steps as ngspice writes them, with IM3 products 60 dB down
    f1, f2 = 3.495e9, 3.505e9
    time = np.arange(0, 60001) * 2e-12
    low, high = 2 * f1 - f2, 2 * f2 - f1
    value = 0.03 * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    value += 3e-5 * (np.cos(2 * np.pi * low * time + 1.0) + np.cos(2 * np.pi * high * time + 2.0))
    amplitudes = measure.tone_amplitudes(time, value, 20e-9, 120e-9, [f1, f2, low, high], "tones")
    assert amplitudes[0] == pytest.approx(0.03, rel=1e-3)
    assert amplitudes[2] == pytest.approx(3e-5, rel=0.01)
    assert amplitudes[3] == pytest.approx(3e-5, rel=0.01)


def test_tone_amplitude_needs_dense_steps():
    freq = 3.5e9
    time = np.linspace(0, 5e-9, 60)
    value = np.sin(2 * np.pi * freq * time)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.tone_amplitudes(time, value, 0, 4 / freq, [freq], "tone")


# ------------------------------------------------------------------------------
# Scalars
# ------------------------------------------------------------------------------

def test_parabola_vertex():
    x = np.array([1.0, 1.5, 2.5])
    centre, peak = measure.parabola_vertex(x, 4.0 - 3.0 * (x - 1.7) ** 2)
    assert centre == pytest.approx(1.7) and peak == pytest.approx(4.0)
    centre, least = measure.parabola_vertex(x, 2.0 + (x - 1.3) ** 2, maximum=False)
    assert centre == pytest.approx(1.3) and least == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.parabola_vertex(x, 2.0 + (x - 1.3) ** 2)


def test_dbm_and_ratio():
    assert measure.dbm(math.sqrt(0.1), "tone") == pytest.approx(0.0, abs=1e-12)
    assert measure.ratio_db(10.0, 1.0, "power", power=True) == pytest.approx(10.0)
    assert measure.ratio_db(10.0, 1.0, "voltage") == pytest.approx(20.0)
    for numerator, denominator in [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)]:
        with pytest.raises(measure.MeasureError):
            measure.ratio_db(numerator, denominator, "gain")
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0, "tone")


# ------------------------------------------------------------------------------
# Command line wrapper
# ------------------------------------------------------------------------------

def test_run_folder_sources(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.run(lambda folder: {"x": 1.0}, []) == 1
    assert capsys.readouterr().out.startswith("error: ")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run(lambda folder: {"x": 1.0 if folder == tmp_path else 2.0}, []) == 0
    assert capsys.readouterr().out == "x = 1\n"

    assert measure.run(lambda folder: {"x": 1.0}, [str(tmp_path / "nothere")]) == 1
    assert "does not exist" in capsys.readouterr().out


def test_plain_numbers():
    assert measure.plain(3.48123456) == "3.481235"
    assert measure.plain(-2.5) == "-2.5"
    assert measure.plain(10.0) == "10"
    assert measure.plain(1.2e-5) == "0.000012"
    assert measure.plain(-3e-9) == "0"
    assert measure.plain(123456.0) == "123456"


def test_run_prints_nothing_before_checks(tmp_path, capsys):
    assert measure.run(lambda folder: {"good": 1.0, "bad": math.nan}, [str(tmp_path)]) == 1
    assert capsys.readouterr().out == "error: bad is nan\n"

    def broken(folder):
        raise ZeroDivisionError("division by zero")

    assert measure.run(broken, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ZeroDivisionError") and output.count("\n") == 1
