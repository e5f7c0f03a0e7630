"""Vo of the channel model and its error against dC/C, with the transistor points.

usage: python3 scripts/plot_model.py MODEL_RUN CHANNEL_LOG OUT.png TITLE
MODEL_RUN is the run folder of the model bench (model_parameters.txt and
command.log), CHANNEL_LOG the post.log of a channel run at the same corner.
The PNG in doc/ was made by this script and says so in its title.
"""

import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from model.channel import load  # noqa: E402

POINT = re.compile(r"^vo_mv_at_([pm])(\d+) = ([-+0-9.eE]+)$")


def printed(path, name):
    with open(path) as handle:
        for line in handle:
            if line.startswith(f"{name} = "):
                return float(line.split("=")[1])
    raise SystemExit(f"{path} holds no {name}")


def channel_points(path):
    points = []
    with open(path) as handle:
        for line in handle:
            match = POINT.match(line.strip())
            if match:
                sign = 1 if match.group(1) == "p" else -1
                points.append((sign * int(match.group(2)) / 100, float(match.group(3))))
    if not points:
        raise SystemExit(f"{path} holds no Vo of a step")
    return points


def main(run, channel_log, out, title):
    channel = load(f"{run}/model_parameters.txt")
    vref = channel.p["vref"]
    dcc = np.linspace(-0.25, 0.25, 21)
    vo = np.array([channel.settled(x) for x in dcc]) * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(dcc, vo, "-", label="model")
    error = vo - vref * dcc * 1e3
    bottom.plot(dcc, error, "-", label="model")

    staircase = channel_points(channel_log)
    xs = np.array([x for x, _ in staircase])
    ys = np.array([y for _, y in staircase])
    top.plot(xs, ys, "o", label="transistors, channel staircase")
    bottom.plot(xs, ys - vref * xs * 1e3, "o", label="transistors, channel staircase")
    single = printed(f"{run}/command.log", "transistor_vo_mv")
    top.plot([0.2], [single], "s", fillstyle="none", label="transistors, model bench")
    bottom.plot([0.2], [single - vref * 0.2 * 1e3], "s", fillstyle="none", label="transistors, model bench")

    top.set_ylabel("Vo (mV)")
    top.legend(fontsize=7)
    top.set_title(title, fontsize=9)
    bottom.set_ylabel("Vo - Vref dC/C (mV)")
    bottom.set_xlabel("dC/C")
    bottom.axhline(0, color="grey", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
