# ==============================================================================
# test_fringe_compare.py  Merged against per-finger extraction figures
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import fringe_compare  # noqa: E402
from runs import measure  # noqa: E402


def band(centre, s11, s21):
    return {"centre_ghz": centre, "s11_db": s11, "s21_db": s21}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_differences_are_merged_less_per_finger():
    result = fringe_compare.differences({"5.8": band(5.829, -9.5, 14.2)},
                                        {"5.8": band(5.8, -9.9, 14.0)})
    assert result["5.8"]["centre_pct"] == pytest.approx(0.5, abs=1e-9)
    assert result["5.8"]["s11_db"] == pytest.approx(0.4)
    assert result["5.8"]["s21_db"] == pytest.approx(0.2)
    assert fringe_compare.misses(result) == ["s11_db +0.4 at 5.8 GHz (limit 0.3)"]


@pytest.mark.parametrize("order", [("2.3", "5.8"), ("5.8", "2.3")])
def test_worst_takes_the_larger_magnitude_in_either_order(order):
    values = {"2.3": band(2.3 * 0.996, -10, 14), "5.8": band(5.8 * 1.002, -10.2, 13.9)}
    reference = {"2.3": band(2.3, -10, 14), "5.8": band(5.8, -10, 14)}
    result = fringe_compare.differences({key: values[key] for key in order},
                                        {key: reference[key] for key in order})
    found = fringe_compare.worst(result)
    assert found["centre_pct"][1] == "2.3" and found["centre_pct"][0] == pytest.approx(-0.4)
    assert found["s11_db"][1] == "5.8" and found["s11_db"][0] == pytest.approx(-0.2)
    assert fringe_compare.misses(result) == []


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------
def test_unlike_band_states_fail():
    with pytest.raises(measure.MeasureError):
        fringe_compare.differences({"2.3": band(2.3, -10, 14)}, {"2.5": band(2.5, -10, 14)})
    with pytest.raises(measure.MeasureError):
        fringe_compare.differences({}, {})


@pytest.mark.parametrize("text", [
    "s11_db = -9.5\n",
    "s11_db = -9.5\ns21_db = 1.2x\n",
    "s11_db = -9.5\ns21_db = 14\ns21_db = 14.1\n",
])
def test_missing_garbled_or_repeated_figure_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27\n" + text)
    with pytest.raises(measure.MeasureError):
        fringe_compare.figures(path, ["s11_db", "s21_db"])


def test_figures_read_among_other_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000\ns21_db = 1.2715e+01\ns11_db = -6.93e+00\n")
    assert fringe_compare.figures(path, ["s11_db", "s21_db"]) == {"s11_db": -6.93, "s21_db": 12.715}


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fringe_compare.figures(tmp_path / "none.log", ["s21_db"])
