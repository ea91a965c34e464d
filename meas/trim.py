"""Trim reach and step: the slice's threshold at codes 0, 32 and 63 (H = 0), each from a staircase of
the input in its own phase of the bench (1, 2 and 3). The reach is the smaller distance from code 32
to an end, signed so that a trim that moves the wrong way reads negative."""

import numpy as np

from record import MeasureError, decisions, main, read, sweep, threshold


def measure(path):
    record = read(path, ["clk", "vin", "d", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    decided = decisions(record, "d", edges, period, vdd)
    found = {}
    for code, number in ((0, 1), (32, 2), (63, 3)):
        chosen = phase == number
        if not np.any(chosen):
            raise MeasureError(f"no edge in phase {number}")
        found[code] = threshold(inputs[chosen], decided[chosen], previous=0)
    return {
        "half_range_mv": min(found[32] - found[0], found[63] - found[32]) * 1e3,
        "step_mv": (found[63] - found[0]) / 63 * 1e3,
        "offset_code0_mv": found[0] * 1e3,
        "offset_code32_mv": found[32] * 1e3,
        "offset_code63_mv": found[63] * 1e3,
    }


if __name__ == "__main__":
    main(measure)
