"""The logic's flow read from its own reports (bench flow, benches/flow.py).

The kit's stock OpenROAD flow (scripts/flow.sh, flow/config.mk) writes, at the end of its final report step
(flow/corner_reports.tcl), one report a corner and a check: OpenSTA's report_units, then report_checks of that
corner's worst path in each path group (setup: -path_delay max, hold: -path_delay min). Its detailed route leaves
the violations that it could not clear in its DRC report (one "violation type:" entry each) and its log (a
"Number of violations = N." line after each iteration, the last one final).

    worst_slack_ns(text, corner, check)      the worst slack over the report's paths, in ns, and the paths
    route_violations(log_text, drc_text)     the violations left after detailed routing
    stage_time(log_text)                     a step's wall and CPU seconds, from its log's last 'Elapsed time' line
    step_times(log_dir)                      every step's (name, wall, CPU) from its log; a step that does not parse
                                             fails
    power_w(text)                            report_power's Total row (internal, switching, leakage, total), in W
    design_area_um2(text)                    report_design_area's cell area and utilisation

The final step also writes, at each corner, report_power of the routed design (6_final_power_CORNER.rpt, with the
activity that flow/corner_reports.tcl sets) and once report_design_area (6_final_area.rpt).

Every function raises ValueError on a report it cannot read (empty, cut short, another corner's or check's paths, a
slack whose sign disagrees with its MET / VIOLATED, counts that disagree, a power table whose rows do not add up), so
that a broken report never yields a figure.
"""
import re

UNIT_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
PATH_TYPE = {"setup": "max", "hold": "min"}

_UNIT = re.compile(r"^\s*time\s+1\s*(fs|ps|ns)\s*$", re.M)
_SLACK = re.compile(r"^\s*(-?\d+(?:\.(\d+))?)\s+slack\s+\((MET|VIOLATED)\)\s*$", re.M)
_FIELD = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner|Scene):\s*(.*?)\s*$", re.M)
_ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)", re.M)
_NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_POWER_ROW = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+" + r"\s+".join([_NUMBER] * 4)
                        + r"\s+(\d+(?:\.\d+)?)%\s*$", re.M)
_POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
_AREA = re.compile(r"^Design area " + _NUMBER + r" um\^2 " + _NUMBER + r"% utilization\.?\s*$", re.M)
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


def step_times(log_dir):
    """[(step, wall seconds, CPU seconds), ...] of every step of a finished flow, from its logs (the files
    [0-9]_*.log of log_dir, in name order, which is the flow's order). A step whose log has no time line that
    parses fails, as does a folder with no step log or a step still running (its .tmp.log)."""
    from pathlib import Path
    logs = sorted(Path(log_dir).glob("[0-9]_*.log"))
    if not logs:
        raise ValueError(f"no step log in {log_dir}")
    found = []
    for log in logs:
        step = log.name[:-len(".log")]
        if step.endswith(".tmp"):
            raise ValueError(f"step {step[:-len('.tmp')]} did not end (its log is {log.name})")
        try:
            wall, cpu = stage_time(log.read_text(errors="replace"))
        except ValueError as error:
            raise ValueError(f"step {step}: {error}") from None
        found.append((step, wall, cpu))
    return found


def power_w(text):
    """{'internal', 'switching', 'leakage', 'total': W, 'groups': {group: total W}} from one report_power text
    (OpenSTA's table: a row a group, Sequential, Combinational, Clock, Macro and Pad, then Total; four powers a row
    in Watts, then the row's share). The table must be in Watts, hold each group once and one Total, and add up: the
    three kinds to each row's total and the groups to the Total, within the table's rounding (1 %)."""
    if "(Watts)" not in text:
        raise ValueError("the power report does not give its unit (Watts)")
    rows = {}
    for name, *numbers, _share in _POWER_ROW.findall(text):
        if name in rows:
            raise ValueError(f"the power report has two rows {name}")
        rows[name] = [float(n) for n in numbers]
    for name in _POWER_GROUPS + ("Total",):
        if name not in rows:
            raise ValueError(f"the power report has no row {name}")
    for name, (internal, switching, leakage, total) in rows.items():
        if min(internal, switching, leakage, total) < 0:
            raise ValueError(f"the power report's row {name} is negative")
        if abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
            raise ValueError(f"the power report's row {name}: {internal} + {switching} + {leakage} is not {total}")
    internal, switching, leakage, total = rows["Total"]
    if total <= 0:
        raise ValueError("the power report's Total is not above zero")
    groups = sum(rows[g][3] for g in _POWER_GROUPS)
    if abs(groups - total) > 0.01 * total:
        raise ValueError(f"the power report's groups add to {groups}, its Total is {total}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total,
            "groups": {g: rows[g][3] for g in _POWER_GROUPS}}


def design_area_um2(text):
    """(cell area in um2, utilisation in %) from report_design_area's one line 'Design area A um^2 U% utilization.'"""
    found = _AREA.findall(text)
    if len(found) != 1:
        raise ValueError(f"the area report gives its design area {len(found)} times")
    area, utilisation = (float(v) for v in found[0])
    if area <= 0 or not 0 < utilisation <= 100:
        raise ValueError(f"the area report's figures are out of range: {area} um^2, {utilisation} %")
    return area, utilisation
