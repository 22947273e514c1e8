# ==============================================================================
# test_touchstone.py  Touchstone writer read back by scikit-rf
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import runs  # noqa: E402
import touchstone  # noqa: E402
from runs import measure  # noqa: E402

CASE = ROOT / "tests" / "cases" / "touchstone_sp.txt"

# The written case, S11 S21 S12 S22 at 1, 3.5 and 8 GHz
FREQ = [1e9, 3.5e9, 8e9]
S11  = [0.2 + 0.1j, -0.3, 0.05 - 0.4j]
S21  = [4.0, 3j, -1.5 + 0.5j]
S12  = [0.01 + 0.002j, 0.02 - 0.01j, 0.04 + 0.03j]
S22  = [-0.1 - 0.05j, 0.25, -0.3j]


def test_read_back(tmp_path):
    path = tmp_path / "case.s2p"
    comments = touchstone.header("3.5", "signoff sim case", "commit 0000000")
    assert touchstone.convert(CASE, path, comments) == 3

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(FREQ, rel=1e-12)
    assert network.z0 == pytest.approx(np.full((3, 2), 50.0))
    for (row, column), expected in {(0, 0): S11, (1, 0): S21, (0, 1): S12, (1, 1): S22}.items():
        assert network.s[:, row, column] == pytest.approx(np.array(expected), abs=1e-12)
    assert network.s_db[1, 1, 0] == pytest.approx(9.5424, abs=1e-3)

    text = network.comments
    assert "typical" in text and "extraction" in text
    assert "EN2 EN1 EN0 = 0 0 1" in text and "signoff sim case" in text


@pytest.mark.parametrize("band, state", [("2.3", "1 1 1"), ("2.5", "0 1 1"), ("3.5", "0 0 1"),
                                         ("5.8", "0 0 0")])
def test_band_states(band, state):
    assert f"{band} GHz band state (EN2 EN1 EN0 = {state})" in touchstone.header(band, "run", "rev")[0]


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault, message", [
    ("missing", "missing"),
    ("nan", "is nan"),
    ("columns", "expected 12"),
    ("text", "not a number|could not convert"),
    ("frequency", "differs from column 1"),
    ("falling", "positive and rising"),
])
def test_faults(tmp_path, fault, message):
    source = tmp_path / "sp.txt"
    data = np.loadtxt(CASE)
    if fault == "nan":
        data[1, 4] = np.nan
    elif fault == "columns":
        data = data[:, :9]
    elif fault == "frequency":
        data[2, 6] = 7e9
    elif fault == "falling":
        data = data[::-1]
    if fault == "text":
        source.write_text(CASE.read_text().replace("3.0000000000e+00", "3.0e+00x", 1))
    elif fault != "missing":
        np.savetxt(source, data, fmt="% .10e")

    with pytest.raises(measure.MeasureError, match=message):
        touchstone.convert(source, tmp_path / "out.s2p", ["case"])
    assert not (tmp_path / "out.s2p").exists()


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def make_folders(tmp_path, names):
    (tmp_path / "spec" / "detector").mkdir(parents=True)
    for name in names:
        (tmp_path / "spec" / "detector" / name).mkdir()


def test_run_folder(tmp_path):
    make_folders(tmp_path, ["typical_band_ghz_3.5_rf_dbm_-45.0", "typical_band_ghz_3.5_rf_dbm_-40.0",
                            "typical_band_ghz_5.8_rf_dbm_-40.0"])
    found = runs.run_folder(tmp_path, "detector", band_ghz="3.5", rf_dbm=-40)
    assert found.name == "typical_band_ghz_3.5_rf_dbm_-40.0"
    found = runs.run_folder(tmp_path, "detector", rf_dbm=-45, band_ghz=3.5)
    assert found.name == "typical_band_ghz_3.5_rf_dbm_-45.0"


@pytest.mark.parametrize("names, params", [
    ([], {"band_ghz": "3.5"}),
    (["typical_band_ghz_2.3"], {"band_ghz": "3.5"}),
    (["typical_band_ghz_3.5_rf_dbm_-40.0"], {"band_ghz": "3.5"}),
    (["slow_cold_band_ghz_3.5"], {"band_ghz": "3.5"}),
    (["typical_band_ghz_3.5", "typical_band_ghz_3.50"], {"band_ghz": "3.5"}),
])
def test_run_folder_faults(tmp_path, names, params):
    make_folders(tmp_path, names)
    with pytest.raises(measure.MeasureError, match="run folders"):
        runs.run_folder(tmp_path, "detector", **params)


def test_no_bench_folder(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        runs.run_folder(tmp_path, "tank", band_ghz="3.5")
