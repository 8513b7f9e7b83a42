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


# FIGURES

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


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: figures.py RUN_FOLDER")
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
