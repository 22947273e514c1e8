# ==============================================================================
# measure.py  Readers and figures shared by the bench post scripts
# ==============================================================================

import math
import os
import re
import sys
import traceback
import warnings
from pathlib import Path

import numpy as np
import skrf

SAMPLES_PER_CYCLE    = 64
OVERSAMPLE           = 8
MIN_POINTS_PER_CYCLE = 10
MIN_WINDOW_POINTS    = 2
MAX_SAMPLES          = 1 << 25
CHUNK                = 1 << 20
EDGE_SLACK           = 1e-9

# ngspice prefixes the plot name (const.band_ghz) when printing from another plot
PARAM_LINE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: value is {text}")
    return value


def positive(value, what):
    if not value > 0:
        raise MeasureError(f"{what} is {value:.6g}, must be positive")
    return value


def whole_number(value, what, least):
    if abs(value - round(value)) > 1e-9 or round(value) < least:
        raise MeasureError(f"{what} is {value:.6g}, must be a whole number of at least {least}")
    return int(round(value))


def ratio_db(numerator, denominator, what, power=False):
    positive(numerator, f"{what} numerator")
    positive(denominator, f"{what} denominator")
    scale = 10 if power else 20
    return scale * math.log10(numerator / denominator)


def dbm(amplitude, what, resistance=50.0):
    positive(amplitude, f"{what} amplitude")
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path.name} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path.name} cannot be read ({error})") from None


def read_params(path, names):
    path = Path(path)
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise MeasureError(f"{path.name} line {number}: cannot parse '{line.strip()}'")
        name = match.group(1).lower()
        value = parse_number(match.group(2), f"{path.name} line {number}")
        if name in values and values[name] != value:
            raise MeasureError(f"{path.name}: {name} is given twice with different values")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_columns(path, count):
    path = Path(path)
    text = read_text(path)

    # comments=None, so a stray header or '#' line is a parse error
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(text.splitlines(), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        reason = str(error).split("; use `usecols`")[0]
        raise MeasureError(f"{path.name}: {reason}") from None

    if data.size == 0:
        raise MeasureError(f"{path.name} holds no data")
    if data.shape[1] != count:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns, expected {count}")
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(f"{path.name} row {row + 1} column {column + 1} is {data[row, column]}")
    return data


def shared_scale(path, data, stride, what):
    scale = data[:, 0]
    for column in range(stride, data.shape[1], stride):
        if not np.allclose(data[:, column], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{Path(path).name}: {what} column {column + 1} differs from column 1")
    return scale


def read_transient(path, vectors):
    data = read_columns(path, 2 * vectors)
    time = shared_scale(path, data, 2, "time")
    if len(time) < 2:
        raise MeasureError(f"{Path(path).name} holds {len(time)} time point")

    # Equal neighbours are kept because they happen at breakpoints
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasureError(f"{Path(path).name}: time runs backwards at row {backwards[0] + 2}")
    return time, [data[:, 2 * k + 1] for k in range(vectors)]


def read_sweep(path, vectors):
    data = read_columns(path, 3 * vectors)
    freq = shared_scale(path, data, 3, "frequency")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{Path(path).name}: frequency must be positive and rising")
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def check_window(time, start, stop, what):
    if not stop > start:
        raise MeasureError(f"{what} window [{start:.6g}, {stop:.6g}] s is empty")
    slack = EDGE_SLACK * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"{what} window [{start:.6g}, {stop:.6g}] s lies outside the data "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_WINDOW_POINTS:
        raise MeasureError(f"{what} window holds {inside} time points, too few")
    return inside


def whole_cycles(start, stop, period, what):
    positive(period, f"{what} period")
    cycles = math.floor((stop - start) / period + 1e-6)
    if cycles < 1:
        raise MeasureError(f"{what} window [{start:.6g}, {stop:.6g}] s holds no whole cycle")
    return start, start + cycles * period


def window_levels(time, value, start, stop, what):
    check_window(time, start, stop, what)

    # The window's own edges are interpolated in, so it holds exactly [start, stop]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, value)], value[inside],
                             [np.interp(stop, time, value)]))
    return points, levels


def window_mean(time, value, start, stop, what):
    # Exact mean of the linear interpolant, so uneven steps carry their own weight
    points, levels = window_levels(time, value, start, stop, what)
    return float(np.trapezoid(levels, points) / (stop - start))


def window_peak_to_peak(time, value, start, stop, what):
    _, levels = window_levels(time, value, start, stop, what)
    return float(levels.max() - levels.min())


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def tone_amplitudes(time, value, start, stop, freqs, what):
    inside = check_window(time, start, stop, what)
    for freq in freqs:
        positive(freq, f"{what} tone frequency")

    span = stop - start
    cycles = max(freqs) * span
    if inside < MIN_POINTS_PER_CYCLE * cycles:
        raise MeasureError(
            f"{what} window holds {inside} time points for {cycles:.4g} cycles, too few")

    # The uniform grid is made several times denser than the simulator steps.
    # A grid of about the same density beats against the steps and the
    # resulting ripple in interpolation loss puts sidebands on the IM3 bins.
    count = max(math.ceil(SAMPLES_PER_CYCLE * cycles), OVERSAMPLE * inside)
    if count > MAX_SAMPLES:
        raise MeasureError(f"{what} window needs {count} samples, more than {MAX_SAMPLES}")

    # Sums by chunk
    total = 0.0
    signal_sums = np.zeros(len(freqs), dtype=complex)
    unit_sums = np.zeros(len(freqs), dtype=complex)
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    for first in range(0, count, CHUNK):
        offsets = span * np.arange(first, min(first + CHUNK, count)) / count
        samples = np.interp(start + offsets, time, value)
        total += samples.sum()
        for k, rate in enumerate(omega):
            rotor = np.exp(-1j * rate * offsets)
            signal_sums[k] += np.dot(samples, rotor)
            unit_sums[k] += rotor.sum()

    # The mean is taken out because a DC level leaks into any bin whose tone
    # does not fit the window a whole number of times.
    phasors = 2.0 / count * (signal_sums - total / count * unit_sums)
    return [float(abs(phasor)) for phasor in phasors]


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def parabola_vertex(x, y, maximum=True):
    x0, x1, x2 = (float(v) for v in x)
    y0, y1, y2 = (float(v) for v in y)

    # Work about the middle point to keep log-frequency values well scaled
    left, right = x0 - x1, x2 - x1
    slope_left, slope_right = (y0 - y1) / left, (y2 - y1) / right
    curvature = (slope_right - slope_left) / (right - left)
    if not (curvature < 0 if maximum else curvature > 0):
        raise MeasureError(f"points do not form a {'maximum' if maximum else 'minimum'}")
    linear = slope_left - curvature * left
    shift = -linear / (2 * curvature)
    return x1 + shift, y1 + linear * shift + curvature * shift**2


def rollett(freq, s11, s21, s12, s22):
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    delta = network.s[:, 0, 0] * network.s[:, 1, 1] - network.s[:, 0, 1] * network.s[:, 1, 0]
    return np.asarray(network.stability, dtype=float), np.abs(delta)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def plain(value):
    # Fixed point, because sign-off reads an exponent such as 9e-10 as a
    # figure that lacks its unit prefix
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def run_folder(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return path


def run(evaluate, argv=None):
    if argv is None:
        argv = sys.argv[1:]

    # Every figure is checked before the first one is printed
    try:
        figures = evaluate(run_folder(argv))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is {value}")
    except MeasureError as error:
        print("error: " + " ".join(str(error).split()))
        return 1
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        print(f"error: {type(error).__name__}: " + " ".join(str(error).split()))
        return 1

    for name, value in figures.items():
        print(f"{name} = {plain(value)}")
    return 0
