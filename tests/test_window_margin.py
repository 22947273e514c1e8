# ==============================================================================
# test_window_margin.py  Edges and reject margins of the window bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import window_margin  # noqa: E402
from measure import MeasureError  # noqa: E402

WINDOWS = """localparam int FLOOR        = 8;
localparam int WINDOW_SCALE = 1024;
localparam int LOWER_2G3    = 512;   // comment
localparam int UPPER_2G3    = 4096;
localparam int LOWER_5G8    = 256;
localparam int UPPER_5G8    = 2048;
"""


def write(tmp_path, text):
    path = tmp_path / "selftest_windows.svh"
    path.write_text(text)
    return path


def test_edges(tmp_path):
    lower, upper = window_margin.edges(write(tmp_path, WINDOWS), 2.3)
    assert lower == pytest.approx(-10 * math.log10(2))
    assert upper == pytest.approx(10 * math.log10(4))
    assert window_margin.edges(write(tmp_path, WINDOWS), 5.8)[1] == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("text, band, message", [
    (WINDOWS, 3.5, "lacks LOWER_3G5"),
    (WINDOWS.replace("WINDOW_SCALE", "SCALE"), 2.3, "lacks WINDOW_SCALE"),
    (WINDOWS + "localparam int UPPER_2G3 = 9;\n", 2.3, "twice"),
    (WINDOWS.replace("4096", "500"), 2.3, "empty"),
    (WINDOWS, 2.4, "not a band centre"),
])
def test_edge_faults(tmp_path, text, band, message):
    with pytest.raises(MeasureError, match=message):
        window_margin.edges(write(tmp_path, text), band)


def test_margins_sides():
    # Raised part 1 dB above the upper edge, lowered part 2 dB under the lower
    assert window_margin.margins(7.0, -5.0, -3.0, 6.0) == pytest.approx((1.0, 2.0))
    # Inside the window both margins turn negative
    assert window_margin.margins(5.5, -2.0, -3.0, 6.0) == pytest.approx((-0.5, -1.0))


def test_missing_windows(tmp_path):
    with pytest.raises(MeasureError):
        window_margin.edges(tmp_path / "none.svh", 2.3)
