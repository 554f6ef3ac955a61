# ----------------------------------------------------------------------------
# flow_report.py    Slack and route violations from the flow's reports
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^corner\s+(\S+)\s+(\S+)\s*$")
GROUP_ROW = re.compile(r"^(\S.*?)\s{2,}(\S+)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class FlowReportError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{path} is empty")
    return text


def _slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: slack {text!r} is not finite")
    return value


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def corner_slacks(path):
    """Worst slack of every check at every corner, {(corner, check): ns}."""
    sections = {}
    current = None
    for number, line in enumerate(_read(path).splitlines(), 1):
        heading = SECTION.match(line)
        if heading:
            current = heading.groups()
            if current[1] not in CHECKS:
                raise FlowReportError(f"{path}:{number}: unknown check {current[1]!r}")
            if current in sections:
                raise FlowReportError(f"{path}:{number}: corner {current[0]} {current[1]} twice")
            sections[current] = []
            continue
        if not line.strip() or line.startswith("-") or line.split()[:2] == ["Group", "Slack"]:
            continue
        row = GROUP_ROW.match(line)
        if current is None or row is None:
            raise FlowReportError(f"{path}:{number}: unreadable line {line!r}")
        sections[current].append(_slack(row.group(2), f"{path}:{number}"))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FlowReportError(f"{path}: no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def worst_slack(slacks, check):
    """The lower of the corners' slacks for one check."""
    return min(slacks[(corner, check)] for corner in CORNERS)


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(log_path, drc_path):
    """Violations left by the detailed router, checked against its DRC report."""
    counts = VIOLATIONS.findall(_read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path}: no count of routing violations")
    final = int(counts[-1])

    drc_path = Path(drc_path)
    if not drc_path.is_file():
        raise FlowReportError(f"{drc_path} is missing")
    listed = len(DRC_ENTRY.findall(drc_path.read_text(errors="replace")))
    if listed != final:
        raise FlowReportError(f"{drc_path} lists {listed} violations, the router's log {final}")
    return final
