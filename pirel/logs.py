"""Figures, failures and tables in ngspice output."""

import math
import os
import re
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def environment_value(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")

FAILURE_MARKS = ("Error", "error:")
FAILURE_MARKS_ANY_CASE = (
    "simulation interrupted",
    "timestep too small",
    "doanalyses",
    "no such vector",
    "fatal",
)


def _number(text):
    fields = text.split()
    if not fields:
        return None
    try:
        value = float(fields[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(text):
    """Every `name = number` line; a later line of the same name wins."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        value = _number(match.group(2))
        if value is None:
            raise SimulationError(
                f"line {number}: figure {match.group(1)!r} has no number: {line.strip()!r}"
            )
        figures[match.group(1)] = value
    return figures


def check_log(text):
    if not text.strip():
        raise SimulationError("the simulation log is empty")

    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        if any(mark in line for mark in FAILURE_MARKS) or any(
            mark in lowered for mark in FAILURE_MARKS_ANY_CASE
        ):
            raise SimulationError(f"line {number}: ngspice failed: {line.strip()!r}")

    read_figures(text)


def check_run(text, returncode):
    """Judge a finished ngspice run, giving the solver's own message before the exit code.

    ngspice can crash while it quits a cosimulation after a stopped transient, so a run that stopped in the
    solver often exits with a signal. The message in the log says why, so it is read first.
    """
    check_log(text)
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} after a log with no failure in it")


def read_table(path, columns):
    """Rows of an ngspice wrdata file as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table at {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(
                f"{path}:{number}: expected {columns} columns, found {len(fields)}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not numeric: {line.strip()!r}") from None

    if not rows:
        raise SimulationError(f"{path} holds no rows")
    return np.array(rows)


RUSAGE_LINES = {
    "Transient iterations": "iterations",
    "Transient timepoints": "points",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient analysis time": "seconds",
}


def read_rusage(text):
    """The transient's Newton iterations, time points and CPU seconds as ngspice's rusage prints them, each once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = line.partition("=")
        key = RUSAGE_LINES.get(name.strip())
        if not equals or key is None:
            continue
        if key in found:
            raise SimulationError(f"line {number}: {name.strip()} is printed twice")
        try:
            count = float(value.strip()) if key == "seconds" else int(value.strip())
        except ValueError:
            raise SimulationError(f"line {number}: {name.strip()} is not a number: {line.strip()!r}") from None
        if not count >= 0:
            raise SimulationError(f"line {number}: {name.strip()} is negative")
        found[key] = count

    missing = [name for name, key in RUSAGE_LINES.items() if key not in found]
    if missing:
        raise SimulationError(f"the log gives no {', '.join(missing)}")
    if found["accepted"] + found["rejected"] != found["points"]:
        raise SimulationError("accepted and rejected time points do not add up to the transient's points")
    return found
