#!/usr/bin/env python3
import re
import sys
from pathlib import Path

WORK = Path("build/flow")
FINISH_REPORT = "reports/ihp-sg13g2/quedal_cal/base/6_finish.rpt"
ROUTE_LOG = "logs/ihp-sg13g2/quedal_cal/base/5_2_route.log"

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def section(text, title, path):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for line in lines[index + 2:]:
                if line.startswith("====="):
                    break
                body.append(line)
            return body
    raise ReportError(f"no section '{title}' in {path}")


def paths_in(body, title, path):
    found = []
    current = None
    for line in body:
        if line.startswith("Startpoint:"):
            current = {"corner": None, "slack": None}
            found.append(current)
            continue
        if current is None:
            continue
        if line.startswith("Corner:"):
            match = CORNER.match(line)
            if not match or current["corner"] is not None:
                raise ReportError(f"unreadable corner line in '{title}' of {path}: {line.strip()}")
            current["corner"] = match.group(1)
        elif "slack" in line:
            match = SLACK.match(line)
            if not match or current["slack"] is not None:
                raise ReportError(f"unreadable slack line in '{title}' of {path}: {line.strip()}")
            current["slack"] = float(match.group(1))
    if not found:
        raise ReportError(f"no path in '{title}' of {path}")
    for entry in found:
        if entry["corner"] is None or entry["slack"] is None:
            raise ReportError(f"a path in '{title}' of {path} has no corner or no slack")
    return found


# With several corners, report_checks prints the worst path of each path group over
# all corners, tagged with its corner. A group whose worst path lies at the other corner
# says nothing of this corner's slack on it, so the figure stands only if that path's
# slack is not below the worst one printed for this corner.
def corner_slack(text, title, corner, path):
    found = paths_in(section(text, title, path), title, path)
    own = [entry["slack"] for entry in found if entry["corner"] == corner]
    if not own:
        raise ReportError(f"no path at corner {corner} in '{title}' of {path}")
    worst = min(own)
    for entry in found:
        if entry["corner"] != corner and entry["slack"] < worst:
            raise ReportError(
                f"'{title}' of {path} prints a worse path at corner {entry['corner']} "
                f"({entry['slack']} ns), so the slack at {corner} is not printed for its group")
    return worst


def route_violations(text, path):
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise ReportError(f"unreadable violation count in {path}: {line.strip()}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"no violation count in {path}")
    if ROUTE_DONE not in text:
        raise ReportError(f"detailed routing did not complete in {path}")
    return counts[-1]


def figures(work=WORK):
    # setup and hold from the finish stage, timed on the routed design with its extracted parasitics
    finish = work / FINISH_REPORT
    finish_text = read_text(finish)
    route = work / ROUTE_LOG
    route_text = read_text(route)
    return {
        "setup_slack_ns": corner_slack(finish_text, SETUP_SECTION, "slow", finish),
        "hold_slack_ns": corner_slack(finish_text, HOLD_SECTION, "fast", finish),
        "route_violations": route_violations(route_text, route),
    }


def main(argv):
    if not Path("flow/report.py").is_file():
        print("flow/report.py must start in the project's root", file=sys.stderr)
        return 2
    work = Path(argv[1]) if len(argv) > 1 else WORK
    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
