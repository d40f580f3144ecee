"""Flow report parser tests."""

import os
import subprocess
from pathlib import Path

import pytest

from mazstage import flow_report
from mazstage.flow_report import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def run(capsys, *arguments):
    status = flow_report.main([str(argument) for argument in arguments])
    return status, capsys.readouterr()


def test_slack_from_one_corner():
    assert flow_report.worst_slacks(text("slow.rpt")) == (-0.4030, 0.3447)
    assert flow_report.worst_slacks(text("fast.rpt")) == (0.5144, 0.1263)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    corner_texts = {corner: text(f"{corner}.rpt") for corner in order}
    setup, hold, violations = flow_report.figures(corner_texts, text("route.log"))
    assert (setup, hold, violations) == (-0.4030, 0.1263, 0)


def test_last_violation_count_is_taken():
    assert flow_report.route_violations(text("route.log")) == 0
    assert flow_report.route_violations(text("route_left.log")) == 3


@pytest.mark.parametrize("name", ["slow_garbled.rpt", "slow_no_hold.rpt", "slow_unconstrained.rpt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(text(name))


def test_unfinished_route_fails():
    with pytest.raises(ReportError):
        flow_report.route_violations(text("route_truncated.log"))


def test_main_prints_figures(capsys):
    status, output = run(capsys, "--route", CASES / "route_left.log",
                         f"fast={CASES / 'fast.rpt'}", f"slow={CASES / 'slow.rpt'}")
    assert status == 0
    lines = output.out.splitlines()
    assert "setup_slack_ns = -0.4030" in lines
    assert "hold_slack_ns = 0.1263" in lines
    assert "violations = 3" in lines


@pytest.mark.parametrize("corners", [
    [f"slow={CASES / 'slow.rpt'}", f"fast={CASES / 'missing.rpt'}"],
    [f"slow={CASES / 'slow.rpt'}", f"fast={CASES / 'slow_garbled.rpt'}"],
    [str(CASES / "slow.rpt")],
])
def test_main_fails_without_figures(capsys, corners):
    status, output = run(capsys, "--route", CASES / "route.log", *corners)
    assert status == 1
    assert "setup_slack_ns" not in output.out
    assert "violations" not in output.out


def test_run_script_fails_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "noflow").mkdir()
    result = subprocess.run([str(Path(__file__).parents[1] / "flow" / "run.sh")], env=environment,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
