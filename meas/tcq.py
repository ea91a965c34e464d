"""Clock to D: from each rising clock edge at the slice's pin to the first crossing of D within that
cycle, both at half the supply. The bench alternates the input, so D toggles every cycle. The figure
is the worse edge; a cycle in which D does not cross, or an edge of D that never comes, makes the
figure a whole period, a lower bound that fails any limit below it."""

from record import MeasureError, clock_edges, crossings, main, read, supply

SETTLE = 3


def measure(path):
    record = read(path, ["clk", "d", "vdd"])
    vdd = supply(record)
    edges, period = clock_edges(record, vdd)
    if len(edges) < SETTLE + 2:
        raise MeasureError(f"{len(edges)} clock edges; the first {SETTLE} only settle the bench")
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
    rise = max(delays["rise"], default=period) * 1e12
    fall = max(delays["fall"], default=period) * 1e12
    worst = max(rise, fall)
    if missed:
        print(f"note: D did not cross in {missed} cycles; the delay is at least a period")
        worst = period * 1e12
    return {"delay_ps": worst, "rise_ps": rise, "fall_ps": fall}


if __name__ == "__main__":
    main(measure)
