"""Thresholds of the whole slicer at fixed codes, for the model bench: six bench searches interleave,
D2, D1 and D0 each after a 0 and after a 1 (phases 1 to 6), each about the model's threshold of its
comparator, every trial behind a conditioning symbol at +-vref (phase 7). A search that ends at the
edge of its window reads as that edge. A comparator that never gives a search's history at its
conditioning level (no 1 at +vref, or no 0 at -vref) has its threshold beyond that level, and the
search reads as the level. Either case is said in a note."""

import numpy as np

from record import at, decisions, main, read, search, sweep

BITS = 5
OUTPUTS = ("d2", "d1", "d0")


def beyond_conditioning(decided, chosen, history, sources):
    """The conditioning level where every trial of a search follows the other decision, else None."""
    index = np.nonzero(chosen)[0]
    if not len(index) or index[0] == 0:
        return None
    if np.all(decided[index - 1] == 1 - history):
        return float(np.median(sources[index - 1]))
    return None


def measure(path):
    record = read(path, ["clk", "vin", "source", "d2", "d1", "d0", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    figures = {}
    for index, output in enumerate(OUTPUTS):
        decided = decisions(record, output, edges, period, vdd)
        for history in (0, 1):
            chosen = phase == 2 * index + history + 1
            value = beyond_conditioning(decided, chosen, history, sources)
            if value is not None:
                print(f"note: {output.upper()} never gave a {history} at the conditioning level, so its threshold lies beyond it")
            else:
                value, edge = search(inputs, decided, chosen, history, BITS, sources)
                if edge:
                    print(f"note: the search of {output.upper()} after a {history} ended at its window's edge")
            figures[f"{output}_after{history}_mv"] = value * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
