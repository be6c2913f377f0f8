"""Figures of logic_flow: router violations, worst slack and gate-level failures."""

import re
import sys
from pathlib import Path

CHECKS = [(delay, corner) for delay in ("max", "min") for corner in ("slow", "fast")]


def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    lines = text.splitlines()
    counts = [index for index, line in enumerate(lines) if "DRT-0199" in line]
    if not counts:
        raise ValueError("no DRT-0199 line")
    last = lines[counts[-1]].strip()
    match = re.search(r"Number of violations = (\d+)\.$", last)
    if not match:
        raise ValueError(f"unreadable count: {last}")
    if not any("DRT-0198" in line for line in lines[counts[-1]:]):
        raise ValueError("the routing did not complete after its last count")
    return int(match.group(1))


def worst_slack(text):
    """Worst slack in ns over setup and hold at both corners, from OpenSTA's path reports."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error", "[ERROR")):
            raise ValueError(f"timing report has: {line}")
    found = {}
    for block in re.split(r"\n(?=Startpoint:)", text):
        if not block.startswith("Startpoint:"):
            continue
        delay = re.search(r"^Path Type: (max|min)$", block, re.M)
        corner = re.search(r"^Corner: (\w+)$", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", block, re.M)
        if not (delay and corner and slack):
            raise ValueError(f"unreadable path: {block.splitlines()[0]}")
        key = (delay.group(1), corner.group(1))
        found[key] = min(float(slack.group(1)), found.get(key, float("inf")))
    missing = [f"{delay} at {corner}" for delay, corner in CHECKS if (delay, corner) not in found]
    if missing:
        raise ValueError("no path for " + ", ".join(missing))
    return min(found.values())


def gate_failures(text):
    """M of the testbench's last 'N passed, M failed' line."""
    results = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.M)
    if not results:
        raise ValueError("no 'N passed, M failed' line")
    passed, failed = (int(count) for count in results[-1])
    if passed + failed == 0:
        raise ValueError("the testbench checked nothing")
    return failed


def main(route_log, timing_report, simulation_log):
    readers = [("route_violations", route_violations, route_log, "{}"),
               ("slack_ns", worst_slack, timing_report, "{:.4f}"),
               ("gate_failures", gate_failures, simulation_log, "{}")]
    status = 0
    for name, reader, path, form in readers:
        try:
            value = reader(Path(path).read_text())
        except (OSError, ValueError) as error:
            print(f"{name}: {path}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {form.format(value)}")
    return status


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: flow_figures.py ROUTE_LOG TIMING_REPORT SIMULATION_LOG")
    sys.exit(main(*sys.argv[1:]))
