"""PAM4 decoding after calibration, whole slicer. The symbol sent at each edge is read from the bench's
two data bits (b1, b0: level index 2*b1 + b0, lowest level 0), the decision from the thermometer
D0 <= D1 <= D2 reversed (index = D0 + D1 + D2). The first 64 edges after cal_done carry PRBS7; the
next 16 carry levels 0 and 3 alternating, flagged by the harness (column alt), which toggle all three
comparators every cycle. Every one of the 80 is checked: an undecided output, a broken thermometer or
a wrong level counts as an error. Calibration cycles are the rising edges from the reset release up
to cal_done.

Power is the supply's mean over whole cycles: over the 64 PRBS cycles (power_prbs_mw), and over the
stretch's cycles but its first, whose decision follows a PRBS symbol and so may not toggle every
comparator (power_alternating_mw, 15 cycles). power_mw is the larger of the two."""

import numpy as np

from record import MeasureError, at, clock_edges, crossings, decisions, main, read, supply

CHECKED = 64
STRETCH = 16


def symbols(record, edges, vdd):
    """The reset release, cal_done, the 64 PRBS edges and the 16 edges of the stretch after cal_done,
    and the edge that closes the stretch's last cycle. A stretch that is not flagged right after the
    PRBS symbols, is shorter than 16, is cut by the record's end or does not alternate between levels
    0 and 3 raises."""
    time = record["time"]
    release = crossings(time, record["rst"], vdd / 2)
    done = crossings(time, record["done"], vdd / 2)
    if not len(release):
        raise MeasureError("the reset is never released")
    if not len(done) or done[0] < release[0]:
        raise MeasureError("cal_done never rises after the reset release")
    after = edges[edges > done[0]]
    if len(after) < CHECKED + 1:
        raise MeasureError(f"only {len(after) - 1} whole cycles after cal_done, {CHECKED} needed")
    flagged = at(time, record["alt"], after) > vdd / 2
    if np.any(flagged[:CHECKED]):
        raise MeasureError(f"the alternating stretch is flagged at PRBS symbol {np.argmax(flagged)}")
    length = int(np.argmin(np.append(flagged[CHECKED:], False)))
    if length == 0:
        raise MeasureError("no alternating stretch after the PRBS symbols")
    if len(after) < CHECKED + STRETCH + 1:
        raise MeasureError("the record ends before the alternating stretch's last cycle is over")
    if length < STRETCH:
        raise MeasureError(f"an alternating stretch of {length} symbols, {STRETCH} expected")
    stretch = after[CHECKED:CHECKED + STRETCH]
    levels = sent(record, stretch, vdd)
    if np.any((levels != 0) & (levels != 3)) or np.any(levels[1:] == levels[:-1]):
        raise MeasureError("the flagged stretch does not alternate between levels 0 and 3")
    return release[0], done[0], after[:CHECKED], stretch, after[CHECKED + STRETCH]


def sent(record, edges, vdd):
    time = record["time"]
    return 2 * (at(time, record["b1"], edges) > vdd / 2) + (at(time, record["b0"], edges) > vdd / 2)


def decoded(record, edges, period, vdd):
    """The level decided at each edge, or -1 where an output is undecided or the thermometer is broken."""
    outputs = np.array([decisions(record, name, edges, period, vdd) for name in ("d0", "d1", "d2")])
    valid = np.all(outputs >= 0, axis=0) & (outputs[0] >= outputs[1]) & (outputs[1] >= outputs[2])
    return np.where(valid, outputs.sum(axis=0), -1)


def mean_power(record, start, stop):
    time = record["time"]
    window = (time >= start) & (time <= stop)
    if np.sum(window) < 2:
        raise MeasureError("too few points to average the supply power")
    return np.trapezoid(record["power"][window], time[window]) / (time[window][-1] - time[window][0])


def measure(path):
    record = read(path, ["clk", "b1", "b0", "d2", "d1", "d0", "rst", "done", "alt", "power", "vdd"])
    vdd = supply(record)
    edges, period = clock_edges(record, vdd)
    release, done, prbs, stretch, closing = symbols(record, edges, vdd)
    checked = np.concatenate([prbs, stretch])
    errors = int(np.sum(decoded(record, checked, period, vdd) != sent(record, checked, vdd)))
    cycles = int(np.sum((edges > release) & (edges <= done)))
    power_prbs = mean_power(record, prbs[0], stretch[0])
    power_alternating = mean_power(record, stretch[1], closing)
    return {"errors": errors, "cal_cycles": cycles, "power_prbs_mw": power_prbs * 1e3,
            "power_alternating_mw": power_alternating * 1e3,
            "power_mw": max(power_prbs, power_alternating) * 1e3}


if __name__ == "__main__":
    main(measure)
