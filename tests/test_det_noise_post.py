# ==============================================================================
# test_det_noise_post.py  DET pin noise figures from synthetic spectra
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import det_noise_post  # noqa: E402
import measure  # noqa: E402

VDD  = 1.2
CODE = VDD / 4096

# The deck's own grid, 20 points a decade from 10 Hz to 19.95 GHz
FREQ = 10 * 10 ** (np.arange(187) / 20)


def lorentzian_density(parts):
    power = sum(4 * sigma**2 * tau / (1 + (2 * np.pi * FREQ * tau)**2) for tau, sigma in parts)
    return np.sqrt(power)


def write_spectrum(path, density, freq=FREQ):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(freq, density)))


def write_run(folder, density_in, density_out, params=f"vdd = {VDD}\nband_ghz = 2.3\n"):
    write_spectrum(folder / "noise_in.txt", density_in)
    write_spectrum(folder / "noise_out.txt", density_out)
    (folder / "params.txt").write_text(params)


def pin_like(scale=1.0):
    # Flicker, a 10 MHz plateau and a fast roll-off, as the pins show
    flicker = [(1 / (2 * np.pi * corner), 0.05e-3) for corner in (30, 300, 3e3, 30e3)]
    return scale * lorentzian_density(flicker + [(1 / (2 * np.pi * 15e6), 0.8e-3)]) \
        / (1 + (FREQ / 40e6)**2)**0.5


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_white_band():
    # 100 nV/rtHz from 1 MHz to 10 MHz only, 300 uV rms
    density = np.where((FREQ >= 1e6) & (FREQ <= 10e6), 100e-9, 0.0)
    assert det_noise_post.rms(FREQ, density, 1e6, 10e6) == pytest.approx(100e-9 * math.sqrt(9e6), rel=0.01)


def test_white_band_edges():
    # Flat over the sweep, so each band's rms is exact, the top edge included
    density = np.full(FREQ.shape, 1e-6)
    assert det_noise_post.rms(FREQ, density, 1e3, 100e3) == pytest.approx(1e-6 * math.sqrt(99e3), rel=0.01)
    assert det_noise_post.rms(FREQ, density, 100e3, 20e9) == pytest.approx(1e-6 * math.sqrt(20e9 - 100e3), rel=0.01)


def test_band_outside_sweep():
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        det_noise_post.rms(FREQ, np.full(FREQ.shape, 1e-6), 1.0, 1e3)


# ------------------------------------------------------------------------------
# Components
# ------------------------------------------------------------------------------

def test_two_lorentzians():
    parts = [(1 / (2 * np.pi * 1e3), 0.2e-3), (1 / (2 * np.pi * 1e6), 0.5e-3)]
    density = lorentzian_density(parts)
    fitted = det_noise_post.components(FREQ, density)
    variance = sum(sigma**2 for _, sigma in fitted)
    assert variance == pytest.approx(0.2e-3**2 + 0.5e-3**2, rel=0.03)
    assert det_noise_post.fit_error(FREQ, density, fitted) < 0.05
    assert all(tau > 0 and sigma > 0 for tau, sigma in fitted)


def test_fast_roll_off_keeps_variance():
    density = pin_like()
    fitted = det_noise_post.components(FREQ, density)
    assert det_noise_post.fit_error(FREQ, density, fitted) < det_noise_post.MAX_FIT_ERROR
    total = det_noise_post.rms(FREQ, density, 10, 20e9)
    assert math.sqrt(sum(sigma**2 for _, sigma in fitted)) == pytest.approx(total, rel=0.02)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale_in, scale_out", [(1.0, 1.5), (1.5, 1.0)])
def test_larger_pin_sets_codes(tmp_path, scale_in, scale_out):
    write_run(tmp_path, pin_like(scale_in), pin_like(scale_out))
    figures = det_noise_post.evaluate(tmp_path)
    larger = "in" if scale_in > scale_out else "out"
    assert figures["det_noise_codes"] == figures[f"det_{larger}_noise_codes"]
    assert figures[f"det_{larger}_noise_mv"] == pytest.approx(
        1.5 * min(figures["det_in_noise_mv"], figures["det_out_noise_mv"]), rel=1e-9)
    assert figures["det_in_noise_codes"] == pytest.approx(figures["det_in_noise_mv"] * 1e-3 / CODE)


def test_components_file(tmp_path):
    write_run(tmp_path, pin_like(), pin_like(2.0))
    figures = det_noise_post.evaluate(tmp_path)
    lines = [line.split() for line in (tmp_path / "det_noise_components.txt").read_text().splitlines()]
    assert {pin for pin, _, _ in lines} == {"in", "out"}
    for pin in ("in", "out"):
        variance = sum(float(sigma)**2 for name, _, sigma in lines if name == pin)
        assert math.sqrt(variance) * 1e3 == pytest.approx(figures[f"det_{pin}_components_mv"], rel=1e-5)


# ------------------------------------------------------------------------------
# Noise of a change
# ------------------------------------------------------------------------------

def read_back(folder, density):
    write_spectrum(folder / "noise_in.txt", density)
    return det_noise_post.read_spectrum(folder / "noise_in.txt")


def levels(count, spacing, gap):
    """count point samples of each level, the tone-on ones gap after the last tone-off one."""
    first_on = (count - 1) * spacing + gap
    return [(k * spacing, -1 / count, 0.0) for k in range(count)] \
        + [(first_on + k * spacing, 1 / count, 0.0) for k in range(count)]


def lorentzian_pair(sigma, tau, lag):
    # Autocorrelation sigma^2 exp(-|t| / tau)
    return sigma * math.sqrt(2 * (1 - math.exp(-lag / tau)))


def test_white_two_samples(tmp_path):
    freq, density = read_back(tmp_path, np.full(FREQ.shape, 100e-9))
    band = det_noise_post.rms(freq, density, freq[0], freq[-1])
    change = det_noise_post.change_noise(freq, density, [(0.0, -1.0, 0.0), (1e-3, 1.0, 0.0)])
    assert change == pytest.approx(math.sqrt(2) * band, rel=0.02)


@pytest.mark.parametrize("count", [4, 16])
def test_white_averages(tmp_path, count):
    freq, density = read_back(tmp_path, np.full(FREQ.shape, 100e-9))
    single = det_noise_post.change_noise(freq, density, levels(1, 1.3e-6, 4.5e-6))
    averaged = det_noise_post.change_noise(freq, density, levels(count, 1.3e-6, 4.5e-6))
    assert averaged == pytest.approx(single / math.sqrt(count), rel=0.03)


def test_correlated_samples(tmp_path):
    # 8 ns apart on a 20 MHz Lorentzian, so the cross term is most of the answer
    tau = 1 / (2 * np.pi * 20e6)
    freq, density = read_back(tmp_path, lorentzian_density([(tau, 1e-3)]))
    change = det_noise_post.change_noise(freq, density, [(0.0, -1.0, 0.0), (tau, 1.0, 0.0)])
    assert change == pytest.approx(lorentzian_pair(1e-3, tau, tau), rel=0.01)


def test_high_band_split(tmp_path):
    # Resolved to 20 GHz, and with the cross terms dropped above about 100 MHz
    freq, density = read_back(tmp_path, pin_like())
    samples = levels(2, 1.3e-6, 4.5e-6)
    parts = det_noise_post.change_variance(freq, density, samples, dense_points=10_000)
    assert parts["split_hz"] < 1e9 and parts["high"] > 0
    resolved = det_noise_post.change_variance(freq, density, samples, dense_points=3_000_000)
    assert resolved["high"] == 0
    assert det_noise_post.change_noise(freq, density, samples, dense_points=10_000) \
        == pytest.approx(det_noise_post.change_noise(freq, density, samples, dense_points=3_000_000), rel=1e-3)


def test_split_too_low(tmp_path):
    freq, density = read_back(tmp_path, pin_like())
    with pytest.raises(measure.MeasureError, match="cross terms"):
        det_noise_post.change_noise(freq, density, levels(2, 1.3e-6, 4.5e-6), dense_points=300)


@pytest.mark.parametrize("length", [1e-6, 1e-4, 1e-2])
def test_flicker_scale_invariance(tmp_path, length):
    # For h/f, two adjacent means differ by 4 ln2 h in variance at any length
    h = 1e-9
    freq, density = read_back(tmp_path, np.sqrt(h / FREQ))
    change = det_noise_post.change_noise(freq, density, [(0.0, -1.0, length), (length, 1.0, length)])
    assert change == pytest.approx(math.sqrt(4 * math.log(2) * h), rel=0.05)


def test_aperture_on_white(tmp_path):
    # A mean over a >> tau of exp(-|t| / tau) noise has the variance
    # 2 sigma^2 (tau / a) (1 - (tau / a) (1 - exp(-a / tau)))
    tau, sigma, aperture = 1 / (2 * np.pi * 20e6), 1e-3, 1e-6
    freq, density = read_back(tmp_path, lorentzian_density([(tau, sigma)]))
    ratio = tau / aperture
    expected = math.sqrt(2 * 2 * sigma**2 * ratio * (1 - ratio * (1 - math.exp(-1 / ratio))))
    points = det_noise_post.change_noise(freq, density, [(0.0, -1.0, 0.0), (10e-6, 1.0, 0.0)])
    means = det_noise_post.change_noise(freq, density, [(0.0, -1.0, aperture), (10e-6, 1.0, aperture)])
    assert points == pytest.approx(lorentzian_pair(sigma, tau, 10e-6), rel=0.01)
    assert means == pytest.approx(expected, rel=0.03)
    assert means < 0.25 * points


@pytest.mark.parametrize("samples, message", [
    ([(0.0, -1.0, 0.0), (1e-6, 0.999, 0.0)], "sum to"),
    ([(0.0, 1.0, 0.0)], "sum to"),
    ([], "no samples"),
    ([(0.0, -1.0, 0.0), (0.0, 1.0, 0.0)], "cancel"),
    ([(0.0, -1.0, -1e-6), (1e-6, 1.0, 0.0)], "aperture"),
    ([(0.0, -1.0), (1e-6, 1.0)], "sample 1"),
    ([(0.0, -1.0, 0.0), (math.nan, 1.0, 0.0)], "finite"),
])
def test_change_pattern_faults(samples, message):
    with pytest.raises(measure.MeasureError, match=message):
        det_noise_post.change_noise(FREQ, pin_like(), samples)


@pytest.mark.parametrize("fault", ["negative", "falling", "short", "lengths", "infinite", "zero_frequency"])
def test_change_spectrum_faults(fault):
    freq, density = FREQ.copy(), pin_like()
    if fault == "negative":
        density[40] = -1e-9
    elif fault == "falling":
        freq[[80, 81]] = freq[[81, 80]]
    elif fault == "short":
        freq, density = freq[:1], density[:1]
    elif fault == "lengths":
        density = density[:-1]
    elif fault == "infinite":
        density[10] = np.inf
    elif fault == "zero_frequency":
        freq[0] = 0.0
    with pytest.raises(measure.MeasureError, match="spectrum"):
        det_noise_post.change_noise(freq, density, levels(1, 1.3e-6, 4.5e-6))


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault", ["no_spectrum", "no_params", "no_vdd", "garbled", "empty_line",
                                   "empty_file", "negative", "falling", "zero_frequency", "poor_fit"])
def test_faults(tmp_path, capsys, fault):
    write_run(tmp_path, pin_like(), pin_like())
    spectrum = tmp_path / "noise_out.txt"
    lines = spectrum.read_text().splitlines(keepends=True)
    if fault == "no_spectrum":
        spectrum.unlink()
    elif fault == "no_params":
        (tmp_path / "params.txt").unlink()
    elif fault == "no_vdd":
        (tmp_path / "params.txt").write_text("band_ghz = 2.3\n")
    elif fault == "garbled":
        lines[50] = lines[50].replace("e-", "x-", 1)
    elif fault == "empty_line":
        lines.insert(60, "\n")
    elif fault == "empty_file":
        lines = []
    elif fault == "negative":
        lines[70] = f" {FREQ[70]:.10e}  -1.0e-07 \n"
    elif fault == "falling":
        lines[80], lines[81] = lines[81], lines[80]
    elif fault == "zero_frequency":
        lines[0] = " 0.0000000000e+00  1.0e-06 \n"
    elif fault == "poor_fit":
        # A notch at 1 MHz that no sum of Lorentzians can follow
        density = pin_like() * np.where(np.abs(np.log10(FREQ / 1e6)) < 0.2, 0.2, 1.0)
        lines = [f" {f:.10e}  {d:.10e} \n" for f, d in zip(FREQ, density)]
    if fault not in ("no_spectrum", "no_params", "no_vdd"):
        spectrum.write_text("".join(lines))

    assert measure.run(det_noise_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
    assert not (tmp_path / "det_noise_components.txt").exists()
