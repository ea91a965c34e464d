"""PAM4 decoding after calibration, whole slicer. The symbol sent at each edge is read from the bench's
two data bits (b1, b0: level index 2*b1 + b0, lowest level 0), the decision from the thermometer
D0 <= D1 <= D2 reversed (index = D0 + D1 + D2). The first 64 edges after cal_done are checked; an
undecided output or a broken thermometer counts as an error. Calibration cycles are the rising edges
from the reset release up to cal_done. Power is the supply's mean over the checked symbols."""

import numpy as np

from record import MeasureError, at, clock_edges, crossings, decisions, main, read, supply

CHECKED = 64


def measure(path):
    record = read(path, ["clk", "b1", "b0", "d2", "d1", "d0", "rst", "done", "power", "vdd"])
    vdd = supply(record)
    time = record["time"]
    edges, period = clock_edges(record, vdd)
    release = crossings(time, record["rst"], vdd / 2)
    done = crossings(time, record["done"], vdd / 2)
    if not len(release):
        raise MeasureError("the reset is never released")
    if not len(done) or done[0] < release[0]:
        raise MeasureError("cal_done never rises after the reset release")
    cycles = int(np.sum((edges > release[0]) & (edges <= done[0])))
    checked = edges[edges > done[0]]
    if len(checked) < CHECKED + 1:
        raise MeasureError(f"only {len(checked) - 1} whole cycles after cal_done, {CHECKED} needed")
    checked = checked[:CHECKED]
    sent = 2 * (at(time, record["b1"], checked) > vdd / 2) + (at(time, record["b0"], checked) > vdd / 2)
    outputs = np.array([decisions(record, name, checked, period, vdd) for name in ("d0", "d1", "d2")])
    valid = np.all(outputs >= 0, axis=0) & (outputs[0] >= outputs[1]) & (outputs[1] >= outputs[2])
    errors = int(np.sum(~valid | (outputs.sum(axis=0) != sent)))
    window = (time >= checked[0]) & (time <= checked[-1] + period)
    if np.sum(window) < 2:
        raise MeasureError("too few points to average the supply power")
    power = np.trapezoid(record["power"][window], time[window]) / (time[window][-1] - time[window][0])
    return {"errors": errors, "cal_cycles": cycles, "power_mw": power * 1e3}


if __name__ == "__main__":
    main(measure)
