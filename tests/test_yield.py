# ==============================================================================
# test_yield.py  Window and worst error of the yield bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import yield_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


@pytest.mark.parametrize("errors, worst", [
    ([-4.3, 2.0, 1.1, 3.9], -4.3),
    ([3.9, 1.1, 2.0, -4.3], -4.3),
    ([0.5, -2.5, 5.6, -1.0], 5.6),
    ([-1.0, 5.6, -2.5, 0.5], 5.6),
    ([-7.0], -7.0),
])
def test_worst_error(errors, worst):
    assert yield_bench.worst_error(errors) == worst


def test_worst_error_tie_keeps_first():
    assert yield_bench.worst_error([3.0, -3.0]) == 3.0
    assert yield_bench.worst_error([-3.0, 3.0]) == -3.0


def test_worst_error_of_nothing():
    with pytest.raises(MeasureError):
        yield_bench.worst_error([])


@pytest.mark.parametrize("errors, inside", [
    ([-4.3, 2.0, 1.1, 3.9], 1),
    ([7.99, -7.99, 0.0, 0.0], 1),
    ([8.01, 0.0, 0.0, 0.0], 0),
    ([0.0, 0.0, 0.0, -8.01], 0),
    ([-16.0, 16.0, 0.0, 0.0], 0),
])
def test_in_window(errors, inside):
    assert yield_bench.in_window(errors) == inside


def test_window_edges_belong_to_it():
    assert yield_bench.in_window([8.0, -8.0]) == 1


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_NETLIST"])
def test_command_without_setting(tmp_path, missing):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "model_core.spice")})
    (tmp_path / "header.spice").write_text("* empty\n")
    del environment[missing]
    result = subprocess.run([sys.executable, str(ROOT / "model" / "yield_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("error:") and missing in result.stdout
    assert "in_window" not in result.stdout


def test_command_with_failing_simulation(tmp_path):
    # The header names no models, so the core deck cannot run
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08",
                        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "model_core.spice")})
    (tmp_path / "header.spice").write_text("* empty\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "yield_bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert result.stdout.startswith("error:")
    assert "in_window" not in result.stdout
