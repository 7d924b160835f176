import math
import subprocess
import sys
from pathlib import Path

import pytest

from pirel.yields import spread

ROOT = Path(__file__).resolve().parent.parent


def test_spread_of_known_values():
    result = spread([0.4, 0.5, 0.6], 0.6)
    assert result.parts == 3
    assert result.mean == pytest.approx(0.5)
    assert result.sigma == pytest.approx(0.1)
    assert result.worst == pytest.approx(0.6)
    assert result.over_limit == 0
    assert result.sigmas_to_limit == pytest.approx(1.0)
    assert result.implied_yield == pytest.approx(0.841345, abs=1e-6)


@pytest.mark.parametrize("values", [[0.7, 0.5, 0.3], [0.3, 0.5, 0.7]])
def test_worst_and_over_limit_in_both_orders(values):
    result = spread(values, 0.6)
    assert result.worst == pytest.approx(0.7)
    assert result.over_limit == 1


def test_a_limit_below_the_mean_gives_under_half():
    result = spread([0.6, 0.8], 0.6)
    assert result.implied_yield < 0.5
    assert result.sigmas_to_limit == pytest.approx(-0.1 / (0.2 / math.sqrt(2)))


@pytest.mark.parametrize("values", [[], [0.5], [0.5, 0.5], [0.5, float("nan")]])
def test_unusable_values_are_refused(values):
    with pytest.raises(ValueError):
        spread(values, 0.6)


def write_part(folder, name, text):
    log = folder / "spec" / "model" / name / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def run_script(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "fullscale.py"), str(folder)], capture_output=True, text=True
    )


def test_script_reads_the_seeded_parts(tmp_path):
    write_part(tmp_path, "slow_sample_1", "fs_max = 0.40\noffset_share = 0.02\n")
    write_part(tmp_path, "slow_sample_2", "fs_max = 0.50\noffset_share = 0.08\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "parts = 2" in done.stdout
    assert "fs_mean = 0.4500" in done.stdout
    assert "offset_share_max = 0.0800" in done.stdout


def test_script_fails_on_a_missing_figure_or_no_runs(tmp_path):
    assert run_script(tmp_path).returncode == 1
    write_part(tmp_path, "slow_sample_1", "fs_max = 0.40\n")
    write_part(tmp_path, "slow_sample_2", "fs_max = 0.50\noffset_share = 0.08\n")
    done = run_script(tmp_path)
    assert done.returncode == 1
    assert "offset_share" in done.stderr


def test_script_fails_on_a_garbled_figure(tmp_path):
    write_part(tmp_path, "slow_sample_1", "fs_max = nonsense\noffset_share = 0.02\n")
    write_part(tmp_path, "slow_sample_2", "fs_max = 0.50\noffset_share = 0.08\n")
    assert run_script(tmp_path).returncode == 1
