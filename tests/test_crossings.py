import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings.py"
_spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)

HEADER = crossings.TABLE_HEADER + "\n|---|---|---|---|---|---|---|---|\n"
GAIN = {"name": "ota_gain", "figure": "ota.gain_db", "unit": "dB", "about": "lowest DC gain"}
MARGIN = {"name": "ota_stability", "figure": "ota.pm_deg", "unit": "deg", "about": "lowest phase margin | all"}
STEP = {"name": "dac_monotonic", "figure": "dac.min_step_lsb", "unit": "LSB", "samples": 30}
CODE = {"name": "conversion_typical", "figure": "convert.code_err", "unit": "count", "about": "conversions"}
GAIN_MET = (
    "| lowest DC gain | at least 70 | 73.871 | dB | slow_cold temp=0.0 | 73.871 | 73.871 "
    "| met on the schematic |"
)


def write_table(folder, lines, header=HEADER):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "table.md").write_text(header + "".join(line + "\n" for line in lines))


def write_run(out, bench, folder, **logs):
    (out / "spec" / bench / folder).mkdir(parents=True, exist_ok=True)
    for name, text in logs.items():
        (out / "spec" / bench / folder / f"{name}.log").write_text(text)


def write_call(out, name, returncode=0):
    out.mkdir(parents=True, exist_ok=True)
    text = f"$ signoff sim benches/crossings.toml ota --corner {name}\n"
    if returncode is not None:
        text += f"signoff exited with {returncode}\n"
    (out / f"{name}.log").write_text(text)


# Configuration

def test_rows_and_benches_come_from_the_included_files(tmp_path):
    (tmp_path / "below.toml").write_text(
        '[[corner]]\nname = "tt"\n[[bench]]\nname = "ota"\n[[spec]]\nname = "ota_gain"\nfigure = "ota.gain_db"\n'
    )
    (tmp_path / "top.toml").write_text(
        f'include = "{tmp_path / "below.toml"}"\n[[corner]]\nname = "slow_cold"\n'
        '[[spec]]\nname = "extra"\nfigure = "ota.pm_deg"\n'
    )
    config = crossings.load(tmp_path / "top.toml")
    assert [corner["name"] for corner in config["corner"]] == ["slow_cold"]
    assert [bench["name"] for bench in config["bench"]] == ["ota"]
    assert [row["name"] for row in config["spec"]] == ["ota_gain", "extra"]


# signoff's table

def test_a_met_row_takes_signoff_figures_and_status(tmp_path):
    write_table(tmp_path, [GAIN_MET])
    [result] = crossings.results([GAIN], ["ota"], tmp_path, {})
    assert result == ("ota", "ota_gain", "73.871 dB", "met on the schematic", "at least 70", "slow_cold temp=0.0")


def test_a_missed_row_keeps_signoff_status(tmp_path):
    write_table(tmp_path, [
        "| lowest DC gain | at least 70 | 65.2 | dB | slow_cold temp=0.0 | 65.2 | 65.2 | missed on the schematic |",
    ])
    [result] = crossings.results([GAIN], ["ota"], tmp_path, {})
    assert (result.value, result.status) == ("65.2 dB", "missed on the schematic")


def test_an_unmeasured_row_has_no_value(tmp_path):
    write_table(tmp_path, ["| lowest DC gain | at least 70 |  | dB |  |  |  | not measured |"])
    [result] = crossings.results([GAIN], ["ota"], tmp_path, {})
    assert (result.value, result.status) == ("none", "not measured")


def test_an_escaped_bar_stays_in_the_row_text(tmp_path):
    write_table(tmp_path, [
        r"| lowest phase margin \| all | at least 60 | 88 | deg | slow_cold | 88 | 88 | met on the schematic |",
    ])
    [result] = crossings.results([MARGIN], ["ota"], tmp_path, {})
    assert (result.value, result.status) == ("88 deg", "met on the schematic")


def test_rows_follow_the_order_of_the_benches(tmp_path):
    write_table(tmp_path, [GAIN_MET])
    results = crossings.results([GAIN, STEP], ["dac", "ota"], tmp_path, {"dac": {"slow_cold": {}}})
    assert [result.row for result in results] == ["dac_monotonic", "ota_gain"]


@pytest.mark.parametrize("lines, header, why", [
    (None, None, "signoff wrote no"),
    (["| lowest DC gain | at least 70 | met |"], HEADER, "not a row of 8 cells"),
    ([GAIN_MET[:-1]], HEADER, "not a row of 8 cells"),
    ([GAIN_MET], "| Row | Status |\n|---|---|\n", "does not begin with signoff's header"),
    (["| lowest phase margin | at least 60 | 88 | deg | tt | 88 | 88 | met on the schematic |"], HEADER,
     "signoff's table has no row for it"),
])
def test_a_row_without_a_readable_verdict_fails(tmp_path, lines, header, why):
    if lines is not None:
        write_table(tmp_path, lines, header)
    [result] = crossings.results([GAIN], ["ota"], tmp_path, {})
    assert result.status.startswith("no verdict: ")
    assert why in result.status
    assert result.value == "none"


def test_a_row_without_a_status_fails(tmp_path):
    write_table(tmp_path, ["| lowest DC gain | at least 70 | 73.871 | dB | slow_cold | 73.871 | 73.871 |  |"])
    [result] = crossings.results([GAIN], ["ota"], tmp_path, {})
    assert result.status == "no verdict: no status"


# Mismatch rows

@pytest.mark.parametrize("runs, value", [
    ({"slow_cold": {"min_step_lsb": 0.8866}}, "0.8866 LSB"),
    ({"slow_cold": {}}, "none"),
    ({}, "none"),
])
def test_a_mismatch_row_shows_its_figure_unjudged(tmp_path, runs, value):
    write_table(tmp_path, [])
    [result] = crossings.results([STEP], ["dac"], tmp_path, {"dac": runs})
    assert (result.value, result.status, result.limit) == (value, crossings.NOT_JUDGED, "")


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_a_mismatch_row_lists_each_crossing_in_order(tmp_path, first, second):
    runs = {"slow_cold": {"min_step_lsb": first}, "fast_hot": {"min_step_lsb": second}}
    [result] = crossings.results([STEP], ["dac"], tmp_path, {"dac": runs})
    assert result.value == f"{first} LSB at slow_cold, {second} LSB at fast_hot"


def test_a_mismatch_row_in_the_table_takes_its_status(tmp_path):
    write_table(tmp_path, [
        "| dac_monotonic | at least 0 | -0.1 | LSB | tt seed 3 | -0.1 | 0.9 | missed on the schematic |",
    ])
    [result] = crossings.results([STEP], ["dac"], tmp_path, {})
    assert (result.value, result.status) == ("-0.1 LSB", "missed on the schematic")


# Run figures

def test_figures_come_from_the_run_and_its_script(tmp_path):
    write_run(tmp_path, "convert", "slow_cold_mode_0.0_ph_7.0", run="count = 64\ncode_err = -1.42109E-14\n",
              post="transient_seconds = 607.795\n")
    write_run(tmp_path, "convert", "fast_hot_mode_0.0_ph_7.0", run="count = 63\n")
    figures = crossings.run_figures(tmp_path, "convert", "slow_cold")
    assert figures == {"count": 64, "code_err": -1.42109e-14, "transient_seconds": 607.795}
    assert crossings.run_figures(tmp_path, "convert", "fast_hot") == {"count": 63}


def test_a_run_without_a_single_folder_has_no_figures(tmp_path):
    assert crossings.run_figures(tmp_path, "ota", "slow_cold") == {}
    write_run(tmp_path, "ota", "slow_cold_temp_0.0", run="gain_db = 75\n")
    write_run(tmp_path, "ota", "slow_cold_temp_50.0", run="gain_db = 74\n")
    assert crossings.run_figures(tmp_path, "ota", "slow_cold") == {}


def test_a_garbled_figure_fails_with_its_log(tmp_path):
    write_run(tmp_path, "ota", "slow_cold", run="gain_db = failed\n")
    with pytest.raises(crossings.SimulationError, match="run.log: line 1"):
        crossings.run_figures(tmp_path, "ota", "slow_cold")


@pytest.mark.parametrize("value, text", [
    (None, "none"), (-1.42109e-14, "0"), (0.46848, "0.46848"), (760625.0, "760625"),
])
def test_numbers_drop_float_residue(value, text):
    assert crossings.number(value) == text


# Calls

def test_sim_records_the_command_and_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)

    def run(command, stdout, stderr):
        stdout.write("ota slow_cold temp=0.0: gain_db=75\n")
        return crossings.subprocess.CompletedProcess(command, 3)

    monkeypatch.setattr(crossings.subprocess, "run", run)
    crossings.sim("slow_cold", ["ota"], ["slow_cold"], {"temp": 0})
    line, passed = crossings.read_call("slow_cold")
    assert line == (f"Run: ``signoff sim benches/crossings.toml ota --corner slow_cold --samples 0 --at temp=0 -j 3 "
                    f"--out {tmp_path / 'slow_cold'}`` (signoff exited with 3)")
    assert not passed


@pytest.mark.parametrize("returncode, ending, passed", [
    (0, "``", True),
    (1, "`` (signoff exited with 1)", False),
    (None, "`` (no exit status was recorded)", False),
])
def test_a_call_passes_only_with_a_recorded_exit_of_zero(tmp_path, monkeypatch, returncode, ending, passed):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    write_call(tmp_path, "slow_cold", returncode)
    line, ok = crossings.read_call("slow_cold")
    assert line.endswith(ending)
    assert ok is passed


def test_a_missing_call_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    line, passed = crossings.read_call("slow_cold")
    assert line.startswith("The command was not recorded")
    assert not passed


# Page

@pytest.fixture
def page(tmp_path, monkeypatch):
    """One crossing with an OTA row met and a DAC row left out, and a conversion at the same crossing."""
    out = tmp_path / "crossings"
    monkeypatch.setattr(crossings, "OUT", out)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.rst")
    monkeypatch.setattr(crossings, "BLOCK_BENCHES", ("dac", "ota"))
    monkeypatch.setattr(crossings, "CONVERSION_CORNERS", ("slow_cold",))
    write_table(out / "slow_cold", [GAIN_MET])
    write_run(out / "slow_cold", "ota", "slow_cold_temp_0.0", run="gain_db = 73.871\n")
    write_run(out / "slow_cold", "dac", "slow_cold_temp_0.0", post="min_step_lsb = 0.8866\n")
    write_call(out, "slow_cold")
    write_table(out / "convert", ["| conversions | at least -3, at most 3 | 0 | count | slow_cold | 0 | 0 | met |"])
    write_run(out / "convert", "convert", "slow_cold_mode_0.0_ph_7.0", run="count = 64\n",
              post="newton_iterations = 377485\ntransient_seconds = 607.8\n")
    write_call(out, "convert")
    config = {"corner": [{"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": 0}],
              "bench": [{"name": "logic", "no_corners": "no corner applies"}], "spec": [GAIN, STEP, CODE]}
    return config, out


def test_page_of_a_clean_run(page):
    config, _ = page
    assert crossings.write_doc(config)
    text = crossings.DOC.read_text()
    assert text.startswith(".. Generated by benches/crossings.py")
    assert ("Of the 2 rows that signoff judges at these runs, it finds 2 met and 0 missed or stopped (a row with no "
            "verdict counts as stopped), and it leaves 1 mismatch row unjudged. signoff exited with 0 in every one "
            "of the 2 calls.") in text
    assert "slow_cold  64     none      none    none            377485             607.8" in text
    assert "dac    dac_monotonic  0.8866 LSB" in text
    assert "logic           No corner applies." in text
    assert "Left out at" not in text


def test_page_fails_with_a_missing_table(page):
    config, out = page
    (out / "convert" / "spec" / "table.md").unlink()
    assert not crossings.write_doc(config)
    text = crossings.DOC.read_text()
    assert "it finds 1 met and 1 missed or stopped" in text
    assert "no verdict: signoff wrote no" in text


def test_page_fails_when_signoff_failed(page):
    config, out = page
    write_call(out, "slow_cold", 1)
    assert not crossings.write_doc(config)
    text = crossings.DOC.read_text()
    assert "it finds 2 met and 0 missed" in text
    assert "signoff failed, or left no exit status, in 1 call of 2." in text
    assert "(signoff exited with 1)" in text
