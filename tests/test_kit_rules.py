# ==============================================================================
# test_kit_rules.py  LU.b and wide-line space on drawn GDS cases
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "TopMetal2": (134, 0),
}

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


# ------------------------------------------------------------------------------
# Drawing and running
# ------------------------------------------------------------------------------
def nm(value):
    return round(value * 1000)


def draw(path, boxes, child_boxes=(), tops=("lna_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for name, x1, y1, x2, y2 in boxes:
        index = layout.layer(*LAYERS[name])
        cells[0].shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    if child_boxes:
        child = layout.create_cell("child")
        for name, x1, y1, x2, y2 in child_boxes:
            index = layout.layer(*LAYERS[name])
            child.shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        cells[0].insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("kit_rules: "):
            continue
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        assert match.group(1) not in figures
        figures[match.group(1)] = float(match.group(2))
    return result, figures


def measure(tmp_path, boxes, **options):
    result, figures = run(draw(tmp_path / "case.gds", boxes, **options))
    assert result.returncode == 0, result.stderr
    return figures


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


N_PLUS = [("Activ", 0, 0, 1, 1)]
NARROW_METAL = [("Metal1", 0, -20, 0.2, -10)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_tie_in_line(tmp_path, distance):
    boxes = N_PLUS + tie(distance, 0) + NARROW_METAL
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_n_plus_regions"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_violations"] == (1 if distance > 20 else 0)
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.002)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - distance, abs=0.002)


@pytest.mark.parametrize("distance", [19.9, 20.1])
def test_latchup_tie_on_diagonal(tmp_path, distance):
    offset = round(distance / 2**0.5, 3)
    boxes = N_PLUS + tie(offset, offset) + NARROW_METAL
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_violations"] == (1 if distance > 20 else 0)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - distance, abs=0.002)


def test_latchup_ignores_n_plus_in_nwell(tmp_path):
    boxes = (N_PLUS + tie(19.9, 0) + NARROW_METAL
             + [("Activ", 100, 0, 101, 1), ("NWell", 99, -1, 102, 2)])
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_n_plus_regions"] == 1
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(0.1, abs=0.002)


def test_latchup_tie_needs_contact(tmp_path):
    loose = [box for box in tie(5, 0) if box[0] != "Cont"]
    boxes = N_PLUS + loose + tie(20.1, 0) + NARROW_METAL
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_margin_um"] == pytest.approx(-0.1, abs=0.002)


def test_latchup_tie_in_child_cell(tmp_path):
    figures = measure(tmp_path, N_PLUS + NARROW_METAL, child_boxes=tie(19.9, 0))
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_margin_um"] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_worst_in_either_order(tmp_path, reverse):
    regions = [[("Activ", 0, 0, 1, 1)], [("Activ", 0, 50, 1, 51)]]
    if reverse:
        regions.reverse()
    boxes = regions[0] + regions[1] + tie(20.5, 0) + tie(21.0, 50) + NARROW_METAL
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=0.002)


@pytest.mark.parametrize("tie_x, tie_y, distance", [(19.9, 0, 19.9), (20.1, 0, 20.1),
                                                     (14.071, 14.071, 19.899),
                                                     (14.213, 14.213, 20.100)])
def test_latchup_kit_pcells(tmp_path, tie_x, tie_y, distance):
    path = tmp_path / "kit.gds"
    drawing = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "kit_pcells.py"),
                              str(path), str(tie_x), str(tie_y)],
                             cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert drawing.returncode == 0, drawing.stdout + drawing.stderr
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["lu_b_n_plus_regions"] == 1
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_violations"] == (1 if distance > 20 else 0)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - distance, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_far_ties_in_either_order(tmp_path, reverse):
    regions = [[("Activ", 0, 0, 1, 1)], [("Activ", 0, 100, 1, 101)]]
    if reverse:
        regions.reverse()
    boxes = regions[0] + regions[1] + tie(45, 0) + tie(60, 100) + NARROW_METAL
    figures = measure(tmp_path, boxes)
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_max_distance_um"] == pytest.approx(60, abs=0.04)
    assert figures["lu_b_margin_um"] == pytest.approx(-40, abs=0.04)


def test_latchup_without_n_plus(tmp_path):
    result, figures = run(draw(tmp_path / "case.gds", tie(0, 0) + NARROW_METAL))
    assert result.returncode == 0
    assert figures["lu_b_n_plus_regions"] == 0
    assert "lu_b_margin_um" not in figures
    assert "no N+ Activ" in result.stdout


def test_latchup_without_ties(tmp_path):
    result, figures = run(draw(tmp_path / "case.gds", N_PLUS + NARROW_METAL))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == 1
    assert "lu_b_margin_um" not in figures


# ------------------------------------------------------------------------------
# Space beside a wide line
# ------------------------------------------------------------------------------
def line_pair(layer, width, run, space, neighbour_width, x=0.0, y=0.0):
    return [(layer, x, y, x + width, y + run),
            (layer, x + width + space, y, x + width + space + neighbour_width, y + run)]


def wide_case(layer, width, run, space, neighbour_width):
    return N_PLUS + tie(5, 0) + line_pair(layer, width, run, space, neighbour_width, y=-100)


SPACE_CASES = [
    # rule    layer        width  run   space  neighbour
    ("m1_e",  "Metal1",     2.0,   5.0,  0.21,  0.2),
    ("m1_e",  "Metal1",     2.0,   5.0,  0.23,  0.2),
    ("m3_e",  "Metal3",     0.5,   5.0,  0.23,  0.2),
    ("m3_e",  "Metal3",     0.5,   5.0,  0.25,  0.2),
    ("m1_f",  "Metal1",    12.0,  12.0,  0.59,  0.2),
    ("m1_f",  "Metal1",    12.0,  12.0,  0.61,  0.2),
    ("m4_f",  "Metal4",    12.0,  12.0,  0.59,  0.2),
    ("m4_f",  "Metal4",    12.0,  12.0,  0.61,  0.2),
    ("tm2_br", "TopMetal2", 6.0,  60.0,  4.9,   2.0),
    ("tm2_br", "TopMetal2", 6.0,  60.0,  5.1,   2.0),
]

REQUIRED = {"m1_e": 0.22, "m3_e": 0.24, "m1_f": 0.6, "m4_f": 0.6, "tm2_br": 5.0}


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", SPACE_CASES)
def test_wide_space(tmp_path, rule, layer, width, run, space, neighbour):
    figures = measure(tmp_path, wide_case(layer, width, run, space, neighbour))
    margin = space - REQUIRED[rule]
    assert figures[f"wide_space_{rule}_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures[f"wide_space_{rule}_violations"] == (1 if margin < 0 else 0)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_violations"] == (1 if margin < 0 else 0)


def test_wide_space_line_width_beside_large_rule(tmp_path):
    figures = measure(tmp_path, wide_case("Metal1", 12.0, 12.0, 0.5, 0.2))
    assert figures["wide_space_m1_e_margin_um"] == pytest.approx(0.28, abs=1e-6)
    assert figures["wide_space_m1_f_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["wide_space_violations"] == 1


NOT_APPLIED = [
    # rule    layer        width  run    space  neighbour
    ("m1_e",  "Metal1",     0.30,  5.0,   0.20,  0.2),
    ("m1_e",  "Metal1",     2.0,   1.0,   0.20,  0.2),
    ("m3_e",  "Metal3",     0.39,  5.0,   0.22,  0.2),
    ("m3_e",  "Metal3",     0.5,   1.0,   0.22,  0.2),
    ("m1_f",  "Metal1",    10.0,  12.0,   0.5,   0.2),
    ("m1_f",  "Metal1",    12.0,  10.0,   0.5,   0.2),
    ("tm2_br", "TopMetal2", 5.0,  60.0,   4.0,   2.0),
    ("tm2_br", "TopMetal2", 6.0,  50.0,   4.0,   2.0),
]


@pytest.mark.parametrize("rule, layer, width, run, space, neighbour", NOT_APPLIED)
def test_wide_space_not_applied(tmp_path, rule, layer, width, run, space, neighbour):
    figures = measure(tmp_path, wide_case(layer, width, run, space, neighbour))
    assert figures[f"wide_space_{rule}_pairs"] == 0
    assert figures[f"wide_space_{rule}_violations"] == 0
    assert f"wide_space_{rule}_margin_um" not in figures


def test_wide_space_run_just_above_limit(tmp_path):
    figures = measure(tmp_path, wide_case("Metal1", 2.0, 1.01, 0.20, 0.2))
    assert figures["wide_space_m1_e_violations"] == 1
    assert figures["wide_space_m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_space_two_wide_lines(tmp_path):
    figures = measure(tmp_path, wide_case("Metal1", 2.0, 5.0, 0.21, 2.0))
    assert figures["wide_space_m1_e_pairs"] == 1
    assert figures["wide_space_m1_e_violations"] == 1
    assert figures["wide_space_m1_e_margin_um"] == pytest.approx(-0.01, abs=1e-6)


def test_wide_space_offset_run(tmp_path):
    boxes = N_PLUS + tie(5, 0) + [("Metal1", 0, -100, 2, -90),
                                  ("Metal1", 2.2, -90.9, 2.4, -80)]
    figures = measure(tmp_path, boxes)
    assert figures["wide_space_m1_e_pairs"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_space_worst_in_either_order(tmp_path, reverse):
    pairs = [line_pair("Metal1", 2.0, 5.0, 0.20, 0.2, y=-100),
             line_pair("Metal1", 2.0, 5.0, 0.21, 0.2, y=-200)]
    if reverse:
        pairs.reverse()
    figures = measure(tmp_path, N_PLUS + tie(5, 0) + pairs[0] + pairs[1])
    assert figures["wide_space_m1_e_violations"] == 2
    assert figures["wide_space_m1_e_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_space_worst_layer_in_either_order(tmp_path, reverse):
    pairs = [line_pair("Metal1", 2.0, 5.0, 0.21, 0.2, y=-100),
             line_pair("Metal3", 2.0, 5.0, 0.21, 0.2, y=-100)]
    if reverse:
        pairs.reverse()
    figures = measure(tmp_path, N_PLUS + tie(5, 0) + pairs[0] + pairs[1])
    assert figures["wide_space_m1_e_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert figures["wide_space_m3_e_margin_um"] == pytest.approx(-0.03, abs=1e-6)
    assert figures["wide_space_violations"] == 2
    assert figures["wide_space_margin_um"] == pytest.approx(-0.03, abs=1e-6)


def test_wide_space_no_pairs(tmp_path):
    result, figures = run(draw(tmp_path / "case.gds", N_PLUS + tie(5, 0) + NARROW_METAL))
    assert result.returncode == 0
    assert figures["wide_space_violations"] == 0
    assert "wide_space_margin_um" not in figures
    assert "no wide-line pair" in result.stdout


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def assert_fails(path, message):
    result, figures = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "absent.gds", "no GDS file")


def test_text_file(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("lna_core\nMetal1 0 0 2 5\n")
    assert_fails(path, "GDSII header")


def test_garbled_records(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    assert_fails(path, "cannot parse")


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", N_PLUS + tie(5, 0) + NARROW_METAL).read_bytes()
    path = tmp_path / "case.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_fails(path, "cannot parse")


def test_directory(tmp_path):
    assert_fails(tmp_path, "no GDS file")


def test_two_top_cells(tmp_path):
    path = draw(tmp_path / "case.gds", N_PLUS + tie(5, 0) + NARROW_METAL,
                tops=("lna_core", "spare"))
    assert_fails(path, "exactly one top cell")


def test_no_cell(tmp_path):
    path = draw(tmp_path / "case.gds", [], tops=())
    assert_fails(path, "exactly one top cell")


def test_without_activ(tmp_path):
    path = draw(tmp_path / "case.gds", line_pair("Metal1", 2.0, 5.0, 0.3, 0.2))
    assert_fails(path, "Activ (1/0) is absent")


def test_without_metal(tmp_path):
    path = draw(tmp_path / "case.gds", N_PLUS + tie(5, 0))
    assert_fails(path, "no shapes on Metal1")


def test_usage():
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# ------------------------------------------------------------------------------
# Netlist of the same cell
# ------------------------------------------------------------------------------
def labelled(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    for name, x1, y1, x2, y2 in N_PLUS + tie(5, 0) + NARROW_METAL:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    text = layout.layer(8, 25)
    for step, name in enumerate(names):
        cell.shapes(text).insert(db.Text(name, db.Trans(nm(step), nm(-15))))
    layout.write(str(path))
    return path


def run_with_netlist(tmp_path, labels, netlist_text):
    gds = labelled(tmp_path / "case.gds", labels)
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_netlist_ports_match_labels(tmp_path):
    text = "* cells\n.subckt lna_core a b\n+ vss\nX0 a b vss vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    result = run_with_netlist(tmp_path, ["a", "b", "vss"], text)
    assert result.returncode == 0, result.stderr
    assert "the 3 port labels of lna_core are the ports of its netlist" in result.stdout
    assert "lu_b_violations = 0" in result.stdout


@pytest.mark.parametrize("labels", [["a", "b"], ["a", "b", "vss", "extra"]])
def test_netlist_ports_differ(tmp_path, labels):
    text = ".subckt lna_core a b vss\n.ends\n"
    result = run_with_netlist(tmp_path, labels, text)
    assert result.returncode == 1
    assert "differ from its netlist ports" in result.stderr
    assert "lu_b_violations" not in result.stdout


@pytest.mark.parametrize("text", [".subckt other a b vss\n.ends\n", None, "\xff garbled"])
def test_netlist_without_the_cell_fails(tmp_path, text):
    result = run_with_netlist(tmp_path, ["a", "b", "vss"], text)
    assert result.returncode == 1
    assert "kit_rules: error:" in result.stderr
