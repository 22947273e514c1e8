# ==============================================================================
# test_pair_post.py  Pair margin against the generated guard
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pair_post  # noqa: E402

WINDOWS = """// Do not edit.

localparam int FLOOR        = 8;     // least input change in codes
localparam int WINDOW_SCALE = 1024;  // denominator of the window multiples

localparam int PAIR_SCALE   = {scale};  // denominator of the pair guard
localparam int PAIR_GUARD   = {guard};  // between a good part and a stuck S2
"""


def write_run(root, separation="2.5620000e+00", scale="1024", guard="2048"):
    (root / "rtl").mkdir(exist_ok=True)
    (root / "rtl" / "selftest_windows.svh").write_text(WINDOWS.format(scale=scale, guard=guard))
    folder = root / "run"
    folder.mkdir(exist_ok=True)
    (folder / "pair.txt").write_text(f"pair_separation_db = {separation}\n")
    return folder


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_margin(tmp_path, monkeypatch):
    # A guard of 2048 over 1024 is 3.0103 dB, where 20 log10 would give 6.02
    folder = write_run(tmp_path, separation="5.0000000e+00")
    monkeypatch.chdir(tmp_path)
    figures = pair_post.evaluate(folder)
    assert figures["pair_guard_db"] == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert figures["pair_margin_db"] == pytest.approx(5.0 - 10 * math.log10(2), abs=1e-12)


def test_negative_margin_is_printed(tmp_path, monkeypatch):
    folder = write_run(tmp_path, separation="1.0000000e+00", guard="1366")
    monkeypatch.chdir(tmp_path)
    assert pair_post.evaluate(folder)["pair_margin_db"] == pytest.approx(1.0 - 10 * math.log10(1366 / 1024))


def test_committed_guard():
    guard, scale = pair_post.read_guard(ROOT / "rtl" / "selftest_windows.svh")
    assert scale == 1024
    assert scale < guard < 4096


def test_command_line(tmp_path):
    folder = write_run(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pair_post.py"), str(folder)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["pair_guard_db", "pair_margin_db"]
    assert float(figures["pair_margin_db"]) == pytest.approx(2.562 - 3.0103, abs=1e-5)


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fault", ["no_windows", "no_guard", "no_scale", "garbled_guard", "garbled_scale",
                                   "guard_twice", "zero_scale", "no_pair", "garbled_pair", "other_name"])
def test_faults(tmp_path, monkeypatch, capsys, fault):
    folder = write_run(tmp_path)
    windows = tmp_path / "rtl" / "selftest_windows.svh"
    text = windows.read_text()
    if fault == "no_windows":
        windows.unlink()
    elif fault == "no_guard":
        windows.write_text("\n".join(line for line in text.splitlines() if "PAIR_GUARD" not in line))
    elif fault == "no_scale":
        windows.write_text("\n".join(line for line in text.splitlines() if "PAIR_SCALE" not in line))
    elif fault == "garbled_guard":
        windows.write_text(text.replace("= 2048;", "= 20x48;"))
    elif fault == "garbled_scale":
        windows.write_text(text.replace("= 1024;  // denominator of the pair", "= 1024  // denominator of the pair"))
    elif fault == "guard_twice":
        windows.write_text(text + "localparam int PAIR_GUARD   = 1400;\n")
    elif fault == "zero_scale":
        windows.write_text(text.replace("PAIR_SCALE   = 1024;", "PAIR_SCALE   = 0;"))
    elif fault == "no_pair":
        (folder / "pair.txt").unlink()
    elif fault == "garbled_pair":
        (folder / "pair.txt").write_text("pair_separation_db = 2.5.6\n")
    elif fault == "other_name":
        (folder / "pair.txt").write_text("separation_db = 2.5\n")

    monkeypatch.chdir(tmp_path)
    assert measure.run(pair_post.evaluate, [str(folder)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("error: ") and output.count("\n") == 1
