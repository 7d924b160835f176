import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pirel.logs import SimulationError
from pirel.timing import crossings, decision_flips, falling_edges

PERIOD = 1 / 32768
SUPPLY = 1.2
THRESHOLD = SUPPLY / 2


def square(time, delay=0.0):
    phase = np.mod(time - delay, PERIOD) / PERIOD
    return np.where(phase < 0.5, SUPPLY, 0.0)


def bs_wave(time, flips):
    """BS low, toggled at each time in flips."""
    level = np.zeros_like(time)
    for moment in flips:
        level = np.where(time >= moment, SUPPLY - level, level)
    return level


@pytest.fixture
def grid():
    return np.arange(0, 6 * PERIOD, 5e-9)


@pytest.fixture
def openings():
    return np.arange(0, 6) * PERIOD + PERIOD / 2


def test_edges_of_a_square_wave(grid):
    wave = square(grid, 2e-9)
    assert np.allclose(crossings(grid, wave, THRESHOLD, 1), np.arange(0, 6) * PERIOD + 2e-9, atol=5e-9)
    assert np.allclose(falling_edges(grid, wave, THRESHOLD), np.arange(0, 6) * PERIOD + PERIOD / 2 + 2e-9, atol=5e-9)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(crossings(time, wave, 0.25), [0.25, 2.75])
    assert np.allclose(crossings(time, wave, 0.25, 1), [0.25])
    assert np.allclose(crossings(time, wave, 0.25, -1), [2.75])


def test_decisions_inside_their_windows_are_not_counted(grid, openings):
    bs = bs_wave(grid, [openings[1] + 8e-9, openings[2] + 600e-9, openings[3] + 5e-9])
    assert decision_flips(grid, bs, openings, THRESHOLD, start=0) == 0


# a flip in a cycle that counts nothing, as in the idle cycles before a conversion
def test_flip_in_an_idle_cycle(grid, openings):
    bs = bs_wave(grid, [openings[1] + 8e-9, 2 * PERIOD + 0.52e-6])
    assert decision_flips(grid, bs, openings, THRESHOLD, start=0) == 1


# a glitch outside every window is two changes, one inside a window is none
def test_glitches(grid, openings):
    outside = bs_wave(grid, [3 * PERIOD + 200e-9, 3 * PERIOD + 400e-9])
    inside = bs_wave(grid, [openings[3] + 200e-9, openings[3] + 400e-9])
    assert decision_flips(grid, outside, openings, THRESHOLD, start=0) == 2
    assert decision_flips(grid, inside, openings, THRESHOLD, start=0) == 0


def test_window_limits(grid, openings):
    before = bs_wave(grid, [openings[2] - 50e-9])
    late = bs_wave(grid, [openings[2] + 1.2e-6])
    edge = bs_wave(grid, [openings[2] + 0.9e-6])
    assert decision_flips(grid, before, openings, THRESHOLD, start=0) == 1
    assert decision_flips(grid, late, openings, THRESHOLD, start=0) == 1
    assert decision_flips(grid, edge, openings, THRESHOLD, start=0) == 0


# changes before the supply and the clock have started are not judged
def test_start(grid, openings):
    bs = bs_wave(grid, [0.3 * PERIOD, 2 * PERIOD + 3e-6])
    assert decision_flips(grid, bs, openings, THRESHOLD, start=0) == 2
    assert decision_flips(grid, bs, openings, THRESHOLD, start=PERIOD) == 1


def test_waveform_must_be_whole():
    with pytest.raises(SimulationError):
        crossings(np.array([0.0]), np.array([0.0]), THRESHOLD)
    with pytest.raises(SimulationError):
        crossings(np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0]), THRESHOLD)
    with pytest.raises(SimulationError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0, 0.0]), THRESHOLD)


POST = Path(__file__).resolve().parent.parent / "benches" / "convert_post.py"
CASES = Path(__file__).resolve().parent / "cases"

RUSAGE = """Transient iterations = 626000
Transient timepoints = 188768
Accepted timepoints = 144720
Rejected timepoints = 44048
Transient analysis time = 512.3
idd_ua = 1.25
vdd_v = 1.2
wake_cycles = 8
"""


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(POST)],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )


def write_run(folder, flips, cycles=133.5, log=RUSAGE):
    time = np.arange(0, cycles * PERIOD, 20e-9)
    clock = np.where(time < PERIOD, 0.0, square(time))
    bs = bs_wave(time, flips)
    np.savetxt(folder / "decision.txt", np.column_stack([time, clock, time, bs]))
    np.savetxt(folder / "sampling.txt", [[PERIOD, PERIOD, cycles, SUPPLY]])
    (folder / "run.log").write_text(log)
    for name in ("devices.sp", "devices_cell.spice"):
        (folder / name).write_text((CASES / name).read_text())
    (folder / "run.sp").write_text((CASES / "devices.sp").read_text())


def test_post_counts_a_flip_and_the_cost(tmp_path):
    write_run(tmp_path, [10.5 * PERIOD + 0.5e-6, 40 * PERIOD + 5e-6])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert figures["decision_flips"] == "1"
    assert figures["newton_iterations"] == "626000"
    assert figures["mos_devices"] == "7"
    assert float(figures["evaluations_per_cycle"]) == pytest.approx(626000 * 7 / 133.5, rel=1e-5)
    assert figures["transient_seconds"] == "512.3"
    # 1.25 uA at 1.2 V over 8 + 1026 + 129 cycles of 32.768 kHz
    assert float(figures["reading_nj"]) == pytest.approx(1.25e-6 * 1.2 * 1163 / 32768 * 1e9, rel=1e-3)


def test_post_fails_without_the_deck_figures(tmp_path):
    write_run(tmp_path, [], log=RUSAGE.replace("wake_cycles = 8\n", ""))
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "wake_cycles" in done.stderr


def test_post_fails_without_waves(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no table" in done.stderr


def test_post_fails_on_a_short_run(tmp_path):
    write_run(tmp_path, [])
    np.savetxt(tmp_path / "sampling.txt", [[PERIOD, PERIOD, 140, SUPPLY]])
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "falling clock edges" in done.stderr


def test_post_fails_without_the_solver_counts(tmp_path):
    write_run(tmp_path, [], log="Transient iterations = 626000\n")
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "Accepted timepoints" in done.stderr
