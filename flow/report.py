"""Slack, routing DRC, antenna and size figures of the routed control, read from the flow's reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DRC_RECORD = re.compile(r"^\s*(violation type:|srcs:|bbox\s*=)")
DRC_WRITTEN = "drc check written"
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
TOOL_TROUBLE = re.compile(r"\[(ERROR|WARNING|CRITICAL)|^Error:|^Warning:")

# The finish metrics list the whole count and area twice, with and without fill, so the standard-cell
# keys are read instead.
FINISH_KEYS = {
    "instance_count": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}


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


def size(text, name="finish"):
    """Standard-cell count, their area and the die area in um2 from the finish metrics."""
    def unique(pairs):
        keys = [key for key, _ in pairs]
        for key in FINISH_KEYS.values():
            if keys.count(key) > 1:
                raise ReportError(f"{name}: {key} given {keys.count(key)} times")
        return dict(pairs)

    try:
        metrics = json.loads(text, object_pairs_hook=unique)
    except ValueError as error:
        raise ReportError(f"{name}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{name}: not a table of metrics")

    found = {}
    for figure, key in FINISH_KEYS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{name}: {key} reads {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"{name}: {key} is {value}")
        found[figure] = value
    count, cell_area, die_area = found.values()
    if count != int(count):
        raise ReportError(f"{name}: {count} instances")
    if cell_area > die_area:
        raise ReportError(f"{name}: cell area {cell_area} over the die area {die_area}")
    return {"instance_count": int(count), "cell_area_um2": float(cell_area), "die_area_um2": float(die_area)}


def figures(slow, fast, cold, drc, checks, finish):
    """The bench's figures from the six texts, worst of setup and hold at each corner."""
    found = {}
    for corner, text in (("slow", slow), ("fast", fast), ("cold", cold)):
        setup, hold = slacks(text, corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
        found[f"slack_{corner}_ns"] = min(setup, hold)

    antenna = antenna_count(checks)
    violations = drc_count(drc)
    found.update(drc_violations=violations, antenna_violations=antenna, violations=violations + antenna)
    found.update(size(finish))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    for name in ("slow", "fast", "cold", "drc", "checks", "finish"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)

    try:
        found = figures(read(args.slow), read(args.fast), read(args.cold), read(args.drc), read(args.checks),
                        read(args.finish))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
