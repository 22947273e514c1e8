# ==============================================================================
# test_datasheet_table.py  Characteristics table from a sign-off run
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402

GAIN = {"name": "gain", "figure": "sparam.s21_db", "min": 8, "max": 20, "unit": "dB", "about": "S21"}
NOISE = {"name": "nf", "figure": "noise.nf_db", "max": 5, "unit": "dB", "about": "NF"}
YIELD = {"name": "yield", "figure": "yield.in_window", "min": 0.95, "statistic": "mean", "about": "Yield"}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------
def test_margin_of_each_side():
    assert datasheet_table.margin(GAIN, 12.0, 16.5) == pytest.approx(3.5)
    assert datasheet_table.margin(GAIN, 9.0, 15.0) == pytest.approx(1.0)
    assert datasheet_table.margin(NOISE, 1.5, 2.9) == pytest.approx(2.1)
    assert datasheet_table.margin(NOISE, 1.5, 5.5) == pytest.approx(-0.5)


def test_least_and_greatest_in_both_orders(tmp_path):
    for order in ([("a", 9.5), ("b", 17.25)], [("b", 17.25), ("a", 9.5)]):
        lines = datasheet_table.table([GAIN], {"gain": order})
        assert lines[2].strip() == "- 9.5"
        assert lines[3].strip() == "- 17.25"
        assert lines[4].strip() == "- 1.5"


def test_mean_rows_judge_the_mean_at_each_point():
    points = [(f"slow_hot vdd=1.08 sample {n}", 1.0) for n in range(1, 10)]
    points += [("slow_hot vdd=1.08 sample 10", 0.0)]
    points += [(f"fast_cold vdd=1.08 sample {n}", 1.0) for n in range(1, 11)]
    assert sorted(datasheet_table.judged(YIELD, points)) == pytest.approx([0.9, 1.0])


def test_sources():
    assert datasheet_table.source(GAIN) == "extracted blocks"
    assert datasheet_table.source({"figure": "model.gain_error_db"}).startswith("model")
    assert datasheet_table.source({"figure": "selftest.failures"}) == "logic (Icarus)"


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_row_without_values_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table([GAIN, NOISE], {"gain": [("a", 12.0)]})


@pytest.mark.parametrize("lines", [
    ["gain,typical,twelve,dB,schematic"],
    ["gain,typical,nan,dB,schematic"],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path / "values.csv", lines))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,figure\ngain,12\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_script_writes_and_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 8\nmax = 20\n'
                      'unit = "dB"\nabout = "S21"\n')
    values = write_values(tmp_path / "values.csv", ["gain,typical band_ghz=2.3,15.5,dB,schematic",
                                                   "gain,slow_hot band_ghz=2.3,12.25,dB,schematic"])
    output = tmp_path / "table.rst"
    script = str(ROOT / "tools" / "datasheet_table.py")

    good = subprocess.run([sys.executable, script, str(config), str(values), str(output), "--run", "test run"],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stdout
    text = output.read_text()
    assert "8 to 20 dB" in text and "- 12.25" in text and "- 15.5" in text and "- 4.25" in text

    missing = subprocess.run([sys.executable, script, str(config), str(tmp_path / "none.csv"), str(output),
                              "--run", "test run"], capture_output=True, text=True)
    assert missing.returncode != 0


# ------------------------------------------------------------------------------
# Table by band
# ------------------------------------------------------------------------------
def test_band_table_typical_and_range():
    values = {"gain": [("slow_hot band_ghz=2.3", 12.5), ("typical band_ghz=2.3", 15.5),
                       ("fast_cold band_ghz=2.3", 16.75), ("typical band_ghz=5.8", 15.0),
                       ("slow_hot band_ghz=5.8", 15.25)]}
    lines = datasheet_table.band_table([GAIN], values, ["gain"])
    assert lines[1].strip() == "- 2.3 GHz" and lines[2].strip() == "- 5.8 GHz"
    assert lines[4].strip() == "- 15.5 (12.5 to 16.75)"
    assert lines[5].strip() == "- 15 (15 to 15.25)"


def test_band_table_without_typical_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.band_table([GAIN], {"gain": [("slow_hot band_ghz=2.3", 12.5)]}, ["gain"])


def test_bars_escaped_for_rst():
    row = dict(NOISE, about="Greatest |delta|")
    lines = datasheet_table.table([row], {"nf": [("typical", 0.5)]})
    assert lines[0] == "   * - Greatest \\|delta\\|"


# ------------------------------------------------------------------------------
# Second fringe bound
# ------------------------------------------------------------------------------
def test_bound_takes_the_worse_margin_from_either_run():
    fringe = {"gain": [("typical band_ghz=3.5", 14.0), ("slow_hot band_ghz=3.5", 10.5)],
              "nf": [("typical band_ghz=3.5", 2.0)]}
    for kit_points, worst in (([("slow_hot band_ghz=3.5", 9.25)], 1.25),
                              ([("fast_cold band_ghz=3.5", 19.5)], 0.5)):
        every, both = datasheet_table.joined([GAIN, NOISE], fringe, [GAIN], {"gain": kit_points}, "kit-ng")
        assert both == {"gain"}
        assert every["nf"] == fringe["nf"]
        lines = datasheet_table.table([GAIN, NOISE], every, both)
        assert float(lines[4].split("-", 1)[1]) == pytest.approx(worst)
        assert lines[5].strip() == "- extracted blocks, both bounds"
        assert lines[11].strip() == "- extracted blocks"


def test_bound_row_missing_or_unknown_fails():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.joined([GAIN], {"gain": [("a", 12.0)]}, [GAIN], {}, "kit-ng")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.joined([GAIN], {"gain": [("a", 12.0)]}, [NOISE], {"nf": [("a", 2.0)]}, "kit-ng")


def test_include_list(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain"\nfigure = "sparam.s21_db"\nmin = 8\n')
    (tmp_path / "common.toml").write_text('[[spec]]\nname = "nf"\nfigure = "noise.nf_db"\nmax = 5\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{tmp_path}/limits.toml", "{tmp_path}/common.toml"]\n')
    assert [row["name"] for row in datasheet_table.load_rows(config)] == ["gain", "nf"]
