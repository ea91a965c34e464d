"""Plots the PAM4 bench's record: the line at the slicer's pins with the ideal thresholds, and the
decoded level against the sent one at every checked edge, the 64 PRBS symbols and the alternating
stretch after them (shaded).
Usage: python3 meas/plot_pam4.py RECORD PNG"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from pam4 import decoded, sent, symbols
from record import clock_edges, read, supply

VREF = 0.1


def plot(path, out):
    record = read(path, ["clk", "vin", "b1", "b0", "d2", "d1", "d0", "rst", "done", "alt", "vdd"])
    vdd = supply(record)
    time = record["time"]
    edges, period = clock_edges(record, vdd)
    _, done, prbs, stretch, closing = symbols(record, edges, vdd)
    checked = np.concatenate([prbs, stretch])
    levels_sent = sent(record, checked, vdd)
    levels_decoded = decoded(record, checked, period, vdd)

    figure, (line, levels) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    line.plot(time * 1e9, record["vin"] * 1e3, color="tab:blue", linewidth=0.8)
    for level in (-2 * VREF / 3, 0, 2 * VREF / 3):
        line.axhline(level * 1e3, color="grey", linestyle="--", linewidth=0.7)
    line.axvline(done * 1e9, color="tab:red", linewidth=0.8)
    line.text(done * 1e9, 110, " cal_done", color="tab:red", fontsize=8)
    line.set_ylabel("V(INP) - V(INN) (mV)")
    line.set_ylim(-130, 130)
    for axes in (line, levels):
        axes.axvspan(stretch[0] * 1e9, closing * 1e9, color="tab:orange", alpha=0.15, linewidth=0)
    line.text(stretch[0] * 1e9, 110, "0, 3 alternating ", color="tab:orange", fontsize=8, ha="right")
    levels.step(checked * 1e9, levels_sent, where="post", color="grey", linewidth=2, label="sent")
    levels.plot(checked * 1e9, levels_decoded, "o", color="tab:blue", markersize=3,
                label="decoded (D0 + D1 + D2; -1 if invalid)")
    levels.set_yticks(range(-1, 4))
    levels.set_ylim(-1.4, 4.6)
    levels.set_xlim(0, min(time[-1], closing + period) * 1e9)
    levels.set_xlabel("time (ns)")
    levels.set_ylabel("level")
    levels.legend(loc="upper left", fontsize=8, ncol=2)
    figure.suptitle("PAM4 at tt, 200 mVppd, reference 100 mV (transistors, extracted core, make sim)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 meas/plot_pam4.py RECORD PNG")
    plot(sys.argv[1], sys.argv[2])
