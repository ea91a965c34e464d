"""Outer thresholds after calibration, whole slicer. Phase 2 sweeps the input up through the upper
threshold (D2), phase 3 down through the lower one (D0); each threshold is taken from the decisions
that followed a 0 in the upward sweep and a 1 in the downward one. Each is compared with two-thirds of the
bench's reference (the column vref). A sweep with no crossing reads as its window's half-width. The
ladder's outer taps (column taps, T5 - T1) are also read at the clock edges after CAL falls: their
largest excursion from the final value, and what is left of it when the sweeps begin."""

import numpy as np

from record import MeasureError, at, crossings, decisions, main, read, sweep, threshold


def measure(path):
    record = read(path, ["clk", "vin", "d2", "d0", "phase", "done", "vref", "taps", "cal", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    vref = float(np.median(record["vref"]))
    if not 0.01 < vref < 1:
        raise MeasureError(f"the reference column reads {vref:g} V")
    done = at(record["time"], record["done"], edges) > vdd / 2
    figures, errors = {}, []
    for number, name, output, target, previous in ((2, "upper", "d2", 2 * vref / 3, 0), (3, "lower", "d0", -2 * vref / 3, 1)):
        chosen = phase == number
        if not np.any(chosen):
            raise MeasureError(f"no edge in phase {number}")
        if not np.all(done[chosen]):
            raise MeasureError("calibration was not done when the threshold sweeps began")
        decided = decisions(record, output, edges, period, vdd)[chosen]
        try:
            error = threshold(inputs[chosen], decided, previous) - target
        except MeasureError as problem:
            if "no crossing" not in str(problem):
                raise
            error = np.max(np.abs(inputs[chosen] - target))
            print(f"note: no crossing in the {name} sweep; the error is at least {error * 1e3:.3g} mV")
        figures[f"{name}_err_mv"] = error * 1e3
        errors.append(abs(error))
    figures["err_mv"] = max(errors) * 1e3

    time = record["time"]
    released = crossings(time, record["cal"], vdd / 2, rising=False)
    if not len(released):
        raise MeasureError("CAL never falls")
    taps = at(time, record["taps"], edges)
    settled = np.median(taps[-20:])
    figures["tap_dip_mv"] = np.max(np.abs(taps[edges > released[0]] - settled)) * 1e3
    figures["tap_left_mv"] = abs(taps[phase == 2][0] - settled) * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
