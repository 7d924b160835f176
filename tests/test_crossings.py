import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
_spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

BAND = {"name": "band", "figure": "convert.code_err", "min": -3, "max": 3, "at": {"ph": [4, 7, 10], "mode": [0]}}
CEILING = {"name": "ceiling", "figure": "dac.ref_current_ua", "max": 0.5}
FLOOR = {"name": "floor", "figure": "ota.pm_deg", "min": 60}
TEMPERATURE = {"name": "temperature", "figure": "convert.code_err", "min": -3, "max": 3, "at": {"ph": [7], "mode": [1]}}
SEEDS = {"name": "seeds", "figure": "convert.code_err", "min": -3, "max": 3, "at": {"ph": [4], "mode": [0]}}
SUPPLY = {"name": "supply", "figure": "convert.idd_ua", "max": 5, "at": {"ph": [4, 7, 10], "mode": [0]}}
SWEPT = {"name": "swept", "figure": "ptat.dvbe_err_pct", "min": -1, "max": 1, "at": {"temp": [0, 50]}}


@pytest.mark.parametrize(
    "row, value, passed",
    [
        (BAND, 2.9, True),
        (BAND, -2.9, True),
        (BAND, 3.1, False),
        (BAND, -3.1, False),
        (CEILING, 0.2, True),
        (CEILING, 0.6, False),
        (FLOOR, 61, True),
        (FLOOR, 59, False),
    ],
)
def test_holds_a_figure_to_its_row(row, value, passed):
    assert crossings.judge("bench", "figure", value, row).passed is passed


def test_missing_figure_fails():
    verdict = crossings.judge("bench", "figure", None, BAND)
    assert not verdict.passed
    assert verdict.note == "missing"


def test_nan_fails():
    assert not crossings.judge("bench", "figure", math.nan, BAND).passed


def test_negative_under_a_lone_maximum_fails():
    verdict = crossings.judge("dac", "ref_current_ua", -0.2, CEILING)
    assert not verdict.passed
    assert "negative" in verdict.note


def test_picks_rows_by_swept_parameters():
    rows = [BAND, TEMPERATURE, SEEDS, SUPPLY, SWEPT]
    chosen = crossings.rows_for(rows, "convert", "code_err", {"ph": 7, "mode": 0})
    assert [row["name"] for row in chosen] == ["band"]
    chosen = crossings.rows_for(rows, "convert", "code_err", {"ph": 4, "mode": 0})
    assert [row["name"] for row in chosen] == ["band", "seeds"]


def test_crossing_temperature_does_not_drop_a_swept_row():
    assert crossings.rows_for([SWEPT], "ptat", "dvbe_err_pct", {}) == [SWEPT]


def test_stopped_run_fails_its_figures(tmp_path):
    (tmp_path / "run.log").write_text(
        "Circuit: convert\nidd_ua = 1.3\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-03\n"
    )
    run = crossings.Run("slow_cold", "convert", [], {"ph": 7, "mode": 0})
    crossings.read_run(run, tmp_path)
    assert "too small" in run.stop.lower()

    verdicts = crossings.verdicts_for(run, [BAND, SUPPLY])
    assert {verdict.figure: verdict.passed for verdict in verdicts} == {"idd_ua": False, "code_err": False}
    assert {verdict.figure: verdict.note for verdict in verdicts} == {"idd_ua": "its run failed", "code_err": "missing"}


def test_run_without_a_folder_fails():
    run = crossings.Run("slow_cold", "ota", [])
    crossings.read_run(run, None)
    assert run.stop
    assert not any(verdict.passed for verdict in crossings.verdicts_for(run, [FLOOR]))


def test_run_ended_by_signoff_takes_its_word(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    output = (
        "ptat slow_cold temp=0.0: dvbe_err_pct=-0.4\n"
        "ota slow_cold temp=0.0: ngspice had not finished after 30 minutes\n"
    )
    said = crossings.signoff_says(output, "ota", "slow_cold")
    assert said == "ngspice had not finished after 30 minutes"

    run = crossings.Run("slow_cold", "ota", [])
    crossings.read_run(run, tmp_path, ["pm_deg"], said)
    assert "30 minutes" in run.stop
    assert "Transient op started" in run.stop
