"""Clock to D, 5 mV past the slice's own thresholds. Two bench searches first find the threshold after a
0 (phase 1) and after a 1 (phase 2); then the input alternates between 5 mV above the first (phase 3,
a rising D after a 0) and 5 mV below the second (phase 4, a falling D after a 1). Each timed delay runs
from the rising clock edge to D's crossing within that cycle, both at half the supply. The figure is
the worse edge; a timed cycle in which D does not cross, or whose decision before was not the opposite
one, makes the figure a whole period, a lower bound that fails any limit below it. The thresholds are
read at the pins; the overdrive is the bench source's level against them, and one that is not the
deck's own (column target, 5 mV in the specification's rows) within 0.25 mV is an error. At 2 GHz
the pins still carry part of the last kick at the edge, so the overdrive that they see is printed as
well."""

import numpy as np

from record import MeasureError, at, crossings, decisions, main, read, search, supply

BITS = 10
SETTLE = 2
TOLERANCE_MV = 0.25


def measure(path):
    record = read(path, ["clk", "vin", "source", "d", "phase", "target", "vdd"])
    vdd = supply(record)
    time = record["time"]
    edges = crossings(time, record["clk"], vdd / 2)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising clock edges")
    phase = np.rint(at(time, record["phase"], edges))
    timed = np.nonzero(phase >= 3)[0]
    if not len(timed) or np.any(np.diff(timed) != 1) or timed[-1] != len(edges) - 1:
        raise MeasureError("the timed decisions are not one run of edges at the end of the record")
    searched = edges[:timed[0]]
    if len(searched) < 3:
        raise MeasureError("no search before the timed decisions")
    inputs = at(time, record["vin"], edges)
    levels = at(time, record["source"], edges)
    sources = levels[:timed[0]]
    decided = decisions(record, "d", searched, float(np.median(np.diff(searched))), vdd)
    thresholds = {}
    for history in (0, 1):
        value, edge = search(inputs[:timed[0]], decided, phase[:timed[0]] == history + 1, history, BITS, sources)
        if edge:
            raise MeasureError(f"the threshold after a {history} lies at the search window's edge")
        thresholds[history] = value

    # the last edge only closes the cycle before it
    period = float(np.median(np.diff(edges[timed])))
    rises = crossings(time, record["d"], vdd / 2, rising=True)
    falls = crossings(time, record["d"], vdd / 2, rising=False)
    delays, overdrives, missed = {"rise": [], "fall": []}, {"rise": [], "fall": []}, 0
    at_pins = []
    for index in timed[SETTLE:-1]:
        edge, following = edges[index], edges[index + 1]
        kind = "rise" if phase[index] == 3 else "fall"
        if phase[index - 1] == phase[index]:
            raise MeasureError("two timed decisions of the same kind follow each other")
        sign = 1 if kind == "rise" else -1
        threshold = thresholds[0] if kind == "rise" else thresholds[1]
        overdrives[kind].append(sign * (levels[index] - threshold) * 1e3)
        at_pins.append(sign * (inputs[index] - threshold) * 1e3)
        before = at(time, record["d"], edge) / vdd
        wanted = rises if kind == "rise" else falls
        cross = wanted[(wanted > edge) & (wanted < following)]
        if (before > 0.1 if kind == "rise" else before < 0.9) or not len(cross):
            missed += 1
            continue
        delays[kind].append(cross[0] - edge)
    if not overdrives["rise"] or not overdrives["fall"]:
        raise MeasureError("too few timed decisions of each kind")
    wanted = float(np.median(record["target"])) * 1e3
    worst_overdrive = max((value for values in overdrives.values() for value in values),
                          key=lambda value: abs(value - wanted))
    if abs(worst_overdrive - wanted) > TOLERANCE_MV:
        raise MeasureError(f"an overdrive of {worst_overdrive:.3g} mV past the threshold, not {wanted:.3g} mV")
    rise = max(delays["rise"], default=period) * 1e12
    fall = max(delays["fall"], default=period) * 1e12
    worst = max(rise, fall)
    if missed:
        print(f"note: D did not follow the input in {missed} timed cycles; the delay is at least a period")
        worst = period * 1e12
    return {
        "delay_ps": worst,
        "rise_ps": rise,
        "fall_ps": fall,
        "threshold_after0_mv": thresholds[0] * 1e3,
        "threshold_after1_mv": thresholds[1] * 1e3,
        "overdrive_min_mv": min(min(values) for values in overdrives.values()),
        "overdrive_pins_min_mv": min(at_pins),
    }


if __name__ == "__main__":
    main(measure)
