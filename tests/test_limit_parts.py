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


def test_knob_path():
    # Q alone, then Lt towards the centring ratio, then Q, then the switches
    assert limit_parts.knob(0.0, 0.9) == (10.0, 1.0, 1.0)
    assert limit_parts.knob(-1.0, 0.9) == pytest.approx((1.0, 1.0, 1.0))
    assert limit_parts.knob(0.5, 0.9) == pytest.approx((10.0, 0.95, 1.0))
    assert limit_parts.knob(1.0, 1.1) == pytest.approx((10.0, 1.1, 1.0))
    assert limit_parts.knob(2.0, 1.1) == pytest.approx((100.0, 1.1, 1.0))
    assert limit_parts.knob(3.0, 0.9) == pytest.approx((1000.0, 0.9, 1.0))
    assert limit_parts.knob(3.5, 1.1) == pytest.approx((1000.0, 1.1, 2.5))
    assert limit_parts.knob(4.0, 0.9) == pytest.approx((1000.0, 0.9, 4.0))


def test_knob_continuous():
    for joint in (0.0, limit_parts.CENTRE_TRIM, limit_parts.Q_TRIM):
        below = limit_parts.knob(joint - 1e-9, 0.8)
        above = limit_parts.knob(joint + 1e-9, 0.8)
        assert below == pytest.approx(above, rel=1e-6)


@pytest.mark.parametrize("trim, centred, message", [
    (4.5, 1.0, "outside"),
    (-2.0, 1.0, "outside"),
    (1.0, 0.0, "not positive"),
    (1.0, float("nan"), "not positive"),
])
def test_knob_faults(trim, centred, message):
    with pytest.raises(MeasureError, match=message):
        limit_parts.knob(trim, centred)


def test_pin_term():
    # A matched input carries the whole wave, a short none of it
    assert limit_parts.pin_term(0j) == pytest.approx(0.0)
    assert limit_parts.pin_term(-0.5 + 0j) == pytest.approx(-6.0206, abs=1e-4)
    assert limit_parts.pin_term(0.5j) == pytest.approx(0.9691, abs=1e-4)
    with pytest.raises(MeasureError, match="passive"):
        limit_parts.pin_term(1.0 + 0j)


def test_compression_sign():
    # S21 20 dB, pin term -2 dB: small-signal pin ratio 22 dB
    assert limit_parts.compression(20.0, -2.0, 21.6) == pytest.approx(0.4)
    assert limit_parts.compression(20.0, 2.0, 18.0) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="S21"):
        limit_parts.compression(float("nan"), 0.0, 18.0)


def test_centring():
    # A peak 4.35 % low needs 8.5 % less inductance, a peak high needs more
    assert limit_parts.centring(2.2, 2.3) == pytest.approx(0.91493, abs=1e-5)
    assert limit_parts.centring(2.4, 2.3) == pytest.approx(1.08885, abs=1e-5)
    with pytest.raises(MeasureError, match="tank peak"):
        limit_parts.centring(0.0, 2.3)
    with pytest.raises(MeasureError, match="band centre"):
        limit_parts.centring(2.2, -2.3)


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


CORE = (ROOT / "tests" / "cases" / "model_core.spice").read_text()


def switch_widths(netlist):
    """w, ad, pd and l of each switch of the small core."""
    lines = netlist.splitlines()
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in ("XM0", "XM1", "XM7"):
            text = " ".join([line] + [lines[index + 1]] * lines[index + 1].startswith("+"))
            values = dict(word.split("=") for word in text.replace("+", " ").split() if "=" in word)
            found[words[0]] = {key: limit_parts.blocks.spice_number(values[key], key)
                               for key in ("w", "ad", "pd", "l")}
    return found


@pytest.mark.parametrize("band, widened", [
    (2.3, {"XM0", "XM1", "XM7"}),
    (2.5, {"XM0", "XM1"}),
    (3.5, {"XM0"}),
    (5.8, set()),
])
def test_switches_widened(band, widened):
    before = switch_widths(CORE)
    after = switch_widths(limit_parts.widened_netlist(CORE, band, 2.5))
    for name in before:
        scale = 2.5 if name in widened else 1.0
        assert after[name]["w"] == pytest.approx(scale * before[name]["w"])
        assert after[name]["ad"] == pytest.approx(scale * before[name]["ad"])
        assert after[name]["pd"] == pytest.approx(scale * before[name]["pd"])
        assert after[name]["l"] == before[name]["l"]
    assert "w=240u" in limit_parts.widened_netlist(CORE, 2.3, 2.5)
    assert limit_parts.widened_netlist(CORE, 2.3, 1.0) == CORE


def test_resistor_scale():
    assert limit_parts.resistor_scale(1.0) == pytest.approx(1.0)
    assert limit_parts.resistor_scale(limit_parts.SWITCH_MAX) == pytest.approx(limit_parts.RESISTOR_MAX)


SERIES_CAP = CORE.replace("X30 tank vdd vss rppd l=8.2u w=4u b=0",
                          "X30 tank vdd vss rppd l=8.2u w=4u b=0\nX31 tank cfb cap_cmim l=8u w=8u\n"
                          "X32 cfb vss vss rppd l=1.6u w=2u b=0\nX33 vdd vss vss rppd l=3u w=2u b=0")


def resistor_lengths(netlist):
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] in ("X30", "X32", "X33"):
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = limit_parts.blocks.spice_number(values["l"], "l")
    return found


@pytest.mark.parametrize("band", [2.3, 5.8])
def test_tank_resistors_lengthened(band):
    # RL and the fixed capacitor's resistor lengthen, a resistor off the tank does not
    assert sorted(limit_parts.tank_resistors(SERIES_CAP)) == ["x30", "x32"]
    before = resistor_lengths(SERIES_CAP)
    after = resistor_lengths(limit_parts.widened_netlist(SERIES_CAP, band, 2.5))
    scale = limit_parts.resistor_scale(2.5)
    assert after["X30"] == pytest.approx(scale * before["X30"])
    assert after["X32"] == pytest.approx(scale * before["X32"])
    assert after["X33"] == before["X33"]


def test_tank_resistors_missing():
    with pytest.raises(MeasureError, match="no rppd"):
        limit_parts.tank_resistors(CORE.replace("X30 tank vdd vss rppd", "X30 tank vdd vss rhigh"))


@pytest.mark.parametrize("text, band, message", [
    (CORE, 3.0, "not a band centre"),
    (CORE.replace("ad=25.84p ", ""), 3.5, "no ad"),
    (CORE.replace("X11 en0 g0", "X11 en0 g1"), 3.5, "one switch on two enables"),
    (CORE.replace(".subckt lna_core", ".subckt lna_amp"), 3.5, "no subcircuit lna_core"),
])
def test_widen_faults(text, band, message):
    with pytest.raises(MeasureError, match=message):
        limit_parts.widened_netlist(text, band, 2.0)
