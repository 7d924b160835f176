"""Figures in the reports of the OpenROAD flow."""

import re


class FlowError(RuntimeError):
    pass


RULE = re.compile(r"^=+\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
POWER_COLUMNS = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ENTRY = re.compile(r"^violation type: \S")
ROUTE_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(\d+(?:\.\d+)?)\s*$")


def sections(text, stage):
    """The sections that report_metrics writes for one stage, by their title less the stage."""
    lines = text.splitlines()
    found = {}
    title = None
    for index, line in enumerate(lines):
        if RULE.match(line) and index + 1 < len(lines) and lines[index + 1].startswith(stage + " "):
            title = lines[index + 1][len(stage) + 1 :].strip()
            found[title] = []
            continue
        if title is not None:
            found[title].append(line)
    return {name: "\n".join(body) for name, body in found.items()}


def _section(text, stage, title):
    found = sections(text, stage)
    if title not in found:
        raise FlowError(f"the report has no section '{stage} {title}'")
    return found[title]


def worst_slack(text, stage, delay):
    """Lowest slack of the paths in the stage's report_checks section, in the report's unit (ns)."""
    body = _section(text, stage, f"report_checks -path_delay {delay}")
    paths = body.count("Startpoint:")
    slacks = [float(match.group(1)) for line in body.splitlines() if (match := SLACK.match(line))]
    if not slacks:
        raise FlowError(f"the {delay} paths of '{stage}' give no slack")
    if len(slacks) != paths:
        raise FlowError(f"the {delay} paths of '{stage}' are {paths} but give {len(slacks)} slacks")
    return min(slacks)


def _power_totals(text, stage):
    """The Total row of each corner in the stage's report_power section, as its four fields."""
    body = _section(text, stage, "report_power")
    if not POWER_COLUMNS.search(body):
        raise FlowError(f"the power section of '{stage}' lacks the internal, switching, leakage and total columns")
    if "(Watts)" not in body:
        raise FlowError(f"the power section of '{stage}' is not in watts")
    rows = {}
    corner = None
    for line in body.splitlines():
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = POWER_TOTAL.match(line)
        if match:
            if corner is None or corner in rows:
                raise FlowError(f"a power total in '{stage}' belongs to no corner")
            rows[corner] = match.groups()
    if not rows:
        raise FlowError(f"the power section of '{stage}' has no total")
    return rows


def _power_column(text, stage, column, name):
    powers = {}
    for corner, fields in _power_totals(text, stage).items():
        try:
            powers[corner] = float(fields[column])
        except ValueError:
            raise FlowError(f"the {name} of corner {corner} is no number: {fields[column]!r}")
    return powers


def total_power(text, stage):
    """Total power of each corner in the stage's report_power section, in watts."""
    return _power_column(text, stage, 3, "power total")


def leakage_power(text, stage):
    """Leakage power of each corner, from the Total row of the stage's report_power section, in watts."""
    return _power_column(text, stage, 2, "leakage total")


def route_violations(report, log):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    entries = 0
    for number, line in enumerate(report.splitlines(), start=1):
        if ROUTE_ENTRY.match(line):
            entries += 1
        elif line.strip() and not ROUTE_DETAIL.match(line):
            raise FlowError(f"line {number} of the routing report is not understood: {line.strip()!r}")

    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("the detailed router's log does not show it finishing")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the routing report lists {entries} violations and the log {counts[-1]}")
    return entries


def derates(sdc):
    """Early and late derates that cover both cell and net delays, from a written SDC."""
    covered = {}
    for line in sdc.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        options = match.group(1).split()
        value = float(match.group(2))
        kinds = [option for option in options if option in ("-cell_delay", "-net_delay")]
        if "-cell_check" in options or any(option in ("-data", "-clock") for option in options):
            continue
        for edge in ("-early", "-late"):
            if edge in options:
                for kind in kinds or ["-cell_delay", "-net_delay"]:
                    covered[(edge, kind)] = value
    result = {}
    for edge in ("-early", "-late"):
        values = {covered.get((edge, kind)) for kind in ("-cell_delay", "-net_delay")}
        if None in values or len(values) != 1:
            raise FlowError(f"the SDC does not derate both cell and net delays {edge[1:]}")
        result[edge[1:]] = values.pop()
    return result
