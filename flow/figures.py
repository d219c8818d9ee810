import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
LIBERTY = re.compile(r"^read_liberty -corner (\w+) ", re.M)


def route_violations(text):
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError("no violation count from the detailed router")
    return int(counts[-1])


def section(text, title):
    lines = text.splitlines()
    heading = [i for i, line in enumerate(lines) if line.strip() == title]
    if len(heading) != 1:
        raise ValueError(f"expected one section '{title}', found {len(heading)}")
    body = []
    for line in lines[heading[0] + 1:]:
        if line.startswith("=========="):
            break
        body.append(line)
    return body


def worst_slack(lines):
    slacks = []
    for line in lines:
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        # a report whose sign disagrees with its verdict is not trusted
        if (match.group(2) == "MET") != (value >= 0):
            raise ValueError(f"slack sign disagrees with its verdict: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise ValueError("no slack in the section")
    return min(slacks)


def corners(text):
    return set(LIBERTY.findall(text))


def main(route_log, finish_report, report_log):
    route = Path(route_log).read_text()
    finish = Path(finish_report).read_text()
    loaded = corners(Path(report_log).read_text())
    if loaded != {"slow", "fast"}:
        raise ValueError(f"the final timing loaded corners {sorted(loaded)}, not slow and fast")
    print(f"route_violations = {route_violations(route)}")
    print(f"setup_slack_ns = {worst_slack(section(finish, 'finish report_checks -path_delay max')):.3f}")
    print(f"hold_slack_ns = {worst_slack(section(finish, 'finish report_checks -path_delay min')):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py ROUTE_LOG FINISH_REPORT REPORT_LOG")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"flow figures: {error}")
