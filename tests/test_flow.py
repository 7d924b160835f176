import os
import subprocess
import sys
from pathlib import Path

import pytest

from pirel.flow import FlowError, derates, route_violations, total_power, worst_slack

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()
ROUTE_REPORT = (CASES / "route_drc.rpt").read_text()


def test_reads_slacks():
    assert worst_slack(FINISH, "finish", "max") == pytest.approx(998.90)
    assert worst_slack(FINISH, "finish", "min") == pytest.approx(0.13)


def test_reads_power_of_each_corner():
    assert total_power(FINISH, "finish") == {"slow": pytest.approx(2.91e-07), "fast": pytest.approx(2.46e-07)}


def test_reads_negative_slack():
    text = FINISH.replace("0.13   slack (MET)", "-0.02   slack (VIOLATED)")
    assert worst_slack(text, "finish", "min") == pytest.approx(-0.02)


def test_rejects_garbled_slack():
    text = FINISH.replace("998.90   slack (MET)", "998.90   slack")
    with pytest.raises(FlowError, match="2 but give 1"):
        worst_slack(text, "finish", "max")


def test_rejects_missing_section():
    text = FINISH.replace("finish report_checks -path_delay min", "finish report_checks")
    with pytest.raises(FlowError, match="no section"):
        worst_slack(text, "finish", "min")
    with pytest.raises(FlowError, match="no section"):
        total_power("", "finish")


def test_rejects_garbled_power():
    text = FINISH.replace("2.46e-07 100.0%", "n/a 100.0%")
    with pytest.raises(FlowError, match="fast"):
        total_power(text, "finish")


def test_counts_route_violations():
    assert route_violations("", ROUTE_LOG) == 0
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert route_violations(ROUTE_REPORT, log) == 3


def test_rejects_route_report_against_log():
    with pytest.raises(FlowError, match="3 violations and the log 0"):
        route_violations(ROUTE_REPORT, ROUTE_LOG)


def test_rejects_unfinished_or_garbled_routing():
    with pytest.raises(FlowError, match="finishing"):
        route_violations("", ROUTE_LOG.replace("Complete detail routing", "Post processing"))
    with pytest.raises(FlowError, match="not understood"):
        route_violations("violation type: Short\nsomething else\n", ROUTE_LOG)


def test_reads_derates():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert derates(sdc) == {"early": pytest.approx(0.95), "late": pytest.approx(1.05)}


def test_rejects_derate_on_cells_alone():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n"
    with pytest.raises(FlowError, match="early"):
        derates(sdc)


def run_bench(tmp_path, flow_home, rule):
    """The bench against a stand-in flow whose Makefile runs one rule."""
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{rule}\n")
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "flow.py")], env=env, capture_output=True, text=True
    )


def test_bench_fails_when_the_flow_stops(tmp_path):
    result = run_bench(tmp_path, tmp_path / "orfs", "exit 2")
    assert result.returncode != 0
    assert "flow stopped" in result.stderr
    assert "=" not in result.stdout


def test_bench_fails_without_reports(tmp_path):
    result = run_bench(tmp_path, tmp_path / "orfs", "true")
    assert result.returncode != 0
    assert "left no" in result.stderr
    assert result.stdout == ""
