"""Table of the figures that the crossing runs printed, one row a crossing."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_3v0_hot", "ff_3v0_hot", "ss_3v6_cold", "ff_3v6_cold", "sf", "fs", "tt_wcs", "tt_bcs"]
CONVERSION = [
    ("channel", "gain_error_pct", "gain error, %"),
    ("channel", "reading_error_mv", "reading error, mV"),
    ("channel", "wakeup_us", "wake-up, us"),
    ("channel", "hold_cm_offset_mv", "hold CM, mV"),
    ("channel", "vop_swing_mv", "VOP - VCM, mV"),
    ("channel", "von_swing_mv", "VCM - VON, mV"),
    ("channel", "output_quiet_ns", "quiet, ns"),
    ("channel", "unsettled_steps", "unsettled"),
    ("channel", "loop_gain", "L"),
    ("testmode", "gain_error_pct", "test gain error, %"),
    ("testmode", "unsettled_steps", "test unsettled"),
    ("output_hold", "output_quiet_ns", "hold bench quiet, ns"),
]
COLUMNS = [
    ("level_shifter", "delay_ns", "shifter delay, ns"),
    ("level_shifter", "skew_ns", "shifter skew, ns"),
    ("bias", "start_us", "bias start, us"),
    ("powerdown", "supply_current_ua", "power-down, uA"),
    ("powerdown@vddl=0", "supply_current_ua", "VDDL absent, uA"),
    ("loops", "integrator_pm_deg", "integrator PM, deg"),
    ("loops", "integrator_cm_pm_deg", "integrator CMFB PM, deg"),
    ("loops", "hold_pm_deg", "hold PM, deg"),
    ("loops", "hold_cm_pm_deg", "hold CMFB PM, deg"),
    ("loops", "gm_pm_deg", "Gm auto-zero PM, deg"),
    ("gm_offset", "offset_mv", "Gm offset, mV"),
]


def figures(log):
    """Figures of each run line of a signoff sim log, keyed by bench and condition."""
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"(\w+) (\S+)(.*?): (\w+=\S+(, \w+=\S+)*)$", line)
        if not match:
            continue
        bench, _, condition = match.group(1), match.group(2), match.group(3).strip()
        key = bench + ("@" + condition.replace(".0", "") if condition else "")
        for pair in match.group(4).split(", "):
            name, value = pair.split("=", 1)
            found.setdefault(key, {})[name] = value
    return found


def printed(path):
    """The name = value lines that a bench's measurement printed."""
    found = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            match = re.match(r"(\w+) = (\S+)$", line)
            if match:
                found[match.group(1)] = match.group(2)
    return found


def main(mode, folder):
    folder = Path(folder)
    columns = CONVERSION if mode == "conversion" else COLUMNS
    table = {corner: {} for corner in CORNERS}
    ran = set()
    for log in sorted(folder.glob("*.log")):
        run, corner = log.stem.split(".", 1)
        ran.add((run.replace("_vddl_absent", "@vddl=0"), corner))
        for key, values in figures(log).items():
            table.setdefault(corner, {})[key] = values
        # the long runs print more figures than the log line holds
        post = folder.parent / f"{run}.{corner}" / "spec" / run / corner / "post.log"
        table.setdefault(corner, {}).setdefault(run, {}).update(printed(post))
    print("| Crossing | " + " | ".join(title for _, _, title in columns) + " |")
    print("|---" * (len(columns) + 1) + "|")
    for corner in CORNERS:
        cells = []
        for key, name, _ in columns:
            value = table[corner].get(key, {}).get(name)
            if value is not None:
                cells.append(f"{float(value):.4g}")
            else:
                cells.append("failed" if (key, corner) in ran else "not run")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("short", "conversion"):
        print("usage: crossings_table.py short|conversion LOGS", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2])
