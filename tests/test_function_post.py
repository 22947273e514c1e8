# ==============================================================================
# test_function_post.py  Transducer gain from synthetic function runs
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import function_post  # noqa: E402
import measure  # noqa: E402

BAND_GHZ = 2.5
EMF      = 0.02


def write_run(folder, gain_db, **overrides):
    freq = BAND_GHZ * 1e9
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.4, 1.6, 2000) / (40 * freq)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 6e-9], 6e-9)

    # The output swings three times harder outside the window, to catch a
    # window that is ignored
    inside = (time >= 2e-9) & (time <= 5.9e-9)
    out_amplitude = EMF / 2 * 10 ** (gain_db / 20) * np.where(inside, 1.0, 3.0)
    emf = EMF * np.sin(2 * np.pi * freq * time + 0.3)
    output = (0.3 + out_amplitude * np.sin(2 * np.pi * freq * time + 1.1)
              + 0.002 * np.sin(4 * np.pi * freq * time))
    np.savetxt(folder / "fn.txt", np.column_stack([time, output, time, emf]), fmt="% .10e")

    params = {"band_ghz": BAND_GHZ, "t_start": 2e-9, "t_stop": 5.9e-9}
    params.update(overrides)
    text = "".join(f"{name} = {value:.10e}\n" for name, value in params.items() if value is not None)
    (folder / "params.txt").write_text(text)


def run_script(folder, env=None):
    arguments = [sys.executable, str(ROOT / "benches" / "function_post.py")]
    if folder is not None:
        arguments.append(str(folder))
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("gain_db", [10.0, -3.0, 17.5])
def test_gain(tmp_path, gain_db):
    write_run(tmp_path, gain_db)
    assert function_post.evaluate(tmp_path)["gain_db"] == pytest.approx(gain_db, abs=0.05)


def test_command_line(tmp_path):
    write_run(tmp_path, 10.0)
    result = run_script(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "gain_db" and float(value) == pytest.approx(10.0, abs=0.05)


def test_command_line_environment(tmp_path):
    write_run(tmp_path, 10.0)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script(None, env)
    assert result.returncode == 0 and result.stdout.startswith("gain_db = ")

    env.pop("SIGNOFF_DIR")
    result = run_script(None, env)
    assert result.returncode == 1 and result.stdout.startswith("error: ")


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_missing_file_fails_on_command_line(tmp_path):
    write_run(tmp_path, 10.0)
    (tmp_path / "fn.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == "error: fn.txt is missing\n"


# fn_truncated.txt and fn_garbled.txt were written by hand in the wrdata
# layout. The first stops inside its last row, as a killed run leaves it, and
# the second holds the letter a inside a number.
@pytest.mark.parametrize("case", ["fn_truncated.txt", "fn_garbled.txt"])
def test_case_files(tmp_path, capsys, case):
    write_run(tmp_path, 10.0, t_start=0.0, t_stop=2e-11)
    shutil.copy(CASES / case, tmp_path / "fn.txt")
    assert measure.run(function_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: fn.txt") and output.count("\n") == 1


@pytest.mark.parametrize("fault", ["no_t_stop", "nan", "late_window", "short_window", "no_emf"])
def test_faults(tmp_path, capsys, fault):
    if fault == "no_t_stop":
        write_run(tmp_path, 10.0, t_stop=None)
    elif fault == "late_window":
        write_run(tmp_path, 10.0, t_stop=6.5e-9)
    elif fault == "short_window":
        write_run(tmp_path, 10.0, t_stop=2.3e-9)
    else:
        write_run(tmp_path, 10.0)
        data = np.loadtxt(tmp_path / "fn.txt")
        if fault == "nan":
            data[100, 1] = np.nan
        else:
            data[:, 3] = 0.0
        np.savetxt(tmp_path / "fn.txt", data, fmt="% .10e")

    assert measure.run(function_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
