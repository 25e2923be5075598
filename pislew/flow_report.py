"""Figures of the routed calibration logic from the OpenROAD flow's own reports.

    python3 -m pislew.flow_report BUILD_DIR

BUILD_DIR is the flow's WORK_HOME. Prints route_violations, setup_slack_ns and
hold_slack_ns (the worst of the slow and fast corners) and exits non-zero when
a report is missing or a line in it can't be read.
"""

import json
import os
import re
import sys

PLATFORM = "sky130hd"
DESIGN = "pislew_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

RULE = "=" * 74
SLACK_HEADING = re.compile(r"^finish report_checks -path_delay (max|min) -scenes (\S+) -format slack_only(?: -digits \d+)?$")
GROUP_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


def stage_dirs(build_dir):
    """The flow's reports and logs folders for this design."""
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    return os.path.join(build_dir, "reports", tail), os.path.join(build_dir, "logs", tail)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise ReportError(f"{path}: {err.strerror}") from err


def drc_count(text):
    """Violations in detailed routing's DRC report; an empty report is a clean route."""
    types = bboxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            types += 1
        elif re.match(r"^\s+srcs:", line):
            continue
        elif re.match(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$", line):
            bboxes += 1
        else:
            raise ReportError(f"unexpected line in the DRC report: {line.strip()!r}")
    if types != bboxes:
        raise ReportError(f"the DRC report has {types} violations but {bboxes} boxes")
    return types


def route_metric(text):
    """The route stage's own violation count from its metrics file."""
    try:
        metrics = json.loads(text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as err:
        raise ReportError("the route metrics hold no violation count") from err
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"the route metrics give {count!r} violations")
    return count


def corner_slacks(text):
    """{(delay, corner): worst slack in ns} from the per-corner sections of the final report."""
    slacks = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        heading = SLACK_HEADING.match(lines[index].strip())
        index += 1
        if not heading:
            continue
        key = (heading.group(1), heading.group(2))
        if key in slacks:
            raise ReportError(f"the final report has two {key[0]} sections for corner {key[1]}")
        values = []
        while index < len(lines) and lines[index].strip() != RULE:
            line = lines[index].strip()
            index += 1
            if not line or set(line) == {"-"} or re.match(r"^Group\s+Slack$", line):
                continue
            group = GROUP_LINE.match(line)
            if not group:
                raise ReportError(f"unexpected line in the {key[0]} slack of corner {key[1]}: {line!r}")
            values.append(float(group.group(2)))
        if not values:
            raise ReportError(f"the {key[0]} slack of corner {key[1]} lists no path group")
        slacks[key] = min(values)
    return slacks


def read_flow(build_dir):
    reports, logs = stage_dirs(build_dir)

    violations = drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")))
    logged = route_metric(read_text(os.path.join(logs, "5_2_route.json")))
    if violations != logged:
        raise ReportError(f"the DRC report lists {violations} violations, the route metrics {logged}")

    slacks = corner_slacks(read_text(os.path.join(reports, "6_finish.rpt")))
    missing = [f"{delay}/{corner}" for corner in CORNERS for delay in ("max", "min")
               if (delay, corner) not in slacks]
    if missing:
        raise ReportError("the final report has no slack for " + ", ".join(missing))

    return {
        "route_violations": violations,
        "setup_slack_ns": min(slacks[("max", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slacks[("min", corner)] for corner in CORNERS),
        "corners": {corner: (slacks[("max", corner)], slacks[("min", corner)]) for corner in CORNERS},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m pislew.flow_report BUILD_DIR", file=sys.stderr)
        return 2
    try:
        figures = read_flow(argv[0])
    except ReportError as err:
        print(f"flow_report: {err}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in figures["corners"].items():
        print(f"flow_report: {corner} corner, setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
