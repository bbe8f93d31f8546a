import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "flow" / "measure.py"
CASES = ROOT / "tests" / "cases"
NAMES = ["setup_slack_ns", "hold_slack_ns", "route_violations"]


def run_measure(slacks, route):
    arguments = []
    for corner, case in slacks:
        arguments += ["--slack", f"{corner}={CASES / case}"]
    arguments += ["--route", str(CASES / route)]
    return subprocess.run([sys.executable, str(MEASURE), *arguments],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        assert separator, line
        values[name] = float(value)
    assert list(values) == NAMES
    return values


def assert_failed(result):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "measure.py" in result.stderr


# KNOWN ANSWERS
# The slow and fast cases are the controller's own reports. The slow corner
# has the worse setup slack and the fast corner the worse hold slack.

def test_one_corner():
    values = figures(run_measure([("slow", "flow_slack_slow.rpt")], "flow_route_seven.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(14.2841, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.3066, abs=1e-4)
    assert values["route_violations"] == 7


def test_negative_slack():
    values = figures(run_measure([("slow", "flow_slack_negative.rpt")], "flow_route_clean.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.3120, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.0450, abs=1e-4)
    assert values["route_violations"] == 0


# WORST OVER CORNERS

@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_corner(order):
    slacks = [(corner, f"flow_slack_{corner}.rpt") for corner in order]
    values = figures(run_measure(slacks, "flow_route_clean.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(14.2841, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1276, abs=1e-4)
    assert values["route_violations"] == 0


# BAD REPORTS

@pytest.mark.parametrize("case", [
    "flow_slack_missing.rpt",
    "flow_slack_garbled.rpt",
    "flow_slack_truncated.rpt",
    "flow_slack_picoseconds.rpt",
])
def test_bad_slack_report(case):
    assert_failed(run_measure([("slow", "flow_slack_slow.rpt"), ("fast", case)],
                              "flow_route_clean.rpt"))


@pytest.mark.parametrize("case", [
    "flow_route_missing.rpt",
    "flow_route_garbled.rpt",
    "flow_route_truncated.rpt",
])
def test_bad_route_report(case):
    assert_failed(run_measure([("slow", "flow_slack_slow.rpt")], case))
