import shutil
import subprocess
from pathlib import Path

from pirel.logs import check_log, read_figures

ROOT = Path(__file__).resolve().parents[1]
PERIOD_US = 1e6 / 32768
WAKE_CYCLES = 8


def test_sequencer_in_d_cosim():
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["make", "rtl"], cwd=ROOT, check=True, capture_output=True)
    run = subprocess.run(
        ["ngspice", "-b", "tests/cases/seq_cosim.sp"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    check_log(log)
    figures = read_figures(log)

    # bs is high at the rising edges 4k+1. The first conversion has counted 7 of them when
    # the power-down aborts it, and the second, of 128 cycles, counts 32.
    assert figures["seq.count_run"] == 7
    assert figures["seq.count_pd"] == 0
    assert figures["seq.count"] == 32
    assert figures["seq.count_off"] == 0
    assert figures["seq.done"] == 1
    assert figures["seq.busy"] == 0
    assert figures["seq.ref_sel"] == 1
    assert figures["seq.chop"] == 1

    # Rising clk edge k is at k + 0.5 periods. Start is high when reset is released before edge 1
    # and when pd falls before edge 50, and it is taken at the first edge after each wake-up wait.
    # pd clears the outputs as it rises, half a period ahead of the next edge.
    def edge(k):
        return (k + 0.5) * PERIOD_US

    assert abs(figures["seq.t_start_us"] - edge(1 + WAKE_CYCLES)) < 1
    assert abs(figures["seq.t_abort_us"] - 40 * PERIOD_US) < 1
    assert abs(figures["seq.t_ref_sel_clear_us"] - 40 * PERIOD_US) < 1
    restart = 50 + WAKE_CYCLES
    assert abs(figures["seq.t_restart_us"] - edge(restart)) < 1
    assert abs(figures["seq.t_restart_end_us"] - edge(restart + 1)) < 1
    assert abs(figures["seq.t_chop_us"] - edge(restart + 65)) < 1
    assert abs(figures["seq.t_done_us"] - edge(restart + 129)) < 1

    # The clock stops low after edge 190, and pd clears done without it at 193 periods
    assert figures["seq.clk_stopped_max"] < 0.1
    assert abs(figures["seq.t_done_clear_us"] - 193 * PERIOD_US) < 1
