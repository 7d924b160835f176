import shutil
import subprocess
from pathlib import Path

from pirel.logs import check_log, read_figures

ROOT = Path(__file__).resolve().parents[1]
PERIOD_US = 1e6 / 32768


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

    # 128 cycles with bs high one cycle in four
    assert figures["seq.count"] == 32
    assert figures["seq.done"] == 1
    assert figures["seq.busy"] == 0
    assert figures["seq.ref_sel"] == 1
    assert figures["seq.chop"] == 1

    # Edges at rising clk, the first after start opens cycle 0
    cycle_zero = 1.5 * PERIOD_US
    assert abs(figures["seq.t_int_rst_rise_us"] - cycle_zero) < 1
    assert abs(figures["seq.t_int_rst_fall_us"] - (cycle_zero + PERIOD_US)) < 1
    assert abs(figures["seq.t_chop_us"] - (cycle_zero + 65 * PERIOD_US)) < 1
    assert abs(figures["seq.t_done_us"] - (cycle_zero + 129 * PERIOD_US)) < 1
