"""Slack and routing figures of kalora_logic from the stock OpenROAD flow's final reports."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
RUN = Path("ihp-sg13g2") / "kalora_logic" / "base"

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class FlowReportError(Exception):
    pass


def read_corner_slack(path):
    """Worst slack in ns of each corner and check, {(corner, check): slack}."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise FlowReportError(f"{path}:{number}: unreadable line {line!r}")
        try:
            slack = float(words[2])
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowReportError(f"{path}:{number}: no slack in {line!r}")
        key = (words[0], words[1])
        if key in found:
            raise FlowReportError(f"{path}:{number}: {words[0]} {words[1]} given twice")
        found[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return found


def read_route_violations(path):
    """Violation count of the detailed router's last iteration."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    count = None
    routed = False
    for line in path.read_text().splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.search(line)
            if not match:
                raise FlowReportError(f"{path}: unreadable count {line.strip()!r}")
            count = int(match.group(1))
            routed = False
        elif line.strip() == ROUTED:
            routed = True
    if count is None or not routed:
        raise FlowReportError(f"{path}: detailed routing did not finish")
    return count


def figures(work):
    """The three figures from the flow's work folder (WORK_HOME)."""
    work = Path(work)
    slack = read_corner_slack(work / "reports" / RUN / "6_corner_slack.rpt")
    return {
        "setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
        "route_violations": read_route_violations(work / "logs" / RUN / "5_2_route.log"),
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m kalora.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
