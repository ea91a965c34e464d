"""Clock to D against input overdrive at tt and ss_cold, for the datasheet, from the recorded run of
tcq with the drawn core extracted (make tcq-overdrive), with the specification's 450 ps at 5 mV. A run in which D never
crossed gives no point and is named on the plot.
Usage: tcq_overdrive.py TCQ_OVERDRIVE_RUN OUT.png"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

RUN = re.compile(r"^tcq_overdrive_(tt|ss_cold)_(\d+)mv: ")


def read(path):
    runs, key = {}, None
    for line in open(path):
        match = RUN.match(line)
        if match:
            key = (match.group(1), int(match.group(2)))
            runs[key] = {"notes": []}
        elif key and line.startswith("  "):
            text = line.strip()
            if text.startswith("failed"):
                sys.exit(f"{path}: {key[0]} at {key[1]} mV failed: {text}")
            if text.startswith("note:"):
                runs[key]["notes"].append(text)
            elif " = " in text:
                name, value = text.split(" = ")
                runs[key][name] = float(value)
    if not runs or any("delay_ps" not in run for run in runs.values()):
        sys.exit(f"{path}: no run, or a run without delay_ps")
    return runs


def main(path, out):
    runs = read(path)
    made = re.search(r"(\d{4}-\d\d-\d\d \d\d:\d\d UTC)", open(path).readline())
    if not made:
        sys.exit(f"{path}: the first line gives no date of the run")
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    missing = []
    for corner, colour in (("tt", "C0"), ("ss_cold", "C3")):
        points = sorted((od, run["delay_ps"]) for (name, od), run in runs.items()
                        if name == corner and not run["notes"])
        missing += [f"{corner} {od} mV" for (name, od), run in sorted(runs.items()) if name == corner and run["notes"]]
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", color=colour, label=corner)
    axes.plot([5], [450], "k_", ms=14, mew=2, label="limit at 5 mV, 450 ps")
    if missing:
        axes.text(0.98, 0.96, "D did not toggle: " + ", ".join(missing), transform=axes.transAxes,
                  ha="right", va="top", fontsize=7)
    axes.set_xscale("log")
    axes.set_xticks([1, 2, 5, 10, 20, 50], ["1", "2", "5", "10", "20", "50"])
    axes.set_xlabel("overdrive (mV, differential)")
    axes.set_ylabel("clock to D, worse edge (ps)")
    axes.grid(alpha=0.3)
    axes.set_ylim(150, 700)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("one slice, drawn core extracted, overdrive past the slice's own thresholds:\n"
                   f"recorded run make tcq-overdrive, {made.group(1)}", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
