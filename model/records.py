"""Records too long for CI, from the model: residual offset over many parts and symbol error ratio
against eye amplitude, one curve per corner. Reads the parameter files that the model bench writes
(build/signoff/.../model/CORNER/model_parameters.json) and writes two plots.

    python3 model/records.py OUTFOLDER PARAMETERS.json [PARAMETERS.json ...]
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_model as model

# untrimmed offset sigma over 10 seeds, one slice, transistors: the stretch rows untrimmed_sigma_*
# of the CI run of 2026-12-27 14:11 UTC
OFFSET_SIGMA_MV = {"tt": 4.236, "ss_cold": 4.036, "ss_hot": 4.679, "ff_hot": 5.331}
PARTS = 20000
SEED = 1


def load(path):
    data = json.loads(Path(path).read_text())
    names = ["corner", "offset_mv", "gain", "step_mv", "half_mv", "noise_mv", "tau_ps", "ladder_ratio", "line_pull",
             "codes"]
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: no " + ", ".join(missing))
    comparator = model.Comparator(data["offset_mv"], data["gain"], data["step_mv"], data["half_mv"],
                                  data["noise_mv"], data["tau_ps"])
    return data["corner"], comparator, model.Ladder(data["ladder_ratio"]), model.Line(data["line_pull"]), data["codes"]


def residual_plot(corners, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    bins = np.linspace(-2.5, 2.5, 101)
    lines = []
    for corner, comparator, _, _, _ in corners:
        values, saturated = model.residuals(comparator, OFFSET_SIGMA_MV[corner], PARTS, SEED)
        axes.hist(values, bins=bins, histtype="step", label=f"{corner}")
        lines.append(f"{corner}: sigma {np.std(values):.3f} mV, worst {np.max(np.abs(values)):.2f} mV, "
                     f"saturated {saturated} of {PARTS}")
    axes.axvline(-2.0, color="grey", linestyle=":")
    axes.axvline(2.0, color="grey", linestyle=":")
    axes.set_xlabel("residual offset after calibration (mV)")
    axes.set_ylabel(f"parts of {PARTS}")
    axes.set_title("Model (bench parameters per corner): residual offset, noise in every vote", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return lines


def ser_plot(corners, out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    amplitudes = np.linspace(1.0, 30.0, 117)
    lines = []
    for corner, comparator, ladder, line, codes in corners:
        ratios = []
        for amplitude in amplitudes:
            # the reference follows the eye: vref is the outer level
            thresholds = model.thresholds([comparator] * 3, ladder, amplitude, codes, line)
            ratios.append(model.symbol_error_ratio(thresholds, amplitude, comparator.noise_mv))
        ratios = np.maximum(np.array(ratios), 1e-30)
        axes.semilogy(amplitudes, ratios, label=corner)
        below = amplitudes[np.argmax(ratios < 1e-12)] if np.any(ratios < 1e-12) else float("nan")
        lines.append(f"{corner}: SER below 1e-12 from {below:.1f} mV")
    axes.set_ylim(1e-15, 1.0)
    axes.set_xlabel("eye amplitude, outer level (mV, differential peak; vref equal to it)")
    axes.set_ylabel("symbol error ratio")
    axes.set_title("Model (bench parameters per corner): PAM4 symbol error ratio, nominal part", fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return lines


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    out = Path(argv[1])
    corners = [load(path) for path in argv[2:]]
    for line in residual_plot(corners, out / "model_residuals.png") + ser_plot(corners, out / "model_ser.png"):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
