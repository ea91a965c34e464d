"""Outer thresholds after calibration, whole slicer, from the first symbols after cal_done. Four bench
searches interleave: the upper threshold (D2) after a 0 and after a 1 (phases 1 and 2) and the lower
one (D0) after a 0 and after a 1 (phases 3 and 4). Each is compared with two-thirds of the bench's
reference (column vref); a search that ends at the edge of its window reads as that edge. The ladder's
outer taps (column taps, T5 - T1) are read at the clock edges after CAL falls, against their value at
the last edge before it: their largest excursion, and what is left of it at the first trial."""

import numpy as np

from record import MeasureError, at, crossings, decisions, main, read, search, sweep

SEARCHES = (
    (1, "upper_after0", "d2", 0, 1),
    (2, "upper_after1", "d2", 1, 1),
    (3, "lower_after0", "d0", 0, -1),
    (4, "lower_after1", "d0", 1, -1),
)


BITS = 7


def measure(path):
    record = read(path, ["clk", "vin", "source", "d2", "d0", "phase", "done", "vref", "taps", "cal", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    vref = float(np.median(record["vref"]))
    if not 0.01 < vref < 1:
        raise MeasureError(f"the reference column reads {vref:g} V")
    done = at(record["time"], record["done"], edges) > vdd / 2
    decided = {name: decisions(record, name, edges, period, vdd) for name in ("d2", "d0")}
    figures = {}
    for number, name, output, history, side in SEARCHES:
        chosen = phase == number
        if np.any(chosen & ~done):
            raise MeasureError("calibration was not done when the threshold searches began")
        value, edge = search(inputs, decided[output], chosen, history, BITS, sources)
        figures[f"{name}_err_mv"] = (value - side * 2 * vref / 3) * 1e3
        if edge:
            print(f"note: the {name.replace('_', ' ')} search ended at its window's edge")
    figures["err_mv"] = max(abs(value) for value in figures.values())

    time = record["time"]
    released = crossings(time, record["cal"], vdd / 2, rising=False)
    if not len(released):
        raise MeasureError("CAL never falls")
    taps = at(time, record["taps"], edges)
    before = edges < released[0]
    if not np.any(before):
        raise MeasureError("no clock edge before CAL falls")
    unloaded = taps[before][-1]
    first = np.nonzero((phase >= 1) & (phase <= 4))[0][0]
    figures["tap_dip_mv"] = np.max(np.abs(taps[~before] - unloaded)) * 1e3
    figures["tap_left_mv"] = abs(taps[first] - unloaded) * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
