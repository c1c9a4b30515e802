import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import ctrl_flow_figures as cf  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "ctrl_flow_figures.py"


def text(name):
    return (CASES / name).read_text()


def run(route="ctrl_flow_route.log", slow="ctrl_flow_timing_setup_worse.rpt",
        fast="ctrl_flow_timing_hold_worse.rpt", power="ctrl_flow_power.rpt"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--route", str(CASES / route), "--slow", str(CASES / slow),
         "--fast", str(CASES / fast), "--power", str(CASES / power)],
        capture_output=True, text=True)


# Known answers

def test_route_count_is_the_last_iteration():
    assert cf.route_violations(text("ctrl_flow_route.log")) == 4


def test_power_in_microwatts():
    assert cf.power_uw(text("ctrl_flow_power.rpt")) == pytest.approx(65.90651, rel=1e-6)


def test_all_figures_printed():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 4",
        "slack_slow_ns = -0.25",
        "slack_fast_ns = 0.098",
        "power_uw = 65.91",
    ]


# The worst of setup, hold and the pump gate, whichever comes first

def test_setup_worse_than_hold():
    assert cf.corner_slack(text("ctrl_flow_timing_setup_worse.rpt")) == pytest.approx(-0.25)


def test_hold_worse_than_setup():
    assert cf.corner_slack(text("ctrl_flow_timing_hold_worse.rpt")) == pytest.approx(0.098)


def test_pump_gate_worse_than_both():
    assert cf.corner_slack(text("ctrl_flow_timing_gate_worse.rpt")) == pytest.approx(-1.865)


def test_corners_not_swapped():
    result = run(slow="ctrl_flow_timing_hold_worse.rpt", fast="ctrl_flow_timing_setup_worse.rpt")
    assert "slack_slow_ns = 0.098" in result.stdout
    assert "slack_fast_ns = -0.25" in result.stdout


# Missing or garbled reports fail with no figure

@pytest.mark.parametrize("function, case", [
    (cf.route_violations, "ctrl_flow_route_unfinished.log"),
    (cf.route_violations, "ctrl_flow_route_garbled.log"),
    (cf.corner_slack, "ctrl_flow_timing_no_hold.rpt"),
    (cf.corner_slack, "ctrl_flow_timing_garbled.rpt"),
    (cf.power_uw, "ctrl_flow_power_garbled.rpt"),
    (cf.power_uw, "ctrl_flow_power_unannotated.rpt"),
])
def test_bad_report_raises(function, case):
    with pytest.raises(cf.ReportError):
        function(text(case))


def test_empty_reports_raise():
    for function in (cf.route_violations, cf.corner_slack, cf.power_uw):
        with pytest.raises(cf.ReportError):
            function("")


@pytest.mark.parametrize("arguments", [
    {"route": "ctrl_flow_route_unfinished.log"},
    {"slow": "ctrl_flow_timing_garbled.rpt"},
    {"fast": "ctrl_flow_timing_no_hold.rpt"},
    {"power": "ctrl_flow_power_garbled.rpt"},
    {"power": "missing.rpt"},
])
def test_bad_report_prints_nothing(arguments):
    result = run(**arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ctrl_flow_figures:" in result.stderr
