"""Block benches and whole conversions at the crossings of the specification's ranges."""

import argparse
import os
import re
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
ROW_FILES = (ROOT / "signoff" / "pirel.limits.toml", PROJECT)
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

CORES = 3
BLOCK_BENCHES = ("dac", "ptat", "ota", "startup", "strobe", "trim")
CONVERSION_CORNERS = ("slow_cold", "fast_hot_low_supply")
CONVERSION = {"ph": 7, "mode": 0}
CONVERSION_FIGURES = ("count", "code_err", "idd_ua", "decision_flips")
FIGURE_LOGS = ("run.log", "post.log", "command.log")
CPU_FILE = "cpu_minutes.txt"
CPU_POLL_SECONDS = 5
NOT_JUDGED = "not judged: a mismatch row, run here on the nominal part only"
OTHER_BLOCKS = {
    "integrator": "it has no bench of its own. It runs in the startup bench at every crossing and in the whole "
    "conversions at the first two",
    "switch logic": "the strobe bench holds it only as a load on the phases and reads none of its outputs. The "
    "integrator's switches that it drives run in the startup bench at every crossing and in the whole conversions "
    "at the first two",
    "agree": "it converts pH 4 on the whole circuit, and the convert runs at the first two crossings already "
    "cover that circuit",
}

EXIT_LINE = re.compile(r"signoff exited with (-?\d+)")
CELL_BREAK = re.compile(r"(?<!\\)\|")
RULE_LINE = re.compile(r"\|(\s*:?-+:?\s*\|)+")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    text: str
    unit: str
    mismatch: bool


@dataclass
class Run:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    stop: str = ""


@dataclass
class Call:
    log: Path
    kept: bool = False
    command: str = ""
    returncode: int = None
    output: str = ""


@dataclass
class Result:
    bench: str
    row: str
    value: str
    status: str
    kind: str
    limit: str = ""
    where: str = ""


# Rows

def load_rows(paths=ROW_FILES):
    """Every row of the sign-off, as signoff's table names it. The limits are left to signoff."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle).get("spec", []):
                bench, _, figure = entry["figure"].partition(".")
                text = entry.get("about") or entry["name"]
                rows.append(Row(entry["name"], bench, figure, text, entry.get("unit", ""), bool(entry.get("samples"))))
    return rows


# signoff's table

def cells(line):
    return [cell.strip().replace("\\|", "|") for cell in CELL_BREAK.split(line[1:-1])]


def read_table(path):
    """Lines of a spec/table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[0].startswith("|"):
        raise SimulationError(f"{shown(path)} holds no table")
    header = cells(lines[0])
    if "Row" not in header or "Status" not in header:
        raise SimulationError(f"{shown(path)} has no Row or no Status column")

    entries = []
    for line in lines[1:]:
        if RULE_LINE.fullmatch(line):
            continue
        values = cells(line) if line.startswith("|") and line.endswith("|") else []
        if len(values) != len(header):
            raise SimulationError(f"{shown(path)}: a line has {len(values)} cells for {len(header)} columns: {line!r}")
        entries.append(dict(zip(header, values)))
    return entries


def table_entries(folder):
    """The table's lines, or why there is none."""
    path = folder / "spec" / "table.md"
    if not folder.is_dir():
        return None, f"there is no run folder {shown(folder)}"
    if not path.is_file():
        return None, f"signoff wrote no {shown(path)}"
    try:
        return read_table(path), ""
    except (OSError, SimulationError) as error:
        return None, str(error)


def is_met(status):
    return status == "met" or status.startswith("met ")


def results_for(rows, benches, folder, runs):
    """signoff's status for each row of these benches, and the figures of the mismatch rows it leaves out.

    A mismatch row is only in the table of a run with samples, and then signoff's status stands for it too.
    """
    entries, trouble = table_entries(folder)
    left = list(entries or [])
    results = []
    for bench in benches:
        for row in (row for row in rows if row.bench == bench):
            entry = next((entry for entry in left if entry["Row"] == row.text), None)
            if entry is not None:
                left.remove(entry)
                results.append(from_entry(bench, row.name, entry))
            elif row.mismatch:
                value = figure_text(runs.get(bench, []), row)
                results.append(Result(bench, row.name, value, NOT_JUDGED, "not judged"))
            elif entries is None:
                results.append(Result(bench, row.name, "none", f"no verdict: {trouble}", "failed"))
            else:
                status = "no verdict: signoff's table has no row for it"
                results.append(Result(bench, row.name, "none", status, "failed"))

    # rows of signoff's table that the configuration files do not name
    results += [from_entry("unknown", entry["Row"], entry) for entry in left]
    return results


def from_entry(bench, name, entry):
    status = entry["Status"] or "no verdict: signoff's table gives no status"
    worst = entry.get("Worst", "")
    value = f"{worst} {entry.get('Unit', '')}".strip() if worst else "none"
    return Result(bench, name, value, status, "met" if is_met(status) else "failed", entry.get("Limit", ""),
                  entry.get("Where", ""))


def figure_text(runs, row):
    texts = []
    for run in runs:
        value = run.figures.get(row.figure)
        text = number(value) + (f" {row.unit}" if row.unit and value is not None else "")
        texts.append(text + (f" at {run.crossing}" if len(runs) > 1 else ""))
    return ", ".join(texts) or "none"


# Logs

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


def read_call(name):
    """signoff's output for one call, with the command and exit status that a run here adds around it."""
    call = Call(OUT / f"{name}.log")
    if not call.log.is_file():
        return call
    lines = call.log.read_text(errors="replace").splitlines()
    call.kept = True
    if lines and lines[0].startswith("$ "):
        call.command = lines.pop(0)[2:]
    if lines and (match := EXIT_LINE.fullmatch(lines[-1].strip())):
        call.returncode = int(match.group(1))
        lines.pop()
    call.output = "\n".join(lines)
    return call


def read_bench(out, bench, crossing, rows, call):
    run = Run(crossing, bench)
    expected = list(dict.fromkeys(row.figure for row in rows if row.bench == bench))
    read_run(run, run_folder(out, bench, crossing), expected, signoff_says(call.output, bench, crossing))
    return run


def read_cpu_minutes(folder):
    path = folder / CPU_FILE
    if not path.is_file():
        return {}
    minutes = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            minutes[fields[0]] = fields[1]
    return minutes


# Runs

def sim_command(benches, corners, out, cores, at):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0"]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    return command + ["-j", str(cores), "--out", str(out.relative_to(ROOT))]


def start_call(name, command):
    with open(OUT / f"{name}.log", "w") as log:
        log.write(f"$ {' '.join(command)}\n")
        log.flush()
        return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def finish_call(name, process):
    returncode = process.wait()
    with open(OUT / f"{name}.log", "a") as log:
        log.write(f"signoff exited with {returncode}\n")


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


def run_all(corners):
    OUT.mkdir(parents=True, exist_ok=True)
    out = OUT / "convert"
    conversions = start_call("convert", sim_command(["convert"], CONVERSION_CORNERS, out, len(CONVERSION_CORNERS),
                                                    CONVERSION))
    watch = CpuWatch(out)
    watch.start()

    for corner in corners:
        cores = CORES - len(CONVERSION_CORNERS) if conversions.poll() is None else CORES
        # The ptat row sweeps 0 and 50 degC at every corner, so the crossing's own temperature is given here.
        command = sim_command(BLOCK_BENCHES, [corner["name"]], OUT / corner["name"], cores, {"temp": corner["temp"]})
        finish_call(corner["name"], start_call(corner["name"], command))

    finish_call("convert", conversions)
    watch.sample()
    watch.finished.set()

    # signoff empties its folder at the start of a run, so the times are written after it
    lines = []
    for name in CONVERSION_CORNERS:
        folder = run_folder(out, "convert", name)
        if folder is not None and folder.name in watch.seconds:
            lines.append(f"{name} {watch.seconds[folder.name] / 60:.1f}\n")
    if lines and out.is_dir():
        (out / CPU_FILE).write_text("".join(lines))


# Report

def number(value):
    if value is None:
        return "none"
    # drop the float residue of an exact count (code_err of -1.4e-14), and the sign of zero with it
    return f"{round(value, 9) + 0.0:.6g}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    head = "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip()
    return [rule, head, rule, *body, rule]


def passives(corner):
    kinds = {corner.get(name, "typ") for name in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(corner.get(name, "typ") for name in ("res", "cap", "hbt"))


def plural(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def call_lines(call, runs):
    lines = []
    for run in (run for run in runs if run.stop):
        lines += [f"The {run.bench} run at {run.crossing} failed: {run.stop}" + "." * (not run.stop.endswith(".")), ""]
    if not call.kept:
        return lines + [f"No output of signoff was found at {shown(call.log)}.", ""]
    if not call.command:
        return lines + [f"The command behind {shown(call.log)} was not recorded.", ""]
    if call.returncode is None:
        exited = " (its exit status was not recorded)"
    else:
        exited = f" (signoff exited with {call.returncode})" if call.returncode else ""
    return lines + [f"Run: ``{call.command}``{exited}", ""]


def write_doc(corners, rows, no_corners):
    conversion_call = read_call("convert")
    conversion_runs = [
        read_bench(OUT / "convert", "convert", name, rows, conversion_call) for name in CONVERSION_CORNERS
    ]
    conversion_results = results_for(rows, ["convert"], OUT / "convert", {"convert": conversion_runs})
    minutes = read_cpu_minutes(OUT / "convert")

    sections = []
    for corner in corners:
        call = read_call(corner["name"])
        runs = [read_bench(OUT / corner["name"], bench, corner["name"], rows, call) for bench in BLOCK_BENCHES]
        grouped = {run.bench: [run] for run in runs}
        sections.append((corner["name"], call, runs, results_for(rows, BLOCK_BENCHES, OUT / corner["name"], grouped)))

    results = conversion_results + [result for *_, found in sections for result in found]
    judged = [result for result in results if result.kind != "not judged"]
    met = [result for result in judged if result.kind == "met"]
    stopped = [run for run in conversion_runs + [run for _, _, runs, _ in sections for run in runs] if run.stop]

    lines = [
        ".. Generated by benches/crossings.py from the runs in build/crossings (make crossings, or "
        "python3 benches/crossings.py --report to rebuild it from runs already made). Rerun it rather than editing "
        "this file.",
        "",
        "Crossings",
        "=========",
        "",
        "The locked corners pair slow transistors with the low supply, the cold end and slow passives, and fast "
        "transistors with the high supply, the hot end and fast passives. The specification's ranges of supply and "
        "temperature, and the kit's own corners for resistors, capacitors and bipolars, also allow the mixtures "
        "below, so each block's shortest bench was run once at each of them with signoff sim on the nominal part "
        "(no mismatch), from the schematics with their estimated wire loads.",
        "",
        "The result of each row is the status that signoff gave it in the run's own table (spec/table.md), with "
        "the limit and the worst value as that table gives them. A row that is missing from the table, or whose "
        "run left no table, has no verdict and counts as a failure. At --samples 0 signoff leaves out the rows "
        "that are held over mismatch samples, so the figures of those rows (the DAC, the trim search and the "
        "mismatch conversion) are shown without a verdict.",
        "",
    ]
    lines += table(
        ["crossing", "MOS", "supply", "temperature", "res, cap and hbt"],
        [[c["name"], c["process"], f"{c['vdd']:g} V", f"{c['temp']:g} °C", passives(c)] for c in corners],
    )
    lines += [
        "",
        f"Of the {plural(len(judged), 'row')} that signoff judges at these runs, {len(met)} "
        f"{'is' if len(met) == 1 else 'are'} met and {len(judged) - len(met)} "
        f"{'is' if len(judged) - len(met) == 1 else 'are'} missed or stopped (a row with no verdict counts as "
        f"stopped). {plural(len(results) - len(judged), 'mismatch row')} "
        f"{'is' if len(results) - len(judged) == 1 else 'are'} not judged. "
        + (
            f"{plural(len(stopped), 'run')} stopped or left a failure in the logs."
            if stopped
            else "Every run reached its end."
        ),
        "",
    ]

    lines += ["Whole conversions", "-----------------", ""]
    lines += [
        f"pH {CONVERSION['ph']} was converted in pH mode (128 cycles) on the whole circuit at "
        f"{' and '.join(CONVERSION_CORNERS)}. The CPU time is read from the running ngspice process every "
        f"{CPU_POLL_SECONDS} s, so it can be short by that much. signoff judges each row over both conversions, "
        "and the where column names the one with the least margin.",
        "",
    ]
    lines += table(
        ["crossing", *CONVERSION_FIGURES, "CPU minutes", "reached its end"],
        [
            [run.crossing, *(number(run.figures.get(name)) for name in CONVERSION_FIGURES),
             minutes.get(run.crossing, "not recorded"), "no" if run.stop else "yes"]
            for run in conversion_runs
        ],
    )
    lines.append("")
    lines += table(
        ["row", "value", "where", "limit", "result"],
        [[result.row, result.value, result.where, result.limit, result.status] for result in conversion_results],
    )
    lines.append("")
    lines += call_lines(conversion_call, conversion_runs)

    for name, call, runs, found in sections:
        lines += [name, "-" * len(name), ""]
        lines += table(
            ["bench", "row", "value", "limit", "result"],
            [[result.bench, result.row, result.value, result.limit, result.status] for result in found],
        )
        lines.append("")
        lines += call_lines(call, runs)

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
    return len(met) == len(judged) and not stopped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches at the crossings and write doc/crossings.rst.")
    parser.add_argument("--report", action="store_true",
                        help="only rewrite doc/crossings.rst from the runs already in build/crossings")
    args = parser.parse_args(argv)

    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not set(CONVERSION_CORNERS) <= {corner["name"] for corner in corners}:
        raise SimulationError(f"{CONFIG} must hold the crossings {', '.join(CONVERSION_CORNERS)} and the others")

    with open(PROJECT, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    no_corners = {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}

    if not args.report:
        run_all(corners)
    clean = write_doc(corners, load_rows(), no_corners)
    print(f"crossings: wrote {shown(DOC)}, {'every row that signoff judges is met' if clean else 'with failures'}")
    return 0 if clean else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
