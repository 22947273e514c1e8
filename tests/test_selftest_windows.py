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

# The own states read 1026 output codes. At fast_cold, where the S21 pair
# separation is least (2.5 dB), the good part reads 726 and 815 codes across,
# 2.502 dB, or 2.482 dB with one code against it on each output change. A
# stuck S2 reads 0 dB, at most 0.0235 dB at slow_hot (1026 and 577 codes
# twice). The guard halfway, 1.253 dB, is 1366 over 1024. Leaving the code
# errors out gives the same guard, so both bounds are checked as well.
GUARD          = 1366
GOOD_LEAST     = 10 * math.log10(1025 * 1025 / (727 * 816))
STUCK_GREATEST = 10 * math.log10(1027 * 578 / (576 * 1025))


def known_text():
    return KNOWN.read_text()


def write(folder, text):
    (folder / "tb").mkdir(exist_ok=True)
    path = folder / "tb" / "selftest_readings.csv"
    path.write_text(text)
    return path


def own_rows(text, corner, match):
    """The table with the match term of the four own states at one corner
    set to match, and S21 and the printed pair separation moved with it."""
    own = {"2.3": "7", "2.5": "3", "3.5": "1", "5.8": "0"}
    rows = [line.split(",") for line in text.splitlines()]
    for fields in rows:
        if len(fields) == 7 and fields[0] == corner and fields[1] == "states" and own.get(fields[3]) == fields[2]:
            if fields[5] == "match_db":
                fields[6] = f"{match:.10g}"
            elif fields[5] == "s21_db":
                fields[6] = f"{13.0 + match:.10g}"

    s21 = {(fields[2], fields[3]): float(fields[6]) for fields in rows
           if fields[:2] == [corner, "states"] and fields[5] == "s21_db"}
    separation = (s21[("7", "2.3")] - s21[("7", "2.5")]) - (s21[("3", "2.3")] - s21[("3", "2.5")])
    for fields in rows:
        if fields[:2] == [corner, "states"] and fields[5] == "pair_separation_db":
            fields[6] = f"{separation:.10g}"
    return "\n".join(",".join(fields) for fields in rows) + "\n"


def set_s21(text, corner, code, tone, s21, separation=None):
    """The table with one state's S21 at one tone set to s21, its pins ratio
    moved with it, and, when given, the corner's printed pair separation."""
    rows = [line.split(",") for line in text.splitlines()]
    match = next(float(fields[6]) for fields in rows
                 if fields[:4] == [corner, "states", code, tone] and fields[5] == "match_db")
    lines = []
    for fields in rows:
        if len(fields) == 7 and fields[:4] == [corner, "states", code, tone] and fields[5] in ("pins_db", "s21_db"):
            fields[6] = f"{s21 if fields[5] == 's21_db' else s21 - match:.10g}"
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
    assert pair["least"] == pytest.approx(2.5)
    assert pair["corner"] == "fast_cold"
    assert pair["separations"] == pytest.approx({"typical": 3.5, "slow_cold": 3.5, "slow_hot": 4.5, "fast_cold": 2.5})
    assert pair["good_least"] == pytest.approx(GOOD_LEAST, abs=1e-9)
    assert pair["stuck_greatest"] == pytest.approx(STUCK_GREATEST, abs=1e-9)
    guard_db, good_margin, stuck_margin = windows.pair_margins(pair)
    assert guard_db == pytest.approx(10 * math.log10(GUARD / 1024), abs=1e-12)
    assert good_margin == pytest.approx(GOOD_LEAST - guard_db, abs=1e-9)
    assert stuck_margin == pytest.approx(guard_db - STUCK_GREATEST, abs=1e-9)


def test_pair_bounds():
    # Output changes of 1000, 500, 1000 and 1000 codes in slots a, b, c and d:
    # 10 log10(2), where 20 log10 would give 6.02 dB and a swapped sign -3.01
    steps = [(3000, 3000)] * 6
    for slot, dout in zip((windows.PAIR_A, windows.PAIR_B, windows.PAIR_C, windows.PAIR_D), (1000, 500, 1000, 1000)):
        steps[slot] = (3000, 4000 - dout)
    case = {"name": "bounds", "off_in": 4000, "off_out": 4000, "steps": steps}
    separation, least, greatest = windows.pair_bounds(case)
    assert separation == pytest.approx(3.0103, abs=1e-4)
    assert least == pytest.approx(10 * math.log10(999 * 999 / (501 * 1001)), abs=1e-12)
    assert greatest == pytest.approx(10 * math.log10(1001 * 1001 / (499 * 999)), abs=1e-12)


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


def test_known_codes():
    # At slow_hot the two cross readings have 0.5 dB less match term than the
    # own states, 1825 input codes for 2048, and S21 of 12 and 12.5 dB against
    # 14.5 dB, 577 and 647 output codes for 1026.
    _, _, _, _, cases = windows.derive(KNOWN)
    good = next(case for case in cases if case["name"] == "slow_hot_good")
    changes = [(good["off_in"] - on_in, good["off_out"] - on_out) for on_in, on_out in good["steps"]]
    assert changes == [(2048, 1026)] * 4 + [(1825, 577), (1825, 647)]


# ------------------------------------------------------------------------------
# Reference judgement at its edges
# ------------------------------------------------------------------------------

LIMITS = {tone: {"lower": LOWER, "upper": UPPER} for tone in windows.TONES}


def coded(changes):
    return [(4000 - din, 4000 - dout) for din, dout in changes]


# Cross readings of 8 to 10 output codes keep the pair check well clear
@pytest.mark.parametrize("changes, expect", [
    ([(1024, 146), (1024, 145), (1024, 1819), (1024, 1820), (1000, 10), (1000, 10)], 0b1010),
    ([(1024, 145), (1024, 146), (1024, 1820), (1024, 1819), (1000, 10), (1000, 10)], 0b0101),
    ([(7, 100), (8, 12), (8, 5), (8, 5), (1000, 8), (1000, 8)], 0b0001),
    ([(1024, 500), (1024, 500), (1024, 500), (1024, 500), (7, 10), (1000, 10)], 0b0011),
    ([(1024, 500), (1024, 500), (1024, 500), (1024, 500), (1000, 10), (1000, 7)], 0b0011),
])
def test_judge_windows(changes, expect):
    fail, _ = windows.judge(4000, 4000, coded(changes), LIMITS, GUARD)
    assert fail == expect


def test_judge_pair_edge():
    # out_a out_d SCALE >= GUARD out_b out_c, whatever the input changes
    out_a, out_d, out_c = 1500, 1400, 700
    out_b = out_a * out_d * 1024 // (GUARD * out_c)
    inside = [(1000, out_a), (1000, out_d), (1000, 500), (1000, 500), (1000, out_b), (1000, out_c)]
    outside = inside[:4] + [(1000, out_b + 1), (1000, out_c)]
    assert windows.judge(4000, 4000, coded(inside), LIMITS, GUARD)[0] == 0
    assert windows.judge(4000, 4000, coded(outside), LIMITS, GUARD)[0] == 0b0011
    moved = inside[:4] + [(600, out_b), (1900, out_c)]
    assert windows.judge(4000, 4000, coded(moved), LIMITS, GUARD)[0] == 0


def test_judge_pair_both_orders():
    # The two states exchanged turn the separation's sign, and fail
    good = [(1000, 1200), (1000, 1100), (1000, 500), (1000, 500), (1000, 300), (1000, 400)]
    exchanged = [(1000, 400), (1000, 300), (1000, 500), (1000, 500), (1000, 1100), (1000, 1200)]
    assert windows.judge(4000, 4000, coded(good), LIMITS, GUARD) == (0, [])
    assert windows.judge(4000, 4000, coded(exchanged), LIMITS, GUARD)[1] == [("pair", 0b0011)]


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


@pytest.mark.parametrize("corner, s21", [("slow_cold", 13.5), ("fast_cold", 12.5)])
def test_least_separation_either_corner(tmp_path, corner, s21):
    # 111 at 2.5 GHz raised at one corner leaves 2.0 dB there, least of all
    text = set_s21(known_text(), corner, "7", "2.5", s21, separation=2.0)
    _, _, _, pair, _ = windows.derive(write(tmp_path, text))
    assert pair["corner"] == corner
    assert pair["separations"][corner] == pytest.approx(2.0)
    assert 10 * math.log10(pair["guard"] / 1024) == pytest.approx(1.0, abs=0.02)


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
    (lambda t: set_s21(t, "fast_cold", "7", "2.5", 13.0), "pair_separation_db"),
    (lambda t: replace_line(t, "slow_hot,states,,,,pair_separation_db", "slow_hot,states,,,,pair_separation_db,3.5"),
     "S21 figures"),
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
    # 0.03 dB of separation at fast_cold, under the code errors of a stuck S2
    text = set_s21(known_text(), "fast_cold", "7", "2.5", 14.47, separation=0.03)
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
