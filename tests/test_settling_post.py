# ==============================================================================
# test_settling_post.py  Band-switch settling time
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import settling_post  # noqa: E402

FREQ = 3.5e9


def write_run(folder, gain_db, tau=8e-9, step_db=-3.0, stop=85e-9, switch=5e-9):
    """A tone whose gain steps by step_db at the switch and then recovers
    exponentially with time constant tau towards gain_db."""
    time = np.arange(0, stop + 1e-15, 4e-12)
    settled = 10 ** (gain_db / 20)
    error_db = np.where(time < switch, 0.0, step_db * np.exp(-(time - switch) / tau))
    amplitude = settled * 10 ** (error_db / 20) * 6.325e-3 / 2
    emf = 6.325e-3 * np.sin(2 * np.pi * FREQ * time)
    output = amplitude * np.sin(2 * np.pi * FREQ * time)
    np.savetxt(folder / "fn.txt", np.column_stack([time, output, time, emf]))
    (folder / "params.txt").write_text(f"band_ghz = 3.5\nt_switch = {switch}\nt_stop = {stop}\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_settling_time_of_an_exponential(tmp_path, tau):
    write_run(tmp_path, 14.0, tau=tau)
    figures = settling_post.evaluate(tmp_path)
    assert figures["settled_gain_db"] == pytest.approx(14.0, abs=0.01)
    # 3 dB falls to 0.1 dB after tau * ln(30); windows end on a 1 ns grid
    expected = tau * np.log(30)
    assert expected - 1.5e-9 < figures["settling_ns"] * 1e-9 < expected + 1.5e-9


def test_no_step_settles_at_once(tmp_path):
    write_run(tmp_path, 12.0, step_db=0.0)
    assert settling_post.evaluate(tmp_path)["settling_ns"] == 0.0


def test_rising_and_falling_steps_give_the_same_time(tmp_path):
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    write_run(tmp_path / "up", 14.0, step_db=-3.0)
    write_run(tmp_path / "down", 14.0, step_db=3.0)
    up = settling_post.evaluate(tmp_path / "up")["settling_ns"]
    down = settling_post.evaluate(tmp_path / "down")["settling_ns"]
    assert up == pytest.approx(down, abs=1.0)


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------
def test_unsettled_run_fails(tmp_path):
    write_run(tmp_path, 14.0, tau=60e-9)
    with pytest.raises(measure.MeasureError):
        settling_post.evaluate(tmp_path)


def test_missing_and_garbled_input_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settling_post.evaluate(tmp_path)
    write_run(tmp_path, 14.0)
    (tmp_path / "params.txt").write_text("band_ghz = 3.5\nt_switch = 5n?\nt_stop = 85e-9\n")
    with pytest.raises(measure.MeasureError):
        settling_post.evaluate(tmp_path)
