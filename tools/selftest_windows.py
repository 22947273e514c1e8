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
TONES    = ["2.3", "2.5", "3.5", "5.8"]
NAMES    = {"2.3": "2G3", "2.5": "2G5", "3.5": "3G5", "5.8": "5G8"}
OWN_CODE = {"2.3": 7, "2.5": 3, "3.5": 1, "5.8": 0}
HEADER   = ["corner", "bench", "code", "tone_ghz", "rf_dbm", "figure", "value"]
STATES   = "states"
DETECTOR = "selftest_detector"

# Specification's S21 range, self-test tone and small-signal level
GAIN_MIN  = 8.0
GAIN_MAX  = 20.0
TONE_DBM  = -25
SMALL_DBM = -40

# Sequencer constants: 12-bit ADC of VDD/4096 a code
CODES = 4096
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
GOOD, FAULT, EDGE = 0, 1, 2
KINDS = {GOOD: "GOOD", FAULT: "FAULT", EDGE: "EDGE"}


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
        corner, bench, code, tone, level, figure, value = fields
        if corner not in CORNERS or bench not in (STATES, DETECTOR):
            raise WindowError(f"{where}: unknown corner or bench '{corner},{bench}'")
        if code and not re.fullmatch(r"[0-7]", code):
            raise WindowError(f"{where}: code '{code}' is not 0 to 7")
        if tone and tone not in TONES:
            raise WindowError(f"{where}: tone '{tone}' is not a band centre")
        if level and level not in (str(TONE_DBM), str(SMALL_DBM)):
            raise WindowError(f"{where}: level '{level}' is not {TONE_DBM} or {SMALL_DBM} dBm")
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", figure):
            raise WindowError(f"{where}: figure name '{figure}' is garbled")
        key = (corner, bench, int(code) if code else None, tone or None,
               int(level) if level else None, figure)
        if key in data:
            raise WindowError(f"{where}: {figure} is given twice")
        data[key] = number(value, where)
    return provenance, data


def get(data, corner, bench, code, tone, level, figure):
    key = (corner, bench, code, tone, level, figure)
    if key not in data:
        where = ", ".join(str(part) for part in key if part is not None)
        raise WindowError(f"readings lack {where}")
    return data[key]


def state_figure(data, corner, code, tone, figure):
    return get(data, corner, STATES, code, tone, None, figure)


def detector_figure(data, corner, tone, level, figure):
    return get(data, corner, DETECTOR, OWN_CODE[tone], tone, level, figure)


# ------------------------------------------------------------------------------
# Band terms
# ------------------------------------------------------------------------------

def band_terms(data, corner, tone):
    """Reading against S21 for one band at one corner, at the self-test tone.

    offset is raw_db less S21, the sum of -match, the detector's residual at
    -40 dBm, the compression from -40 to -25 dBm and the conversion ratio.
    """
    code = OWN_CODE[tone]
    vdd = get(data, corner, STATES, None, None, None, "supply_v")
    if not vdd > 0:
        raise WindowError(f"supply_v at {corner} is {vdd}")
    s21 = state_figure(data, corner, code, tone, "s21_db")
    match = state_figure(data, corner, code, tone, "match_db")
    pins = state_figure(data, corner, code, tone, "pins_db")
    raw = detector_figure(data, corner, tone, TONE_DBM, "raw_db")
    reading = detector_figure(data, corner, tone, TONE_DBM, "reading_db")
    reading_small = detector_figure(data, corner, tone, SMALL_DBM, "reading_db")
    din_mv = detector_figure(data, corner, tone, TONE_DBM, "din_mv")
    dout_mv = detector_figure(data, corner, tone, TONE_DBM, "dout_mv")
    if not (din_mv > 0 and dout_mv > 0):
        raise WindowError(f"detector changes at {corner}, {tone} GHz are not positive")
    if abs(10 * math.log10(dout_mv / din_mv) - raw) > 1e-4:
        raise WindowError(f"raw_db at {corner}, {tone} GHz is not 10 log10(dout/din)")

    lsb = vdd / CODES
    return {
        "vdd":         vdd,
        "s21":         s21,
        "match":       match,
        "pins":        pins,
        "raw":         raw,
        "offset":      raw - s21,
        "conversion":  raw - reading,
        "compression": reading - reading_small,
        "residual":    reading_small - pins,
        "din_codes":   din_mv * 1e-3 / lsb,
        "dout_codes":  dout_mv * 1e-3 / lsb,
        "off_in":      detector_figure(data, corner, tone, TONE_DBM, "off_in_v"),
        "off_out":     detector_figure(data, corner, tone, TONE_DBM, "off_out_v"),
    }


def all_terms(data):
    terms = {(tone, corner): band_terms(data, corner, tone) for tone in TONES for corner in CORNERS}
    conversions = [entry["conversion"] for entry in terms.values()]
    if max(conversions) - min(conversions) > 1e-4:
        raise WindowError("the detector runs do not share one conversion ratio")

    (tone, corner), entry = min(terms.items(), key=lambda item: item[1]["din_codes"])
    if entry["din_codes"] < 2 * FLOOR:
        raise WindowError(f"the input change at {corner}, {tone} GHz is {entry['din_codes']:.1f} codes, "
                          f"under twice the floor of {FLOOR}")
    return terms


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def quantization(din_codes, ratio):
    """Greatest rise and fall in dB of a ratio of two changes, each read to
    within one code, at the input change din_codes and this ratio."""
    dout_codes = din_codes * ratio
    if not (din_codes > 1 and dout_codes > 1):
        raise WindowError(f"changes of {din_codes:.3g} and {dout_codes:.3g} codes are under one code")
    rise = 10 * math.log10((1 + 1 / dout_codes) / (1 - 1 / din_codes))
    fall = 10 * math.log10((1 - 1 / dout_codes) / (1 + 1 / din_codes))
    return rise, fall


def solve(limit, terms, side):
    """Raw dB limit that no part beyond the S21 limit can reach at any corner.

    The quantization depends on the limit itself, so the limit is found by
    bisection on a condition that holds on one side of it.
    """
    def holds(raw_db):
        ratio = 10 ** (raw_db / 10)
        for entry in terms:
            try:
                rise, fall = quantization(entry["din_codes"], ratio)
            except WindowError:
                return False
            if side == "lower" and raw_db < limit + entry["offset"] + rise:
                return False
            if side == "upper" and raw_db > limit + entry["offset"] + fall:
                return False
        return True

    offsets = [entry["offset"] for entry in terms]
    low, high = min(offsets) + limit - 10, max(offsets) + limit + 10
    good, bad = (high, low) if side == "lower" else (low, high)
    if holds(bad) or not holds(good):
        raise WindowError(f"no {side} limit found between {low:.3g} and {high:.3g} dB")
    for _ in range(80):
        middle = (good + bad) / 2
        if holds(middle):
            good = middle
        else:
            bad = middle
    return good


def window(tone, terms):
    """Rounded-inward multiples, their raw dB and the S21 range sure to pass."""
    entries = [terms[(tone, corner)] for corner in CORNERS]
    lower = math.ceil(SCALE * 10 ** (solve(GAIN_MIN, entries, "lower") / 10) - 1e-9)
    upper = math.floor(SCALE * 10 ** (solve(GAIN_MAX, entries, "upper") / 10) + 1e-9)
    if not 0 < lower < upper:
        raise WindowError(f"the {tone} GHz window is empty ({lower} to {upper} over {SCALE})")
    lower_db = 10 * math.log10(lower / SCALE)
    upper_db = 10 * math.log10(upper / SCALE)

    # A part passes for sure when its worst quantization keeps it inside
    sure_low = max(lower_db - entry["offset"] - quantization(entry["din_codes"], lower / SCALE)[1]
                   for entry in entries)
    sure_high = min(upper_db - entry["offset"] - quantization(entry["din_codes"], upper / SCALE)[0]
                    for entry in entries)
    if not sure_low < sure_high:
        raise WindowError(f"no S21 is sure to pass the {tone} GHz window")
    return {
        "lower":     lower,
        "upper":     upper,
        "lower_db":  lower_db,
        "upper_db":  upper_db,
        "sure_low":  sure_low,
        "sure_high": sure_high,
    }


def separations(data):
    """Printed pair separation of each corner, checked against its S21 figures."""
    printed_values = {}
    for corner in CORNERS:
        value = get(data, corner, STATES, None, None, None, "pair_separation_db")
        s21 = {(code, tone): state_figure(data, corner, code, tone, "s21_db")
               for code in (7, 3) for tone in ("2.3", "2.5")}
        expected = (s21[(7, "2.3")] - s21[(7, "2.5")]) - (s21[(3, "2.3")] - s21[(3, "2.5")])
        if abs(value - expected) > 1e-5:
            raise WindowError(f"pair_separation_db at {corner} is {value:.6g}, its S21 figures give {expected:.6g}")
        printed_values[corner] = value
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


def sequence_codes(data, terms, corner, fault):
    """Off codes of both pins and the on codes of each step at one corner.

    A state read at a tone takes the good band's two changes at that tone,
    the output change moved by the state's S21 and the input change by its
    match term, each against the good band's state. The ratio of the two is
    then the state's pins ratio shifted by the good band's detector offset.
    """
    vdd = terms[(TONES[0], corner)]["vdd"]
    lsb = vdd / CODES
    off_in = sum(terms[(tone, corner)]["off_in"] for tone in TONES) / len(TONES)
    off_out = sum(terms[(tone, corner)]["off_out"] for tone in TONES) / len(TONES)

    steps = []
    for code, tone in STEPS:
        good = terms[(tone, corner)]
        state = stuck(code, fault)
        s21_shift = state_figure(data, corner, state, tone, "s21_db") - good["s21"]
        match_shift = state_figure(data, corner, state, tone, "match_db") - good["match"]
        din = good["din_codes"] * lsb * 10 ** (match_shift / 10)
        dout = good["dout_codes"] * lsb * 10 ** (s21_shift / 10)
        on_in = math.floor((off_in - din) / lsb)
        on_out = math.floor((off_out - dout) / lsb)
        if on_in < 0 or on_out < 0:
            raise WindowError(f"a DET level at {corner}, {tone} GHz falls below 0 V")
        steps.append((on_in, on_out))
    return vdd, math.floor(off_in / lsb), math.floor(off_out / lsb), steps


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
    """Codes of each corner's good part and stuck switches, not yet judged."""
    cases = []
    for corner in CORNERS:
        for fault in [None, *FAULTS]:
            vdd, off_in, off_out, steps = sequence_codes(data, terms, corner, fault)
            cases.append({
                "name":    f"{corner}_{fault[0] if fault else 'good'}",
                "kind":    FAULT if fault else GOOD,
                "corner":  corner,
                "fault":   fault,
                "vdd":     vdd,
                "off_in":  off_in,
                "off_out": off_out,
                "steps":   steps,
                "wrong":   wrong_bands(fault),
            })
    return cases


def judge_cases(cases, windows, guard):
    for case in cases:
        case["expect"], case["caught"] = judge(case["off_in"], case["off_out"], case["steps"], windows, guard)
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
    return {"name": name, "kind": EDGE, "corner": None, "fault": None, "vdd": 1.2, "off_in": EDGE_LEVEL,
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
    for corner in CORNERS:
        good = next(case for case in cases if case["corner"] == corner and case["kind"] == GOOD)
        coded, least, _ = pair_bounds(good)
        greatest = max(pair_bounds(case)[2] for case in cases
                       if case["corner"] == corner and case["fault"] and case["fault"][1] == 2)
        rows.append((corner, separations[corner], coded, least, greatest))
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


def misses(case):
    """Words for a run case that fails a good part, or a fault case that
    passes or leaves a wrong band unflagged. Edge cases have none."""
    if case["corner"] is None:
        return ""
    if case["fault"] is None:
        return "fails a good part" if case["expect"] else ""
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


def windows_text(provenance, windows, guard, terms):
    conversion = terms[(TONES[0], CORNERS[0])]["conversion"]
    lines = banner("selftest_windows.svh", "Self-test windows and pair guard, generated")
    lines += provenance_lines(provenance, "// ")
    lines += ["// Do not edit.", ""]
    lines += [constant("FLOOR", FLOOR, "least input change in codes"),
              constant("WINDOW_SCALE", SCALE, "denominator of the window multiples"),
              "",
              "// Windows on dout/din at the self-test tone, S21 of 8 to 20 dB"]
    for tone in TONES:
        limits = windows[tone]
        for side in ("lower", "upper"):
            raw = limits[f"{side}_db"]
            lines.append(constant(f"{side.upper()}_{NAMES[tone]}", limits[side],
                                  f"{raw:+.3f} dB raw, {raw - conversion:.3f} dB reading"))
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
        "// Both tone-off levels are the mean of the four band runs.",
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


def guard_rows(windows, terms):
    rows = []
    for tone in TONES:
        limits = windows[tone]
        entries = [terms[(tone, corner)] for corner in CORNERS]
        rows.append({
            "band":      f"{tone} GHz",
            "lower":     limits["lower"],
            "upper":     limits["upper"],
            "reading":   (limits["lower_db"] - entries[0]["conversion"], limits["upper_db"] - entries[0]["conversion"]),
            "match":     (min(e["match"] for e in entries), max(e["match"] for e in entries)),
            "compress":  (min(e["compression"] for e in entries), max(e["compression"] for e in entries)),
            "residual":  (min(e["residual"] for e in entries), max(e["residual"] for e in entries)),
            "s21":       (min(e["s21"] for e in entries), max(e["s21"] for e in entries)),
            "sure":      (limits["sure_low"], limits["sure_high"]),
            "guard":     (limits["sure_low"] - GAIN_MIN, GAIN_MAX - limits["sure_high"]),
        })
    return rows


def catch_rows(cases):
    rows = []
    for name, _, _ in FAULTS:
        for corner in CORNERS:
            case = next(c for c in cases if c["corner"] == corner and c["fault"] and c["fault"][0] == name)
            rows.append((name, corner, bits(case["expect"])[3:], describe(case["caught"]), misses(case)))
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


def doc_text(provenance, windows, pair, terms, cases):
    guard_db, good_margin, stuck_margin = pair_margins(pair)
    lines = [f".. Generated by tools/selftest_windows.py from {READINGS}; do not edit.", ""]
    lines += [f"The runs behind these tables are listed below, each with the closing line of signoff, "
              f"which names the cells taken from their schematics. The netlists are those of {provenance[1]}.",
              ""]
    lines += [f"* ``{line}``" for line in provenance[2:]]
    lines += [""]

    guard_table = guard_rows(windows, terms)
    lines += rst_table(
        "Each band's window, as multiples of 1/1024 on dout/din and as a gain reading, is listed below "
        "with the terms that set it over the four corners.",
        ["Band", "LOWER, UPPER", "Reading window", "20 log10 abs(1 + S11)", "Compression at -25 dBm",
         "Residual at -40 dBm"],
        [[row["band"], f"{row['lower']}, {row['upper']}",
          f"{row['reading'][0]:.2f} to {row['reading'][1]:.2f} dB",
          f"{row['match'][0]:.2f} to {row['match'][1]:.2f} dB",
          f"{row['compress'][0]:.2f} to {row['compress'][1]:.2f} dB",
          f"{row['residual'][0]:+.2f} to {row['residual'][1]:+.2f} dB"] for row in guard_table])
    lines += rst_table(
        "The guard band left in each band is listed below. A part whose S21 lies in the sure range "
        "passes at every corner even with one code of error on each change, and a part outside 8 to "
        "20 dB fails.",
        ["Band", "Good S21 over the corners", "S21 sure to pass", "Guard, low and high"],
        [[row["band"], f"{row['s21'][0]:.2f} to {row['s21'][1]:.2f} dB",
          f"{row['sure'][0]:.2f} to {row['sure'][1]:.2f} dB",
          f"{row['guard'][0]:.2f} and {row['guard'][1]:.2f} dB"] for row in guard_table])
    lines += rst_table(
        "The pair separation at each corner is listed below against the guard of "
        f"{pair['guard']} over 1024, or {guard_db:.3f} dB. The least separation of a good part in S21 "
        f"is {pair['least']:.3f} dB at {pair['corner']}. The guard lies halfway between the least good "
        "separation and the greatest separation of a stuck S2, each with one code of error against the "
        "check on each of the four output changes of the testbench codes.",
        ["Corner", "Good part, S21", "Good part, from its codes", "Least with code errors",
         "S2 stuck, greatest with code errors"],
        [[corner, f"{small:.3f} dB", f"{coded:.3f} dB", f"{low:.3f} dB", f"{high:.3f} dB"]
         for corner, small, coded, low, high in pair_rows(cases, pair["separations"])])
    lines += [f"With those errors the margin of a good part above the guard is {good_margin:.3f} dB, "
              f"and that of a stuck S2 below it is {stuck_margin:.3f} dB."]
    if min(good_margin, stuck_margin) < 0:
        lines += ["A negative margin means that the worst alignment of code errors could misjudge the "
                  "pair at some corner."]
    good_pass = all(case["expect"] == 0 for case in cases if case["kind"] == GOOD)
    s2_pair = all(any(check == "pair" for check, _ in case["caught"])
                  for case in cases if case["fault"] and case["fault"][1] == 2)
    if good_pass and s2_pair:
        lines += ["The testbench codes themselves fall on the right side of the guard at every corner."]
    else:
        lines += ["Some testbench codes fall on the wrong side of the guard, as the catch table shows."]
    lines += [""]
    lines += rst_table(
        "The checks that catch each stuck switch at each corner are listed below, with the "
        "band_fail that the sequencer gives.",
        ["Fault", "Corner", "band_fail", "Failed checks", "Miss"],
        [[fault_words(name), corner, f"``{fail}``", text, miss or "none"]
         for name, corner, fail, text, miss in catch_rows(cases)])
    return "\n".join(lines)


def printed(windows, pair, terms, cases):
    guard_db, good_margin, stuck_margin = pair_margins(pair)
    out = ["Band     LOWER  UPPER   S21 sure to pass     guard low  guard high"]
    for row in guard_rows(windows, terms):
        out.append(f"{row['band']:<8} {row['lower']:>5}  {row['upper']:>5}   "
                   f"{row['sure'][0]:6.2f} to {row['sure'][1]:6.2f} dB   {row['guard'][0]:6.2f} dB  {row['guard'][1]:6.2f} dB")
    out.append("")
    out.append(f"Least good pair separation {pair['least']:.3f} dB at {pair['corner']}, "
               f"guard {pair['guard']}/{SCALE} = {guard_db:.3f} dB")
    out.append("Corner     S21          from codes  least with errors  S2 stuck greatest")
    for corner, small, coded, low, high in pair_rows(cases, pair["separations"]):
        out.append(f"{corner:<10} {small:9.3f} dB {coded:8.3f} dB {low:12.3f} dB {high:14.3f} dB")
    out.append(f"Margins with one code of error on each output change: good {good_margin:.3f} dB, "
               f"stuck S2 {stuck_margin:.3f} dB" + ("  MISS: negative" if min(good_margin, stuck_margin) < 0 else ""))
    out.append("")
    out.append("Fault    Corner     band_fail  Failed checks")
    for name, corner, fail, text, miss in catch_rows(cases):
        out.append(f"{name:<8} {corner:<10} {fail:<10} {text}" + (f"  MISS: {miss}" if miss else ""))
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def derive(path):
    provenance, data = read_readings(path)
    terms = all_terms(data)
    windows = {tone: window(tone, terms) for tone in TONES}
    small = separations(data)
    cases = run_cases(data, terms)
    guard, good_least, stuck_greatest = pair_guard(cases)
    cases = judge_cases(cases, windows, guard) + edge_cases(windows, guard)
    least_corner = min(small, key=small.get)
    pair = {"guard": guard, "least": small[least_corner], "corner": least_corner, "separations": small,
            "good_least": good_least, "stuck_greatest": stuck_greatest}
    return provenance, terms, windows, pair, cases


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else ROOT
    try:
        provenance, terms, windows, pair, cases = derive(root / READINGS)
    except WindowError as error:
        print(f"error: {error}")
        return 1

    (root / WINDOWS).write_text(windows_text(provenance, windows, pair["guard"], terms), encoding="utf-8")
    (root / CASES).write_text(cases_text(provenance, cases), encoding="utf-8")
    (root / DOC).write_text(doc_text(provenance, windows, pair, terms, cases), encoding="utf-8")
    print(printed(windows, pair, terms, cases))

    failed = [case["name"] for case in cases if misses(case)]
    if min(pair_margins(pair)[1:]) < 0:
        failed.append("pair guard margin")
    if failed:
        print(f"listed misses: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
