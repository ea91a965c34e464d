"""Outer threshold error against reference amplitude, for the datasheet: each corner at 50, 100 and
200 mV from the recorded run of thr at the four corners, checked against the worst and least that
the sign-off run printed, the 200 mV spread over ten seeds at ss_cold and ff_hot, and the
specification's allowance of 2 mV + 0.02 Vref.
Usage: thr_error.py SIGNOFF_PRINTOUT THR_CORNERS THR_SEEDS OUT.png"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VREFS = (50, 100, 200)
# signoff's table: | row | limit | worst | unit | where | least | greatest | status |
ROW = re.compile(r"^\| Outer thresholds after calibration, worst \\\|error\\\| from \+-2/3 of a (\d+) mV reference"
                 r"[^|]*\| [^|]* \| ([0-9.]+) \| mV \| (\w+) vref=[0-9.]+ \| ([0-9.]+) \| ([0-9.]+) \|")
# the table keeps five figures, and a rerun of one point (ss_cold, 50 mV) came out 0.6 uV off it
AGREE_MV = 0.001


def signoff_rows(path):
    rows = {}
    for line in open(path):
        match = ROW.match(line)
        if match:
            vref, worst, corner, least, _ = match.groups()
            rows[int(vref)] = (float(worst), corner, float(least))
    if sorted(rows) != list(VREFS):
        sys.exit(f"{path}: outer_threshold rows for 50, 100 and 200 mV not all found ({sorted(rows)})")
    return rows


def errors(path, pattern, keys, failures=None):
    """The err_mv of each run in a recorded run's file, by the groups of pattern. A run that failed
    stops the script, unless failures (a dict) is given, which then counts them by key."""
    found, key = {}, None
    for line in open(path):
        match = re.match(pattern, line)
        if match:
            key = match.groups()
        elif key and line.strip().startswith("failed"):
            if failures is None:
                sys.exit(f"{path}: {key} failed: {line.strip()}")
            failures[key] = failures.get(key, 0) + 1
            key = None
        elif key and line.strip().startswith("err_mv = "):
            found.setdefault(key, []).append(float(line.split("=")[1]))
            key = None
    if sorted(found) != sorted(keys):
        sys.exit(f"{path}: expected runs {sorted(keys)}, read {sorted(found)}")
    return found


def heading(path):
    """A recorded run's first line, which names its target and date."""
    return open(path).readline().strip()


def ci_run(path):
    """The run that the sign-off printout came from, as its first line names it."""
    match = re.search(r"the (CI run of [^(]*UTC)", open(path).readline())
    if not match:
        sys.exit(f"{path}: the first line names no CI run")
    return match.group(1)


def main(printout, corners_run, seeds_run, out):
    rows = signoff_rows(printout)
    corners = errors(corners_run, r"^thr_corner_(\w+?)_(\d+)mv: ", [(c, str(v)) for c in CORNERS for v in VREFS])
    failed = {}
    seeds = errors(seeds_run, r"^thr_seed_(ss_cold|ff_hot)_\d+: .* vref=0\.2 ", [("ss_cold",), ("ff_hot",)], failed)
    for vref in VREFS:
        values = {corner: corners[(corner, str(vref))][0] for corner in CORNERS}
        worst, corner, least = rows[vref]
        if (abs(max(values.values()) - worst) > AGREE_MV or abs(min(values.values()) - least) > AGREE_MV
                or max(values, key=values.get) != corner):
            sys.exit(f"{vref} mV: the recorded run ({values}) does not give the sign-off run's "
                     f"worst {worst} at {corner} and least {least}")
    if any(len(values) + failed.get(key, 0) != 10 for key, values in seeds.items()):
        sys.exit(f"{seeds_run}: expected ten seeds at ss_cold and at ff_hot")

    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.plot(VREFS, [2 + 0.02 * v for v in VREFS], "k--", lw=1, label="limit, 2 mV + 0.02 Vref")
    colours = {"tt": "C0", "ss_cold": "C1", "ss_hot": "C2", "ff_hot": "C3"}
    for corner in CORNERS:
        axes.plot(VREFS, [corners[(corner, str(v))][0] for v in VREFS], "o-", ms=4, color=colours[corner],
                  label=corner)
    for offset, corner in zip((-6, 6), ("ss_cold", "ff_hot")):
        values = seeds[(corner,)]
        read = f"{len(values)} of 10 seeds" if len(values) < 10 else "10 seeds"
        axes.plot([200 + offset] * len(values), values, "x", ms=4, color=colours[corner],
                  label=f"{corner}, {read}")

    axes.set_xlabel("reference amplitude Vref (mV, differential peak)")
    axes.set_ylabel("outer threshold |error| (mV)")
    axes.set_xlim(30, 220)
    axes.set_ylim(0, 7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.set_title(f"transistors, drawn core extracted\ncorners: {heading(corners_run)},\nchecked against the "
                   f"{ci_run(printout)}\nseeds: {heading(seeds_run)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
