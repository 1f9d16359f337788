import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from readings import InputError as ReportError, number  # noqa: E402

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)$", re.MULTILINE)
ROUTED = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
CHECKS = {"max": "setup", "min": "hold"}


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


# DETAILED ROUTE
# The router logs a count after every iteration, and the last one stands. The DRC report must
# list exactly that many violations.
def route_violations(log_path, drc_path):
    log = read_text(log_path)
    if ROUTED not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError(f"{log_path}: no violation count")
    if not counts[-1].rstrip(".").isdigit():
        raise ReportError(f"{log_path}: violation count '{counts[-1]}' is not a whole number")
    count = int(counts[-1].rstrip("."))

    try:
        drc = Path(drc_path).read_text()
    except OSError as error:
        raise ReportError(f"{drc_path}: cannot be read ({error.strerror})") from None
    listed = len(re.findall(r"^violation type:", drc, re.MULTILINE))
    if listed != count:
        raise ReportError(f"{drc_path}: lists {listed} violations, the route log counts {count}")
    return count


# SLACK
def corner_slack(path):
    text = read_text(path)
    found = {}
    for check, value in SLACK.findall(text):
        name = CHECKS[check]
        if name in found:
            raise ReportError(f"{path}: more than one {name} slack")
        found[name] = number(value, path)
    for name in CHECKS.values():
        if name not in found:
            raise ReportError(f"{path}: no {name} slack")
    return found


def worst(slacks):
    if not slacks:
        raise ReportError("no corner to take the worst of")
    return min(slacks)


def figures(route_log, drc_report, corner_reports):
    lines = [f"route_violations = {route_violations(route_log, drc_report)}"]
    slacks = {corner: corner_slack(path) for corner, path in corner_reports.items()}
    for corner, found in slacks.items():
        for name, value in found.items():
            lines.append(f"{name}_slack_{corner}_ns = {value:.4f}")
    for name in CHECKS.values():
        lines.append(f"{name}_slack_ns = {worst([found[name] for found in slacks.values()]):.4f}")
    return lines


def main(arguments):
    if len(arguments) < 3 or any("=" not in argument for argument in arguments[2:]):
        print("usage: figures.py ROUTE_LOG DRC_REPORT CORNER=REPORT...", file=sys.stderr)
        return 2
    corners = dict(argument.split("=", 1) for argument in arguments[2:])
    try:
        lines = figures(arguments[0], arguments[1], corners)
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
