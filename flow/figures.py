"""Slack and routing figures of a finished stock-flow run, from the flow's own reports."""

import json
import math
import pathlib
import re
import sys

RUN = "sky130hd/cenrad_ctrl/base"


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path}: {error}") from error


def number(metrics, key, path):
    if key not in metrics:
        raise RuntimeError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuntimeError(f"{path}: {key} is {value!r}, not a finite number")
    return value


def report_count(text, label, path):
    """The last count that the report prints under a label, such as 'max slew'."""
    counts = re.findall(rf"^{label} violation count (\d+)$", text, re.MULTILINE)
    if not counts:
        raise RuntimeError(f"{path}: no {label} violation count")
    return int(counts[-1])


def figures(work):
    logs = work / "logs" / RUN
    report = logs / "6_report.json"
    route = logs / "5_2_route.json"
    final = read_json(report)
    routed = read_json(route)

    # The flow's STA holds both corners, so its worst slack is the worse of the two.
    setup = number(final, "finish__timing__setup__ws", report)
    hold = number(final, "finish__timing__hold__ws", report)
    violations = number(routed, "detailedroute__route__drc_errors", route)
    slew = number(final, "finish__timing__drv__max_slew", report)
    capacitance = number(final, "finish__timing__drv__max_cap", report)

    # the router's own last count must agree
    log = logs / "5_2_route.log"
    try:
        counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    except OSError as error:
        raise RuntimeError(f"{log}: {error}") from error
    if not counts or int(counts[-1]) != violations:
        raise RuntimeError(f"{log}: the router's last count {counts[-1:]} differs from {violations}")

    finish = work / "reports" / RUN / "6_finish.rpt"
    try:
        finish_text = finish.read_text()
    except OSError as error:
        raise RuntimeError(f"{finish}: {error}") from error
    corners = re.findall(r"^Corner: (\w+)$", finish_text, re.MULTILINE)
    if not {"slow", "fast"} <= set(corners):
        raise RuntimeError("6_finish.rpt does not report both the slow and the fast corner")

    # the final report's own counts must agree with the metrics
    for label, count in (("max slew", slew), ("max cap", capacitance)):
        if report_count(finish_text, label, finish) != count:
            raise RuntimeError(f"{finish}: the {label} count differs from {count} in {report}")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "slew_violations": slew,
        "cap_violations": capacitance,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(pathlib.Path(argv[1]))
    except (RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
