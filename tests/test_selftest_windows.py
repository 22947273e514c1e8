# ==============================================================================
# test_selftest_windows.py  Self-test windows from a known readings table
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import selftest_windows as windows  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "selftest_known.csv"

# In the known table every band reads raw_db -3 dB with 2048 input codes, and
# its S21 is 13 dB plus the match term of 1.0 dB (typical, slow_cold), 1.5 dB
# (slow_hot) and 0.5 dB (fast_cold). The lower limit takes the largest offset,
# -16.5 dB, so 8 - 16.5 dB plus the quantization rise: 146 over 1024, where
# 145 would leave the rise out or take it with the wrong sign. The upper
# limit takes the smallest offset, -17.5 dB, so 20 - 17.5 dB less the fall:
# 1819, where 1820 would leave the fall out and 1822 reverse it.
LOWER = 146
UPPER = 1819
GUARD = 1533


def known_text():
    return KNOWN.read_text()


def write(folder, text):
    (folder / "tb").mkdir(exist_ok=True)
    path = folder / "tb" / "selftest_readings.csv"
    path.write_text(text)
    return path


def own_rows(text, corner, match):
    """The table with the match term of the four own states at one corner
    set to match, and S21 moved with it."""
    own = {"2.3": "7", "2.5": "3", "3.5": "1", "5.8": "0"}
    lines = []
    for line in text.splitlines():
        fields = line.split(",")
        if len(fields) == 7 and fields[0] == corner and fields[1] == "states" and own.get(fields[3]) == fields[2]:
            if fields[5] == "match_db":
                fields[6] = f"{match:.10g}"
            elif fields[5] == "s21_db":
                fields[6] = f"{13.0 + match:.10g}"
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


def set_pins(text, corner, code, tone, pins, separation=None):
    """The table with one state's pins ratio at one tone set to pins (match
    1.0 dB) and, when given, the corner's printed pair separation."""
    lines = []
    for line in text.splitlines():
        fields = line.split(",")
        if len(fields) == 7 and fields[:4] == [corner, "states", code, tone] and fields[5] in ("pins_db", "s21_db"):
            fields[6] = f"{pins if fields[5] == 'pins_db' else pins + 1.0:.10g}"
        if separation is not None and fields[:2] == [corner, "states"] and fields[5] == "pair_separation_db":
            fields[6] = f"{separation:.10g}"
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_windows():
    _, terms, limits, pair, cases = windows.derive(KNOWN)
    for tone in windows.TONES:
        assert limits[tone]["lower"] == LOWER
        assert limits[tone]["upper"] == UPPER
        assert limits[tone]["sure_low"] == pytest.approx(9.06, abs=0.01)
        assert limits[tone]["sure_high"] == pytest.approx(18.99, abs=0.01)
    assert terms[("2.3", "slow_hot")]["offset"] == pytest.approx(-17.5, abs=1e-9)
    assert terms[("2.3", "fast_cold")]["offset"] == pytest.approx(-16.5, abs=1e-9)
    assert terms[("3.5", "typical")]["compression"] == pytest.approx(-0.2, abs=1e-9)
    assert terms[("3.5", "typical")]["din_codes"] == pytest.approx(2048.0, rel=1e-9)


def test_known_pair_guard():
    _, _, _, pair, cases = windows.derive(KNOWN)
    assert pair["guard"] == GUARD
    assert pair["least"] == pytest.approx(3.5)
    assert set(pair["separations"].values()) == {3.5}
    _, good_margin, stuck_margin = windows.pair_margins(pair)
    assert good_margin == pytest.approx(stuck_margin, abs=0.01)
    assert good_margin > 1.6


def test_quantization():
    rise, fall = windows.quantization(100, 0.5)
    assert rise == pytest.approx(10 * math.log10(1.02 / 0.99), abs=1e-12)
    assert fall == pytest.approx(10 * math.log10(0.98 / 1.01), abs=1e-12)
    with pytest.raises(windows.WindowError):
        windows.quantization(100, 0.005)


def test_known_cases():
    _, _, _, _, cases = windows.derive(KNOWN)
    by_name = {case["name"]: case for case in cases}
    for corner in windows.CORNERS:
        assert by_name[f"{corner}_good"]["expect"] == 0
        assert by_name[f"{corner}_s2_off"]["expect"] == 0b0011
        assert [check for check, _ in by_name[f"{corner}_s2_off"]["caught"]] == ["pair"]
        assert by_name[f"{corner}_s0_on"]["expect"] == 0b1000
        assert by_name[f"{corner}_s0_on"]["wrong"] == 0b1000
        assert by_name[f"{corner}_s2_on"]["wrong"] == 0b1110
    assert by_name["edge_lower"]["expect"] == 0b1010
    assert by_name["pair_edge_outside"]["expect"] == 0b0011


# ------------------------------------------------------------------------------
# Reference judgement at its edges
# ------------------------------------------------------------------------------

LIMITS = {tone: {"lower": LOWER, "upper": UPPER} for tone in windows.TONES}


def coded(changes):
    return [(4000 - din, 4000 - dout) for din, dout in changes]


# Cross readings of 10 codes out for 1000 in keep the pair check well clear
@pytest.mark.parametrize("changes, expect", [
    ([(1024, 146), (1024, 145), (1024, 1819), (1024, 1820), (1000, 10), (1000, 10)], 0b1010),
    ([(1024, 145), (1024, 146), (1024, 1820), (1024, 1819), (1000, 10), (1000, 10)], 0b0101),
    ([(7, 5), (8, 5), (8, 5), (8, 5), (1000, 10), (1000, 10)], 0b0001),
    ([(1024, 500), (1024, 500), (1024, 500), (1024, 500), (7, 10), (1000, 10)], 0b0011),
    ([(1024, 500), (1024, 500), (1024, 500), (1024, 500), (1000, 10), (1000, 7)], 0b0011),
])
def test_judge_windows(changes, expect):
    fail, _ = windows.judge(4000, 4000, coded(changes), LIMITS, GUARD)
    assert fail == expect


def test_judge_pair_edge():
    # out_a out_d SCALE >= GUARD out_b out_c with every input 1000
    out_a, out_d, out_c = 1500, 1400, 700
    out_b = out_a * out_d * 1024 // (GUARD * out_c)
    inside = [(1000, out_a), (1000, out_d), (1000, 500), (1000, 500), (1000, out_b), (1000, out_c)]
    outside = inside[:4] + [(1000, out_b + 1), (1000, out_c)]
    assert windows.judge(4000, 4000, coded(inside), LIMITS, GUARD)[0] == 0
    assert windows.judge(4000, 4000, coded(outside), LIMITS, GUARD)[0] == 0b0011


# ------------------------------------------------------------------------------
# Worst corner in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("high, low", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot"),
                                       ("typical", "slow_cold"), ("slow_cold", "typical")])
def test_worst_corner_either_order(tmp_path, high, low):
    text = known_text()
    for corner in windows.CORNERS:
        text = own_rows(text, corner, 1.0)
    text = own_rows(own_rows(text, high, 1.5), low, 0.5)
    _, _, limits, _, _ = windows.derive(write(tmp_path, text))
    assert limits["2.3"]["lower"] == LOWER
    assert limits["5.8"]["upper"] == UPPER


@pytest.mark.parametrize("corner", ["slow_cold", "fast_cold"])
def test_least_separation_either_corner(tmp_path, corner):
    # 111 at 2.5 GHz 1 dB higher at one corner leaves 2.5 dB there
    text = set_pins(known_text(), corner, "7", "2.5", 12.0, separation=2.5)
    _, _, _, pair, _ = windows.derive(write(tmp_path, text))
    assert pair["corner"] == corner
    assert pair["separations"][corner] == pytest.approx(2.5)
    assert 10 * math.log10(pair["guard"] / 1024) == pytest.approx(1.25, abs=0.02)


# ------------------------------------------------------------------------------
# Faulty tables
# ------------------------------------------------------------------------------

def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(start))
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("corner,bench,code", "corner,bench,state"), "header"),
    (lambda t: t.replace("# known-answer case in the format of tools/selftest_runs.py\n", ""), "selftest_runs"),
    (lambda t: replace_line(t, "typical,states,7,2.3,,s21_db", "typical,states,7,2.3,,s21_db,abc"), "not a number"),
    (lambda t: replace_line(t, "typical,states,7,2.3,,s21_db", "typical,states,7,2.3,,s21_db,nan"), "nan"),
    (lambda t: replace_line(t, "slow_hot,states,3,2.5,,s21_db", None), "lack slow_hot"),
    (lambda t: replace_line(t, "fast_cold,selftest_detector,0,5.8,-25,din_mv", None), "lack fast_cold"),
    (lambda t: t + "typical,states,,,,supply_v,1.2\n", "twice"),
    (lambda t: t + "ss_hot,states,,,,supply_v,1.2\n", "unknown corner"),
    (lambda t: t + "typical,states,9,2.3,,s21_db,1\n", "code"),
    (lambda t: t + "typical,states,1,2.4,,s21_db,1\n", "tone"),
    (lambda t: t + "typical,states,1,2.3,,s21 db,1\n", "garbled"),
    (lambda t: t + "typical,states,1,2.3,,s21_db\n", "fields"),
    (lambda t: replace_line(t, "slow_cold,selftest_detector,3,2.5,-25,raw_db",
                            "slow_cold,selftest_detector,3,2.5,-25,raw_db,-2"), "10 log10"),
    (lambda t: replace_line(t, "typical,selftest_detector,1,3.5,-25,reading_db",
                            "typical,selftest_detector,1,3.5,-25,reading_db,8.9"), "conversion ratio"),
    (lambda t: set_pins(t, "fast_cold", "7", "2.5", 12.0), "pair_separation_db"),
])
def test_faulty_tables_fail(tmp_path, edit, message):
    path = write(tmp_path, edit(known_text()))
    with pytest.raises(windows.WindowError, match=message):
        windows.derive(path)


def test_small_input_change_fails(tmp_path):
    # 3 mV is 10 codes at 1.2 V, under twice the floor of 8 codes
    lines = []
    for line in known_text().splitlines():
        fields = line.split(",")
        if fields[:6] == ["slow_hot", "selftest_detector", "7", "2.3", "-25", "din_mv"]:
            fields[6] = "3"
        if fields[:6] == ["slow_hot", "selftest_detector", "7", "2.3", "-25", "dout_mv"]:
            fields[6] = f"{3 * 10 ** -0.3:.10g}"
        lines.append(",".join(fields))
    with pytest.raises(windows.WindowError, match="twice the floor"):
        windows.derive(write(tmp_path, "\n".join(lines) + "\n"))


def test_overlapping_pair_is_reported(tmp_path):
    # No separation at fast_cold: its good part reads as a stuck S2
    text = set_pins(known_text(), "fast_cold", "7", "2.5", 14.5, separation=0.0)
    _, _, _, pair, _ = windows.derive(write(tmp_path, text))
    _, good_margin, stuck_margin = windows.pair_margins(pair)
    assert good_margin < 0 and stuck_margin < 0
    assert pair["good_least"] < pair["stuck_greatest"]


def test_missing_table_fails(tmp_path):
    with pytest.raises(windows.WindowError, match="cannot be read"):
        windows.derive(tmp_path / "tb" / "selftest_readings.csv")


# ------------------------------------------------------------------------------
# Generated files
# ------------------------------------------------------------------------------

def test_main_writes_generated_files(tmp_path):
    for folder in ("tb", "rtl", "doc"):
        (tmp_path / folder).mkdir()
    write(tmp_path, known_text())
    assert windows.main([str(tmp_path)]) == 0
    include = (tmp_path / "rtl" / "selftest_windows.svh").read_text()
    assert "Generated by tools/selftest_windows.py" in include
    assert "# no run" not in include and "//   no run" in include
    assert f"localparam int LOWER_3G5    = {LOWER};" in include
    assert f"localparam int PAIR_GUARD   = {GUARD};" in include
    cases = (tmp_path / "tb" / "selftest_cases.svh").read_text()
    assert "Generated by tools/selftest_windows.py" in cases
    assert cases.count("set_case(") == 4 * 7 + 6


def test_main_fails_and_writes_nothing(tmp_path):
    for folder in ("tb", "rtl", "doc"):
        (tmp_path / folder).mkdir()
    write(tmp_path, known_text().replace("typical,states,,,,supply_v,1.2\n", ""))
    assert windows.main([str(tmp_path)]) == 1
    assert not (tmp_path / "rtl" / "selftest_windows.svh").exists()
    assert not (tmp_path / "tb" / "selftest_cases.svh").exists()
