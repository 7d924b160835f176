import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
_spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
GAIN = crossings.Row("ota_gain", "ota", "gain_db", "lowest DC gain", "dB", False)
MARGIN = crossings.Row("ota_stability", "ota", "pm_deg", "lowest phase margin | all", "deg", False)
STEP = crossings.Row("dac_monotonic", "dac", "min_step_lsb", "smallest step", "LSB", True)
CODE = crossings.Row("conversion_typical", "convert", "code_err", "conversions", "count", False)


def write_table(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "table.md").write_text(HEADER + "".join(line + "\n" for line in lines))


# Configuration rows

def test_rows_are_named_as_signoff_tables_them(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(
        '[[spec]]\nname = "dvbe"\nfigure = "ptat.dvbe_err_pct"\nmin = -1\nmax = 1\nunit = "%"\nabout = "chopped"\n'
        '[[spec]]\nname = "dac_lsb"\nfigure = "dac.lsb_mv"\nsamples = 30\n'
    )
    dvbe, lsb = crossings.load_rows([path])
    assert (dvbe.bench, dvbe.figure, dvbe.text, dvbe.mismatch) == ("ptat", "dvbe_err_pct", "chopped", False)
    assert (lsb.text, lsb.mismatch) == ("dac_lsb", True)


# signoff's table

def test_reads_the_status_as_signoff_printed_it(tmp_path):
    write_table(tmp_path, [
        "| lowest DC gain | at least 70 | 73.871 | dB | slow_cold temp=0.0 | 73.871 | 73.871 | met on the schematic |",
    ])
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert (result.value, result.limit, result.status, result.kind) == (
        "73.871 dB", "at least 70", "met on the schematic", "met")


def test_a_missed_row_shows_as_missed(tmp_path):
    write_table(tmp_path, [
        "| lowest DC gain | at least 70 | 65.2 | dB | slow_cold temp=0.0 | 65.2 | 65.2 | missed on the schematic |",
    ])
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert result.status == "missed on the schematic"
    assert result.kind == "failed"


def test_an_unmeasured_row_is_a_failure(tmp_path):
    write_table(tmp_path, ["| lowest DC gain | at least 70 |  | dB |  |  |  | not measured |"])
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert (result.value, result.status, result.kind) == ("none", "not measured", "failed")


def test_an_escaped_bar_stays_in_the_row_text(tmp_path):
    write_table(tmp_path, [
        r"| lowest phase margin \| all | at least 60 | 88 | deg | slow_cold | 88 | 88 | met on the schematic |",
    ])
    [result] = crossings.results_for([MARGIN], ["ota"], tmp_path, {})
    assert result.kind == "met"


def test_a_missing_table_is_a_failure(tmp_path):
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert result.kind == "failed"
    assert result.status.startswith("no verdict: signoff wrote no")


def test_a_missing_run_folder_is_a_failure(tmp_path):
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path / "slow_cold", {})
    assert result.kind == "failed"
    assert "no run folder" in result.status


def test_a_row_missing_from_the_table_is_a_failure(tmp_path):
    write_table(tmp_path, [
        "| lowest DC gain | at least 70 | 73.871 | dB | slow_cold temp=0.0 | 73.871 | 73.871 | met on the schematic |",
    ])
    results = crossings.results_for([MARGIN, GAIN], ["ota"], tmp_path, {})
    assert [(result.row, result.kind) for result in results] == [("ota_stability", "failed"), ("ota_gain", "met")]
    assert results[0].status == "no verdict: signoff's table has no row for it"


def test_an_unreadable_table_is_a_failure(tmp_path):
    write_table(tmp_path, ["| lowest DC gain | at least 70 | met |"])
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert result.kind == "failed"
    assert "cells" in result.status


def test_a_row_without_a_status_is_a_failure(tmp_path):
    write_table(tmp_path, ["| lowest DC gain | at least 70 | 73.871 | dB | slow_cold | 73.871 | 73.871 |  |"])
    [result] = crossings.results_for([GAIN], ["ota"], tmp_path, {})
    assert result.kind == "failed"


def test_a_table_row_the_configuration_lacks_is_kept(tmp_path):
    write_table(tmp_path, ["| another row | at most 1 | 2 | V | slow_cold | 2 | 2 | missed on the schematic |"])
    [result] = crossings.results_for([], ["ota"], tmp_path, {})
    assert (result.bench, result.row, result.kind) == ("unknown", "another row", "failed")


@pytest.mark.parametrize("figures, value", [({"min_step_lsb": 0.8866}, "0.8866 LSB"), ({}, "none")])
def test_a_mismatch_row_shows_its_figure_unjudged(tmp_path, figures, value):
    run = crossings.Run("slow_cold", "dac", dict(figures))
    [result] = crossings.results_for([STEP], ["dac"], tmp_path, {"dac": [run]})
    assert (result.value, result.limit, result.kind) == (value, "", "not judged")
    assert result.status == crossings.NOT_JUDGED


# Logs

def test_stopped_run_names_the_solver_failure(tmp_path):
    (tmp_path / "run.log").write_text(
        "Circuit: convert\nidd_ua = 1.3\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-03\n"
    )
    run = crossings.Run("slow_cold", "convert")
    crossings.read_run(run, tmp_path, ["idd_ua", "code_err"])
    assert "too small" in run.stop.lower()
    assert run.figures == {"idd_ua": 1.3}


def test_run_without_a_folder_stops():
    run = crossings.Run("slow_cold", "ota")
    crossings.read_run(run, None)
    assert run.stop


def test_run_ended_by_signoff_takes_its_word(tmp_path):
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    output = (
        "ptat slow_cold temp=0.0: dvbe_err_pct=-0.4\n"
        "ota slow_cold temp=0.0: ngspice had not finished after 30 minutes\n"
    )
    said = crossings.signoff_says(output, "ota", "slow_cold")
    assert said == "ngspice had not finished after 30 minutes"

    run = crossings.Run("slow_cold", "ota")
    crossings.read_run(run, tmp_path, ["pm_deg"], said)
    assert "30 minutes" in run.stop
    assert "Transient op started" in run.stop


def test_reads_back_the_command_and_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    (tmp_path / "slow_cold.log").write_text(
        "$ signoff sim benches/crossings.toml ota --corner slow_cold\n"
        "ota slow_cold temp=0.0: pm_deg=88\n"
        "signoff exited with 1\n"
    )
    call = crossings.read_call("slow_cold")
    assert call.command == "signoff sim benches/crossings.toml ota --corner slow_cold"
    assert call.returncode == 1
    assert call.output == "ota slow_cold temp=0.0: pm_deg=88"


def test_a_log_from_elsewhere_has_no_command(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    (tmp_path / "slow_cold.log").write_text("ota slow_cold temp=0.0: pm_deg=88\n")
    call = crossings.read_call("slow_cold")
    assert call.kept
    assert (call.command, call.returncode) == ("", None)
    assert not crossings.read_call("fast_hot").kept


def test_cpu_minutes_are_read_back(tmp_path):
    assert crossings.read_cpu_minutes(tmp_path) == {}
    (tmp_path / crossings.CPU_FILE).write_text("slow_cold 17.4\nfast_hot_low_supply 15.7\n")
    assert crossings.read_cpu_minutes(tmp_path) == {"slow_cold": "17.4", "fast_hot_low_supply": "15.7"}


# Report

def test_report_counts_only_signoff_verdicts(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path / "crossings")
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    monkeypatch.setattr(crossings, "BLOCK_BENCHES", ("ota", "dac"))
    monkeypatch.setattr(crossings, "CONVERSION_CORNERS", ("slow_cold",))
    corner = {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": 0}
    folder = tmp_path / "crossings" / "slow_cold"
    write_table(folder, [
        "| lowest DC gain | at least 70 | 73.871 | dB | slow_cold temp=0.0 | 73.871 | 73.871 | met on the schematic |",
    ])
    for bench, text in (("ota", "gain_db = 73.871\n"), ("dac", "min_step_lsb = 0.8866\n")):
        (folder / "spec" / bench / "slow_cold_temp_0.0").mkdir(parents=True)
        (folder / "spec" / bench / "slow_cold_temp_0.0" / "run.log").write_text(text)

    clean = crossings.write_doc([corner], [GAIN, STEP, CODE], {})
    text = (tmp_path / "crossings.rst").read_text()
    assert text.startswith(".. Generated by benches/crossings.py")
    # the conversion's folder is missing, so its row has no verdict
    assert "Of the 2 rows that signoff judges at these runs, 1 is met and 1 is missed or stopped" in text
    assert "1 mismatch row is not judged" in text
    assert "no verdict: there is no run folder" in text
    assert not clean


def test_a_mismatch_row_in_the_table_takes_its_status(tmp_path):
    write_table(tmp_path, [
        "| smallest step | at least 0 | -0.1 | LSB | tt seed 3 | -0.1 | 0.9 | missed on the schematic |",
    ])
    [result] = crossings.results_for([STEP], ["dac"], tmp_path, {})
    assert (result.status, result.kind) == ("missed on the schematic", "failed")
