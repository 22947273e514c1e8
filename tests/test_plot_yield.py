# ==============================================================================
# test_plot_yield.py  Reader of the yield runs behind doc/yield.png
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plot_yield  # noqa: E402

SAMPLE = """yield figures
in_window = 1
worst_error_pct = 5.78
error_2g3_pct = 5.2
error_2g5_pct = 5.78
error_3g5_pct = -4.95
error_5g8_pct = 3.9
"""


def test_sample_read():
    errors, inside = plot_yield.read_sample(SAMPLE)
    assert inside == 1
    assert errors == {"2g3": 5.2, "2g5": 5.78, "3g5": -4.95, "5g8": 3.9}


@pytest.mark.parametrize("text", [
    SAMPLE.replace("error_3g5_pct = -4.95\n", ""),
    SAMPLE.replace("in_window = 1", "in_window = 0.5"),
    SAMPLE.replace("5.2", "five"),
    "",
])
def test_bad_sample_fails(text):
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_sample(text)


def test_runs_need_both_corners(tmp_path):
    run = tmp_path / "slow_hot_vdd_1.08_sample_1"
    run.mkdir()
    (run / "command.log").write_text(SAMPLE)
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_runs(tmp_path)

    other = tmp_path / "fast_cold_vdd_1.08_sample_1"
    other.mkdir()
    (other / "command.log").write_text(SAMPLE.replace("in_window = 1", "in_window = 0"))
    samples = plot_yield.read_runs(tmp_path)
    assert [inside for _, inside in samples["slow_hot"]] == [1]
    assert [inside for _, inside in samples["fast_cold"]] == [0]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_runs(tmp_path / "none")
