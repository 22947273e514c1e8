# ==============================================================================
# test_flow_figures.py  Slack, violations, cell area and time of the flow
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def slack_log(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        "OpenROAD banner and warnings",
        f"slack slow setup {slow_setup}",
        f"slack slow hold {slow_hold}",
        "[INFO ODB-0227] LEF file read",
        f"slack fast setup {fast_setup}",
        f"slack fast hold {fast_hold}",
    ])


# ------------------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------------------
def test_worst_of_each_check():
    slack = figures.read_slack(slack_log(12.5, 0.31, 30.25, 0.08))
    assert figures.worst(slack, "setup") == pytest.approx(12.5)
    assert figures.worst(slack, "hold") == pytest.approx(0.08)


def test_worst_in_both_orders():
    first = figures.read_slack(slack_log(-0.4, 0.2, 3.0, 0.1))
    second = figures.read_slack(slack_log(3.0, 0.1, -0.4, 0.2))
    assert figures.worst(first, "setup") == pytest.approx(-0.4)
    assert figures.worst(second, "setup") == pytest.approx(-0.4)
    assert figures.worst(first, "hold") == pytest.approx(0.1)
    assert figures.worst(second, "hold") == pytest.approx(0.1)


def test_violations_read():
    assert figures.read_violations('{"detailedroute__route__drc_errors": 3}') == 3
    assert figures.read_violations('{"detailedroute__route__drc_errors": 0}') == 0


# Fill and tap cells aside: 900.25 + 1500.5 + 300 + 7840 + 6000 um2 in
# 30 + 100 + 50 + 160 + 700 cells
def test_cell_area_and_count():
    classes = figures.read_cells((CASES / "flow_report.json").read_text())
    assert figures.cell_area(classes) == pytest.approx(16540.75)
    assert figures.cell_count(classes) == 1040
    assert classes["sequential_cell"]["count"] == 160
    assert classes["multi_input_combinational_cell"]["count"] == 700


def test_last_elapsed_total():
    assert figures.read_seconds((CASES / "flow_tail.log").read_text()) == pytest.approx(145)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    slack_log(1, 1, 1, 1).replace("slack fast hold 1", ""),
    slack_log(1, 1, "1.2.3", 1),
    slack_log(1, 1, "inf", 1),
    slack_log(1, 1, 1, 1) + "\nslack slow setup 4",
    slack_log(1, 1, 1, 1).replace("fast setup", "typical setup"),
    "",
])
def test_bad_slack_fails(text):
    with pytest.raises(figures.FlowError):
        figures.read_slack(text)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    '{"detailedroute__route__drc_errors__iter:0": 4}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "none"}',
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(figures.FlowError):
        figures.read_violations(text)


def report_with(*changes):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    for kind, name, value in changes:
        key = f"finish__design__instance__{kind}__class:{name}"
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    return json.dumps(metrics)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[1, 2]",
    "{}",
    report_with(("count", "sequential_cell", None), ("area", "sequential_cell", None)),
    report_with(("count", "multi_input_combinational_cell", None),
                ("area", "multi_input_combinational_cell", None)),
    report_with(("area", "inverter", None)),
    report_with(("count", "clock_buffer", None)),
    report_with(("area", "inverter", "300")),
    report_with(("area", "inverter", -1.0)),
    report_with(("count", "inverter", 50.5)),
    report_with(("count", "sequential_cell", 0)),
])
def test_bad_report_fails(text):
    with pytest.raises(figures.FlowError):
        figures.read_cells(text)


@pytest.mark.parametrize("text", [
    "",
    "Log  Elapsed/s Peak Memory/MB\n1_synth  2  98  8c03",
    "Total  N/A  707",
    "Total  -3  707",
    "Total",
])
def test_bad_flow_log_fails(text):
    with pytest.raises(figures.FlowError):
        figures.read_seconds(text)


def test_script_prints_and_fails(tmp_path):
    slack = tmp_path / "slack.log"
    route = tmp_path / "route.json"
    slack.write_text(slack_log(20.0, 0.5, 35.0, 0.15))
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    report = str(CASES / "flow_report.json")
    log = str(CASES / "flow_tail.log")
    script = str(ROOT / "flow" / "figures.py")

    good = subprocess.run([sys.executable, script, str(slack), str(route), report, log],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_ns = 20.0000" in good.stdout
    assert "hold_slack_ns = 0.1500" in good.stdout
    assert "route_violations = 0" in good.stdout
    assert "flow_area_um2 = 16540.8" in good.stdout
    assert "flow_cells = 1040" in good.stdout
    assert "flow_combinational_cells = 700" in good.stdout
    assert "flow_seconds = 145" in good.stdout

    for args in ([str(slack), str(tmp_path / "none.json"), report, log],
                 [str(slack), str(route), str(tmp_path / "none.json"), log],
                 [str(slack), str(route), report, str(tmp_path / "none.log")]):
        missing = subprocess.run([sys.executable, script, *args], capture_output=True, text=True)
        assert missing.returncode != 0
        assert " = " not in missing.stdout
