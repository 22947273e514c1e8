#!/usr/bin/env python3
# ==============================================================================
# det_noise_post.py  Noise on the DET pins and its Lorentzian fit
# ==============================================================================

import math
import sys

import numpy as np
from scipy.optimize import nnls

import measure
from measure import MeasureError

CODES          = 4096
BAND_HZ        = (100e3, 20e9)
FLICKER_HZ     = (1e3, 100e3)
SWEEP_HZ       = (10.0, 20e9)
FIT_HZ         = (10.0, 20e6)
MAX_FIT_ERROR  = 0.25
CORNER_LOW_HZ  = 10.0
CORNER_HIGH_HZ = 500e6
CORNERS_DECADE = 3
VARIANCE_ROW   = 100.0
EDGE_SLACK     = 1.01
PINS           = ["in", "out"]

# Noise of a change
WEIGHT_SUM       = 1e-9
PER_PERIOD       = 16
MIN_SUBPOINTS    = 4
DENSE_POINTS     = 500_000
EXTENSION_DECADE = 20
RESOLVED_PERIODS = 16
CROSS_TOLERANCE  = 1e-3
CHUNK_POINTS     = 1 << 14


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density (V/rtHz) as written by wrdata."""
    freq, density = [], []
    for number, line in enumerate(measure.read_text(path).splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: expected frequency and density, "
                               f"found '{line.strip()}'")
        freq.append(measure.parse_number(fields[0], f"{path.name} line {number}"))
        density.append(measure.parse_number(fields[1], f"{path.name} line {number}"))
    if not freq:
        raise MeasureError(f"{path.name} holds no data")

    freq, density = np.array(freq), np.array(density)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path.name}: frequency must be positive and rising")
    if np.any(density < 0):
        row = np.flatnonzero(density < 0)[0]
        raise MeasureError(f"{path.name} line {row + 1}: density {density[row]:.6g} is negative")
    return freq, density


def covers(freq, low_hz, high_hz, what):
    # ngspice ends a decade sweep on its last whole step, 19.95 GHz for a stop
    # of 20 GHz, so an edge just past the data is read as the end point.
    if not 0 < low_hz < high_hz:
        raise MeasureError(f"{what} band {low_hz:.6g} to {high_hz:.6g} Hz is empty")
    if low_hz * EDGE_SLACK < freq[0] or high_hz > freq[-1] * EDGE_SLACK:
        raise MeasureError(f"{what} band {low_hz:.6g} to {high_hz:.6g} Hz lies outside the sweep "
                           f"{freq[0]:.6g} to {freq[-1]:.6g} Hz")


def rms(freq, density, low_hz, high_hz):
    """Root of the integral of density squared from low_hz to high_hz."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    covers(freq, low_hz, high_hz, "integration")

    # Band edges are interpolated in, linear in power as the trapezoid is
    power = density**2
    low, high = max(low_hz, freq[0]), min(high_hz, freq[-1])
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    levels = np.concatenate(([np.interp(low, freq, power)], power[inside], [np.interp(high, freq, power)]))
    variance = np.trapezoid(levels, points)

    # End points held flat to an edge past the sweep
    variance += power[0] * (low - low_hz) + power[-1] * (high_hz - high)
    return math.sqrt(variance)


# ------------------------------------------------------------------------------
# Lorentzian components
# ------------------------------------------------------------------------------

def lorentzians(freq, taus):
    """One-sided power density of a unit-variance process for each tau."""
    freq, taus = np.asarray(freq, dtype=float)[:, None], np.asarray(taus, dtype=float)[None, :]
    return 4 * taus / (1 + (2 * np.pi * freq * taus)**2)


def band_variance(taus, low_hz, high_hz):
    """Share of each unit-variance process between low_hz and high_hz."""
    taus = np.asarray(taus, dtype=float)
    return 2 / np.pi * (np.arctan(2 * np.pi * high_hz * taus) - np.arctan(2 * np.pi * low_hz * taus))


def spectrum(freq, parts):
    """Density (V/rtHz) of a sum of (tau_s, sigma_v) components."""
    taus = [tau for tau, _ in parts]
    variances = np.array([sigma**2 for _, sigma in parts])
    return np.sqrt(lorentzians(freq, taus) @ variances)


def components(freq, density):
    """(tau_s, sigma_v) of the first-order processes whose sum fits the density."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    covers(freq, *SWEEP_HZ, "fit")
    covers(freq, *FIT_HZ, "fit")
    power = density**2
    checked = freq <= FIT_HZ[1]
    if np.any(power[checked] <= 0):
        raise MeasureError(f"density is zero below {FIT_HZ[1]:.6g} Hz, where the fit is relative")

    count = int(math.floor(CORNERS_DECADE * math.log10(CORNER_HIGH_HZ / CORNER_LOW_HZ) + 1e-9)) + 1
    corners = CORNER_LOW_HZ * 10 ** (np.arange(count) / CORNERS_DECADE)
    taus = 1 / (2 * np.pi * corners)

    # Each point weighs as its share of a decade, on relative error. A sum of
    # Lorentzians falls no faster than 1/f^2, while the pins fall faster above
    # about 20 MHz. Above FIT_HZ the error is therefore taken relative to the
    # density at FIT_HZ, so the tail cannot pull the fit down where the
    # variance and the flicker lie.
    floor = math.exp(np.interp(math.log(FIT_HZ[1]), np.log(freq), np.log(power)))
    weights = np.sqrt(np.gradient(np.log10(freq))) / np.maximum(power, floor)
    matrix = lorentzians(freq, taus) * weights[:, None]
    target = power * weights

    # A heavy row holds the components' variance over the sweep to the pin's
    # own, so each conversion carries the measured rms.
    variance = rms(freq, density, freq[0], freq[-1])**2
    matrix = np.vstack([matrix, VARIANCE_ROW * band_variance(taus, freq[0], freq[-1]) / variance])
    target = np.append(target, VARIANCE_ROW)

    scale = np.linalg.norm(matrix, axis=0)
    try:
        solution, _ = nnls(matrix / scale, target, maxiter=50 * count)
    except RuntimeError as error:
        raise MeasureError(f"component fit did not converge ({error})") from None
    variances = solution / scale
    return [(float(tau), math.sqrt(value)) for tau, value in zip(taus, variances) if value > 0]


def fit_error(freq, density, parts):
    """Worst relative density error of the components over FIT_HZ."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    checked = (freq >= FIT_HZ[0]) & (freq <= FIT_HZ[1])
    return float(np.max(np.abs(spectrum(freq[checked], parts) / density[checked] - 1)))


# ------------------------------------------------------------------------------
# Noise of a change
# ------------------------------------------------------------------------------

def pattern(samples):
    """Centre times, weights and apertures of a pattern of (time_s, weight,
    aperture_s) samples, those at one time and aperture merged."""
    merged = {}
    total = 0.0
    for number, sample in enumerate(samples, 1):
        try:
            time, weight, aperture = (float(value) for value in sample)
        except (TypeError, ValueError):
            raise MeasureError(f"sample {number} is not (time_s, weight, aperture_s)") from None
        if not all(math.isfinite(value) for value in (time, weight, aperture)) or aperture < 0:
            raise MeasureError(f"sample {number} ({time:.6g} s, {weight:.6g}, {aperture:.6g} s) "
                               f"needs finite values and an aperture of 0 or more")
        merged[(time, aperture)] = merged.get((time, aperture), 0.0) + weight
        total += weight
    if not merged:
        raise MeasureError("the pattern holds no samples")
    if abs(total) > WEIGHT_SUM:
        raise MeasureError(f"the weights sum to {total:.6g}, not 0, so the pin's 1/f noise "
                           f"gives the change no finite variance")

    kept = [(time, weight, aperture) for (time, aperture), weight in merged.items() if weight != 0]
    if not kept:
        raise MeasureError("the pattern's samples cancel, so it reads nothing")
    starts, weights, apertures = (np.array(column) for column in zip(*kept))
    return starts - starts.min() + apertures / 2, weights, apertures


def transfer(freq, centres, weights, apertures):
    """|H(f)|^2 of a pattern."""
    power = np.empty(len(freq))
    for start in range(0, len(freq), CHUNK_POINTS):
        block = freq[start:start + CHUNK_POINTS, None]
        terms = weights * np.sinc(block * apertures) * np.exp(-2j * np.pi * block * centres)
        power[start:start + CHUNK_POINTS] = np.abs(terms.sum(axis=1))**2
    return power


def power_at(freq, power, points):
    """Power density at points inside the sweep, log-log between measured
    points, or linear where one of them is zero."""
    right = np.clip(np.searchsorted(freq, points, side="right"), 1, len(freq) - 1)
    left = right - 1
    low, high = power[left], power[right]
    share = np.log(points / freq[left]) / np.log(freq[right] / freq[left])
    positive = (low > 0) & (high > 0)
    logs = np.where(positive, (1 - share) * np.log(np.where(positive, low, 1.0))
                    + share * np.log(np.where(positive, high, 1.0)), 0.0)
    linear = low + (high - low) * (points - freq[left]) / (freq[right] - freq[left])
    return np.where(positive, np.exp(logs), linear)


def spread(edges, counts):
    """Points spaced evenly inside each interval of edges, counts[k] to the
    k-th, the last edge included."""
    parts = [np.linspace(low, high, count, endpoint=False)
             for low, high, count in zip(edges[:-1], edges[1:], counts)]
    return np.concatenate(parts + [edges[-1:]])


def change_variance(freq, density, samples, dense_points=DENSE_POINTS):
    """Variance (V^2) of a change, in parts: below the sweep, the dense band
    and the high band. See change_noise."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise MeasureError("the spectrum needs matching frequency and density columns of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the spectrum's frequency must be positive and rising")
    if np.any(density < 0):
        raise MeasureError("the spectrum's density is negative")
    centres, weights, apertures = pattern(samples)
    power = density**2
    extent = float(np.max(centres + apertures / 2))

    # Extension below the sweep
    # Below floor, |H|^2 is taken to grow as f^2 from 0, as it does for weights
    # that sum to 0, so the rest of the integral is P0 f0 |H(floor)|^2 / 2.
    floor = min(freq[0] * 1e-3, 1e-3 / extent)
    count = max(1, math.ceil(EXTENSION_DECADE * math.log10(freq[0] / floor)))
    edges = np.concatenate([np.geomspace(floor, freq[0], count + 1)[:-1], freq])

    # Dense band, every term of |H|^2 resolved
    counts = np.maximum(MIN_SUBPOINTS, np.ceil(PER_PERIOD * extent * np.diff(edges))).astype(int)
    fits = np.flatnonzero(np.cumsum(counts) <= dense_points)
    if len(fits) <= count:
        raise MeasureError(f"a pattern of {extent:.6g} s needs more than {dense_points} points "
                           f"below {freq[0]:.6g} Hz")
    split = fits[-1] + 1
    points = spread(edges[:split + 1], counts[:split])
    levels = np.where(points < freq[0], power[0] * freq[0] / points, power_at(freq, power, points))
    shape = transfer(points, centres, weights, apertures)
    below, inside = points <= freq[0], points >= freq[0]
    integrand = levels * shape
    parts = {
        "extension": float(np.trapezoid(integrand[below], points[below]) + power[0] * freq[0] * shape[0] / 2),
        "dense":     float(np.trapezoid(integrand[inside], points[inside])),
        "high":      0.0,
        "split_hz":  float(edges[split]),
    }
    if split == len(edges) - 1:
        return parts

    # High band
    # |H|^2 is taken as its mean over its fast ripple, sum(w^2 <sinc^2>), so
    # the cross terms between samples are dropped. A sinc^2 too fast to follow
    # is taken as its mean 1 / (2 (pi f a)^2).
    high_edges = edges[split:]
    widths = np.diff(high_edges)
    counts = np.full(len(widths), MIN_SUBPOINTS)
    for number, width in enumerate(widths):
        followed = apertures[apertures * width <= RESOLVED_PERIODS]
        if len(followed):
            counts[number] = max(MIN_SUBPOINTS, math.ceil(PER_PERIOD * followed.max() * width))
    points = spread(high_edges, counts)
    levels = power_at(freq, power, points)
    width_at = np.repeat(np.append(widths, widths[-1:]), np.append(counts, 1))[:, None]
    fast = apertures * width_at > RESOLVED_PERIODS
    phase = np.pi * points[:, None] * apertures
    sinc2 = np.where(fast, 0.5 / np.maximum(phase, 1.0)**2, np.sinc(points[:, None] * apertures)**2)
    parts["high"] = float(np.trapezoid(levels * (sinc2 @ weights**2), points))

    # Bound on the dropped cross terms
    # Integrated by parts, the term of two point samples a lag t apart is no
    # more than (P at the split + the total variation of P above it + P at the
    # top) / (2 pi t). An aperture's edge can meet another sample, so a pair
    # holding one is bounded by the product of the sinc envelopes instead.
    instant = apertures == 0
    bound = 0.0
    if np.count_nonzero(instant) > 1:
        lags = np.abs(centres[instant][:, None] - centres[instant][None, :])
        pairs = np.abs(weights[instant][:, None] * weights[instant][None, :])
        np.fill_diagonal(lags, np.inf)
        tail = power[freq >= high_edges[0]]
        variation = power_at(freq, power, high_edges[:1])[0] + np.abs(np.diff(tail)).sum() + power[-1]
        bound += variation * float(np.sum(pairs / lags)) / (2 * np.pi)
    envelope = np.where(instant, 1.0, 1 / np.maximum(phase, 1.0))
    magnitudes = np.abs(weights)
    mixed = (envelope @ magnitudes)**2 - envelope**2 @ weights**2 \
        - (magnitudes[instant].sum()**2 - np.sum(weights[instant]**2))
    bound += float(np.trapezoid(levels * np.maximum(mixed, 0.0), points))

    total = parts["extension"] + parts["dense"] + parts["high"]
    if bound > CROSS_TOLERANCE * total:
        raise MeasureError(f"the cross terms dropped above {parts['split_hz']:.6g} Hz may reach "
                           f"{100 * bound / total:.3g} % of the variance, more than "
                           f"{100 * CROSS_TOLERANCE:g} %")
    return parts


def change_noise(freq, density, samples, dense_points=DENSE_POINTS):
    """rms (V) of a change read from a pin of the given density (V/rtHz).

    samples is a list of (time_s, weight, aperture_s), and the change is
    sum(weight x mean of the pin over [time, time + aperture]), an aperture
    of 0 being a point sample. The weights must sum to 0 within 1e-9. The
    variance is the integral of density^2 |H(f)|^2, with
    H(f) = sum(weight exp(-j 2 pi f centre) sinc(pi f aperture)) and centre
    the middle of each aperture.

    Below the first measured frequency the power density is extended as 1/f,
    the flicker law of the pins, down to 0 Hz. The integral converges there
    because |H|^2 falls as f^2 for weights that sum to 0. Between measured
    points the density is interpolated log-log. Above the sweep nothing is
    added.

    Up to dense_points sub-points, every ripple of |H|^2 is resolved. Above
    them the cross terms of |H|^2 are dropped, so point samples spaced further
    apart than the noise's correlation time add sum(weight^2) times the band's
    variance there. A bound on the dropped terms above 0.1 % of the variance
    fails.
    """
    parts = change_variance(freq, density, samples, dense_points)
    return math.sqrt(parts["extension"] + parts["dense"] + parts["high"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def evaluate(folder):
    params = measure.read_params(folder / "params.txt", ["vdd", "band_ghz"])
    code = measure.positive(params["vdd"], "vdd") / CODES
    spectra = {pin: read_spectrum(folder / f"noise_{pin}.txt") for pin in PINS}

    noise, flicker, total, model, fits, errors = {}, {}, {}, {}, {}, {}
    for pin, (freq, density) in spectra.items():
        noise[pin] = rms(freq, density, *BAND_HZ)
        flicker[pin] = rms(freq, density, *FLICKER_HZ)
        total[pin] = rms(freq, density, *SWEEP_HZ)
        fits[pin] = components(freq, density)
        model[pin] = math.sqrt(sum(sigma**2 for _, sigma in fits[pin]))
        errors[pin] = fit_error(freq, density, fits[pin])

    worst = max(errors, key=errors.get)
    if errors[worst] > MAX_FIT_ERROR:
        raise MeasureError(f"the det_{worst} components miss its density by {100 * errors[worst]:.1f} % "
                           f"between {FIT_HZ[0]:g} and {FIT_HZ[1]:g} Hz, more than {100 * MAX_FIT_ERROR:g} %")

    lines = [f"{pin} {tau:.6e} {sigma:.6e}\n" for pin in PINS for tau, sigma in fits[pin]]
    (folder / "det_noise_components.txt").write_text("".join(lines))

    figures = {}
    for pin in PINS:
        figures[f"det_{pin}_noise_mv"] = noise[pin] * 1e3
    for pin in PINS:
        figures[f"det_{pin}_noise_codes"] = noise[pin] / code
    figures["det_noise_codes"] = max(noise.values()) / code
    for pin in PINS:
        figures[f"det_{pin}_flicker_mv"] = flicker[pin] * 1e3
    for pin in PINS:
        figures[f"det_{pin}_total_mv"] = total[pin] * 1e3
        figures[f"det_{pin}_components_mv"] = model[pin] * 1e3
    figures["det_noise_fit_error"] = errors[worst]
    return figures


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
