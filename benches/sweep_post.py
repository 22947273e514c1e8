#!/usr/bin/env python3
# ==============================================================================
# sweep_post.py  Output detector reading over a stepped input power
# ==============================================================================

import sys

import numpy as np

import measure

NAMES = ["t_off_start", "t_off_stop", "t_first", "step_s", "steps", "settle_s"]


def evaluate(folder):
    params = measure.read_params(folder / "params.txt", NAMES)
    time, (det, vdd) = measure.read_transient(folder / "sweep.txt", 2)

    steps = measure.whole_number(params["steps"], "steps", 2)
    step_s = measure.positive(params["step_s"], "step_s")
    settle_s = params["settle_s"]
    if not 0 <= settle_s < step_s:
        raise measure.MeasureError(f"settle_s is {settle_s:.6g} s, must lie in [0, step_s)")

    # Readings against the RF-off level
    level = vdd - det
    reference = measure.window_mean(time, level, params["t_off_start"], params["t_off_stop"], "off")
    readings = []
    for k in range(steps):
        begin = params["t_first"] + k * step_s
        mean = measure.window_mean(time, level, begin + settle_s, begin + step_s, f"step {k + 1}")
        readings.append(mean - reference)
    rises = np.diff(readings)

    return {
        "min_rise_uv": 1e6 * float(np.min(rises)),
        "first_uv":    1e6 * readings[0],
        "last_uv":     1e6 * readings[-1],
    }


if __name__ == "__main__":
    sys.exit(measure.run(evaluate))
