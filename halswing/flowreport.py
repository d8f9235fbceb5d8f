"""The logic's flow read from its own reports (bench flow, benches/flow.py).

The kit's stock OpenROAD flow (scripts/flow.sh, flow/config.mk) writes, at the end of its final report step
(flow/corner_reports.tcl), one report a corner and a check: OpenSTA's report_units, then report_checks of that
corner's worst path in each path group (setup: -path_delay max, hold: -path_delay min). Its detailed route leaves
the violations that it could not clear in its DRC report (one "violation type:" entry each) and its log (a
"Number of violations = N." line after each iteration, the last one final).

    worst_slack_ns(text, corner, check)      the worst slack over the report's paths, in ns, and the paths
    route_violations(log_text, drc_text)     the violations left after detailed routing
    stage_time(log_text)                     a step's wall and CPU seconds, from its log's last 'Elapsed time' line

Every function raises ValueError on a report it cannot read (empty, cut short, another corner's or check's paths, a
slack whose sign disagrees with its MET / VIOLATED, counts that disagree), so that a broken report never yields a
figure.
"""
import re

UNIT_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
PATH_TYPE = {"setup": "max", "hold": "min"}

_UNIT = re.compile(r"^\s*time\s+1\s*(fs|ps|ns)\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?\d+(?:\.(\d+))?)\s+slack\s+\((MET|VIOLATED)\)\s*$", re.M)
_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner|Scene):\s*(.*?)\s*$", re.M)
_ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)", re.M)
_VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$", re.M)


def time_unit_ns(text):
    """The report's time unit in ns, from report_units' line 'time 1ps' (exactly one such line)."""
    found = _UNIT.findall(text)
    if len(found) != 1:
        raise ValueError(f"the report gives its time unit {len(found)} times (report_units' 'time 1ps' line)")
    return UNIT_NS[found[0]]


def paths(text, corner, check):
    """[(path group, endpoint, slack in the report's unit), ...] of a report_checks text of one corner and check.

    Each path must name its group, endpoint, path type (max for setup, min for hold) and corner, and end in one
    slack line whose sign agrees with its MET or VIOLATED. A VIOLATED slack printed as zero (-0.00) is taken as
    minus one unit of its last printed digit: a miss stays a miss.
    """
    if check not in PATH_TYPE:
        raise ValueError(f"unknown check {check!r} (setup or hold)")
    starts = [m.start() for m in re.finditer(r"^Startpoint:", text, re.M)]
    if not starts:
        raise ValueError("the report holds no timing path")
    found = []
    for i, start in enumerate(starts):
        block = text[start:starts[i + 1] if i + 1 < len(starts) else len(text)]
        fields = {}
        for key, value in _FIELD.findall(block):
            fields.setdefault("Corner" if key == "Scene" else key, value)
        for key in ("Endpoint", "Path Group", "Path Type", "Corner"):
            if not fields.get(key):
                raise ValueError(f"path {i + 1} has no '{key}:' line")
        if fields["Path Type"] != PATH_TYPE[check]:
            raise ValueError(f"path {i + 1} is of type {fields['Path Type']}, not {PATH_TYPE[check]} ({check})")
        if fields["Corner"] != corner:
            raise ValueError(f"path {i + 1} is timed at corner {fields['Corner']}, not {corner}")
        slacks = _SLACK.findall(block)
        if len(slacks) != 1:
            raise ValueError(f"path {i + 1} has {len(slacks)} slack lines")
        number, decimals, status = slacks[0]
        value = float(number)
        if status == "MET" and number.startswith("-"):
            raise ValueError(f"path {i + 1}: slack {number} marked MET")
        if status == "VIOLATED":
            if not number.startswith("-"):
                raise ValueError(f"path {i + 1}: slack {number} marked VIOLATED")
            if value == 0.0:
                value = -10.0 ** -len(decimals)
        found.append((fields["Path Group"], fields["Endpoint"].split()[0], value))
    return found


def worst_slack_ns(text, corner, check):
    """(worst slack in ns, paths) of one corner's setup or hold report: the least slack of its paths."""
    unit = time_unit_ns(text)
    found = paths(text, corner, check)
    return min(p[2] for p in found) * unit, found


def route_violations(log_text, drc_text):
    """The count of violations left by detailed routing: the last 'Number of violations = N.' of its log, which
    must equal the count of 'violation type:' entries of its DRC report. The log must show that detailed routing
    completed ('Complete detail routing'), and report at least one iteration."""
    if drc_text is None:
        raise ValueError("no DRC report of the detailed route")
    if "Complete detail routing" not in log_text:
        raise ValueError("the detailed route's log does not show it completed")
    counts = _VIOLATIONS.findall(log_text)
    if not counts:
        raise ValueError("the detailed route's log gives no count of violations")
    last = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if entries != last:
        raise ValueError(f"the DRC report lists {entries} violations, the log's last count is {last}")
    return last


def stage_time(log_text):
    """(wall seconds, CPU seconds = user + sys) of one step of the flow, from the last line of its log that reads
    'Elapsed time: [h:]m:s.ss[h:]min:sec. CPU time: user U sys S ...' (the flow's own time of each step)."""
    found = _ELAPSED.findall(log_text)
    if not found:
        raise ValueError("the step's log has no 'Elapsed time' line")
    hours, minutes, seconds, user, system = found[-1]
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)
