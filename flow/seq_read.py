# Sequencer flow figures

import re
import sys
from pathlib import Path

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (max|min)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(log_text, drc_text):
    """Count the violations left by the last detailed route."""
    counts = VIOLATIONS_LINE.findall(log_text)
    if not counts:
        raise ReportError("the route log has no violation count (DRT-0199)")
    logged = int(counts[-1])

    # The DRC report is overwritten by every detailed_route call, so it must
    # agree with the log's last count.
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if listed != logged:
        raise ReportError(f"the route log counts {logged} violations, the DRC report lists {listed}")
    return logged


def worst_slacks(report_text):
    """Return the worst slack of the max and of the min paths in report_checks text."""
    blocks = re.split(r"^(?=Startpoint: )", report_text, flags=re.MULTILINE)
    worst = {}
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if block.strip() and block.strip() != "No paths found.":
                raise ReportError(f"unexpected text outside a path: {block.strip().splitlines()[0]!r}")
            continue
        lines = block.splitlines()
        start = lines[0]

        # Read the path's type and slack
        types = [m.group(1) for m in map(PATH_TYPE_LINE.match, lines) if m]
        slacks = [m for m in map(SLACK_LINE.match, lines) if m]
        if len(types) != 1 or len(slacks) != 1:
            raise ReportError(f"path without one type and one slack: {start!r}")
        slack = float(slacks[0].group(1))

        # A violation that rounds to zero fails here, because -0.0 would pass a bar of 0.
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise ReportError(f"slack {slacks[0].group(1)} disagrees with its {slacks[0].group(2)}: {start!r}")

        kind = types[0]
        worst[kind] = min(slack, worst.get(kind, slack))

    # Both checks need at least one path
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"no {kind} path in the timing report")
    return worst["max"], worst["min"]


def main(arguments):
    if len(arguments) != 4:
        print("usage: seq_read.py ROUTE_LOG DRC_REPORT SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    route_log, drc_report, slow_report, fast_report = arguments
    try:
        violations = route_violations(read_text(route_log), read_text(drc_report))
        setup_slow, hold_slow = worst_slacks(read_text(slow_report))
        setup_fast, hold_fast = worst_slacks(read_text(fast_report))
    except ReportError as error:
        print(f"seq_read: {error}", file=sys.stderr)
        return 1

    print(f"route_drc_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.3f}")
    print(f"hold_slack_slow_ns = {hold_slow:.3f}")
    print(f"setup_slack_fast_ns = {setup_fast:.3f}")
    print(f"hold_slack_fast_ns = {hold_fast:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
