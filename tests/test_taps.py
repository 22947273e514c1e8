# ==============================================================================
# test_taps.py  Detector taps taken out of lna_top
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import taps  # noqa: E402
from runs import measure  # noqa: E402


def test_project_top_loses_exactly_its_taps():
    text = (ROOT / "spice" / "lna_top.sp").read_text()
    kept = taps.drop_taps(text)
    assert len(text.splitlines()) - len(kept.splitlines()) == 1
    assert "XLT " in kept and "XCORE " in kept
    assert not any(line.startswith("XDET") for line in kept.splitlines())


@pytest.mark.parametrize("text", [
    "XDET a b c d e f g det_pair\nXDET h i j k l m n det_pair\n",
    "XCORE a b lna_core\n",
])
def test_missing_taps_fail(text):
    with pytest.raises(measure.MeasureError):
        taps.drop_taps(text)
