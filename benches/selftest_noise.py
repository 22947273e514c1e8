#!/usr/bin/env python3
# ==============================================================================
# selftest_noise.py  Self-test outcomes with the DET pins' own noise
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import limit_parts  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK            = ROOT / "benches" / "det_noise.sp"
TESTBENCH       = ROOT / "tb" / "selftest_noise_tb.sv"
SOURCES         = (ROOT / "rtl" / "selftest_seq.sv", ROOT / "rtl" / "selftest_judge.sv", TESTBENCH)
DECK_OUTPUTS    = ("noise_in.txt", "noise_out.txt", "params.txt")
COMPONENTS      = "det_noise_components.txt"
BOUNDS          = ("fringe", "kit_ng")
CORNERS         = ("typical", "slow_cold", "slow_hot", "fast_cold")
STUCK           = ("s0_off", "s0_on", "s1_off", "s1_on", "s2_off", "s2_on")
BAND_NAMES      = ("2g3", "2g5", "3g5", "5g8")
SEQUENCES_GOOD  = 200
SEQUENCES_STUCK = 100
SEED_BASE       = 7100
DECK_SECONDS    = 900
COMPILE_SECONDS = 300

# A sequence that averages 32 conversions of each level takes 0.57 ms, and
# the 800 sequences about 100 s in Icarus, so the bound leaves room to grow.
RUN_SECONDS     = 900

COUNT_LINE = re.compile(r"^(noise_good_fails|noise_stuck_passes|noise_sequences) = (\d+)$")
BAND_LINE  = re.compile(r"^noise_good_band_fails = (\d+) (\d+) (\d+) (\d+)$")
CASE_LINE  = re.compile(r"^noise_stuck_case_passes (\w+) = (\d+)$")


# ------------------------------------------------------------------------------
# Corner and cases
# ------------------------------------------------------------------------------

def corner_name(environ=None):
    """The corner that signoff runs, from SIGNOFF_CORNER."""
    environ = os.environ if environ is None else environ
    corner = environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set")
    if corner not in CORNERS:
        raise MeasureError(f"corner {corner} is none of {', '.join(CORNERS)}")
    return corner


def case_prefix(bound, corner):
    """Name of the netlist and corner in tb/selftest_cases.svh, such as fringe_slow_hot."""
    if bound not in BOUNDS:
        raise MeasureError(f"bound {bound} is none of {', '.join(BOUNDS)}")
    if corner not in CORNERS:
        raise MeasureError(f"corner {corner} is none of {', '.join(CORNERS)}")
    return f"{bound}_{corner}"


def seed(bound, corner):
    case_prefix(bound, corner)
    return SEED_BASE + 10 * BOUNDS.index(bound) + CORNERS.index(corner)


# ------------------------------------------------------------------------------
# Testbench log
# ------------------------------------------------------------------------------

def read_log(path, prefix, good, stuck):
    """Counts of the testbench log, checked against the sequences asked for."""
    path = Path(path)
    counts = {}
    bands = None
    cases = {}
    finished = 0

    for number, line in enumerate(measure.read_text(path).splitlines(), 1):
        line = line.strip()
        where = f"{path.name} line {number}"
        if line.lower().startswith(("error", "fatal")):
            raise MeasureError(f"{where}: {line}")
        if "$finish called" in line:
            finished += 1
        if not line.startswith("noise_"):
            continue

        count, band, case = COUNT_LINE.match(line), BAND_LINE.match(line), CASE_LINE.match(line)
        if count:
            name = count.group(1)
            if name in counts:
                raise MeasureError(f"{where}: {name} is given twice")
            counts[name] = int(count.group(2))
        elif band:
            if bands is not None:
                raise MeasureError(f"{where}: noise_good_band_fails is given twice")
            bands = [int(value) for value in band.groups()]
        elif case:
            name = case.group(1)
            if name not in [f"{prefix}_{fault}" for fault in STUCK]:
                raise MeasureError(f"{where}: {name} is no stuck-switch case of {prefix}")
            if name in cases:
                raise MeasureError(f"{where}: {name} is given twice")
            cases[name] = int(case.group(2))
        else:
            raise MeasureError(f"{where}: cannot parse '{line}'")

    if finished != 1:
        raise MeasureError(f"{path.name}: the testbench did not reach $finish")
    missing = [name for name in ("noise_good_fails", "noise_stuck_passes", "noise_sequences")
               if name not in counts]
    if bands is None:
        missing.append("noise_good_band_fails")
    missing += [f"noise_stuck_case_passes {prefix}_{fault}" for fault in STUCK
                if f"{prefix}_{fault}" not in cases]
    if missing:
        raise MeasureError(f"{path.name}: missing {', '.join(missing)}")

    # Totals must agree with the sequences run
    if counts["noise_sequences"] != good + len(STUCK) * stuck:
        raise MeasureError(f"{path.name}: {counts['noise_sequences']} sequences, "
                           f"expected {good} good and {len(STUCK)} x {stuck} stuck")
    if counts["noise_good_fails"] > good or max(bands) > counts["noise_good_fails"]:
        raise MeasureError(f"{path.name}: good-part failures {counts['noise_good_fails']} "
                           f"and band failures {bands} do not fit {good} sequences")
    if max(cases.values()) > stuck or sum(cases.values()) != counts["noise_stuck_passes"]:
        raise MeasureError(f"{path.name}: stuck-switch passes {counts['noise_stuck_passes']} "
                           f"do not add up from the cases")

    figures = {
        "noise_good_fails":       counts["noise_good_fails"],
        "noise_stuck_passes":     counts["noise_stuck_passes"],
        "noise_sequences":        counts["noise_sequences"],
        "noise_good_fail_share":  counts["noise_good_fails"] / good,
        "noise_stuck_pass_share": counts["noise_stuck_passes"] / (len(STUCK) * stuck),
    }
    for name, fails in zip(BAND_NAMES, bands):
        figures[f"noise_good_fails_{name}"] = fails
    for fault in STUCK:
        figures[f"noise_stuck_passes_{fault}"] = cases[f"{prefix}_{fault}"]
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_noise_deck(folder):
    """The DET noise deck on the configured netlist, and its components file."""
    header, netlist = blocks.simulation_files()
    top = Path(folder) / "lna_top_cells_dropped.sp"
    top.parent.mkdir(parents=True, exist_ok=True)
    top.write_text(blocks.top_without_cells())
    text = limit_parts.bench_deck(DECK, header, netlist, top, {})
    place = blocks.run_deck(folder, "det_noise", text, DECK_OUTPUTS, DECK_SECONDS)

    # Imported here, so the log reader stands without the noise post script
    import det_noise_post
    figures = det_noise_post.evaluate(place)
    components = place / COMPONENTS
    if not components.is_file():
        raise MeasureError(f"det_noise_post wrote no {COMPONENTS}")
    return figures, components


def run_tool(command, place, name, seconds):
    try:
        result = subprocess.run(command, cwd=place, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on the path") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past {seconds} s") from None
    log = Path(place) / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        reason = next((line for line in lines if line.lower().startswith("error")), None)
        reason = reason or (lines[0] if lines else f"exit {result.returncode}")
        raise MeasureError(f"{name} failed ({reason.strip()}), see {log}")
    return log


def run_testbench(folder, prefix, components, seed_value):
    place = Path(folder) / "selftest_noise"
    place.mkdir(parents=True, exist_ok=True)
    program = place / "selftest_noise_tb.vvp"
    program.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "tb"),
              "-o", str(program), *map(str, SOURCES)], place, "compile", COMPILE_SECONDS)
    return run_tool(["vvp", "-n", str(program), f"+corner={prefix}", f"+noise={components}",
                     f"+seed={seed_value}", f"+sequences_good={SEQUENCES_GOOD}",
                     f"+sequences_stuck={SEQUENCES_STUCK}"], place, "selftest_noise", RUN_SECONDS)


def evaluate(folder, bound):
    corner = corner_name()
    prefix = case_prefix(bound, corner)
    noise, components = run_noise_deck(folder)
    log = run_testbench(folder, prefix, components, seed(bound, corner))
    return {**read_log(log, prefix, SEQUENCES_GOOD, SEQUENCES_STUCK), **noise}


def main(argv):
    def bench(folder):
        if len(argv) != 1:
            raise MeasureError("give the netlist's bound, fringe or kit_ng")
        return evaluate(folder, argv[0])

    # The run folder comes from SIGNOFF_DIR, since the one argument is the bound
    return measure.run(bench, [])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
