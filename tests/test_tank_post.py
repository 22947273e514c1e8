# ==============================================================================
# test_tank_post.py  Tank centre from synthetic parallel RLC sweeps
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import tank_post  # noqa: E402


def tank_impedance(freq, centre, resistance=600.0, quality=12.0):
    omega, omega_0 = 2 * np.pi * freq, 2 * np.pi * centre
    capacitance = quality / (omega_0 * resistance)
    inductance = 1 / (omega_0**2 * capacitance)
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def write_run(folder, centre, band_ghz=3.5, low=1e9, high=10e9, per_decade=100):
    points = int(round(per_decade * np.log10(high / low))) + 1
    freq = np.logspace(np.log10(low), np.log10(high), points)
    impedance = tank_impedance(freq, centre)
    np.savetxt(folder / "tank.txt", np.column_stack([freq, impedance.real, impedance.imag]),
               fmt="% .10e")
    (folder / "params.txt").write_text(f"band_ghz = {band_ghz:.10e}\n")


@pytest.mark.parametrize("centre_ghz, band_ghz", [(3.45, 3.5), (2.3713, 2.3), (5.8, 5.8)])
def test_centre(tmp_path, centre_ghz, band_ghz):
    write_run(tmp_path, centre_ghz * 1e9, band_ghz)
    figures = tank_post.evaluate(tmp_path)
    assert figures["centre_ghz"] == pytest.approx(centre_ghz, abs=0.005)
    expected_pct = 100 * (centre_ghz - band_ghz) / band_ghz
    assert figures["centre_error_pct"] == pytest.approx(expected_pct, abs=0.15)
    assert figures["peak_ohm"] == pytest.approx(600.0, rel=0.01)


def test_coarse_sweep(tmp_path):
    write_run(tmp_path, 3.45e9, per_decade=20)
    assert tank_post.evaluate(tmp_path)["centre_ghz"] == pytest.approx(3.45, abs=0.005)


def test_command_line(tmp_path):
    write_run(tmp_path, 3.45e9)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tank_post.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["centre_ghz", "centre_error_pct", "peak_ohm"]
    assert float(figures["centre_ghz"]) == pytest.approx(3.45, abs=0.005)
    assert float(figures["centre_error_pct"]) == pytest.approx(-1.4286, abs=0.15)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, edge", [(3.5e9, 10e9, "first"), (1e9, 3.3e9, "last")])
def test_peak_at_sweep_edge(tmp_path, low, high, edge):
    write_run(tmp_path, 3.45e9, low=low, high=high)
    with pytest.raises(measure.MeasureError, match=f"{edge} point"):
        tank_post.evaluate(tmp_path)


@pytest.mark.parametrize("fault", ["nan", "columns", "no_band", "missing", "two_points"])
def test_faults(tmp_path, capsys, fault):
    write_run(tmp_path, 3.45e9)
    data = np.loadtxt(tmp_path / "tank.txt")
    if fault == "nan":
        data[40, 2] = np.nan
        np.savetxt(tmp_path / "tank.txt", data, fmt="% .10e")
    elif fault == "columns":
        np.savetxt(tmp_path / "tank.txt", data[:, :2], fmt="% .10e")
    elif fault == "no_band":
        (tmp_path / "params.txt").write_text("conv_db = 1.0\n")
    elif fault == "missing":
        (tmp_path / "tank.txt").unlink()
    elif fault == "two_points":
        np.savetxt(tmp_path / "tank.txt", data[53:55], fmt="% .10e")

    assert measure.run(tank_post.evaluate, [str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
