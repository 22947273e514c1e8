#!/usr/bin/env python3
# ==============================================================================
# selftest_runs.py  Transistor runs behind the self-test windows
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import runs
from runs import measure, read_figures, require

CONFIG   = "tools/selftest.toml"
OUT      = "build/selftest_runs"
CSV      = "tb/selftest_readings.csv"
CORNERS  = ["typical", "slow_cold", "slow_hot", "fast_cold"]
LEVELS   = [-25, -40]
CODES    = range(8)
STATE    = "states"
DETECTOR = "selftest_detector"
PARTS    = "selftest_parts"
MISMATCH = "detector_mismatch"

# The two bounds of the gate fringe, as -D options of the configuration
NETLISTS = {
    "fringe": [],
    "kit_ng": ["-D", "core=build/pex/lna_core_kit.spice", "-D", "buffer=build/pex/out_buffer_kit.spice",
               "-D", "bias=build/pex/lna_bias_kit.spice", "-D", "detectors=build/pex/det_pair_kit.spice"],
}

# Mismatch samples of the detector_gain_mismatch row, fringe netlist. The
# deck runs as selftest_detector, so that no row adds its own points.
MISMATCH_BANDS   = ["2.3", "5.8"]
MISMATCH_SAMPLES = 10

# Own code of each tone, EN2 EN1 EN0 as an integer
OWN_CODE = {tone: int(runs.STATES[tone], 2) for tone in runs.BANDS}

STATE_FIGURES    = ["s21_db", "match_db", "pins_db"]
DETECTOR_FIGURES = ["din_mv", "dout_mv", "raw_db", "reading_db", "pins_db"]
PART_NAMES       = ["inside_upper", "raised", "inside_lower", "lowered"]
PART_FIGURES     = ["trim", "tank_q", "tank_scale", "switch_scale", "s21_db", "raw_db", "din_mv", "dout_mv",
                    "pin_term_db", "pins_db", "compression_db"]
HEADER           = ["netlist", "corner", "bench", "code", "tone_ghz", "rf_dbm", "figure", "value"]

NUMBER      = r"-?[0-9]+(?:\.[0-9]*)?(?:e[+-]?[0-9]+)?"
POINT       = re.compile(rf"^(?P<corner>[a-z_]+?)_band_ghz_(?P<tone>{NUMBER})_rf_dbm_(?P<level>{NUMBER})$")
BAND_POINT  = re.compile(rf"^(?P<corner>[a-z_]+?)_band_ghz_(?P<tone>{NUMBER})(?:_rf_dbm_-40(?:\.0)?)?"
                         rf"(?:_sample_(?P<sample>[0-9]+))?$")


def label(tone):
    return runs.LABELS[tone]


def state_figures(folder):
    """supply_v, pair_separation_db and (code, tone) -> figures of a states run."""
    figures = read_figures(Path(folder) / "run.log")
    where = f"{folder}/run.log"
    whole = require(figures, ["supply_v", "pair_separation_db"], where)

    states = {}
    for code in CODES:
        for tone in runs.BANDS:
            names = [f"{name}_c{code}_t{label(tone)}" for name in STATE_FIGURES]
            values = require(figures, names, where)
            s21, match, pins = (values[name] for name in names)
            if abs(s21 - match - pins) > 1e-6:
                raise measure.MeasureError(f"{where}: pins_db is not s21_db less match_db at code {code}, {tone} GHz")
            states[(code, tone)] = dict(zip(STATE_FIGURES, (s21, match, pins)))
    return whole, states


def detector_figures(folder):
    """Figures of the post script and the tone-off DET levels of a detector run."""
    folder = Path(folder)
    post = Path(folder) / "post.log"
    for line in measure.read_text(post).splitlines():
        if line.startswith("error:"):
            raise measure.MeasureError(f"{post}: {line}")
    figures = read_figures(post)
    require(figures, DETECTOR_FIGURES, str(post))

    # DET levels with the tone off, from the same window as the post script's
    params = measure.read_params(folder / "params.txt", ["off_start", "off_stop"])
    time, (det_in, det_out, _, _, vdd) = measure.read_transient(folder / "det.txt", 5)
    start, stop = params["off_start"], params["off_stop"]
    figures["off_in_v"] = measure.window_mean(time, det_in, start, stop, "v(det_in) off")
    figures["off_out_v"] = measure.window_mean(time, det_out, start, stop, "v(det_out) off")
    figures["vdd_v"] = measure.window_mean(time, vdd, start, stop, "v(vdd) off")
    return figures


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def state_folders(out, corners=CORNERS):
    place = Path(out) / "spec" / STATE
    found = {child.name: child for child in sorted(place.iterdir())} if place.is_dir() else {}
    if sorted(found) != sorted(corners):
        raise measure.MeasureError(f"{place} holds {sorted(found)}, expected the runs {corners}")
    return found


def tone_of(text, child):
    tones = [tone for tone in runs.BANDS if float(tone) == float(text)]
    if len(tones) != 1:
        raise measure.MeasureError(f"{child} is not at a band centre")
    return tones[0]


def band_folders(out, bench, corners, tones, samples=0):
    """(corner, tone, sample) -> folder of a bench run at band centres, for
    a folder holding exactly those runs. A run without mismatch is sample 0,
    and a mismatch run holds samples 1 to samples alone."""
    place = Path(out) / "spec" / bench
    if not place.is_dir():
        raise measure.MeasureError(f"{place} is missing")

    folders = {}
    for child in sorted(place.iterdir()):
        match = BAND_POINT.match(child.name)
        if not match or match["corner"] not in corners:
            raise measure.MeasureError(f"{child} is not a run of this script")
        key = (match["corner"], tone_of(match["tone"], child), int(match["sample"] or 0))
        folders[key] = child

    numbers = range(1, samples + 1) if samples else [0]
    wanted = [(corner, tone, sample) for corner in corners for tone in tones for sample in numbers]
    if sorted(folders) != sorted(wanted):
        raise measure.MeasureError(f"{place} holds {len(folders)} runs, expected {len(wanted)}")
    return folders


def part_figures(folder):
    """Knob, S21 and reading of the four limit parts of a selftest_parts run."""
    log = Path(folder) / "command.log"
    figures = read_figures(log)
    names = [f"{part}_{name}" for part in PART_NAMES for name in PART_FIGURES]
    return require(figures, names, str(log))


def detector_folders(out, corners=CORNERS):
    """(corner, tone, level) -> folder, for a folder holding exactly those runs."""
    place = Path(out) / "spec" / DETECTOR
    if not place.is_dir():
        raise measure.MeasureError(f"{place} is missing")

    folders = {}
    for child in sorted(place.iterdir()):
        match = POINT.match(child.name)
        if not match or match["corner"] not in corners:
            raise measure.MeasureError(f"{child} is not a run of this script")
        level = float(match["level"])
        if level not in LEVELS:
            raise measure.MeasureError(f"{child} is not at a band centre and level of this script")
        key = (match["corner"], tone_of(match["tone"], child), int(level))
        if key in folders:
            raise measure.MeasureError(f"{child} repeats the run {folders[key]}")
        folders[key] = child

    wanted = [(corner, tone, level) for corner in corners for tone in runs.BANDS for level in LEVELS]
    missing = [key for key in wanted if key not in folders]
    if missing:
        raise measure.MeasureError(f"{place} lacks {len(missing)} runs, first {missing[0]}")
    return folders


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def rows(netlist, out, corners=CORNERS):
    """Figures of one netlist's runs under out, each row led by netlist."""
    table = []
    for corner, folder in state_folders(Path(out) / STATE, corners).items():
        whole, states = state_figures(folder)
        table.append([corner, STATE, "", "", "", "supply_v", whole["supply_v"]])
        for (code, tone), figures in states.items():
            for name, value in figures.items():
                table.append([corner, STATE, code, tone, "", name, value])
        table.append([corner, STATE, "", "", "", "pair_separation_db", whole["pair_separation_db"]])

    for (corner, tone, level), folder in detector_folders(Path(out) / "detector", corners).items():
        figures = detector_figures(folder)
        for name, value in figures.items():
            table.append([corner, DETECTOR, OWN_CODE[tone], tone, level, name, value])

    for (corner, tone, _), folder in band_folders(Path(out) / "parts", PARTS, corners, runs.BANDS).items():
        for name, value in part_figures(folder).items():
            table.append([corner, PARTS, OWN_CODE[tone], tone, LEVELS[0], name, value])

    order = {corner: index for index, corner in enumerate(CORNERS)}
    table.sort(key=lambda row: order[row[0]])
    return [[netlist, *row] for row in table]


def mismatch_rows(out, nominal, corners=CORNERS):
    """Detector gain error (the figure of the row detector_gain_mismatch) of
    each mismatch sample under out at -40 dBm, with the run of the same deck
    without mismatch under nominal as sample 0. nominal holds the detector
    runs of corners."""
    if "typical" not in corners:
        raise measure.MeasureError("the mismatch run is at typical, which the record lacks")
    table = []
    found = band_folders(out, DETECTOR, ["typical"], MISMATCH_BANDS, MISMATCH_SAMPLES)
    plain = detector_folders(nominal, corners)
    for tone in MISMATCH_BANDS:
        found[("typical", tone, 0)] = plain[("typical", tone, LEVELS[1])]
    for (corner, tone, sample), folder in sorted(found.items()):
        figures = require(read_figures(Path(folder) / "post.log"), ["gain_error_db"], str(folder))
        table.append(["fringe", corner, MISMATCH, OWN_CODE[tone], tone, LEVELS[1],
                      f"gain_error_db_sample_{sample}", figures["gain_error_db"]])
    return table


def recorded_provenance(path):
    """Commit and run lines of a recorded file, for a table rebuilt from
    the same runs."""
    lines = measure.read_text(path).splitlines()
    if not lines or not lines[0].startswith("# generated by tools/selftest_runs.py"):
        raise measure.MeasureError(f"{path} is not a record of tools/selftest_runs.py")
    provenance = []
    for line in lines[1:]:
        if not line.startswith("# "):
            break
        provenance.append(line[2:])
    if len(provenance) < 2 or not provenance[0].startswith("commit "):
        raise measure.MeasureError(f"{path} names no commit and runs")
    return provenance


def write_csv(path, provenance, table):
    lines = [f"# {line}" for line in provenance]
    lines.append(",".join(HEADER))
    for row in table:
        *fields, value = row
        lines.append(",".join(str(field) for field in fields) + f",{value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def simulate(config, bench, out, corners, sweeps, jobs, defines=(), samples=0):
    """signoff sim of one bench. Returns the command and signoff's closing
    line, which names the blocks taken from schematics."""
    command = ["signoff", "sim", config, bench, *defines, "--corner", ",".join(corners)]
    for name, values in sweeps.items():
        command += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    command += ["--samples", str(samples), "-j", str(jobs), "--out", out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=runs.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"signoff sim of {bench} ended with status {result.returncode}")
    closing = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if len(closing) != 1:
        raise measure.MeasureError(f"signoff sim of {bench} printed no closing line")
    return [" ".join(command), f"signoff: {closing[0]}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor runs behind the self-test windows")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reread", action="store_true",
                        help="rebuild the table from the runs that the recorded file names, without simulating")
    options = parser.parse_args(argv)
    corners = options.corners.split(",")
    if not corners or any(corner not in CORNERS for corner in corners):
        print(f"error: corners must be taken from {','.join(CORNERS)}")
        return 1

    try:
        if options.reread:
            revision, *commands = recorded_provenance(runs.ROOT / CSV)
        else:
            revision = runs.revision()
            commands = []
        table = []
        for netlist, defines in NETLISTS.items():
            out = f"{OUT}/{netlist}"
            if not options.reread:
                commands += simulate(CONFIG, STATE, f"{out}/{STATE}", corners, {}, options.jobs, defines)
                commands += simulate(CONFIG, DETECTOR, f"{out}/detector", corners,
                                     {"band_ghz": runs.BANDS, "rf_dbm": LEVELS}, options.jobs, defines)
                commands += simulate(CONFIG, PARTS, f"{out}/parts", corners, {"band_ghz": runs.BANDS},
                                     options.jobs, defines)
            table += rows(netlist, runs.ROOT / out, corners)
        mismatch_out = f"{OUT}/mismatch"
        if not options.reread:
            commands += simulate(CONFIG, DETECTOR, mismatch_out, ["typical"],
                                 {"band_ghz": MISMATCH_BANDS, "rf_dbm": LEVELS[1:]}, options.jobs,
                                 samples=MISMATCH_SAMPLES)
        table += mismatch_rows(runs.ROOT / mismatch_out, runs.ROOT / OUT / "fringe" / "detector", corners)
    except measure.MeasureError as error:
        print(f"error: {error}")
        return 1

    provenance = ["generated by tools/selftest_runs.py (make selftest-runs); do not edit",
                  revision, *commands]
    write_csv(runs.ROOT / CSV, provenance, table)
    print(f"{CSV}: {len(table)} figures from {len(corners)} corners on {len(NETLISTS)} netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
