# ==============================================================================
# test_selftest_runs.py  Figures and run folders of the self-test runs
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import selftest_runs  # noqa: E402
from runs import measure  # noqa: E402

POST = ROOT / "tests" / "cases" / "selftest_post.log"
TONES = ["2.3", "2.5", "3.5", "5.8"]
LABELS = {"2.3": "2g3", "2.5": "2g5", "3.5": "3g5", "5.8": "5g8"}


def states_log(skip=None, pins_shift=0.0):
    """A states run log with ngspice chatter, every figure of the bench and
    s21 = 10 + code, match = tone in GHz / 10."""
    lines = ["Circuit: states.sp", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "supply_v = 1.200000000e+00"]
    for code in range(8):
        for tone in TONES:
            s21, match = 10.0 + code, float(tone) / 10
            for name, value in (("s21_db", s21), ("match_db", match), ("pins_db", s21 - match + pins_shift)):
                figure = f"{name}_c{code}_t{LABELS[tone]}"
                if figure != skip:
                    lines.append(f"{figure} = {value:.9e}")
    lines.append("pair_separation_db = 0.000000000e+00")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_post_figures():
    figures = selftest_runs.read_figures(POST)
    assert figures["din_mv"] == pytest.approx(13.368099)
    assert figures["raw_db"] == pytest.approx(-1.32345)
    assert len(figures) == 9


@pytest.mark.parametrize("text, message", [
    ("din_mv = 1.5\ndin_mv = 1.6\n", "twice"),
    ("din_mv = 1.5.2\n", "not a number"),
    ("din_mv = nan\n", "nan"),
])
def test_bad_figures_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        selftest_runs.read_figures(path)


def test_states_figures(tmp_path):
    (tmp_path / "run.log").write_text(states_log())
    whole, states = selftest_runs.state_figures(tmp_path)
    assert whole["supply_v"] == 1.2
    assert states[(7, "2.3")]["s21_db"] == pytest.approx(17.0)
    assert states[(3, "5.8")]["match_db"] == pytest.approx(0.58)
    assert states[(0, "2.5")]["pins_db"] == pytest.approx(9.75)
    assert len(states) == 32


@pytest.mark.parametrize("log, message", [
    (states_log(skip="match_db_c5_t3g5"), "match_db_c5_t3g5"),
    (states_log(pins_shift=0.01), "pins_db is not"),
    (states_log().replace("supply_v", "supply"), "supply_v"),
])
def test_states_faults(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError, match=message):
        selftest_runs.state_figures(tmp_path)


# ------------------------------------------------------------------------------
# Detector runs
# ------------------------------------------------------------------------------

def write_detector_run(folder, post_text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post_text)
    (folder / "params.txt").write_text("off_start = 1.6e-07\noff_stop = 1.8e-07\n")
    time = np.linspace(0, 270e-9, 271)
    det_in = np.where(time < 200e-9, 0.80, 0.79)
    det_out = np.where(time < 200e-9, 0.81, 0.78)
    columns = []
    for value in (det_in, det_out, 0 * time, 0 * time, 1.2 + 0 * time):
        columns += [time, value]
    np.savetxt(folder / "det.txt", np.column_stack(columns), fmt="% .10e")


def test_detector_figures(tmp_path):
    write_detector_run(tmp_path / "run", POST.read_text())
    figures = selftest_runs.detector_figures(tmp_path / "run")
    assert figures["off_in_v"] == pytest.approx(0.80, abs=1e-12)
    assert figures["off_out_v"] == pytest.approx(0.81, abs=1e-12)
    assert figures["vdd_v"] == pytest.approx(1.2, abs=1e-12)
    assert figures["dout_mv"] == pytest.approx(9.856544)


@pytest.mark.parametrize("text, message", [
    ("error: v(det_in) reading is -0.1 mV\n", "error"),
    ("".join(line + "\n" for line in POST.read_text().splitlines() if not line.startswith("pins_db")), "pins_db"),
])
def test_detector_faults(tmp_path, text, message):
    write_detector_run(tmp_path / "run", text)
    with pytest.raises(measure.MeasureError, match=message):
        selftest_runs.detector_figures(tmp_path / "run")


def make_points(place, names):
    for name in names:
        (place / "spec" / "selftest_detector" / name).mkdir(parents=True)


ALL = [f"{corner}_band_ghz_{tone}_rf_dbm_{level}.0" for corner in selftest_runs.CORNERS
       for tone in TONES for level in (-25, -40)]


def test_detector_folders(tmp_path):
    make_points(tmp_path, ALL)
    folders = selftest_runs.detector_folders(tmp_path)
    assert len(folders) == 32
    assert folders[("slow_hot", "3.5", -40)].name == "slow_hot_band_ghz_3.5_rf_dbm_-40.0"


@pytest.mark.parametrize("names, message", [
    (ALL[1:], "lacks 1 runs"),
    (ALL + ["typical_band_ghz_2.3_rf_dbm_-25"], "repeats"),
    (ALL + ["typical_band_ghz_2.4_rf_dbm_-25.0"], "band centre"),
    (ALL + ["typical_band_ghz_2.3_rf_dbm_-30.0"], "band centre"),
    (ALL + ["ss_hot_band_ghz_2.3_rf_dbm_-25.0"], "not a run"),
    (ALL + ["typical_vdd_1.08"], "not a run"),
])
def test_detector_folder_faults(tmp_path, names, message):
    make_points(tmp_path, names)
    with pytest.raises(measure.MeasureError, match=message):
        selftest_runs.detector_folders(tmp_path)


def test_state_folders(tmp_path):
    for corner in selftest_runs.CORNERS[:3]:
        (tmp_path / "spec" / "states" / corner).mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="expected the runs"):
        selftest_runs.state_folders(tmp_path)


# ------------------------------------------------------------------------------
# Mismatch runs
# ------------------------------------------------------------------------------

def mismatch_folders(place, nominal, samples=10, skip=None):
    """Mismatch samples with gain_error_db = 1 + sample / 100 at 2.3 GHz and
    2 + sample / 100 at 5.8 GHz, and nominal runs with gain_error_db = 1 and 2."""
    for tone in selftest_runs.MISMATCH_BANDS:
        for sample in range(1, samples + 1):
            name = f"typical_band_ghz_{tone}_rf_dbm_-40.0_sample_{sample}"
            if name == skip:
                continue
            folder = place / "spec" / "selftest_detector" / name
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"raw_db = 5.0\ngain_error_db = {float(tone) // 2 + sample / 100:.6f}\n")
    make_points(nominal, ALL)
    for tone, raw in (("2.3", 1.0), ("5.8", 2.0), ("3.5", 9.0)):
        (nominal / "spec" / "selftest_detector" / f"typical_band_ghz_{tone}_rf_dbm_-40.0" / "post.log") \
            .write_text(f"raw_db = 5.0\ngain_error_db = {raw:.6f}\n")
    for tone, raw in (("2.3", 7.0), ("5.8", 8.0)):
        (nominal / "spec" / "selftest_detector" / f"typical_band_ghz_{tone}_rf_dbm_-25.0" / "post.log") \
            .write_text(f"raw_db = {raw:.6f}\n")


def test_mismatch_rows(tmp_path):
    mismatch_folders(tmp_path / "mismatch", tmp_path / "nominal")
    table = selftest_runs.mismatch_rows(tmp_path / "mismatch", tmp_path / "nominal")
    values = {(row[4], row[6]): row[7] for row in table}
    assert len(table) == 22
    assert values[("2.3", "gain_error_db_sample_0")] == 1.0
    assert values[("5.8", "gain_error_db_sample_0")] == 2.0
    assert values[("2.3", "gain_error_db_sample_7")] == pytest.approx(1.07)
    assert values[("5.8", "gain_error_db_sample_10")] == pytest.approx(2.10)
    assert all(row[:3] == ["fringe", "typical", selftest_runs.MISMATCH] and row[5] == -40 for row in table)


@pytest.mark.parametrize("change, message", [
    ({"skip": "typical_band_ghz_5.8_rf_dbm_-40.0_sample_4"}, "holds 19 runs, expected 20"),
    ({"samples": 11}, "holds 22 runs, expected 20"),
])
def test_mismatch_faults(tmp_path, change, message):
    mismatch_folders(tmp_path / "mismatch", tmp_path / "nominal", **change)
    with pytest.raises(measure.MeasureError, match=message):
        selftest_runs.mismatch_rows(tmp_path / "mismatch", tmp_path / "nominal")


def test_mismatch_needs_typical(tmp_path):
    mismatch_folders(tmp_path / "mismatch", tmp_path / "nominal")
    with pytest.raises(measure.MeasureError, match="typical"):
        selftest_runs.mismatch_rows(tmp_path / "mismatch", tmp_path / "nominal", ["slow_cold"])
