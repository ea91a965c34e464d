"""Thresholds of the whole slicer at fixed codes, for the model bench: six bench searches interleave,
D2, D1 and D0 each after a 0 and after a 1 (phases 1 to 6), each about the model's threshold of its
comparator. A search that ends at the edge of its window reads as that edge, and says so."""

import numpy as np

from record import at, decisions, main, read, search, sweep

BITS = 5
OUTPUTS = ("d2", "d1", "d0")


def measure(path):
    record = read(path, ["clk", "vin", "source", "d2", "d1", "d0", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    figures = {}
    for index, output in enumerate(OUTPUTS):
        decided = decisions(record, output, edges, period, vdd)
        for history in (0, 1):
            value, edge = search(inputs, decided, phase == 2 * index + history + 1, history, BITS, sources)
            if edge:
                print(f"note: the search of {output.upper()} after a {history} ended at its window's edge")
            figures[f"{output}_after{history}_mv"] = value * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
