# ==============================================================================
# test_decap_lead_tool.py  Lead copy and figures of the decap lead record
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import decap_lead  # noqa: E402
from runs import measure  # noqa: E402

VALUES = ROOT / "tests" / "cases" / "decap_lead_values.csv"
CORNERS = ["typical", "slow_cold"]
BANDS = ["2.3", "2.5", "3.5", "5.8"]


# ------------------------------------------------------------------------------
# Copy with the lead
# ------------------------------------------------------------------------------
def test_project_top_takes_the_lead():
    text = (ROOT / "spice" / "lna_top.sp").read_text()
    changed = decap_lead.set_lead(text, 1000)
    assert changed.count("lead_um=1000\n") == 1
    assert "LCAS    vcas  decap  {lead_um*1p}" in changed
    assert len(changed.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("text", ["+ fq=3.5e9\n", "+ lead_um=30\n+ lead_um=40\n"])
def test_missing_or_doubled_default_fails(text):
    with pytest.raises(measure.MeasureError):
        decap_lead.set_lead(text, 1000)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_values_known_answer():
    table = decap_lead.read_values(VALUES, CORNERS, BANDS)
    assert len(table) == 8
    assert table[("slow_cold", 3.5)] == {"k_min": 11.0, "delta_max": pytest.approx(0.7),
                                          "gain_db": 17.0}
    found = decap_lead.worst(table)
    assert found["k_min"] == (7.0, ("slow_cold", 5.8))
    assert found["delta_max"][0] == pytest.approx(0.75)
    assert found["delta_max"][1] == ("slow_cold", 5.8)
    assert found["gain_db"] == (14.0, 18.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    items = [(("typical", 2.3), {"k_min": 3.0, "delta_max": 0.9, "gain_db": 19.0}),
             (("fast_cold", 5.8), {"k_min": 1.5, "delta_max": 0.4, "gain_db": 9.0})]
    if reverse:
        items.reverse()
    found = decap_lead.worst(dict(items))
    assert found["k_min"] == (1.5, ("fast_cold", 5.8))
    assert found["delta_max"] == (0.9, ("typical", 2.3))
    assert found["gain_db"] == (9.0, 19.0)


@pytest.mark.parametrize("figures, expected", [
    ({"k_min": 1.2, "delta_max": 0.99, "gain_db": 19.9}, True),
    ({"k_min": 0.8, "delta_max": 0.5, "gain_db": 15.0}, False),
    ({"k_min": 5.0, "delta_max": 1.2, "gain_db": 15.0}, False),
    ({"k_min": 5.0, "delta_max": 0.5, "gain_db": 20.5}, False),
    ({"k_min": 5.0, "delta_max": 0.5, "gain_db": 7.9}, False),
])
def test_rows_held(figures, expected):
    assert decap_lead.held(figures) is expected


def test_missing_values_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        decap_lead.read_values(tmp_path / "values.csv", CORNERS, BANDS)
    with pytest.raises(measure.MeasureError, match="no k_min, delta_max, gain_db at fast_cold 2.3"):
        decap_lead.read_values(VALUES, CORNERS + ["fast_cold"], BANDS)


@pytest.mark.parametrize("change", [("stability_k,typical band_ghz=2.3,20.000000", "stability_k,typical band_ghz=2.3,2x"),
                                    ("gain,typical band_ghz=3.5", "gain,typical band=3.5"),
                                    ("gain,typical band_ghz=3.5,16.000000", "gain,typical band_ghz=3.5,")])
def test_garbled_values_fail(tmp_path, change):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change))
    with pytest.raises(measure.MeasureError):
        decap_lead.read_values(path, CORNERS, BANDS)


def test_doubled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    path.write_text(text + "gain,typical band_ghz=2.3,14.5,dB,schematic\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        decap_lead.read_values(path, CORNERS, BANDS)
