"""Reports of the logic's OpenROAD flow"""

import re
from pathlib import Path

CORNERS = ("slow", "fast")
UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

SECTION = re.compile(r"^section (setup|hold|checks) (\S+)\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time 1(fs|ps|ns|us)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
PATH_SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
COUNTS = {
    "antenna": re.compile(r"^antenna violation count (\d+)\s*$", re.M),
    "slew": re.compile(r"^max slew violation count (\d+)\s*$", re.M),
    "capacitance": re.compile(r"^max capacitance violation count (\d+)\s*$", re.M),
}
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)


class ReportError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


def time_scale_ns(text):
    """Nanoseconds per time unit of an OpenSTA report, from its report_units block."""
    units = TIME_UNIT.findall(text)
    if len(units) != 1:
        raise ReportError(f"the report gives {len(units)} time units, not one")
    return UNITS_NS[units[0]]


def sections(text, corner):
    """The report's setup, hold and checks sections by name, each for the given corner."""
    marks = list(SECTION.finditer(text))
    found = {}
    for index, mark in enumerate(marks):
        name, named_corner = mark.groups()
        if named_corner != corner:
            raise ReportError(f"section {name} is for corner {named_corner}, not {corner}")
        if name in found:
            raise ReportError(f"section {name} appears twice")
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[name] = text[mark.end():end]
    missing = [name for name in ("setup", "hold", "checks") if name not in found]
    if missing:
        raise ReportError(f"the {corner} report has no {' or '.join(missing)} section")
    return found


def worst_slack(section, delay, scale):
    """The worst slack of a setup (max) or hold (min) section in ns, checked against its paths."""
    lines = WORST.findall(section)
    if len(lines) != 1 or lines[0][0] != delay:
        raise ReportError(f"expected one 'worst slack {delay}' line, found {len(lines)}")
    worst = number(lines[0][1], "worst slack")

    paths = []
    for value, verdict in PATH_SLACK.findall(section):
        slack = number(value, "path slack")
        if (verdict == "MET") != (slack >= 0):
            raise ReportError(f"a path slack of {value} is marked {verdict}")
        paths.append(slack)
    if not paths:
        raise ReportError(f"no path slack in the {delay} section")

    # The worst path listed must be the worst slack that the timer reports
    if abs(min(paths) - worst) > 0.0015:
        raise ReportError(f"worst slack {worst} differs from the worst path listed, {min(paths)}")
    return min(paths) * scale


def read_timing(text, corner):
    """Setup and hold slack in ns and violation counts from one corner's timing report."""
    scale = time_scale_ns(text)
    parts = sections(text, corner)
    result = {
        "setup_ns": worst_slack(parts["setup"], "max", scale),
        "hold_ns": worst_slack(parts["hold"], "min", scale),
    }
    for name, pattern in COUNTS.items():
        counts = pattern.findall(parts["checks"])
        if len(counts) != 1:
            raise ReportError(f"expected one {name} count in the {corner} checks, found {len(counts)}")
        result[name] = int(counts[0])
    return result


def route_violations(log, drc):
    """Violations left by the detailed router: its last count in the log, or the DRC report's entries if more."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    return max(int(counts[-1]), len(DRC_ENTRY.findall(drc)))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(timing_folder, route_log, drc_report):
    """The flow's figures: slack at each corner in ns and the violations left after routing."""
    corners = {corner: read_timing(read_text(Path(timing_folder) / f"timing_{corner}.rpt"), corner)
               for corner in CORNERS}
    violations = route_violations(read_text(route_log), read_text(drc_report))
    for name in COUNTS:
        violations += max(result[name] for result in corners.values())

    result = {"violations": violations}
    for corner, found in corners.items():
        result[f"setup_slack_{corner}_ns"] = found["setup_ns"]
        result[f"hold_slack_{corner}_ns"] = found["hold_ns"]
    return result
