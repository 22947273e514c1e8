# ==============================================================================
# test_sweep_post.py  Detector power sweep from synthetic stepped runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import sweep_post  # noqa: E402

PARAMS = {"t_off_start": 0.1e-6, "t_off_stop": 0.9e-6, "t_first": 1e-6,
          "step_s": 1e-6, "settle_s": 0.4e-6}


def write_run(folder, readings_uv, **overrides):
    steps = len(readings_uv)
    stop = PARAMS["t_first"] + steps * PARAMS["step_s"]
    rng = np.random.default_rng(41)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, 4000) * 2e-9)))
    edges = PARAMS["t_first"] + PARAMS["step_s"] * np.arange(steps + 1)
    time = np.union1d(time[time < stop], edges)

    # A point sits on every step edge, as on a source breakpoint, and holds
    # the old level. Each step opens with an overshoot that the settle time
    # must hide.
    index = np.ceil((time - PARAMS["t_first"]) / PARAMS["step_s"] - 1e-9).astype(int) - 1
    active = (index >= 0) & (index < steps)
    index = np.clip(index, 0, steps - 1)
    since = time - PARAMS["t_first"] - index * PARAMS["step_s"]
    level = np.where(active, np.asarray(readings_uv)[index] * 1e-6, 0.0)
    level += np.where(active, 2e-3 * np.exp(-since / 30e-9), 0.0)

    vdd = 1.2 - 1e-3 * np.where(active, index + 1, 0)
    det = vdd - 0.2 - level
    np.savetxt(folder / "sweep.txt", np.column_stack([time, det, time, vdd]), fmt="% .12e")

    params = {**PARAMS, "steps": steps}
    params.update(overrides)
    text = "".join(f"{name} = {value:.10e}\n" for name, value in params.items() if value is not None)
    (folder / "params.txt").write_text(text)


@pytest.mark.parametrize("readings_uv, least", [
    ([100, 180, 330, 470, 640], 80),
    ([100, 250, 400, 530, 570], 40),
    ([100, 250, 230, 400, 640], -20),
])
def test_rises(tmp_path, readings_uv, least):
    write_run(tmp_path, readings_uv)
    figures = sweep_post.evaluate(tmp_path)
    assert figures["min_rise_uv"] == pytest.approx(least, abs=0.5)
    assert figures["first_uv"] == pytest.approx(readings_uv[0], abs=0.5)
    assert figures["last_uv"] == pytest.approx(readings_uv[-1], abs=0.5)


def test_command_line(tmp_path):
    write_run(tmp_path, [100, 180, 330, 470, 640])
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sweep_post.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["min_rise_uv", "first_uv", "last_uv"]
    assert float(figures["min_rise_uv"]) == pytest.approx(80, abs=0.5)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("overrides, message", [
    ({"steps": 1}, "steps is 1"),
    ({"steps": 2.5}, "steps is 2.5"),
    ({"settle_s": 1e-6}, "settle_s"),
    ({"steps": 6}, "step 6 window"),
    ({"t_off_start": -0.1e-6}, "off window"),
    ({"step_s": None}, "missing step_s"),
])
def test_faults(tmp_path, overrides, message):
    write_run(tmp_path, [100, 180, 330, 470, 640], **overrides)
    with pytest.raises(measure.MeasureError, match=message):
        sweep_post.evaluate(tmp_path)


def test_nan_row(tmp_path, capsys):
    write_run(tmp_path, [100, 180, 330, 470, 640])
    data = np.loadtxt(tmp_path / "sweep.txt")
    data[500, 3] = np.nan
    np.savetxt(tmp_path / "sweep.txt", data, fmt="% .12e")
    assert measure.run(sweep_post.evaluate, [str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: sweep.txt row 501 column 4 is nan")
