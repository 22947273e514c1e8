#!/usr/bin/env python3
# ==============================================================================
# pair_post.py  Pair separation of the states bench against its guard
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import measure

WINDOWS  = Path("rtl/selftest_windows.svh")
CONSTANT = re.compile(r"^\s*localparam\s+int\s+(PAIR_GUARD|PAIR_SCALE)\b(.*)$")
VALUE    = re.compile(r"^\s*=\s*([0-9]+)\s*;\s*(?://.*)?$")


def read_guard(path):
    """PAIR_GUARD and PAIR_SCALE as the sequencer includes them."""
    path = Path(path)
    constants = {}
    for number, line in enumerate(measure.read_text(path).splitlines(), 1):
        match = CONSTANT.match(line)
        if not match:
            continue
        name = match.group(1)
        value = VALUE.match(match.group(2))
        if not value:
            raise measure.MeasureError(f"{path.name} line {number}: cannot parse {name}")
        if name in constants:
            raise measure.MeasureError(f"{path.name}: {name} is given twice")
        constants[name] = int(value.group(1))

    missing = [name for name in ("PAIR_GUARD", "PAIR_SCALE") if name not in constants]
    if missing:
        raise measure.MeasureError(f"{path.name}: missing {', '.join(missing)}")
    guard = measure.positive(constants["PAIR_GUARD"], "PAIR_GUARD")
    scale = measure.positive(constants["PAIR_SCALE"], "PAIR_SCALE")
    return guard, scale


def evaluate(folder):
    guard, scale = read_guard(WINDOWS)
    separation = measure.read_params(folder / "pair.txt", ["pair_separation_db"])["pair_separation_db"]
    guard_db = 10 * math.log10(guard / scale)
    return {
        "pair_guard_db":  guard_db,
        "pair_margin_db": separation - guard_db,
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
