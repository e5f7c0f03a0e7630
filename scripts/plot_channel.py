"""Plot of a channel run: Vo of each sample and of each even-odd pair, against Vref dC/C.

usage: python3 scripts/plot_channel.py RUN_FOLDER OUT.png TITLE
RUN_FOLDER holds the channel.dat that benches/channel.sp writes. The PNGs in
doc/ were made by this script and say so in their title.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from benches import measure  # noqa: E402


def main(folder, out, title):
    data = measure.load(f"{folder}/channel.dat")
    s = measure.samples(data, measure.CHANNEL_STROBE, 3.3 / 2, 1.2 / 2)
    t = s["t"] * 1e6
    pair = measure.pairs(s["vo"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t, s["vo"] * 1e3, ".", markersize=3, label="one sample")
    top.plot(t[1:], pair * 1e3, "-", linewidth=1, label="even-odd pair")
    top.plot(t, s["vref"] * s["dcc"] * 1e3, "--", linewidth=0.8, label="Vref dC/C")
    top.set_ylabel("Vo (mV)")
    top.legend(fontsize=7, loc="lower left")
    top.set_title(title, fontsize=9)
    error = (pair - s["vref"][1:] * s["dcc"][1:]) * 1e3
    bottom.plot(t[1:], error, "-", linewidth=1)
    bottom.set_ylim(-5, 5)
    bottom.axhline(4.5, color="grey", linewidth=0.5)
    bottom.axhline(-4.5, color="grey", linewidth=0.5)
    bottom.set_ylabel("pair - Vref dC/C (mV)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
