"""Offset before and after calibration, one slice. Phase 1: the slice held at code 32 (H = 0) with its
gates on the pins, input swept up (untrimmed offset). Phase 2: calibration. Phases 3 and 4: the input
swept up and then down with the trim that the logic found. The decisions of both residual sweeps that
followed a 0 give the threshold after a 0, those that followed a 1 the threshold after a 1. The residual
is the larger magnitude; a threshold with no crossing in the sweeps reads as the window's half-width,
which is then a lower bound."""

import numpy as np

from record import MeasureError, at, decisions, main, read, sweep, threshold


def measure(path):
    record = read(path, ["clk", "vin", "d", "phase", "done", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    decided = decisions(record, "d", edges, period, vdd)
    done = at(record["time"], record["done"], edges) > vdd / 2
    for number in (1, 3, 4):
        if not np.any(phase == number):
            raise MeasureError(f"no edge in phase {number}")
    if not np.all(done[(phase == 3) | (phase == 4)]):
        raise MeasureError("calibration was not done when the residual sweeps began")
    untrimmed = threshold(inputs[phase == 1], decided[phase == 1], previous=0)
    figures = {"untrimmed_mv": untrimmed * 1e3}
    residuals = []
    chosen = (phase == 3) | (phase == 4)
    for previous, name in ((0, "after0"), (1, "after1")):
        try:
            value = threshold(inputs[chosen], decided[chosen], previous)
        except MeasureError as error:
            if "no crossing" not in str(error):
                raise
            value = np.max(np.abs(inputs[chosen]))
            print(f"note: no crossing {name.replace('after', 'after a ')}; the residual is at least {value * 1e3:.3g} mV")
        figures[f"residual_{name}_mv"] = value * 1e3
        residuals.append(abs(value))
    figures["residual_mv"] = max(residuals) * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
