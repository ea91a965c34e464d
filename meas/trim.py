"""Trim reach and step: the slice's threshold at codes 0, 32 and 63 (H = 0), each found by a bench
search whose trials (phases 1, 2 and 3) each follow a decision of 0. The reach is the smaller distance
from code 32 to an end, signed so that a trim that moves the wrong way reads negative, and the step is
the reach over 31.5 codes."""

from record import at, decisions, main, read, search, sweep


BITS = 11


def measure(path):
    record = read(path, ["clk", "vin", "source", "d", "phase", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    decided = decisions(record, "d", edges, period, vdd)
    found = {}
    for code, number in ((0, 1), (32, 2), (63, 3)):
        found[code], edge = search(inputs, decided, phase == number, 0, BITS, sources)
        if edge:
            print(f"note: the search at code {code} ended at its window's edge, {found[code] * 1e3:.3g} mV")
    half_range = min(found[32] - found[0], found[63] - found[32])
    return {
        "half_range_mv": half_range * 1e3,
        "step_mv": half_range / 31.5 * 1e3,
        "offset_code0_mv": found[0] * 1e3,
        "offset_code32_mv": found[32] * 1e3,
        "offset_code63_mv": found[63] * 1e3,
    }


if __name__ == "__main__":
    main(measure)
