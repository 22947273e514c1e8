# ==============================================================================
# test_bracket.py  Signed-off figures beside the kit-ng netlist
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bracket  # noqa: E402
from runs import measure  # noqa: E402


def values(gain=14.0, match=-10.0, noise=2.5, tank=1.0):
    found = {}
    for corner, band in bracket.places():
        where = f"{corner} band_ghz={band}"
        found[("gain", where)] = gain
        found[("input_match", where)] = match
        found[("input_match_5g8", where)] = match
        found[("noise_figure", where)] = noise
        found[("tank_centre", where)] = tank
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value, least, greatest, expected", [
    (7.5, 8, 20, -0.5),
    (20.25, 8, 20, 0.25),
    (-6.8, None, -8, 1.2),
    (-9.0, None, -8, 0.0),
    (-8.5, -8, 8, -0.5),
])
def test_miss_is_signed_distance_outside(value, least, greatest, expected):
    assert bracket.miss(value, least, greatest) == pytest.approx(expected)


def test_compare_marks_only_the_kit_ng_misses():
    kit = values(match=-7.0)
    lines = bracket.compare(values(), kit)
    missed = {(row, band) for row, corner, band, a, b, amount in lines if amount}
    assert missed == {("input_match_5g8", "5.8")}
    # the 5.8 GHz row alone, one line a corner
    assert sum(1 for line in lines if line[0] == "input_match_5g8") == 4
    text = bracket.table(lines)
    assert "-10.00 / -7.00 (misses by 1.00)" in text
    assert "14.00 / 14.00" in text


# ------------------------------------------------------------------------------
# Faulty input
# ------------------------------------------------------------------------------
def test_missing_figure_fails():
    kit = values()
    del kit[("noise_figure", "slow_hot band_ghz=5.8")]
    with pytest.raises(measure.MeasureError):
        bracket.compare(values(), kit)


@pytest.mark.parametrize("text", [
    "",
    "name,place\ngain,typical\n",
    "row,where,value,unit,netlist\ngain,typical band_ghz=2.3,fourteen,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        bracket.read_values(path)


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typical band_ghz=2.3,14.5,dB,schematic\n")
    assert bracket.read_values(path) == {("gain", "typical band_ghz=2.3"): 14.5}
