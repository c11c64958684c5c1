"""Slack, routing DRC and antenna figures of the routed control, read from the flow's reports."""

import argparse
import math
import re
import sys
from pathlib import Path

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DRC_RECORD = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=)")
DRC_WRITTEN = "drc check written"
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
TOOL_TROUBLE = re.compile(r"\[(ERROR|WARNING|CRITICAL)|^Error:|^Warning:")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def slacks(text, name="timing"):
    """Worst late (setup, recovery, max delay) and early (hold, removal) slack in ns of one corner."""
    lines = text.splitlines()
    if "check_setup begin" not in lines or "check_setup end" not in lines:
        raise ReportError(f"{name}: no check_setup section")
    begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    complaints = [line.strip() for line in lines[begin + 1:end] if line.strip()]
    if complaints:
        raise ReportError(f"{name}: check_setup: {'; '.join(complaints[:3])}")
    trouble = [line.strip() for line in lines if TOOL_TROUBLE.search(line)]
    if trouble:
        raise ReportError(f"{name}: {trouble[0]}")

    found = {}
    for line in lines:
        match = WORST.match(line.strip())
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise ReportError(f"{name}: worst {side} slack given twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst {side} slack reads '{value}'") from None
        if not math.isfinite(found[side]):
            raise ReportError(f"{name}: worst {side} slack is {value}, so no path of that kind is timed")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{name}: no worst {side} slack")
    return found["max"], found["min"]


def drc_count(report, name="drc"):
    """Violations listed by the router's checker, none for an empty report."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if not DRC_RECORD.match(line):
            raise ReportError(f"{name}: unread line '{line.strip()}'")
        count += line.strip().startswith("violation type:")
    if report.strip() and not count:
        raise ReportError(f"{name}: records but no violation type")
    return count


def antenna_count(log, name="checks"):
    """Nets that break the antenna rule, from the session that also wrote the DRC report."""
    errors = [line.strip() for line in log.splitlines() if "[ERROR" in line or line.startswith("Error:")]
    if errors:
        raise ReportError(f"{name}: {errors[0]}")
    if DRC_WRITTEN not in log.splitlines():
        raise ReportError(f"{name}: the DRC check did not finish")
    counts = ANTENNA_NETS.findall(log)
    if len(counts) != 1:
        raise ReportError(f"{name}: {len(counts)} antenna totals, one expected")
    return int(counts[0])


def figures(slow, fast, drc, checks):
    """The bench's figures from the four texts, worst of setup and hold at each corner."""
    setup_slow, hold_slow = slacks(slow, "slow")
    setup_fast, hold_fast = slacks(fast, "fast")
    antenna = antenna_count(checks)
    violations = drc_count(drc)
    return {
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "slack_slow_ns": min(setup_slow, hold_slow),
        "slack_fast_ns": min(setup_fast, hold_fast),
        "drc_violations": violations,
        "antenna_violations": antenna,
        "violations": violations + antenna,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    for name in ("slow", "fast", "drc", "checks"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)

    try:
        found = figures(read(args.slow), read(args.fast), read(args.drc), read(args.checks))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
