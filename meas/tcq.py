"""Clock to D: from each rising clock edge at the slice's pin to the first crossing of D within that
cycle, both at half the supply. The bench alternates the input, so D toggles every cycle. The figure
is the worse edge; a cycle in which D does not cross makes the figure a whole period."""

import numpy as np

from record import MeasureError, clock_edges, crossings, main, read, supply

SETTLE = 3


def measure(path):
    record = read(path, ["clk", "d", "vdd"])
    vdd = supply(record)
    edges, period = clock_edges(record, vdd)
    rises = crossings(record["time"], record["d"], vdd / 2, rising=True)
    falls = crossings(record["time"], record["d"], vdd / 2, rising=False)
    delays, missed = {"rise": [], "fall": []}, 0
    for edge in edges[SETTLE:-1]:
        rise = rises[(rises > edge) & (rises < edge + period)]
        fall = falls[(falls > edge) & (falls < edge + period)]
        if len(rise) and (not len(fall) or rise[0] < fall[0]):
            delays["rise"].append(rise[0] - edge)
        elif len(fall):
            delays["fall"].append(fall[0] - edge)
        else:
            missed += 1
    if not delays["rise"] or not delays["fall"]:
        raise MeasureError("the record holds no rising or no falling decision after the first cycles")
    rise, fall = max(delays["rise"]) * 1e12, max(delays["fall"]) * 1e12
    worst = max(rise, fall)
    if missed:
        print(f"note: D did not cross in {missed} cycles; the delay is at least a period")
        worst = period * 1e12
    return {"delay_ps": worst, "rise_ps": rise, "fall_ps": fall}


if __name__ == "__main__":
    main(measure)
