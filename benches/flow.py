"""Routed timing, violations and power of the sequencer from the ORFS flow.

`python3 -m benches.flow` runs flow/run.sh in $SIGNOFF_DIR (build/flow when
unset), reads the reports that the flow writes after detailed routing and
prints `name = value` lines. A failed flow or a report that is missing or
cannot be read raises FlowError, and the command exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGES = Path("ihp-sg13g2") / "laucap_seq" / "base"

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")
LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)\s*$")
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# timing

def path_slacks(text):
    """Slack of each path in a report_checks report, as (corner, type, slack)."""
    paths = []
    blocks = re.split(r"^Startpoint: ", text, flags=re.M)
    if blocks[0].strip():
        raise FlowError("the timing report does not begin with a path")
    for block in blocks[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.M)
        slacks = [SLACK.match(line) for line in block.splitlines()]
        slacks = [match for match in slacks if match]
        if not kind or not corner or len(slacks) != 1:
            raise FlowError(f"a path in the timing report lacks its type, corner or slack: {block.splitlines()[0]}")
        value = number(slacks[0].group(1), "slack")
        if (value < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise FlowError(f"slack {value} is marked {slacks[0].group(2)}")
        paths.append((corner.group(1), kind.group(1), value))
    return paths


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, each of which must be there."""
    paths = path_slacks(text)
    worst = {}
    for kind in ("max", "min"):
        for corner in corners:
            found = [slack for name, path_kind, slack in paths if name == corner and path_kind == kind]
            if not found:
                raise FlowError(f"the timing report has no {kind} path at the {corner} corner")
            worst[kind] = min(worst.get(kind, found[0]), *found)
    return worst["max"], worst["min"]


# routing

def drc_violations(report, log):
    """DRC violations in detailed routing's report, checked against its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and not entries:
        raise FlowError("the DRC report holds no violation entries but is not empty")
    counts = [match.group(1) for match in map(DRC_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("the routing log has no violation count")
    last = count(counts[-1], "violation count")
    if last != entries:
        raise FlowError(f"the routing log counts {last} violations and the DRC report {entries}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule at the last check after routing."""
    counts = [match.group(1) for match in map(ANTENNA_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise FlowError("the routing log has no antenna check")
    return count(counts[-1], "antenna count")


# power

def liberty_files(log):
    files = {}
    for line in log.splitlines():
        match = LIBERTY.match(line)
        if match:
            files.setdefault(match.group(1), []).append(match.group(2))
    return files


def corner_power(text):
    """Total power of each corner in the flow's power report, W."""
    section = text.split("report_power", 1)
    if len(section) != 2:
        raise FlowError("the final report has no power section")
    power = {}
    corner = None
    for line in section[1].splitlines():
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match or corner is None:
                raise FlowError(f"unreadable power total: {line.strip()}")
            power[corner] = number(match.group(4), "total power")
            corner = None
        elif line.startswith("====="):
            break
    return power


def worst_power(power, corners=CORNERS):
    missing = [corner for corner in corners if corner not in power]
    if missing:
        raise FlowError(f"the power report has no {missing[0]} corner")
    corner = max(corners, key=lambda name: power[name])
    if power[corner] <= 0:
        raise FlowError(f"total power {power[corner]} W is not positive")
    return corner, power[corner]


# flow

def run_flow(work):
    # a clean start, so that make reuses nothing from an earlier RTL or setup
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}); see {work / 'flow.log'}")


def figures(work):
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    setup, hold = worst_slacks(read(reports / "6_corners.rpt"))
    route_log = read(logs / "5_2_route.log")
    violations = drc_violations(read(reports / "5_route_drc.rpt"), route_log) + antenna_violations(route_log)
    corner, power = worst_power(corner_power(read(reports / "6_finish.rpt")))
    liberty = liberty_files(read(logs / "6_report.log")).get(corner)
    if not liberty:
        raise FlowError(f"the final log names no Liberty for the {corner} corner")
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "power_corner": ", ".join([corner, *(Path(name).name for name in liberty)]),
        "power_uw": power * 1e6,
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        run_flow(work)
        result = figures(work)
    except (FlowError, OSError) as error:
        print(f"error: flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"power corner: {result['power_corner']}, vectorless activity")
    print(f"power_uw = {result['power_uw']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
