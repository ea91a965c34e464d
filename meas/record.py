"""Records written by the benches (ngspice wrdata with one time column and vector names), and the
clock edges and decisions read from them."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The record cannot give the figure: a missing file or column, a garbled line, too few edges."""


def read(path, names):
    """{name: array} of the named columns and time. Every row must hold one number per column; lines
    that start with # are comments."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no record {path}")
    lines = [line for line in path.read_text().split("\n") if not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line names no columns")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: ragged or non-finite rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, rising or falling, by linear interpolation."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, moments):
    return np.interp(moments, time, signal)


def clock_edges(record, vdd):
    """Rising clock edges (50%) and the clock period, from the column clk."""
    edges = crossings(record["time"], record["clk"], vdd / 2)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising clock edges")
    return edges, float(np.median(np.diff(edges)))


def decisions(record, name, edges, period, vdd, guard=0.02):
    """The decision made at each edge: the output just before the next edge, as 1, 0 or -1 where it is
    not a valid logic level (an undecided comparator)."""
    level = at(record["time"], record[name], edges + period * (1 - guard)) / vdd
    return np.where(level > 0.9, 1, np.where(level < 0.1, 0, -1))


def sweep(record, column="vin"):
    """The supply, the clock edges that start a decision (the last, unfinished one dropped), the
    period, and the input (the column named) and the bench's phase (column phase) at each edge."""
    vdd = supply(record)
    edges, period = clock_edges(record, vdd)
    edges = edges[:-1]
    inputs = at(record["time"], record[column], edges)
    phase = np.rint(at(record["time"], record["phase"], edges))
    return vdd, edges, period, inputs, phase


def supply(record):
    vdd = float(np.median(record["vdd"]))
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"the supply column reads {vdd:g} V")
    return vdd


# the widest span of inputs over which trials near a threshold may still be undecided a period after
# the edge: 0.3 to 0.45 mV was seen at ss_cold on the drawn core (thr at 200 mV over ten seeds)
METASTABLE_MV = 0.5


def search(inputs, decided, chosen, history, count, sources=None):
    """The threshold from the trials of one bench search (the edges chosen), each of which must follow a
    decision equal to history (0 or 1), count of them: midway between the highest input decided 0 and the lowest
    decided 1, and whether the search ended at an edge of its window. A search that met no 1 ends on the
    top of its window and reads as its highest trial; one that met no 0 reads as its lowest, so a
    threshold outside the window reads as that edge. With sources (the bench dac's own level at each
    edge) the edge is the dac's, since the line may fall short of it at the pins.
    An undecided trial (the comparator still short of a logic level a period after the edge) lies in
    the comparator's metastable zone, so it marks the crossing: where all lie between the highest 0
    and the lowest 1, the threshold is the middle of their span (the harness reads such a trial as
    either decision and may send its search away from the crossing, which leaves the bracket wide);
    where some lie outside that bracket, the threshold is the middle of the span of the bracket and
    those trials; a search that met no 0 (or no 1) because its trials at the crossing were undecided
    reads as the middle of the span of the undecided trials, provided that all lie below its lowest 1
    (above its highest 0). A span wider than METASTABLE_MV, or undecided trials on the wrong side of a
    search with one side only, raise."""
    index = np.nonzero(chosen)[0]
    if len(index) != count:
        raise MeasureError(f"{len(index)} trials in a search of {count}")
    if index[0] == 0:
        raise MeasureError("a trial at the first edge, with no decision before it")
    before = decided[index - 1]
    if np.any(before != history):
        raise MeasureError(f"{np.sum(before != history)} of {len(index)} trials did not follow a {history}")
    values, results = inputs[index], decided[index]
    zeros, ones, undecided = values[results == 0], values[results == 1], values[results < 0]
    if not len(ones) or not len(zeros):
        if len(undecided):
            one_sided = (len(ones) and np.all(undecided < ones.min())
                         or len(zeros) and np.all(undecided > zeros.max()))
            if one_sided and np.ptp(undecided) <= METASTABLE_MV * 1e-3:
                return float((undecided.min() + undecided.max()) / 2), False
            raise MeasureError("an undecided comparator in a search that ended at its window's edge")
        levels = values if sources is None else sources[index]
        return (levels.max() if not len(ones) else levels.min()), True
    low, high = sorted((zeros.max(), ones.min()))
    outside = undecided[(undecided < low) | (undecided > high)]
    if not len(undecided):
        return (zeros.max() + ones.min()) / 2, False
    if not len(outside):
        if np.ptp(undecided) > METASTABLE_MV * 1e-3:
            raise MeasureError("undecided trials wider apart than a metastable zone")
        return float((undecided.min() + undecided.max()) / 2), False
    low, high = min(low, outside.min()), max(high, outside.max())
    if high - low > METASTABLE_MV * 1e-3:
        raise MeasureError("an undecided comparator away from the crossing")
    return float((low + high) / 2), False


def record_path(argv):
    """The record named on the command line, or record.txt in the bench's run folder."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give a record, or run under signoff (SIGNOFF_DIR)")
    return Path(folder) / "record.txt"


def main(measure):
    """Run measure(path) -> {figure: value}, print each as 'name = value', and fail loudly."""
    try:
        figures = measure(record_path(sys.argv))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
