"""Table of the figures that the crossing runs printed, one row a crossing."""

import re
import sys
from pathlib import Path

CORNERS = ["ss_3v0_hot", "ff_3v0_hot", "ss_3v6_cold", "ff_3v6_cold", "sf", "fs", "tt_wcs", "tt_bcs"]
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


def main(folder):
    folder = Path(folder)
    table = {corner: {} for corner in CORNERS}
    ran = set()
    for log in sorted(folder.glob("*.log")):
        run, corner = log.stem.split(".", 1)
        ran.add((run.replace("_vddl_absent", "@vddl=0"), corner))
        for key, values in figures(log).items():
            table.setdefault(corner, {})[key] = values
    print("| Crossing | " + " | ".join(title for _, _, title in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    for corner in CORNERS:
        cells = []
        for key, name, _ in COLUMNS:
            value = table[corner].get(key, {}).get(name)
            if value is not None:
                cells.append(f"{float(value):.4g}")
            else:
                cells.append("failed" if (key, corner) in ran else "not run")
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
