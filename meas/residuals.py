"""Residual offset of every slice of the slicer after calibration, with the reference at 0 V
differential, so that each slice's threshold is its own offset. Six bench searches run one comparator
after another from cal_done on: D2, D1 and D0, each after a 0 and after a 1 (phases 1 to 6). The figure
is the largest magnitude; a search that ends at the edge of its window reads as that edge."""

import numpy as np

from record import MeasureError, at, decisions, main, read, search, sweep


BITS = 7


def measure(path):
    record = read(path, ["clk", "vin", "source", "d2", "d1", "d0", "phase", "done", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    done = at(record["time"], record["done"], edges) > vdd / 2
    figures = {}
    for index, output in enumerate(("d2", "d1", "d0")):
        decided = decisions(record, output, edges, period, vdd)
        for history in (0, 1):
            chosen = phase == 2 * index + history + 1
            if np.any(chosen & ~done):
                raise MeasureError("calibration was not done when the searches began")
            value, edge = search(inputs, decided, chosen, history, BITS, sources)
            if edge:
                print(f"note: the search of {output.upper()} after a {history} ended at its window's edge")
            figures[f"{output}_after{history}_mv"] = value * 1e3
    figures["residual_mv"] = max(abs(value) for value in figures.values())
    return figures


if __name__ == "__main__":
    main(measure)
