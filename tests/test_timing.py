import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pirel.timing import decision_flips, rising_edges

PERIOD = 1 / 32768
SUPPLY = 1.2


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


def test_edges_of_a_square_wave(grid):
    edges = rising_edges(grid, square(grid, 2e-9), SUPPLY / 2)
    assert np.allclose(edges, np.arange(0, 6) * PERIOD + 2e-9, atol=5e-9)


# One flip 50 ns before the second edge and one 3 us after the fourth
def test_one_flip_inside_one_outside(grid):
    edges = np.arange(1, 6) * PERIOD
    bs = bs_wave(grid, [2 * PERIOD - 50e-9, 4 * PERIOD + 3e-6])
    assert decision_flips(grid, bs, edges, SUPPLY / 2) == 1


# A pulse that leaves and returns inside the window still counts
def test_glitch_inside_window(grid):
    edges = np.arange(1, 6) * PERIOD
    bs = bs_wave(grid, [3 * PERIOD + 200e-9, 3 * PERIOD + 400e-9])
    assert decision_flips(grid, bs, edges, SUPPLY / 2) == 1


def test_window_limits(grid):
    edges = np.arange(1, 6) * PERIOD
    early = bs_wave(grid, [2 * PERIOD - 150e-9])
    late = bs_wave(grid, [2 * PERIOD + 1.2e-6])
    assert decision_flips(grid, early, edges, SUPPLY / 2) == 0
    assert decision_flips(grid, late, edges, SUPPLY / 2) == 0


POST = Path(__file__).resolve().parent.parent / "benches" / "convert_post.py"


def run_post(folder):
    return subprocess.run(
        [sys.executable, str(POST)],
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )


def write_run(folder, flips, first=1.5 * PERIOD, edges=130):
    time = np.arange(0, (edges + 1) * PERIOD, 20e-9)
    clock, bs = square(time), bs_wave(time, flips)
    np.savetxt(folder / "decision.txt", np.column_stack([time, clock, time, bs]))
    np.savetxt(folder / "sampling.txt", [[first, 5e-9, SUPPLY]])


def test_post_counts_a_flip(tmp_path):
    write_run(tmp_path, [10 * PERIOD + 0.5e-6, 40 * PERIOD + 5e-6])
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "decision_flips = 1"


def test_post_fails_without_waves(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "no table" in done.stderr


def test_post_fails_on_a_short_run(tmp_path):
    write_run(tmp_path, [], edges=100)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert "counted edges" in done.stderr
