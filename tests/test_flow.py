import os
import subprocess
import sys
from pathlib import Path

import pytest

from pirel.flow import FlowError, derates, leakage_power, route_violations, total_power, worst_slack

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()
ROUTE_REPORT = (CASES / "route_drc.rpt").read_text()
DESIGN = "ihp-sg13g2/pirel_seq/base"
SLOW_TOTAL = "Total                  6.32e-08   1.40e-08   2.14e-07   2.91e-07 100.0%"
FAST_TOTAL = "Total                  9.70e-08   2.09e-08   1.28e-07   2.46e-07 100.0%"


def test_reads_slacks():
    assert worst_slack(FINISH, "finish", "max") == pytest.approx(998.90)
    assert worst_slack(FINISH, "finish", "min") == pytest.approx(0.13)


def test_reads_power_of_each_corner():
    assert total_power(FINISH, "finish") == {"slow": pytest.approx(2.91e-07), "fast": pytest.approx(2.46e-07)}


def test_reads_leakage_of_each_corner():
    assert leakage_power(FINISH, "finish") == {"slow": pytest.approx(2.14e-07), "fast": pytest.approx(1.28e-07)}


def swap_leakage(text):
    """The report with the two corners' leakage totals exchanged."""
    assert SLOW_TOTAL in text and FAST_TOTAL in text
    text = text.replace(SLOW_TOTAL, SLOW_TOTAL.replace("2.14e-07", "1.28e-07"))
    return text.replace(FAST_TOTAL, FAST_TOTAL.replace("1.28e-07", "2.14e-07"))


def test_reads_leakage_in_either_order():
    assert leakage_power(swap_leakage(FINISH), "finish") == {
        "slow": pytest.approx(1.28e-07),
        "fast": pytest.approx(2.14e-07),
    }
    assert total_power(swap_leakage(FINISH), "finish") == total_power(FINISH, "finish")


def test_rejects_garbled_leakage():
    with pytest.raises(FlowError, match="no section"):
        leakage_power("", "finish")
    with pytest.raises(FlowError, match="leakage total of corner slow"):
        leakage_power(FINISH.replace("2.14e-07", "n/a"), "finish")
    with pytest.raises(FlowError, match="columns"):
        leakage_power(FINISH.replace("Switching    Leakage", "Switching    Other"), "finish")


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


def stand_in_flow(tmp_path, finish):
    """A flow whose finish rule copies in a full set of reports with the given final report."""
    source = tmp_path / "reports"
    for folder in ("reports", "logs", "results"):
        (source / folder / DESIGN).mkdir(parents=True)
    (source / "reports" / DESIGN / "6_finish.rpt").write_text(finish)
    (source / "reports" / DESIGN / "5_route_drc.rpt").write_text("")
    (source / "logs" / DESIGN / "5_2_route.log").write_text(ROUTE_LOG)
    (source / "results" / DESIGN / "6_final.gds").write_text("stand-in")
    (source / "results" / DESIGN / "6_final.sdc").write_text(
        "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    )
    return run_bench(tmp_path, tmp_path / "orfs", f"cp -r {source}/. $(WORK_HOME)/")


def printed_figures(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


@pytest.mark.parametrize("finish", [FINISH, swap_leakage(FINISH)], ids=["slow_leaks_more", "fast_leaks_more"])
def test_bench_quotes_the_higher_leakage(tmp_path, finish):
    result = stand_in_flow(tmp_path, finish)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["leakage_nw"] == pytest.approx(214)
    assert figures["power_uw"] == pytest.approx(0.291)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(998.90)
    assert figures["hold_slack_ns"] == pytest.approx(0.13)


def test_bench_fails_without_a_corner(tmp_path):
    text = FINISH.replace(FAST_TOTAL + "\n", "")
    result = stand_in_flow(tmp_path, text)
    assert result.returncode != 0
    assert "covers corners ['slow']" in result.stderr
    assert result.stdout == ""
