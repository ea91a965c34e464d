"""Offset of one slice before and after calibration, each found by a bench search whose trials follow
a decision of the history named. Phase 1: the slice held at code 32 (H = 0) with its gates on the pins,
after a 0 (untrimmed). Phases 2 and 3: the residual in use with the code and H that the logic found (or
that the bench held), after a 0 and after a 1, read on the line (column vin). Phases 4 and 5: the same
code with CAL forced high, so that the gates sit on the common mode, after a 0 and after a 1, read on
the source ahead of VCMP (column vcal), in a run that asks for them (column common high). The
residual is the larger magnitude of phases 2 and 3; the common-mode shift is the offset on the common
mode less the offset in use, the larger of the two histories. A residual or common-mode search that
ends at the edge of its window reads as that edge; an untrimmed search that does fails."""

import numpy as np

from record import MeasureError, at, decisions, main, read, search, sweep

BITS = ("c5", "c4", "c3", "c2", "c1", "c0")
WIDE, NARROW, COMMON = 9, 6, 7


def measure(path):
    record = read(path, ["clk", "vin", "source", "vcal", "d", "phase", "done", "h", *BITS, "common", "vdd"])
    vdd, edges, period, inputs, phase = sweep(record)
    sources = at(record["time"], record["source"], edges)
    common = at(record["time"], record["vcal"], edges)
    decided = decisions(record, "d", edges, period, vdd)
    done = at(record["time"], record["done"], edges) > vdd / 2

    def offset(number, history, column, name):
        chosen = phase == number
        bits = WIDE if number == 1 else NARROW if number <= 3 else COMMON
        value, edge = search(column, decided, chosen, history, bits, sources if column is inputs else column)
        if edge and number == 1:
            # a clipped untrimmed offset would shrink the sigma that the goal judges
            raise MeasureError(f"the untrimmed search ended at its window's edge, {value * 1e3:.3g} mV")
        if edge:
            print(f"note: the {name} search ended at its window's edge, {value * 1e3:.3g} mV")
        return value, chosen

    untrimmed, _ = offset(1, 0, inputs, "untrimmed")
    figures = {"untrimmed_mv": untrimmed * 1e3}
    used = {}
    for number, history in ((2, 0), (3, 1)):
        used[history], chosen = offset(number, history, inputs, f"residual after a {history}")
        if not np.all(done[chosen]):
            raise MeasureError("calibration was not done when the residual search began")
        figures[f"residual_after{history}_mv"] = used[history] * 1e3
    figures["residual_mv"] = max(abs(value) for value in used.values()) * 1e3

    bits = np.array([at(record["time"], record[name], edges[chosen]) > vdd / 2 for name in BITS])
    h = at(record["time"], record["h"], edges[chosen]) > vdd / 2
    if np.any(bits != bits[:, :1]) or np.any(h != h[0]):
        raise MeasureError("the code moved during the residual search")
    figures["code"] = int(sum(bit << (5 - index) for index, bit in enumerate(bits[:, 0])))
    figures["h"] = int(h[0])

    asked = at(record["time"], record["common"], edges[:1])[0] > vdd / 2
    if not asked:
        if np.any(phase >= 4):
            raise MeasureError("common-mode trials in a run that did not ask for them")
        return figures
    shifts = []
    for number, history in ((4, 0), (5, 1)):
        value, chosen = offset(number, history, common, f"common-mode after a {history}")
        codes = np.array([at(record["time"], record[name], edges[chosen]) > vdd / 2 for name in BITS])
        if np.any(codes != bits[:, :1]):
            raise MeasureError("the code on the common-mode search is not the code in use")
        figures[f"common_after{history}_mv"] = value * 1e3
        shifts.append(value - used[history])
    figures["cm_shift_mv"] = max(shifts, key=abs) * 1e3
    return figures


if __name__ == "__main__":
    main(measure)
