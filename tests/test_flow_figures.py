# ==============================================================================
# test_flow_figures.py  Worst slack and route violations of the flow
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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


def test_script_prints_and_fails(tmp_path):
    slack = tmp_path / "slack.log"
    route = tmp_path / "route.json"
    slack.write_text(slack_log(20.0, 0.5, 35.0, 0.15))
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    script = str(ROOT / "flow" / "figures.py")

    good = subprocess.run([sys.executable, script, str(slack), str(route)], capture_output=True, text=True)
    assert good.returncode == 0
    assert "setup_slack_ns = 20.0000" in good.stdout
    assert "hold_slack_ns = 0.1500" in good.stdout
    assert "route_violations = 0" in good.stdout

    missing = subprocess.run([sys.executable, script, str(slack), str(tmp_path / "none.json")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    assert "_ns =" not in missing.stdout
