# ==============================================================================
# runs.py  Record runs, their folders and their figures
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CONFIG = "tools/plots.toml"
CORNER = "typical"
CORES  = "2"

# Band centre against its enable code EN2 EN1 EN0 and file label
BANDS  = ["2.3", "2.5", "3.5", "5.8"]
STATES = {"2.3": "111", "2.5": "011", "3.5": "001", "5.8": "000"}
LABELS = {"2.3": "2g3", "2.5": "2g5", "3.5": "3g5", "5.8": "5g8"}


# Built files that a copy of the project needs besides its tracked ones
DRAWN  = ("lna_core", "out_buffer", "lna_bias", "det_pair")
BUILT  = [f"build/{kind}/{cell}.{suffix}"
          for cell in DRAWN for kind, suffix in (("gds", "gds"), ("pex", "spice"))]


# ------------------------------------------------------------------------------
# Copy of the project
# ------------------------------------------------------------------------------

def project_copy(place):
    """The tracked files and the built layouts and netlists, copied to place."""
    shutil.rmtree(place, ignore_errors=True)
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    for path in tracked + BUILT:
        source = ROOT / path
        if not source.is_file():
            raise measure.MeasureError(f"{source} is missing (make extract builds it)")
        (place / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, place / path)
    return place


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(bench, out, config=CONFIG, root=ROOT, defines=(), corner=CORNER, missed_rows=False,
             **sweeps):
    """signoff sim of one bench, or a list of them, at typical or the given
    corners, one --at option for each parameter, in the project at root.
    defines are -D options for the configuration's [vars]. With missed_rows,
    exit status 1 (a row missed) is accepted, and the caller must check
    that every figure it needs was written.

    Returns the command without its folder and core count, to name the run.
    """
    points = []
    for name, values in sweeps.items():
        points += ["--at", f"{name}={','.join(str(value) for value in values)}"]
    benches = [bench] if isinstance(bench, str) else list(bench)
    command = ["signoff", "sim", config, *benches, *defines, "--corner", corner, *points]
    full = command + ["--samples", "0", "-j", CORES, "--out", out]
    print(" ".join(full), flush=True)
    result = subprocess.run(full, cwd=root)
    if result.returncode != 0 and not (missed_rows and result.returncode == 1):
        raise measure.MeasureError(f"signoff sim of {bench} ended with status {result.returncode}")
    return " ".join(command)


def folder_params(name, keys):
    """Values of keys in a run folder name such as typical_band_ghz_3.5_rf_dbm_-40.0."""
    rest = name
    values = {}
    for key in keys:
        match = re.search(rf"_{re.escape(key)}_(-?[0-9][0-9.]*(?:e[+-]?[0-9]+)?)(?=_|$)", rest)
        if not match:
            return None
        values[key] = float(match.group(1))
        rest = rest[:match.start()] + rest[match.end():]
    return values if rest == CORNER else None


def run_folder(out, bench, root=ROOT, **params):
    """The one run folder of a bench whose parameters equal params."""
    place = Path(root) / out / "spec" / bench
    if not place.is_dir():
        raise measure.MeasureError(f"{place} is missing")

    found = []
    for child in sorted(place.iterdir()):
        given = folder_params(child.name, params) if child.is_dir() else None
        if given is None:
            continue
        if all(math.isclose(given[key], float(value), rel_tol=1e-9) for key, value in params.items()):
            found.append(child)

    wanted = ", ".join(f"{key}={value}" for key, value in params.items())
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} run folders of {bench} at {wanted} in {place}")
    return found[0]


# ------------------------------------------------------------------------------
# Figures printed by a run
# ------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Every "name = number" line of a log. A name given twice must agree."""
    path = Path(path)
    figures = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        value = measure.parse_number(match.group(2), f"{path} line {number}")
        if name in figures and figures[name] != value:
            raise measure.MeasureError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise measure.MeasureError(f"{where}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


# ------------------------------------------------------------------------------
# Provenance
# ------------------------------------------------------------------------------

def revision():
    """Short commit of the worktree, marked when files differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise measure.MeasureError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "spice", "benches",
                  "layout", "signoff", "tools")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")
