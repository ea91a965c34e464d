"""The model bench: block decks at the corner, the model built from them, and the whole slicer (one
line, one ladder, three slices) at the codes that the model's search gives, against the model's
thresholds."""

import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

import decks
import model_slicer
import slicer_model as model
from record import MeasureError

VREF_MV = 100.0
# the slicer's searches: 5 bits by lsb about the model's thresholds, so trials reach +-15 lsb
SLICER_LSB_MV = 0.1875
SLICER_REACH_MV = 15 * SLICER_LSB_MV
OUTPUTS = ("d0", "d1", "d2")


def main():
    paths = decks.environment()
    folder = paths["SIGNOFF_DIR"]
    started = time.monotonic()

    # block benches
    blocks = decks.run("model_blocks.sp", folder / "blocks", {"vref": VREF_MV * 1e-3, "s0": "24m", "steps": 9})
    decks.need(blocks, ["blocks_thr_pos_mv", "blocks_thr_neg_mv", "blocks_thr_code0_mv", "blocks_thr_half_mv",
                        "blocks_taps_pos_mv", "blocks_taps_neg_mv", "blocks_vref_mv", "blocks_reach_mv"],
                "model_blocks.sp")
    guesses = {"blocks_thr_pos_mv": 2 * VREF_MV / 3, "blocks_thr_neg_mv": -2 * VREF_MV / 3,
               "blocks_thr_code0_mv": 0.0, "blocks_thr_half_mv": 0.0}
    for name, guess in guesses.items():
        if abs(blocks[name] - guess) >= blocks["blocks_reach_mv"] - 0.05:
            raise decks.DeckError(f"model_blocks.sp: {name} ended at the edge of its search, {blocks[name]:.2f} mV")
    noise = decks.run("noise.sp", folder / "noise", {"vref": VREF_MV * 1e-3})
    (noise_mv,) = decks.need(noise, ["vn_rms_mv"], "noise.sp")
    offset_mv = 0.5 * (blocks["blocks_thr_pos_mv"] + blocks["blocks_thr_neg_mv"])
    regen = decks.run("model_regen.sp", folder / "regen", {"offset": f"{offset_mv * 1e-3:.6g}"})
    small_ps, large_ps = decks.need(regen, ["regen_delay_small_ps", "regen_delay_large_ps"], "model_regen.sp")

    comparator, ladder = model.from_blocks(blocks, noise_mv, model.tau_from_delays(small_ps, large_ps))

    # the line block, searched about the thresholds that the comparator has on a line of its own
    own_mv = {side: comparator.threshold(ladder.reference_mv(index, VREF_MV), model.MID_CODE, 0)
              for side, index in (("upper", 2), ("lower", 0))}
    line_figures = decks.run("model_line.sp", folder / "line", {
        "vref": VREF_MV * 1e-3, "ratio": f"{ladder.ratio:.6f}",
        "guessu": f"{own_mv['upper'] * 1e-3:.6g}", "guessl": f"{own_mv['lower'] * 1e-3:.6g}"})
    decks.need(line_figures, ["line_thr_upper_mv", "line_thr_lower_mv", "line_taps_upper_mv", "line_taps_lower_mv",
                              "line_reach_mv"], "model_line.sp")
    for side, guess in own_mv.items():
        if abs(line_figures[f"line_thr_{side}_mv"] - guess) >= line_figures["line_reach_mv"] - 0.05:
            raise decks.DeckError(f"model_line.sp: the {side} threshold ended at the edge of its search, "
                                  f"{line_figures[f'line_thr_{side}_mv']:.2f} mV")
    line = model.line_from_block(line_figures, comparator)

    # the model
    comparators = [comparator] * 3
    searched = model.calibrate(comparators)
    codes = [code for code, _ in searched]
    model_mv = model.thresholds(comparators, ladder, VREF_MV, codes, line)

    # the whole slicer at the same codes, each threshold after a 0 and after a 1
    params = {"vref": VREF_MV * 1e-3, "lsb": f"{SLICER_LSB_MV}m", "ratio": f"{ladder.ratio:.6f}"}
    for index in range(3):
        params[f"code{index}"] = codes[index]
        params[f"guess{index}"] = f"{model_mv[index] * 1e-3:.6g}"
    decks.run("model_slicer.sp", folder / "slicer", params)
    found = model_slicer.measure(folder / "slicer" / "record.txt")
    transistors_mv = [[found[f"{output}_after{history}_mv"] for history in (0, 1)] for output in OUTPUTS]
    outside = [index for index in range(3)
               if any(abs(value - model_mv[index]) >= SLICER_REACH_MV - 0.05 for value in transistors_mv[index])]
    difference = model.worst_difference([model_mv[index] for index in range(3) for _ in (0, 1)],
                                        [value for pair in transistors_mv for value in pair])
    seconds = time.monotonic() - started

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vref_mv": VREF_MV,
        "offset_mv": comparator.offset_mv, "gain": comparator.gain, "step_mv": comparator.step_mv,
        "half_mv": comparator.half_mv, "noise_mv": comparator.noise_mv, "tau_ps": comparator.tau_ps,
        "ladder_ratio": ladder.ratio, "line_pull": line.pull, "codes": codes, "saturated": [flag for _, flag in searched],
        "model_thresholds_mv": model_mv, "transistor_thresholds_after0_after1_mv": transistors_mv,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    print("model parameters, from the block decks at this corner (schematic blocks, extracted core):")
    print(f"  offset {comparator.offset_mv:.3f} mV at code 32, H low; reference-pair gain {comparator.gain:.4f}")
    print(f"  trim step {comparator.step_mv:.4f} mV, reach {comparator.reach_mv():.2f} mV, half-step unit {comparator.half_mv:.3f} mV")
    print(f"  input noise {comparator.noise_mv:.3f} mV rms (.noise estimate); regeneration tau {comparator.tau_ps:.1f} ps")
    print(f"  ladder ratio (T5 - T1) / vref {ladder.ratio:.5f}, under one clocked slice")
    print(f"  line pull {line.pull:.5f} of each other comparator's distance, from outer thresholds "
          f"{line_figures['line_thr_upper_mv']:.3f} and {line_figures['line_thr_lower_mv']:.3f} mV with three slices on "
          f"one line (own-line {own_mv['upper']:.3f} and {own_mv['lower']:.3f} mV)")
    print(f"model search (noise-free): codes {codes[2]} {codes[1]} {codes[0]} (upper, middle, lower)")
    print("whole slicer at those codes, H high, vref 100 mV through 50 ohm, one line through 50 ohm:")
    for index in (2, 1, 0):
        after0, after1 = transistors_mv[index]
        print(f"  comparator {index}: model {model_mv[index]:.3f} mV, transistors {after0:.3f} mV after a 0 and "
              f"{after1:.3f} mV after a 1, differences {model_mv[index] - after0:+.3f} and {model_mv[index] - after1:+.3f} mV")
    for index in outside:
        print(f"  comparator {index}: a search ended at its reach (+-{SLICER_REACH_MV:.2f} mV about the model), "
              f"so the difference is at least the figure printed")
    print(f"bench time {seconds:.1f} s")
    print("worst |model - transistors| over the three comparators, mV:")
    print(f"thr_diff_mv = {difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, MeasureError, ValueError, OSError, decks.subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
