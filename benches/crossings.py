"""Block benches and whole conversions at the crossings of the specification's ranges."""

import math
import os
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirel.logs import SimulationError, check_log, read_figures  # noqa: E402

CONFIG = "benches/crossings.toml"
PROJECT = ROOT / "signoff" / "pirel.toml"
LIMITS = ROOT / "signoff" / "pirel.limits.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

CORES = 3
BLOCK_BENCHES = ("dac", "ptat", "ota", "startup", "trim")
CONVERSION_CORNERS = ("slow_cold", "fast_hot_low_supply")
CONVERSION = {"ph": 7, "mode": 0}
FIGURE_LOGS = ("run.log", "post.log", "command.log")
OTHER_BLOCKS = {
    "comparator, integrator, clock generator and switch logic": "they have no bench of their own. They run in "
    "the startup bench at every crossing and in the whole conversions at the first two",
    "agree": "it converts pH 4 on the whole circuit, and the convert runs at the first two crossings already "
    "cover that circuit",
}
CPU_POLL_SECONDS = 5


@dataclass
class Run:
    crossing: str
    bench: str
    command: list
    params: dict = field(default_factory=dict)
    returncode: int = None
    figures: dict = field(default_factory=dict)
    stop: str = ""
    cpu_seconds: float = None


@dataclass
class Verdict:
    bench: str
    figure: str
    value: float
    row: dict
    passed: bool
    note: str = ""


# Limits

def load_rows():
    """Locked rows, and the project's own from its configuration, that judge a figure."""
    rows = []
    for path, source in ((LIMITS, "locked"), (PROJECT, "project")):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if not row.get("stretch"):
                    rows.append(dict(row, source=source))
    return rows


def rows_for(rows, bench, figure, params):
    """Rows of BENCH.FIGURE whose swept parameters include this run's."""
    chosen = []
    for row in rows:
        if row["figure"] != f"{bench}.{figure}":
            continue
        sweep = row.get("at", {})
        if all(params[name] in _as_list(sweep[name]) for name in params if name in sweep):
            chosen.append(row)
    return chosen


def _as_list(value):
    return value if isinstance(value, list) else [value]


def judge(bench, figure, value, row):
    low, high = row.get("min"), row.get("max")
    if value is None:
        return Verdict(bench, figure, None, row, False, "missing")
    if not math.isfinite(value):
        return Verdict(bench, figure, value, row, False, "not a number")
    if low is not None and value < low:
        return Verdict(bench, figure, value, row, False)
    if high is not None and value > high:
        return Verdict(bench, figure, value, row, False)
    # signoff holds a figure that meets a lone max only by being negative as failed, and so do we
    if low is None and high is not None and value < 0:
        return Verdict(bench, figure, value, row, False, "negative under a lone maximum")
    return Verdict(bench, figure, value, row, True)


def expected_figures(rows, bench, params):
    names = []
    for row in rows:
        prefix, _, name = row["figure"].partition(".")
        if prefix == bench and name not in names and rows_for([row], bench, name, params):
            names.append(name)
    return names


def verdicts_for(run, rows):
    verdicts = []
    for name in expected_figures(rows, run.bench, run.params):
        for row in rows_for(rows, run.bench, name, run.params):
            verdict = judge(run.bench, name, run.figures.get(name), row)
            # A figure printed before the log's failure is not trusted.
            if run.stop and verdict.passed:
                verdict.passed, verdict.note = False, "its run failed"
            verdicts.append(verdict)
    return verdicts


# Runs

def sim_command(benches, corners, out, cores, at):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0"]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    return command + ["-j", str(cores), "--out", str(out.relative_to(ROOT))]


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_run(run, folder, expected=(), said=""):
    """Figures and, for a run that stopped, the first failure in its logs.

    A run that signoff ends at its time limit leaves no failure in its own log, so a run that lacks an
    expected figure takes signoff's line about it and the last line of its log.
    """
    if folder is None:
        run.stop = "signoff made no run folder" + (f" and says: {said}" if said else "")
        return
    logs = [folder / name for name in FIGURE_LOGS if (folder / name).is_file()]
    if not logs:
        run.stop = f"no log in {shown(folder)}" + (f", and signoff says: {said}" if said else "")
        return
    for log in logs:
        text = log.read_text(errors="replace")
        try:
            check_log(text)
        except SimulationError as error:
            run.stop = run.stop or f"{shown(log)}: {error}"
        try:
            run.figures |= read_figures(text)
        except SimulationError as error:
            run.stop = run.stop or f"{shown(log)}: {error}"

    missing = [name for name in expected if name not in run.figures]
    if missing and not run.stop:
        last = [line.strip() for line in logs[0].read_text(errors="replace").splitlines() if line.strip()]
        run.stop = f"it printed no {', '.join(missing)}. signoff said \"{said or 'nothing'}\""
        if last:
            run.stop += f", and {logs[0].name} ends with \"{last[-1]}\""
        run.stop += "."


def signoff_says(output, bench, crossing):
    """What signoff printed about one bench at one corner."""
    for line in output.splitlines():
        if line.startswith(f"{bench} {crossing}") and ": " in line:
            return line.partition(": ")[2].strip()
    return ""


def run_folder(out, bench, corner):
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    return folders[0] if len(folders) == 1 else None


class CpuWatch(threading.Thread):
    """CPU time of each ngspice run under a folder, read from /proc while it runs.

    signoff runs several decks in parallel under one process, so the time of one run can't be taken from
    the exit status. The last sample falls up to one poll before the run ends.
    """

    def __init__(self, folder):
        super().__init__(daemon=True)
        self.folder = str(folder)
        self.seconds = {}
        self.finished = threading.Event()
        self.tick = os.sysconf("SC_CLK_TCK")

    def sample(self):
        for entry in Path("/proc").iterdir():
            if not entry.name.isdigit():
                continue
            try:
                arguments = (entry / "cmdline").read_bytes().split(b"\0")
                stat = (entry / "stat").read_text()
            except OSError:
                continue
            if not arguments or not arguments[0].endswith(b"ngspice"):
                continue
            decks = [argument.decode() for argument in arguments if argument.startswith(self.folder.encode())]
            if not decks:
                continue
            fields = stat[stat.rfind(")") + 2:].split()
            seconds = (int(fields[11]) + int(fields[12])) / self.tick
            name = Path(decks[0]).parent.name
            self.seconds[name] = max(seconds, self.seconds.get(name, 0))

    def run(self):
        while not self.finished.wait(CPU_POLL_SECONDS):
            self.sample()


def start_conversions():
    out = OUT / "convert"
    command = sim_command(["convert"], CONVERSION_CORNERS, out, len(CONVERSION_CORNERS), CONVERSION)
    with open(OUT / "convert.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    watch = CpuWatch(out)
    watch.start()
    return process, watch, command


def run_blocks(corner, cores, rows):
    out = OUT / corner["name"]
    # The ptat row sweeps 0 and 50 degC at every corner, so the crossing's own temperature is given here.
    at = {"temp": corner["temp"]}
    command = sim_command(BLOCK_BENCHES, [corner["name"]], out, cores, at)
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (OUT / f"{corner['name']}.log").write_text(done.stdout)

    runs = []
    for bench in BLOCK_BENCHES:
        run = Run(corner["name"], bench, command, returncode=done.returncode)
        expected = expected_figures(rows, bench, run.params)
        said = signoff_says(done.stdout, bench, corner["name"])
        read_run(run, run_folder(out, bench, corner["name"]), expected, said)
        runs.append(run)
    return runs


def run_all(corners, rows):
    OUT.mkdir(parents=True, exist_ok=True)
    conversions, watch, convert_command = start_conversions()

    runs = []
    for corner in corners:
        busy = conversions.poll() is None
        runs += run_blocks(corner, CORES - len(CONVERSION_CORNERS) if busy else CORES, rows)

    returncode = conversions.wait()
    watch.sample()
    watch.finished.set()
    output = (OUT / "convert.log").read_text(errors="replace")
    for name in CONVERSION_CORNERS:
        run = Run(name, "convert", convert_command, dict(CONVERSION), returncode)
        folder = run_folder(OUT / "convert", "convert", name)
        expected = expected_figures(rows, "convert", run.params)
        read_run(run, folder, expected, signoff_says(output, "convert", name))
        if folder is not None and folder.name in watch.seconds:
            run.cpu_seconds = watch.seconds[folder.name]
        runs.append(run)
    return runs


# Report

def number(value):
    if value is None:
        return "missing"
    # drop the float residue of an exact count (code_err of -1.4e-14), and the sign of zero with it
    return f"{round(value, 9) + 0.0:.6g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    head = "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return [rule, head, rule, *body, rule]


def passives(corner):
    kinds = {corner.get(name, "typ") for name in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(corner.get(name, "typ") for name in ("res", "cap", "hbt"))


def command_text(command):
    return " ".join(command)


def write_doc(corners, runs, rows, no_corners):
    lines = [
        ".. Generated by benches/crossings.py (make crossings). Rerun it rather than editing this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow transistors with the low supply, the cold end and slow passives, and fast "
        "transistors with the high supply, the hot end and fast passives. The specification's ranges of supply and "
        "temperature, and the kit's own corners for resistors, capacitors and bipolars, also allow the mixtures "
        "below, so each block's shortest bench was run once at each of them on the nominal "
        "part (no mismatch), from the schematics with their estimated wire loads. Each figure is held to the "
        "row of the same figure in the sign-off, as the locked limits and the project's configuration give it.",
        "",
    ]
    lines += table(
        ["crossing", "MOS", "supply", "temperature", "res, cap and hbt"],
        [[c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} °C", passives(c)] for c in corners],
    )

    verdicts = {id(run): verdicts_for(run, rows) for run in runs}
    judged = [verdict for run in runs for verdict in verdicts[id(run)]]
    failed = [verdict for verdict in judged if not verdict.passed]
    stopped = [run for run in runs if run.stop]
    lines += [
        "",
        f"Of {len(judged)} judged figures, {len(judged) - len(failed)} pass and {len(failed)} fail. "
        + (
            f"{len(stopped)} {'run' if len(stopped) == 1 else 'runs'} stopped or left a failure in the logs."
            if stopped
            else "Every run reached its end."
        ),
        "",
    ]

    conversions = [run for run in runs if run.bench == "convert"]
    lines += ["Whole conversions", "-----------------", ""]
    lines += [
        f"pH {CONVERSION['ph']} was converted in pH mode (128 cycles) on the whole circuit at "
        f"{' and '.join(CONVERSION_CORNERS)}. The CPU time is read from the running ngspice process every "
        f"{CPU_POLL_SECONDS} s, so it can be short by that much.",
        "",
    ]
    lines += table(
        ["crossing", "count", "code_err", "idd_ua", "CPU minutes", "reached its end"],
        [
            [
                run.crossing,
                number(run.figures.get("count")),
                number(run.figures.get("code_err")),
                number(run.figures.get("idd_ua")),
                "not read" if run.cpu_seconds is None else f"{run.cpu_seconds / 60:.1f}",
                "no" if run.stop or "code_err" not in run.figures else "yes",
            ]
            for run in conversions
        ],
    )
    for command, returncode in sorted({(command_text(run.command), run.returncode) for run in conversions}):
        lines += ["", f"Run: ``{command}``" + (f" (signoff exited with {returncode})" if returncode else "")]
    lines.append("")

    for corner in corners:
        name = corner["name"]
        mine = [run for run in runs if run.crossing == name]
        lines += [name, "-" * len(name), ""]
        body = []
        for run in mine:
            for verdict in verdicts[id(run)]:
                result = "pass" if verdict.passed else "fail"
                if verdict.note:
                    result += f" ({verdict.note})"
                row = verdict.row["name"] + (" (project row)" if verdict.row["source"] == "project" else "")
                body.append([run.bench, verdict.figure, number(verdict.value), limit_text(verdict.row), row, result])
        lines += table(["bench", "figure", "value", "limit", "row", "result"], body)
        lines.append("")
        for run in mine:
            if run.stop:
                lines += [f"The {run.bench} run failed: {run.stop}", ""]
        calls = {(command_text(run.command), run.returncode) for run in mine if run.bench != "convert"}
        for command, returncode in sorted(calls):
            lines += [f"Run: ``{command}``" + (f" (signoff exited with {returncode})" if returncode else ""), ""]

    lines += ["Not run", "-------", ""]
    skipped = [[bench, f"{reason[0].upper()}{reason[1:]}."] for bench, reason in no_corners.items()]
    skipped += [[bench, f"{reason[0].upper()}{reason[1:]}."] for bench, reason in OTHER_BLOCKS.items()]
    skipped.append(
        [
            "convert",
            f"Left out at {' and '.join(c['name'] for c in corners if c['name'] not in CONVERSION_CORNERS)} "
            "to save time, since a whole conversion takes the CPU time given above.",
        ]
    )
    lines += table(["bench or block", "reason"], skipped)
    lines.append("")

    DOC.write_text("\n".join(lines))
    return not failed and not stopped


def main():
    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not set(CONVERSION_CORNERS) <= {corner["name"] for corner in corners}:
        raise SimulationError(f"{CONFIG} must hold the crossings {', '.join(CONVERSION_CORNERS)} and the others")

    with open(PROJECT, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    no_corners = {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}

    rows = load_rows()
    runs = run_all(corners, rows)
    clean = write_doc(corners, runs, rows, no_corners)
    print(f"crossings: wrote {DOC.relative_to(ROOT)}, {'every figure passes' if clean else 'with failures'}")
    return 0 if clean else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
