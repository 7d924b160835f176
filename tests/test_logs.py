from pathlib import Path

import pytest

from pirel.logs import SimulationError, check_log, check_run, read_figures, read_rusage, read_table

CASES = Path(__file__).parent / "cases"


def test_reads_figures():
    text = "No. of Data Rows : 20\npm_deg = 61.7\nseq.count = 32\ntdiff = 1e-05 targ= 2e-05\n"
    assert read_figures(text) == {"pm_deg": 61.7, "seq.count": 32.0, "tdiff": 1e-05}


def test_rejects_garbled_log():
    text = (CASES / "garbled.log").read_text()
    with pytest.raises(SimulationError, match="cm_pm_deg"):
        check_log(text)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such function as xyz",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05",
        "simulation interrupted",
        "fatal error in model",
        "Error: no such vector v(out)",
    ],
)
def test_rejects_failed_run(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: deck\n{line}\npm_deg = 60\n")


def test_rejects_empty_log():
    with pytest.raises(SimulationError, match="empty"):
        check_log("  \n")


def test_reads_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 0.0  1.0\n 1e-6  1.1\n\n 2e-6  1.2\n")
    table = read_table(path, 2)
    assert table.shape == (3, 2)
    assert table[2, 1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["0 1\n1 2 3\n", "0 1\n1 x\n", "\n"])
def test_rejects_bad_table(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_table(path, 2)


def test_rejects_missing_table(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt", 2)


def test_solver_message_wins_over_exit_code():
    text = (
        "Circuit: agreement run\n"
        "doAnalyses: TRAN:  Timestep too small; time = 0.000259399, timestep = 2.5e-18\n"
        "count = 32\n"
    )
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_run(text, -11)


def test_crash_after_clean_log():
    with pytest.raises(SimulationError, match="exited with -11"):
        check_run("Circuit: agreement run\ncode_err = 0.3\n", -11)


def test_clean_run_passes():
    check_run("Circuit: agreement run\ncode_err = 0.3\n", 0)


RUSAGE = """Transient iterations = 625967
Transient timepoints = 188768
Accepted timepoints = 144720
Rejected timepoints = 44048
Transient analysis time = 1380.2
"""


def test_rusage_counts():
    usage = read_rusage("Doing analysis\n" + RUSAGE)
    assert usage == {"iterations": 625967, "points": 188768, "accepted": 144720, "rejected": 44048, "seconds": 1380.2}


def test_rusage_refuses_a_missing_a_garbled_or_a_repeated_count():
    with pytest.raises(SimulationError, match="Rejected timepoints"):
        read_rusage(RUSAGE.replace("Rejected timepoints = 44048\n", ""))
    with pytest.raises(SimulationError, match="not a number"):
        read_rusage(RUSAGE.replace("= 625967", "= 6259e2x"))
    with pytest.raises(SimulationError, match="not a number"):
        read_rusage(RUSAGE.replace("= 625967", "= 625967.5"))
    with pytest.raises(SimulationError, match="Transient analysis time"):
        read_rusage(RUSAGE.replace("Transient analysis time = 1380.2\n", ""))
    with pytest.raises(SimulationError, match="negative"):
        read_rusage(RUSAGE.replace("= 1380.2", "= -1"))
    with pytest.raises(SimulationError, match="twice"):
        read_rusage(RUSAGE + "Transient iterations = 1\n")
    with pytest.raises(SimulationError, match="add up"):
        read_rusage(RUSAGE.replace("= 44048", "= 44047"))
