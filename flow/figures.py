import json
import math
import re
import sys
from pathlib import Path

DESIGN = Path("asap7") / "isslo_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"(\w+) (\w+)_slack_ns (-?\d+\.\d+)")
LARGEST_SLACK_NS = 1000     # an unconstrained timer returns about 1e21
WORST_SLACK_LINE = re.compile(r"worst slack max (\S+)")
CLOCK_LINE = re.compile(r"create_clock -name (\S+) -period (\S+) .*")
NS_PER_TIME_UNIT = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}
PERIODS_OF_SLACK = 2
STOP = 3                    # exit status of a flow stopped after floorplan, read by run.sh


class FlowError(Exception):
    pass


# REPORTS

def read_slacks(path):
    """Worst slack in ns by (corner, check) from the flow's 6_corners.rpt."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        key = (match[1], match[2])
        value = float(match[3])
        if key in slacks:
            raise FlowError(f"{path}:{number}: {match[1]} {match[2]} slack given twice")
        if abs(value) > LARGEST_SLACK_NS:
            raise FlowError(f"{path}:{number}: {match[1]} {match[2]} slack {value} ns, so no path is timed")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def read_metrics(path, names):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number for {name}")
        values[name] = value
    return values


def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_time_unit(path):
    """ns per unit of the timer's times, from a stage's metrics."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        unit = json.loads(path.read_text()).get("run__flow__platform__time_units")
    except (json.JSONDecodeError, AttributeError) as error:
        raise FlowError(f"{path} is not a JSON object: {error}") from None
    if unit not in NS_PER_TIME_UNIT:
        raise FlowError(f"{path} gives the time unit {unit!r}, not one of {', '.join(NS_PER_TIME_UNIT)}")
    return NS_PER_TIME_UNIT[unit]


def read_worst_setup_slack(path):
    """The stage's worst setup slack in the timer's unit, from the line 'worst slack max' of its report."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.startswith("worst slack max")]
    if len(lines) != 1:
        raise FlowError(f"{path} has {len(lines)} lines 'worst slack max', not one")
    number, line = lines[0]
    match = WORST_SLACK_LINE.fullmatch(line)
    if not match:
        raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    return read_number(match[1], f"{path}:{number}")


def read_clock_periods(path):
    """{clock: period} in the timer's unit, from the SDC that the flow wrote after a stage."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    periods = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("create_generated_clock"):
            raise FlowError(f"{path}:{number}: a generated clock, whose period is not read here")
        if not line.startswith("create_clock"):
            continue
        match = CLOCK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        period = read_number(match[2], f"{path}:{number}")
        if period <= 0:
            raise FlowError(f"{path}:{number}: clock {match[1]} has the period {period}")
        periods[match[1]] = period
    if not periods:
        raise FlowError(f"{path} creates no clock")
    return periods


# FIGURES

def floorplan(work):
    """Whether the flow stops after floorplan, with the stage's worst setup slack and fastest clock.

    The flow stops when the slack is below minus twice the fastest period. The slowest path then takes over
    three periods, which is a constraint or logic error that no placement or routing recovers.
    """
    ns = read_time_unit(work / "logs" / DESIGN / "2_1_floorplan.json")
    slack = read_worst_setup_slack(work / "reports" / DESIGN / "2_floorplan_final.rpt")
    if abs(slack * ns) > LARGEST_SLACK_NS:
        raise FlowError(f"the floorplan's worst setup slack is {slack * ns:g} ns, so no path is timed")
    periods = read_clock_periods(work / "results" / DESIGN / "2_floorplan.sdc")
    clock = min(periods, key=periods.get)
    return {
        "stop": slack < -PERIODS_OF_SLACK * periods[clock],
        "setup_slack_ns": slack * ns,
        "clock": clock,
        "period_ns": periods[clock] * ns,
    }


def figures(work):
    """The bench's figures from a flow run in work, slack at the worse of the two corners."""
    slacks = read_slacks(work / "reports" / DESIGN / "6_corners.rpt")
    route = read_metrics(work / "logs" / DESIGN / "5_2_route.json", ["detailedroute__route__drc_errors"])
    final = read_metrics(work / "logs" / DESIGN / "6_report.json",
                         ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"])
    result = {
        "route_violations": int(route["detailedroute__route__drc_errors"]),
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    result["cells"] = int(final["finish__design__instance__count__stdcell"])
    result["area_um2"] = final["finish__design__instance__area__stdcell"]
    return result


def check_floorplan(work):
    try:
        verdict = floorplan(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    slack, clock, period = verdict["setup_slack_ns"], verdict["clock"], verdict["period_ns"]
    if not verdict["stop"]:
        print(f"# floorplan worst setup slack {slack:g} ns, fastest clock {clock} at {period:g} ns, so the flow goes on")
        return
    print(f"# the flow stops after floorplan, since its worst setup slack of {slack:g} ns is below minus twice the "
          f"{period:g} ns period of {clock}, a constraint or logic error that no layout recovers")
    print(f"setup_slack_ns = {slack:g}")
    sys.exit(STOP)


def main(arguments):
    if len(arguments) == 2 and arguments[0] == "--floorplan":
        check_floorplan(Path(arguments[1]))
        return
    if len(arguments) != 1:
        sys.exit("usage: figures.py [--floorplan] RUN_FOLDER")
    work = Path(arguments[0])
    try:
        result = figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"# figures from the flow run in {work}")
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
