# ==============================================================================
# test_selftest_noise.py  Log reading and corner choice of the noise bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import selftest_noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PREFIX = "fringe_slow_hot"
GOOD   = 200
STUCK  = 100

LOG = """pin noise from det_noise_components.txt: 8 processes, in 0.8103 mV rms, out 0.8103 mV rms
corner fringe_slow_hot: seed 7102, 200 good and 100 stuck-switch sequences a case
noise_good_fails = 89
noise_stuck_passes = 16
noise_sequences = 800
noise_good_band_fails = 70 52 0 4
noise_stuck_case_passes fringe_slow_hot_s0_off = 0
noise_stuck_case_passes fringe_slow_hot_s0_on = 0
noise_stuck_case_passes fringe_slow_hot_s1_off = 0
noise_stuck_case_passes fringe_slow_hot_s1_on = 0
noise_stuck_case_passes fringe_slow_hot_s2_off = 16
noise_stuck_case_passes fringe_slow_hot_s2_on = 0
tb/selftest_noise_tb.sv:468: $finish called at 37040250000 (1ps)
"""


def write(tmp_path, text):
    path = tmp_path / "selftest_noise.log"
    path.write_text(text)
    return path


def read(tmp_path, text):
    return selftest_noise.read_log(write(tmp_path, text), PREFIX, GOOD, STUCK)


def test_figures(tmp_path):
    figures = read(tmp_path, LOG)
    assert figures["noise_good_fails"] == 89
    assert figures["noise_stuck_passes"] == 16
    assert figures["noise_sequences"] == 800
    assert figures["noise_good_fail_share"] == pytest.approx(0.445)
    assert figures["noise_stuck_pass_share"] == pytest.approx(16 / 600)
    assert [figures[f"noise_good_fails_{band}"] for band in ("2g3", "2g5", "3g5", "5g8")] == [70, 52, 0, 4]
    assert figures["noise_stuck_passes_s2_off"] == 16
    assert figures["noise_stuck_passes_s0_on"] == 0


@pytest.mark.parametrize("dropped", [
    "noise_good_fails =",
    "noise_stuck_passes =",
    "noise_sequences =",
    "noise_good_band_fails =",
    "noise_stuck_case_passes fringe_slow_hot_s2_on =",
    "$finish called",
])
def test_missing_line(tmp_path, dropped):
    text = "\n".join(line for line in LOG.splitlines() if dropped not in line)
    with pytest.raises(MeasureError):
        read(tmp_path, text)


@pytest.mark.parametrize("old, new", [
    ("noise_good_fails = 89", "noise_good_fails = 89x"),
    ("noise_good_fails = 89", "noise_good_fails = -1"),
    ("noise_good_band_fails = 70 52 0 4", "noise_good_band_fails = 70 52 0"),
    ("fringe_slow_hot_s0_on = 0", "fringe_typical_s0_on = 0"),
    ("noise_sequences = 800", "noise_sequences = 800\nnoise_sequences = 800"),
    ("noise_sequences = 800", "noise_sequences = 700"),
    ("noise_good_fails = 89", "noise_good_fails = 201"),
    ("noise_stuck_passes = 16", "noise_stuck_passes = 15"),
    ("pin noise", "error: noise file det_noise_components.txt cannot be opened\npin noise"),
])
def test_garbled_line(tmp_path, old, new):
    assert old in LOG
    with pytest.raises(MeasureError):
        read(tmp_path, LOG.replace(old, new, 1))


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        selftest_noise.read_log(tmp_path / "absent.log", PREFIX, GOOD, STUCK)


def test_case_prefix():
    assert selftest_noise.case_prefix("fringe", "slow_hot") == "fringe_slow_hot"
    assert selftest_noise.case_prefix("kit_ng", "typical") == "kit_ng_typical"


@pytest.mark.parametrize("bound, corner", [
    ("kit", "typical"),
    ("fringe", "tt"),
    ("", "typical"),
])
def test_unknown_case_prefix(bound, corner):
    with pytest.raises(MeasureError):
        selftest_noise.case_prefix(bound, corner)


def test_corner_name():
    assert selftest_noise.corner_name({"SIGNOFF_CORNER": "fast_cold"}) == "fast_cold"
    with pytest.raises(MeasureError, match="not set"):
        selftest_noise.corner_name({})
    with pytest.raises(MeasureError, match="none of"):
        selftest_noise.corner_name({"SIGNOFF_CORNER": "ss"})


def test_seeds_fixed_and_distinct():
    seeds = {(bound, corner): selftest_noise.seed(bound, corner)
             for bound in selftest_noise.BOUNDS for corner in selftest_noise.CORNERS}
    assert len(set(seeds.values())) == len(seeds)
    assert selftest_noise.seed("fringe", "slow_hot") == seeds[("fringe", "slow_hot")]
    with pytest.raises(MeasureError):
        selftest_noise.seed("kit", "typical")
