"""Bar chart of the output noise contributors that the noise bench printed.

usage: python3 scripts/plot_noise.py RUN_LOG OUT.png TITLE
RUN_LOG is the output of `python3 -m benches.noise` (its run.log under the
signoff run folder). The PNG in doc/ was made by this script and says so in
its title.
"""

import math
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {"gm": "Gm stage", "hold": "hold stage", "ktc_pm": "PM kT/C", "ktc_plate": "plate kT/C"}
LINE = re.compile(r"^(noise_(\w+)_uv_rthz|output_uv_rthz) = ([-+0-9.eE]+)$")


def contributors(text):
    parts, total = {}, None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        value = float(match.group(3))
        if match.group(1) == "output_uv_rthz":
            total = value
        else:
            parts[LABELS.get(match.group(2), match.group(2))] = value
    if total is None or not parts:
        raise SystemExit("the log holds no noise figures")
    return parts, total


def main(log, out, title):
    with open(log) as handle:
        parts, total = contributors(handle.read())
    names = list(parts) + ["total"]
    values = list(parts.values()) + [total]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.barh(names, values, color=["tab:blue"] * len(parts) + ["tab:grey"])
    axis.axvline(1.5, color="tab:red", linewidth=0.8)
    axis.axvline(1.0, color="tab:orange", linewidth=0.8, linestyle="--")
    axis.set_xlabel("output noise (uV/rtHz), estimate from per-phase .noise")
    axis.set_title(title, fontsize=9)
    axis.invert_yaxis()
    root_sum = math.sqrt(sum(v * v for v in parts.values()))
    axis.text(0.99, 0.02, f"root sum of squares {root_sum:.3f}", transform=axis.transAxes, ha="right", fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
