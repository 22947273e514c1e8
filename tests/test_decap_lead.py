# ==============================================================================
# test_decap_lead.py  Drawn cascode decap lead against lna_top's LCAS
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import decap_lead  # noqa: E402
from runs import measure  # noqa: E402

LEAD = re.compile(r"^decap lead: top plate (\d+\.\d+) um, bottom plate (\d+\.\d+) um$")
TOTAL = re.compile(r"^decap_lead_um = (\d+\.\d+)$")
MIM = (36, 0)


def lead_lengths(text):
    top = [LEAD.match(line) for line in text.splitlines() if LEAD.match(line)]
    total = [TOTAL.match(line) for line in text.splitlines() if TOTAL.match(line)]
    if len(top) != 1 or len(total) != 1:
        raise ValueError("the drawing printed no single decap lead")
    parts = float(top[0].group(1)), float(top[0].group(2))
    if abs(sum(parts) - float(total[0].group(1))) > 0.011:
        raise ValueError("the decap lead total is not the sum of its parts")
    return parts


# ------------------------------------------------------------------------------
# Drawing once
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    place = tmp_path_factory.mktemp("decap")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "lna_core.py")], cwd=place,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, place / "build" / "gds" / "lna_core.gds"


def test_default_covers_drawn_lead(drawing):
    top, bottom = lead_lengths(drawing[0])
    default = decap_lead.lead_default((ROOT / "spice" / "lna_top.sp").read_text())
    assert default >= top + bottom
    assert default < top + bottom + 10


def test_top_plate_lead_spans_drawn_gap(drawing):
    layout = db.Layout()
    layout.read(str(drawing[1]))
    cell = layout.top_cell()
    mims = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*MIM))).each(),
                  key=lambda polygon: polygon.area())
    decap = mims[-1].bbox().to_dtype(layout.dbu)
    assert decap.width() == pytest.approx(72.0, abs=0.01)
    labels = [shape.text for shape in cell.each_shape(layout.layer(8, 25)) if shape.is_text()]
    vcas = [text for text in labels if text.string == "vcas"]
    assert len(vcas) == 1
    gap = vcas[0].x * layout.dbu - decap.right
    top, _ = lead_lengths(drawing[0])
    assert gap > 10.0
    assert top >= gap - 2.0


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def test_reader_known_lines():
    text = "build/gds/lna_core.gds: 1 x 1 um\ndecap lead: top plate 14.69 um, bottom plate 14.45 um\n" \
           "decap_lead_um = 29.14\n"
    assert lead_lengths(text) == (14.69, 14.45)
    assert decap_lead.lead_default("+ fq=3.5e9 track=0 lead_um=30\nLCAS vcas decap {lead_um*1p}\n") == 30.0


@pytest.mark.parametrize("text", ["", "decap_lead_um = 29.14\n",
                                  "decap lead: top plate 14.69 um, bottom plate 14.45 um\n"
                                  "decap_lead_um = 19.14\n",
                                  "decap lead: top plate 14.69 um, bottom plate x um\n"
                                  "decap_lead_um = 29.14\n"])
def test_reader_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        lead_lengths(text)


@pytest.mark.parametrize("text", ["+ fq=3.5e9\n", "+ lead_um=30\n+ lead_um=40\n", "+ lead_um=abc\n"])
def test_default_reader_refuses_missing_or_doubled(text):
    with pytest.raises(measure.MeasureError):
        decap_lead.lead_default(text)
