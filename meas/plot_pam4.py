"""Plots the PAM4 bench's record: the line at the slicer's pins with the ideal thresholds, and the
decoded level against the sent one at every checked edge."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from pam4 import CHECKED
from record import at, clock_edges, crossings, decisions, read, supply

VREF = 0.1


def plot(path, out):
    record = read(path, ["clk", "vin", "b1", "b0", "d2", "d1", "d0", "rst", "done", "vdd"])
    vdd = supply(record)
    time = record["time"]
    edges, period = clock_edges(record, vdd)
    done = crossings(time, record["done"], vdd / 2)[0]
    checked = edges[edges > done][:CHECKED]
    sent = 2 * (at(time, record["b1"], checked) > vdd / 2) + (at(time, record["b0"], checked) > vdd / 2)
    decoded = sum(decisions(record, name, checked, period, vdd) for name in ("d0", "d1", "d2"))

    figure, (line, levels) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True)
    line.plot(time * 1e9, record["vin"] * 1e3, color="tab:blue", linewidth=0.8)
    for level in (-2 * VREF / 3, 0, 2 * VREF / 3):
        line.axhline(level * 1e3, color="grey", linestyle="--", linewidth=0.7)
    line.axvline(done * 1e9, color="tab:red", linewidth=0.8)
    line.text(done * 1e9, 110, " cal_done", color="tab:red", fontsize=8)
    line.set_ylabel("V(INP) - V(INN) (mV)")
    line.set_ylim(-130, 130)
    levels.step(checked * 1e9, sent, where="post", color="grey", linewidth=2, label="sent")
    levels.plot(checked * 1e9, decoded, "o", color="tab:blue", markersize=3, label="decoded (D0 + D1 + D2)")
    levels.set_yticks(range(4))
    levels.set_xlabel("time (ns)")
    levels.set_ylabel("level")
    levels.legend(loc="upper left", fontsize=8, ncol=2)
    figure.suptitle("PAM4 at tt, 200 mVppd, reference 100 mV (transistors, extracted core, make sim)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
