#!/usr/bin/env python3
"""Sequencer through the kit's stock OpenROAD flow, with its routing, slack, power and leakage figures."""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.flow import (  # noqa: E402
    FlowError,
    derates,
    leakage_power,
    route_violations,
    total_power,
    worst_slack,
)

CONFIG = ROOT / "flow" / "config.mk"
CORES = 2
TIMEOUT_S = 20 * 60
DESIGN = "ihp-sg13g2/pirel_seq/base"
CORNERS = {"slow", "fast"}


def read(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # A fresh work folder, so that no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow did not finish within {TIMEOUT_S // 60} minutes, see {log}")
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped (make exited with {code}), see {log}:\n" + "\n".join(tail))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work = run_dir / "orfs"
    run_dir.mkdir(parents=True, exist_ok=True)
    run_flow(work, run_dir / "make.log")

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    results = work / "results" / DESIGN
    read(results / "6_final.gds")

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    # The final SDC must still carry the 5 % derates that the slacks are quoted with
    derate = derates(read(results / "6_final.sdc"))
    if derate["early"] > 0.95 or derate["late"] < 1.05:
        raise FlowError(f"the final SDC derates by {derate}, less than 5 %")

    # Both corners are in one session, so each report_checks section gives the worst path over both
    finish = read(reports / "6_finish.rpt")
    setup = worst_slack(finish, "finish", "max")
    hold = worst_slack(finish, "finish", "min")

    # Power at the activity of flow/activity.tcl: the comparator bit changes in half the cycles,
    # the controls hold still, the clock toggles twice a period, and registers and gates take
    # their activity from propagation. We quote the higher of the two corners, for the total
    # and for its leakage part.
    powers = total_power(finish, "finish")
    leakages = leakage_power(finish, "finish")
    for name, values in (("power", powers), ("leakage", leakages)):
        if set(values) != CORNERS:
            raise FlowError(f"the {name} report covers corners {sorted(values)}, not {sorted(CORNERS)}")

    # Figures to the reports' own precision
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"power_uw = {max(powers.values()) * 1e6:.3g}")
    print(f"leakage_nw = {max(leakages.values()) * 1e9:.3g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
