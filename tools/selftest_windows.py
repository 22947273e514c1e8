#!/usr/bin/env python3
# ==============================================================================
# selftest_windows.py  Self-test windows, pair guard and testbench cases
# ==============================================================================

import math
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

READINGS = "tb/selftest_readings.csv"
WINDOWS  = "rtl/selftest_windows.svh"
CASES    = "tb/selftest_cases.svh"
DOC      = "doc/selftest_windows.rst"

CORNERS  = ["typical", "slow_cold", "slow_hot", "fast_cold"]
NETLISTS = ["fringe", "kit_ng"]
TONES    = ["2.3", "2.5", "3.5", "5.8"]
NAMES    = {"2.3": "2G3", "2.5": "2G5", "3.5": "3G5", "5.8": "5G8"}
OWN_CODE = {"2.3": 7, "2.5": 3, "3.5": 1, "5.8": 0}
HEADER   = ["netlist", "corner", "bench", "code", "tone_ghz", "rf_dbm", "figure", "value"]
STATES   = "states"
DETECTOR = "selftest_detector"
PARTS    = "selftest_parts"
MISMATCH = "detector_mismatch"
BENCHES  = (STATES, DETECTOR, PARTS, MISMATCH)

# S21 range of each limit part in dB, as trimmed by benches/limit_parts.py
PART_RANGES = {
    "inside_upper": (19.8, 20.0),
    "raised":       (20.0, 20.5),
    "inside_lower": (8.0, 8.2),
    "lowered":      (7.5, 8.0),
}

# Specification's S21 range, self-test tone and small-signal level
GAIN_MIN  = 8.0
GAIN_MAX  = 20.0
TONE_DBM  = -25
SMALL_DBM = -40

# Sequencer constants: 12-bit ADC of VDD/4096 a code
CODES = 4096
MULTIPLE_MAX = 4095
FLOOR = 8
SCALE = 1024

# Sequence steps as (state code, tone): the four bands, then the two
# cross readings of the pair check
STEPS = [(7, "2.3"), (3, "2.5"), (1, "3.5"), (0, "5.8"), (7, "2.5"), (3, "2.3")]
OWN_STEPS   = 4
PAIR_BANDS  = 0b0011
PAIR_A, PAIR_B, PAIR_C, PAIR_D = 0, 4, 5, 1

# Stuck switches: name, EN bit, stuck level
FAULTS = [("s0_off", 0, 0), ("s0_on", 0, 1), ("s1_off", 1, 0),
          ("s1_on", 1, 1), ("s2_off", 2, 0), ("s2_on", 2, 1)]

# Edge cases in codes, well inside the 12-bit range
EDGE_LEVEL = 4050
EDGE_SPAN  = 3900

# Case kinds of the testbench
GOOD, FAULT, EDGE, LIMIT = 0, 1, 2, 3
KINDS = {GOOD: "GOOD", FAULT: "FAULT", EDGE: "EDGE", LIMIT: "LIMIT"}


class WindowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        return measure.parse_number(text, where)
    except measure.MeasureError as error:
        raise WindowError(str(error)) from None


def read_readings(path):
    """Provenance lines and {(corner, bench, code, tone, level, figure): value}."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WindowError(f"{path} cannot be read ({error})") from None

    provenance = []
    while lines and lines[0].startswith("#"):
        provenance.append(lines.pop(0)[1:].strip())
    if len(provenance) < 3 or "tools/selftest_runs.py" not in provenance[0]:
        raise WindowError(f"{path} does not open with tools/selftest_runs.py and its runs")
    if not lines or lines[0].split(",") != HEADER:
        raise WindowError(f"{path}: the header is not {','.join(HEADER)}")

    data = {}
    for number_, line in enumerate(lines[1:], len(provenance) + 2):
        where = f"{path.name} line {number_}"
        fields = line.split(",")
        if len(fields) != len(HEADER):
            raise WindowError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        netlist, corner, bench, code, tone, level, figure, value = fields
        if netlist not in NETLISTS or corner not in CORNERS or bench not in BENCHES:
            raise WindowError(f"{where}: unknown netlist, corner or bench '{netlist},{corner},{bench}'")
        if code and not re.fullmatch(r"[0-7]", code):
            raise WindowError(f"{where}: code '{code}' is not 0 to 7")
        if tone and tone not in TONES:
            raise WindowError(f"{where}: tone '{tone}' is not a band centre")
        if level and level not in (str(TONE_DBM), str(SMALL_DBM)):
            raise WindowError(f"{where}: level '{level}' is not {TONE_DBM} or {SMALL_DBM} dBm")
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", figure):
            raise WindowError(f"{where}: figure name '{figure}' is garbled")
        key = ((netlist, corner), bench, int(code) if code else None, tone or None,
               int(level) if level else None, figure)
        if key in data:
            raise WindowError(f"{where}: {figure} is given twice")
        data[key] = number(value, where)
    return provenance, data


def points(data):
    """(netlist, corner) of every states run. Both netlists must hold the
    same corners."""
    found = sorted({key[0] for key in data if key[1] == STATES},
                   key=lambda point: (NETLISTS.index(point[0]), CORNERS.index(point[1])))
    corners = {netlist: [corner for name, corner in found if name == netlist] for netlist in NETLISTS}
    if not corners[NETLISTS[0]] or any(corners[netlist] != corners[NETLISTS[0]] for netlist in NETLISTS):
        raise WindowError(f"the readings must hold the same corners on {' and '.join(NETLISTS)}, "
                          f"not {corners}")
    return found


def point_name(point):
    return f"{point[0]} {point[1]}"


def get(data, point, bench, code, tone, level, figure):
    key = (point, bench, code, tone, level, figure)
    if key not in data:
        where = ", ".join(str(part) for part in (*point, *key[1:]) if part is not None)
        raise WindowError(f"readings lack {where}")
    return data[key]


def state_figure(data, point, code, tone, figure):
    return get(data, point, STATES, code, tone, None, figure)


def detector_figure(data, point, tone, level, figure):
    return get(data, point, DETECTOR, OWN_CODE[tone], tone, level, figure)


def part(data, point, tone, name):
    """S21, raw reading and changes of one limit part, its S21 checked
    against the part's range."""
    figures = {figure: get(data, point, PARTS, OWN_CODE[tone], tone, TONE_DBM, f"{name}_{figure}")
               for figure in ("s21_db", "raw_db", "din_mv", "dout_mv")}
    low, high = PART_RANGES[name]
    if not low <= figures["s21_db"] <= high:
        raise WindowError(f"the {name} part at {point_name(point)}, {tone} GHz has S21 of "
                          f"{figures['s21_db']:.3f} dB, outside {low:g} to {high:g} dB")
    if abs(10 * math.log10(figures["dout_mv"] / figures["din_mv"]) - figures["raw_db"]) > 1e-4:
        raise WindowError(f"the {name} part at {point_name(point)}, {tone} GHz: raw_db is not 10 log10(dout/din)")
    return figures


def mismatch(data):
    """Greatest shift of the detector's gain error (the figure of the row
    detector_gain_mismatch) of a mismatch sample from the nominal run, over
    the bands of the mismatch run. The amplifier's own mismatch moves S21
    and the pin ratio together, so only the detector's error enters."""
    shifts = []
    for tone in TONES:
        runs = {key[5]: value for key, value in data.items() if key[1] == MISMATCH and key[3] == tone}
        if not runs:
            continue
        if "gain_error_db_sample_0" not in runs or len(runs) < 2:
            raise WindowError(f"the mismatch run at {tone} GHz lacks its nominal run or its samples")
        shifts += [abs(value - runs["gain_error_db_sample_0"]) for name, value in runs.items()]
    if not shifts:
        raise WindowError("the readings hold no detector mismatch run")
    return max(shifts)


# ------------------------------------------------------------------------------
# Band terms
# ------------------------------------------------------------------------------

def band_terms(data, point, tone):
    """Good part of one band at one point, read at the self-test tone."""
    code = OWN_CODE[tone]
    where = f"{point_name(point)}, {tone} GHz"
    vdd = get(data, point, STATES, None, None, None, "supply_v")
    if not vdd > 0:
        raise WindowError(f"supply_v at {point_name(point)} is {vdd}")
    raw = detector_figure(data, point, tone, TONE_DBM, "raw_db")
    din_mv = detector_figure(data, point, tone, TONE_DBM, "din_mv")
    dout_mv = detector_figure(data, point, tone, TONE_DBM, "dout_mv")
    if not (din_mv > 0 and dout_mv > 0):
        raise WindowError(f"detector changes at {where} are not positive")
    if abs(10 * math.log10(dout_mv / din_mv) - raw) > 1e-4:
        raise WindowError(f"raw_db at {where} is not 10 log10(dout/din)")

    lsb = vdd / CODES
    return {
        "vdd":        vdd,
        "s21":        state_figure(data, point, code, tone, "s21_db"),
        "match":      state_figure(data, point, code, tone, "match_db"),
        "raw":        raw,
        "din_codes":  din_mv * 1e-3 / lsb,
        "dout_codes": dout_mv * 1e-3 / lsb,
        "off_in":     detector_figure(data, point, tone, TONE_DBM, "off_in_v"),
        "off_out":    detector_figure(data, point, tone, TONE_DBM, "off_out_v"),
        "parts":      {name: part(data, point, tone, name) for name in PART_RANGES},
    }


def all_terms(data):
    terms = {(tone, point): band_terms(data, point, tone) for tone in TONES for point in points(data)}
    (tone, point), entry = min(terms.items(), key=lambda item: item[1]["din_codes"])
    if entry["din_codes"] < 2 * FLOOR:
        raise WindowError(f"the input change at {point_name(point)}, {tone} GHz is {entry['din_codes']:.1f} "
                          f"codes, under twice the floor of {FLOOR}")
    return terms


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def crossing(edge, near, far):
    """S21 at which the straight line through two parts' (S21, raw) meets
    the edge in raw dB."""
    if far["raw"] == near["raw"]:
        raise WindowError("two parts of one band read the same, so no S21 meets the edge")
    return near["s21"] + (edge - near["raw"]) * (far["s21"] - near["s21"]) / (far["raw"] - near["raw"])


def window(tone, terms, shift):
    """Multiples whose edges lie the detector shift inside the worst limit
    parts, rounded to the reject side, with the guard of the good parts and
    the S21 ranges that pass and fail without noise."""
    entries = [entry for (band, _), entry in terms.items() if band == tone]
    upper_part = min(entry["parts"]["inside_upper"]["raw_db"] for entry in entries)
    lower_part = max(entry["parts"]["inside_lower"]["raw_db"] for entry in entries)
    # A multiple is held to 12 bits, which keeps the judge's accumulator
    # narrow. Holding the upper one down only moves its edge to the reject side.
    upper = min(math.floor(SCALE * 10 ** ((upper_part - shift) / 10) + 1e-9), MULTIPLE_MAX)
    lower = math.ceil(SCALE * 10 ** ((lower_part + shift) / 10) - 1e-9)
    if not 0 < lower < upper:
        raise WindowError(f"the {tone} GHz window is empty ({lower} to {upper} over {SCALE})")
    lower_db = 10 * math.log10(lower / SCALE)
    upper_db = 10 * math.log10(upper / SCALE)

    guard = min(min(upper_db - entry["raw"], entry["raw"] - lower_db) for entry in entries)
    reject = min(min(entry["parts"]["raised"]["raw_db"] - upper_db, lower_db - entry["parts"]["lowered"]["raw_db"])
                 for entry in entries)

    def line_point(entry, name):
        return {"s21": entry["parts"][name]["s21_db"], "raw": entry["parts"][name]["raw_db"]}

    good = [{"s21": entry["s21"], "raw": entry["raw"]} for entry in entries]
    sure_high = min(crossing(upper_db, point, line_point(entry, "inside_upper")) for point, entry in zip(good, entries))
    sure_low = max(crossing(lower_db, point, line_point(entry, "inside_lower")) for point, entry in zip(good, entries))
    return {
        "lower":       lower,
        "upper":       upper,
        "lower_db":    lower_db,
        "upper_db":    upper_db,
        "lower_part":  lower_part,
        "upper_part":  upper_part,
        "guard":       guard,
        "reject":      reject,
        "sure_low":    sure_low,
        "sure_high":   sure_high,
        "fail_low":    min(entry["parts"]["inside_lower"]["s21_db"] for entry in entries),
        "fail_high":   max(entry["parts"]["inside_upper"]["s21_db"] for entry in entries),
        "good_s21":    (min(entry["s21"] for entry in entries), max(entry["s21"] for entry in entries)),
    }


def separations(data):
    """Printed pair separation of each point, checked against its S21 figures."""
    printed_values = {}
    for point in points(data):
        value = get(data, point, STATES, None, None, None, "pair_separation_db")
        s21 = {(code, tone): state_figure(data, point, code, tone, "s21_db")
               for code in (7, 3) for tone in ("2.3", "2.5")}
        expected = (s21[(7, "2.3")] - s21[(7, "2.5")]) - (s21[(3, "2.3")] - s21[(3, "2.5")])
        if abs(value - expected) > 1e-5:
            raise WindowError(f"pair_separation_db at {point_name(point)} is {value:.6g}, "
                              f"its S21 figures give {expected:.6g}")
        printed_values[point] = value
    return printed_values


def pair_guard(cases):
    """Guard multiple halfway in dB between the least pair separation of a
    good part and the greatest of a stuck S2, each with one code of error on
    every output change of the pair, over the corners. Returns the guard and
    those two bounds, which overlap when no guard separates every such error."""
    good = [pair_bounds(case)[1] for case in cases if case["kind"] == GOOD]
    stuck_s2 = [pair_bounds(case)[2] for case in cases if case["fault"] and case["fault"][1] == 2]
    if not (good and stuck_s2):
        raise WindowError("no good or stuck S2 case to place the pair guard between")
    guard = round(SCALE * 10 ** ((min(good) + max(stuck_s2)) / 2 / 10))
    if not SCALE < guard < 4096:
        raise WindowError(f"the pair guard {guard} over {SCALE} is not between a ratio of 1 and 12 bits")
    return guard, min(good), max(stuck_s2)


# ------------------------------------------------------------------------------
# Readings of the sequence
# ------------------------------------------------------------------------------

def stuck(code, fault):
    if fault is None:
        return code
    _, bit, level = fault
    return (code & ~(1 << bit)) | (level << bit)


def sequence_codes(data, terms, point, fault):
    """Off codes of both pins and the on codes of each step at one point.

    A state read at a tone takes the good band's two changes at that tone,
    the output change moved by the state's S21 and the input change by its
    match term, each against the good band's state. The ratio of the two is
    then the state's pins ratio shifted by the good band's detector offset.
    """
    vdd = terms[(TONES[0], point)]["vdd"]
    lsb = vdd / CODES
    off_in = sum(terms[(tone, point)]["off_in"] for tone in TONES) / len(TONES)
    off_out = sum(terms[(tone, point)]["off_out"] for tone in TONES) / len(TONES)

    steps = []
    for code, tone in STEPS:
        good = terms[(tone, point)]
        state = stuck(code, fault)
        s21_shift = state_figure(data, point, state, tone, "s21_db") - good["s21"]
        match_shift = state_figure(data, point, state, tone, "match_db") - good["match"]
        din = good["din_codes"] * lsb * 10 ** (match_shift / 10)
        dout = good["dout_codes"] * lsb * 10 ** (s21_shift / 10)
        on_in = math.floor((off_in - din) / lsb)
        on_out = math.floor((off_out - dout) / lsb)
        if on_in < 0 or on_out < 0:
            raise WindowError(f"a DET level at {point_name(point)}, {tone} GHz falls below 0 V")
        steps.append((on_in, on_out))
    return vdd, math.floor(off_in / lsb), math.floor(off_out / lsb), steps


def limit_steps(steps, off_in, off_out, lsb, terms, point, tone, name):
    """The good part's steps with one band replaced by a limit part.

    The band's own step takes the part's two changes. The part's state read
    at the other tone of the pair has its output change scaled as the own
    output change is, so the pair product stays the good part's. That is an
    estimate, since the trim raises the tank's impedance at both tones of
    the pair but not exactly alike.
    """
    good = terms[(tone, point)]
    found = good["parts"][name]
    index = TONES.index(tone)
    on_in = math.floor((off_in * lsb - found["din_mv"] * 1e-3) / lsb)
    on_out = math.floor((off_out * lsb - found["dout_mv"] * 1e-3) / lsb)
    if on_in < 0 or on_out < 0:
        raise WindowError(f"a DET level of the {name} part at {point_name(point)}, {tone} GHz falls below 0 V")
    result = list(steps)
    ratio = (off_out - on_out) / (off_out - steps[index][1])
    result[index] = (on_in, on_out)
    for slot, (code, cross_tone) in enumerate(STEPS[OWN_STEPS:], OWN_STEPS):
        if code == OWN_CODE[tone] and cross_tone != tone:
            change = (off_out - steps[slot][1]) * ratio
            result[slot] = (steps[slot][0], off_out - round(change))
    return result


def wrong_bands(fault):
    """Bands whose own reading is taken in another state."""
    mask = 0
    for index, (code, _) in enumerate(STEPS[:OWN_STEPS]):
        if stuck(code, fault) != code:
            mask |= 1 << index
    return mask


# ------------------------------------------------------------------------------
# Reference judgement
# ------------------------------------------------------------------------------

def judge(off_in, off_out, steps, windows, guard):
    """band_fail of the sequencer for these codes, and the checks that failed."""
    changes = [(max(off_in - on_in, 0), max(off_out - on_out, 0)) for on_in, on_out in steps]
    fail = 0
    caught = []

    for index in range(OWN_STEPS):
        din, dout = changes[index]
        limits = windows[STEPS[index][1]]
        if din < FLOOR:
            caught.append(("floor", 1 << index))
        elif dout * SCALE < din * limits["lower"]:
            caught.append(("lower", 1 << index))
        elif dout * SCALE > din * limits["upper"]:
            caught.append(("upper", 1 << index))

    for index in range(OWN_STEPS, len(STEPS)):
        din, dout = changes[index]
        if din < FLOOR or dout < FLOOR:
            caught.append(("cross", PAIR_BANDS))

    out_a, out_b, out_c, out_d = (changes[slot][1] for slot in (PAIR_A, PAIR_B, PAIR_C, PAIR_D))
    if out_a * out_d * SCALE < guard * out_b * out_c:
        caught.append(("pair", PAIR_BANDS))

    for _, bands in caught:
        fail |= bands
    return fail, caught


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def run_cases(data, terms):
    """Codes of each point's good part, stuck switches and limit parts, not
    yet judged."""
    cases = []
    for point in points(data):
        for fault in [None, *FAULTS]:
            vdd, off_in, off_out, steps = sequence_codes(data, terms, point, fault)
            cases.append({
                "name":    f"{point[0]}_{point[1]}_{fault[0] if fault else 'good'}",
                "kind":    FAULT if fault else GOOD,
                "point":   point,
                "fault":   fault,
                "vdd":     vdd,
                "off_in":  off_in,
                "off_out": off_out,
                "steps":   steps,
                "wrong":   wrong_bands(fault),
            })
        good = next(case for case in cases if case["point"] == point and case["kind"] == GOOD)
        for index, tone in enumerate(TONES):
            for name in ("raised", "lowered"):
                steps = limit_steps(good["steps"], good["off_in"], good["off_out"], good["vdd"] / CODES,
                                    terms, point, tone, name)
                cases.append({**good, "name": f"{point[0]}_{point[1]}_{NAMES[tone].lower()}_{name}",
                              "kind": LIMIT, "steps": steps, "wrong": 1 << index})
    return cases


def judge_cases(cases, windows, guard):
    for case in cases:
        case["expect"], case["caught"] = judge(case["off_in"], case["off_out"], case["steps"], windows, guard)
    good = {case["point"]: case["expect"] for case in cases if case["kind"] == GOOD}
    for case in cases:
        if case["kind"] == LIMIT:
            case["good_fail"] = good[case["point"]]
    return cases


def mid_ratio(tone, windows):
    return math.sqrt(windows[tone]["lower"] * windows[tone]["upper"]) / SCALE


def edge_steps(changes):
    """Cross readings a quarter of the own output change at each tone, which
    keeps the pair check 12 dB clear, after the four own-band changes."""
    din_a, dout_a = changes[PAIR_A]
    din_d, dout_d = changes[PAIR_D]
    cross_b = (din_d, dout_d // 4)
    cross_c = (din_a, dout_a // 4)
    return [*changes, cross_b, cross_c]


def edge_case(name, sides, windows, guard):
    """Each band at one edge of its window, inside or outside as given."""
    changes = []
    for tone, (edge, inside) in zip(TONES, sides):
        limits = windows[tone]
        if edge == "lower":
            din = EDGE_SPAN
            dout = -(-din * limits["lower"] // SCALE)
            dout -= 0 if inside else 1
        else:
            din = EDGE_SPAN * SCALE // limits["upper"]
            dout = din * limits["upper"] // SCALE
            dout += 0 if inside else 1
        changes.append((din, dout))
    return coded_case(name, edge_steps(changes), windows, guard)


def pair_edge_case(name, inside, windows, guard):
    """The pair product just above or just below the guard, with the
    largest input change that keeps every code in range."""
    for din in range(EDGE_SPAN, FLOOR, -1):
        out_a = round(din * mid_ratio("2.3", windows))
        out_d = round(din * mid_ratio("2.5", windows))
        out_c = out_d // 2
        # Largest out_b with out_a out_d SCALE >= guard out_b out_c
        out_b = (out_a * out_d * SCALE) // (guard * out_c) + (0 if inside else 1)
        changes = [(din, out_a), (din, out_d),
                   (din, round(din * mid_ratio("3.5", windows))),
                   (din, round(din * mid_ratio("5.8", windows))),
                   (din, out_b), (din, out_c)]
        if all(dout <= EDGE_LEVEL for _, dout in changes):
            return coded_case(name, changes, windows, guard)
    raise WindowError(f"case {name}: no input change keeps the codes in range")


def coded_case(name, changes, windows, guard):
    steps = []
    for din, dout in changes:
        if not (0 < din <= EDGE_LEVEL and 0 <= dout <= EDGE_LEVEL):
            raise WindowError(f"case {name}: change of {din} or {dout} codes does not fit")
        steps.append((EDGE_LEVEL - din, EDGE_LEVEL - dout))
    fail, caught = judge(EDGE_LEVEL, EDGE_LEVEL, steps, windows, guard)
    return {"name": name, "kind": EDGE, "point": None, "fault": None, "vdd": 1.2, "off_in": EDGE_LEVEL,
            "off_out": EDGE_LEVEL, "steps": steps, "expect": fail, "wrong": 0, "caught": caught}


def edge_cases(windows, guard):
    lower = [("lower", index % 2 == 0) for index in range(4)]
    upper = [("upper", index % 2 == 0) for index in range(4)]
    cases = [
        edge_case("edge_lower", lower, windows, guard),
        edge_case("edge_lower_reversed", [(edge, not inside) for edge, inside in lower], windows, guard),
        edge_case("edge_upper", upper, windows, guard),
        edge_case("edge_upper_reversed", [(edge, not inside) for edge, inside in upper], windows, guard),
        pair_edge_case("pair_edge_inside", True, windows, guard),
        pair_edge_case("pair_edge_outside", False, windows, guard),
    ]
    wanted = [0b1010, 0b0101, 0b1010, 0b0101, 0b0000, PAIR_BANDS]
    for case, expect in zip(cases, wanted):
        if case["expect"] != expect:
            raise WindowError(f"case {case['name']} judges {case['expect']:04b}, built for {expect:04b}")
    return cases


def pair_bounds(case):
    """Pair separation in dB from the four output changes of a case's codes,
    and its least and greatest value with one code of error on each."""
    outs = []
    for slot in (PAIR_A, PAIR_B, PAIR_C, PAIR_D):
        dout = case["off_out"] - case["steps"][slot][1]
        if dout <= 1:
            raise WindowError(f"case {case['name']}: output change of {dout} codes in reading {slot + 1}")
        outs.append(dout)
    out_a, out_b, out_c, out_d = outs
    separation = 10 * math.log10(out_a * out_d / (out_b * out_c))
    least = 10 * math.log10((out_a - 1) * (out_d - 1) / ((out_b + 1) * (out_c + 1)))
    greatest = 10 * math.log10((out_a + 1) * (out_d + 1) / ((out_b - 1) * (out_c - 1)))
    return separation, least, greatest


def pair_rows(cases, separations):
    rows = []
    for point in separations:
        good = next(case for case in cases if case["point"] == point and case["kind"] == GOOD)
        coded, least, _ = pair_bounds(good)
        greatest = max(pair_bounds(case)[2] for case in cases
                       if case["point"] == point and case["fault"] and case["fault"][1] == 2)
        rows.append((point_name(point), separations[point], coded, least, greatest))
    return rows


# ------------------------------------------------------------------------------
# Catch table
# ------------------------------------------------------------------------------

def band_names(mask):
    names = [f"{tone} GHz" for index, tone in enumerate(TONES) if mask >> index & 1]
    return " and ".join(names) if names else "none"


def describe(caught):
    if not caught:
        return "nothing"
    parts = []
    for check, bands in caught:
        text = {"floor": "input floor", "lower": "lower window", "upper": "upper window",
                "cross": "cross reading", "pair": "pair check"}[check]
        parts.append(f"{text} ({band_names(bands)})")
    return ", ".join(parts)


def limit_caught(fail, band, good_fail=0):
    """A limit part must fail its own band. In a pair band the pair and
    cross checks may fail the other pair band with it, since they judge both.
    The bands that the good part of the same point fails are its own misses."""
    allowed = band | (PAIR_BANDS if band & PAIR_BANDS else 0) | good_fail
    return bool(fail & band) and not fail & ~allowed


def misses(case):
    """Words for a run case that fails a good part, a limit part that does
    not fail its own band alone, or a fault case that passes or leaves a
    wrong band unflagged. Edge cases have none."""
    if case["kind"] == EDGE:
        return ""
    if case["kind"] == GOOD:
        return "fails a good part" if case["expect"] else ""
    if case["kind"] == LIMIT:
        return "" if limit_caught(case["expect"], case["wrong"], case["good_fail"]) else f"band_fail {case['expect']:04b}"
    if case["expect"] == 0:
        return "passes"
    left = case["wrong"] & ~case["expect"]
    return f"{band_names(left)} read in a wrong state but passed" if left else ""


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def provenance_lines(provenance, prefix):
    lines = [f"{prefix}Generated by tools/selftest_windows.py (make selftest-windows) from",
             f"{prefix}{READINGS}, whose runs are named there:"]
    lines += [f"{prefix}  {line}" for line in provenance[1:]]
    return lines


def banner(name, description):
    rule = "// " + "=" * 78
    return [rule, f"// {name}  {description}", rule]


def bits(mask):
    return f"4'b{mask:04b}"


def constant(name, value, comment):
    return f"localparam int {name:<12} = {str(value) + ';':<6} // {comment}"


def windows_text(provenance, windows, guard, shift):
    lines = banner("selftest_windows.svh", "Self-test windows and pair guard, generated")
    lines += provenance_lines(provenance, "// ")
    lines += ["// Do not edit.", ""]
    lines += [constant("FLOOR", FLOOR, "least input change in codes"),
              constant("WINDOW_SCALE", SCALE, "denominator of the window multiples"),
              constant("SHIFT_MDB", round(shift * 1000), "detector mismatch shift in 0.001 dB"),
              "",
              f"// Windows on dout/din at the self-test tone, {shift:.3f} dB of detector",
              "// mismatch inside the worst reading of a part at 8.0 to 8.2 or 19.8 to 20.0 dB"]
    for tone in TONES:
        limits = windows[tone]
        for side in ("lower", "upper"):
            lines.append(constant(f"{side.upper()}_{NAMES[tone]}", limits[side],
                                  f"{limits[f'{side}_db']:+.3f} dB raw, part {limits[f'{side}_part']:+.3f} dB"))
    guard_db = 10 * math.log10(guard / SCALE)
    lines += ["",
              "// Guard on out(111, 2.3) out(011, 2.5) / (out(111, 2.5) out(011, 2.3))",
              constant("PAIR_SCALE", SCALE, "denominator of the pair guard"),
              constant("PAIR_GUARD", guard, f"{guard_db:.3f} dB, between a good part and a stuck S2")]
    return "\n".join(lines) + "\n"


def cases_text(provenance, cases):
    lines = banner("selftest_cases.svh", "ADC codes of the self-test cases, generated")
    lines += provenance_lines(provenance, "// ")
    lines += [
        "// A state read at a tone takes the good band's changes at that tone and",
        "// corner, the output change moved by the state's small-signal S21 and the",
        "// input change by its match term, each against the good band's state.",
        "// Both tone-off levels are the mean of the four band runs. A limit part",
        "// takes its own reading in its band, and its state's cross reading moves",
        "// with its own output change.",
        "// Edge cases are built in codes at 1.2 V around the windows.",
        "// Do not edit.",
        "",
        f"localparam int RUN_CASES = {len(cases)};",
        "",
        "task automatic load_case(input int index);",
        "    case (index)",
    ]
    for index, case in enumerate(cases):
        lines.append(f"        {index}: begin")
        lines.append(f"            set_case(\"{case['name']}\", {KINDS[case['kind']]}, {case['vdd']:.2f}, "
                     f"{bits(case['expect'])}, {bits(case['wrong'])}, {case['off_in']}, {case['off_out']});")
        for step, ((code, tone), (on_in, on_out)) in enumerate(zip(STEPS, case["steps"])):
            lines.append(f"            set_reading({step}, 3'b{code:03b}, {TONES.index(tone)}, {on_in:4d}, {on_out:4d});")
        lines.append("        end")
    lines += ["        default: begin",
              "            $fatal(1, \"no case %0d\", index);",
              "        end",
              "    endcase",
              "endtask"]
    return "\n".join(lines) + "\n"


def catch_rows(cases, data):
    rows = []
    for name, _, _ in FAULTS:
        for point in points(data):
            case = next(c for c in cases if c["point"] == point and c["fault"] and c["fault"][0] == name)
            rows.append((name, point_name(point), bits(case["expect"])[3:], describe(case["caught"]), misses(case)))
    return rows


def rst_table(intro, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def fault_words(name):
    switch, level = name.split("_")
    return f"S{switch[1]} stuck {level}"


def pair_margins(pair):
    """Margins in dB of a good part above the guard and of a stuck S2 below
    it, each with one code of error against the check on every change."""
    guard_db = 10 * math.log10(pair["guard"] / SCALE)
    return guard_db, pair["good_least"] - guard_db, guard_db - pair["stuck_greatest"]


def doc_text(provenance, windows, pair, shift, cases, data):
    guard_db, good_margin, stuck_margin = pair_margins(pair)
    corners = sorted({point[1] for point in points(data)}, key=CORNERS.index)
    lines = [f".. Generated by tools/selftest_windows.py from {READINGS}; do not edit.", ""]
    lines += [f"The runs behind these tables are listed below, each with the closing line of signoff, "
              f"which names the cells taken from their schematics. The netlists are those of {provenance[1]}, "
              f"extracted, on both bounds of the gate fringe (fringe and kit-ng), at "
              f"{', '.join(corners)}.", ""]
    lines += [f"* ``{line}``" for line in provenance[2:]]
    lines += [""]

    lines += rst_table(
        "Each band's window, as multiples of 1/1024 on dout/din at -25 dBm, is listed below. The upper edge "
        "lies below the least raw reading of a part trimmed to 19.8 to 20.0 dB, and the lower edge above the "
        "greatest raw reading of a part trimmed to 8.0 to 8.2 dB, over the corners and both netlists. Each "
        f"edge is moved by the greatest detector mismatch shift, {shift:.3f} dB, to the reject side, and an "
        f"upper multiple is held to {MULTIPLE_MAX}. The DET pins' own noise is not in the edges. The guard "
        "is the least distance of a good part's reading inside its window, and the reject margin the least "
        "distance outside it of a part at 20.0 to 20.5 dB or 7.5 to 8.0 dB, both without noise.",
        ["Band", "LOWER, UPPER", "Raw window", "Guard", "Reject margin"],
        [[f"{tone} GHz", f"{limits['lower']}, {limits['upper']}",
          f"{limits['lower_db']:+.3f} to {limits['upper_db']:+.3f} dB", f"{limits['guard']:.3f} dB",
          f"{limits['reject']:.3f} dB"] for tone, limits in windows.items()])
    failing = [case for case in cases if case["kind"] == GOOD and case["expect"]]
    if failing:
        lines += ["A negative guard means that a good part reads outside its window. The good parts fail "
                  "the self-test at " + ", ".join(f"{point_name(case['point'])} ({band_names(case['expect'])})"
                                                 for case in failing)
                  + ", and the testbench lists each of them as a miss.", ""]
    lines += rst_table(
        "The S21 ranges of each band are listed below for readings without noise. A part at or beyond the "
        "S21 of the worst limit part then fails. The range that then passes is found by a straight line "
        "through the good part's and the limit part's readings at each corner and netlist. With the pins' "
        "own noise a part near either range can read on the other side.",
        ["Band", "Good S21", "S21 that passes", "S21 that fails"],
        [[f"{tone} GHz", f"{limits['good_s21'][0]:.2f} to {limits['good_s21'][1]:.2f} dB",
          f"{limits['sure_low']:.2f} to {limits['sure_high']:.2f} dB",
          f"below {limits['fail_low']:.2f} dB or above {limits['fail_high']:.2f} dB"]
         for tone, limits in windows.items()])
    lines += rst_table(
        "The pair separation at each corner and netlist is listed below against the guard of "
        f"{pair['guard']} over 1024, or {guard_db:.3f} dB. The least separation of a good part in S21 "
        f"is {pair['least']:.3f} dB ({pair['corner']}). The guard lies halfway between the least good "
        "separation and the greatest separation of a stuck S2, each with one code of error against the "
        "check on each of the four output changes of the testbench codes.",
        ["Netlist and corner", "Good part, S21", "Good part, from its codes", "Least with code errors",
         "S2 stuck, greatest with code errors"],
        [[where, f"{small:.3f} dB", f"{coded:.3f} dB", f"{low:.3f} dB", f"{high:.3f} dB"]
         for where, small, coded, low, high in pair_rows(cases, pair["separations"])])
    lines += [f"With those errors the margin of a good part above the guard is {good_margin:.3f} dB, "
              f"and that of a stuck S2 below it is {stuck_margin:.3f} dB."]
    if min(good_margin, stuck_margin) < 0:
        lines += ["A negative margin means that the worst alignment of code errors could misjudge the "
                  "pair at some corner."]
    lines += [""]
    lines += rst_table(
        "The checks that catch each stuck switch are listed below, with the band_fail that the "
        "sequencer gives.",
        ["Fault", "Netlist and corner", "band_fail", "Failed checks", "Miss"],
        [[fault_words(name), where, f"``{fail}``", text, miss or "none"]
         for name, where, fail, text, miss in catch_rows(cases, data)])
    return "\n".join(lines)


def printed(windows, pair, shift, cases, data):
    guard_db, good_margin, stuck_margin = pair_margins(pair)
    out = [f"Detector mismatch shift {shift:.3f} dB",
           "Band     LOWER  UPPER   guard      reject     S21 that passes      fails"]
    for tone, limits in windows.items():
        out.append(f"{tone + ' GHz':<8} {limits['lower']:>5}  {limits['upper']:>5}   {limits['guard']:6.3f} dB  "
                   f"{limits['reject']:6.3f} dB  {limits['sure_low']:6.2f} to {limits['sure_high']:6.2f} dB   "
                   f"< {limits['fail_low']:.2f}, > {limits['fail_high']:.2f} dB")
    out.append("")
    out.append(f"Least good pair separation {pair['least']:.3f} dB at {pair['corner']}, "
               f"guard {pair['guard']}/{SCALE} = {guard_db:.3f} dB")
    for where, small, coded, low, high in pair_rows(cases, pair["separations"]):
        out.append(f"{where:<18} {small:9.3f} dB {coded:8.3f} dB {low:12.3f} dB {high:14.3f} dB")
    out.append(f"Margins with one code of error on each output change: good {good_margin:.3f} dB, "
               f"stuck S2 {stuck_margin:.3f} dB" + ("  MISS: negative" if min(good_margin, stuck_margin) < 0 else ""))
    out.append("")
    for name, where, fail, text, miss in catch_rows(cases, data):
        out.append(f"{name:<8} {where:<18} {fail:<6} {text}" + (f"  MISS: {miss}" if miss else ""))
    for case in cases:
        if case["kind"] == LIMIT:
            out.append(f"{case['name']:<32} band_fail {bits(case['expect'])[3:]}"
                       + (f"  MISS: {misses(case)}" if misses(case) else ""))
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def derive(path):
    provenance, data = read_readings(path)
    terms = all_terms(data)
    shift = mismatch(data)
    windows = {tone: window(tone, terms, shift) for tone in TONES}
    small = separations(data)
    cases = run_cases(data, terms)
    guard, good_least, stuck_greatest = pair_guard(cases)
    cases = judge_cases(cases, windows, guard) + edge_cases(windows, guard)
    least_point = min(small, key=small.get)
    pair = {"guard": guard, "least": small[least_point], "corner": point_name(least_point), "separations": small,
            "good_least": good_least, "stuck_greatest": stuck_greatest}
    return provenance, data, shift, windows, pair, cases


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else ROOT
    try:
        provenance, data, shift, windows, pair, cases = derive(root / READINGS)
    except WindowError as error:
        print(f"error: {error}")
        return 1

    (root / WINDOWS).write_text(windows_text(provenance, windows, pair["guard"], shift), encoding="utf-8")
    (root / CASES).write_text(cases_text(provenance, cases), encoding="utf-8")
    (root / DOC).write_text(doc_text(provenance, windows, pair, shift, cases, data), encoding="utf-8")
    print(printed(windows, pair, shift, cases, data))

    failed = [case["name"] for case in cases if misses(case)]
    if min(pair_margins(pair)[1:]) < 0:
        failed.append("pair guard margin")
    if failed:
        print(f"listed misses: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
