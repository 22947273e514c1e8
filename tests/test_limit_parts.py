# ==============================================================================
# test_limit_parts.py  Trim search and netlist edits of the limit parts
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import limit_parts  # noqa: E402
from measure import MeasureError  # noqa: E402


def line(trim):
    """S21 rising 5 dB for each step of trim, 14 dB at the product."""
    return 14.0 + 5.0 * trim


def test_knob_ends():
    assert limit_parts.knob(0.0) == (10.0, 1.0)
    assert limit_parts.knob(-1.0) == pytest.approx((1.0, 1.0))
    assert limit_parts.knob(2.0) == pytest.approx((1000.0, 1.0))
    assert limit_parts.knob(3.0) == pytest.approx((1000.0, 2.0))
    with pytest.raises(MeasureError, match="outside"):
        limit_parts.knob(3.5)


@pytest.mark.parametrize("name", list(limit_parts.PARTS))
def test_search_finds_each_range(name):
    low, high = limit_parts.PARTS[name]
    trim, s21 = limit_parts.search(line, low, high, {})
    assert low <= s21 <= high
    assert s21 == line(trim)
    assert (low - 14.0) / 5.0 <= trim <= (high - 14.0) / 5.0


def test_search_shares_runs():
    known = {}
    limit_parts.search(line, 19.8, 20.0, known)
    first = len(known)
    limit_parts.search(line, 20.0, 20.5, known)
    assert len(known) - first <= 2
    assert len(known) <= limit_parts.MAX_RUNS


def test_search_fails_when_falling():
    with pytest.raises(MeasureError, match="least trim"):
        limit_parts.search(lambda trim: 14.0 - 5.0 * trim, 19.8, 20.0, {})


def test_search_fails_out_of_reach():
    with pytest.raises(MeasureError, match="greatest trim"):
        limit_parts.search(lambda trim: 14.0 + trim, 19.8, 20.0, {})


def test_search_fails_on_a_fold():
    # Rises to 25 dB at trim 2, then falls back to 19.0 dB at the top
    fold = {limit_parts.TRIM_LOW: 0.0, limit_parts.TRIM_HIGH: 19.9}
    assert limit_parts.search(lambda trim: fold.get(trim, 25.0), 19.8, 20.0, dict(fold))[1] == 19.9
    with pytest.raises(MeasureError, match="falls"):
        limit_parts.search(lambda trim: 25.0, 19.8, 20.0, {-1.5: 0.0, 3.0: 21.0, 1.0: 10.0, 0.0: 21.0})


def test_search_bounded():
    # A step that no bisection lands inside
    with pytest.raises(MeasureError, match="in 6 runs"):
        limit_parts.search(lambda trim: 0.0 if trim < 0.123456789 else 30.0, 19.8, 20.0, {}, max_runs=6)


NETLIST = """.subckt lna_bias ibias test vb1 vcas vbn vbd vdd vss
xp0 pref pref vdd vdd sg13_lv_pmos w=12u l=1u ng=6
+ ad=2.28p as=2.88p pd=14.28u ps=18.88u
xp1 vb1r pref vdd vdd sg13_lv_pmos w=32u l=1u ng=16
+ ad=6.08p as=6.68p pd=38.08u ps=42.68u
.ends lna_bias
"""


def test_feed_widened():
    text = limit_parts.trimmed_netlist(NETLIST, 2.0)
    assert "w=6.4e-05 l=1u ng=16" in text
    assert "ad=1.216e-11 as=1.336e-11 pd=7.616e-05 ps=8.536e-05" in text
    assert "xp0 pref pref vdd vdd sg13_lv_pmos w=12u" in text
    assert limit_parts.trimmed_netlist(NETLIST, 1.0) == NETLIST


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("xp1 vb1r", "xp1 vb1x"), "holds 0"),
    (NETLIST.replace("xp0 pref pref", "xp0 vb1r pref"), "holds 2"),
    (NETLIST.replace("ad=6.08p ", ""), "no ad"),
])
def test_feed_faults(text, message):
    with pytest.raises(MeasureError, match=message):
        limit_parts.trimmed_netlist(text, 2.0)
