"""The model bench: block decks at the corner, the model built from them, and the slicer's three
slices on their ladder at the codes that the model's search gives, against the model's thresholds."""

import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks
import slicer_model as model

VREF_MV = 100.0
# the transistors' searches: first step and steps; the deck prints their reach, about +-1.9 s0
SLICER_S0_MV = 12.0
SLICER_STEPS = 8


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

    # the model
    comparator, ladder = model.from_blocks(blocks, noise_mv, model.tau_from_delays(small_ps, large_ps))
    comparators = [comparator] * 3
    searched = model.calibrate(comparators)
    codes = [code for code, _ in searched]
    model_mv = model.thresholds(comparators, ladder, VREF_MV, codes)

    # the transistors at the same codes
    params = {"vref": VREF_MV * 1e-3, "s0": f"{SLICER_S0_MV}m", "steps": SLICER_STEPS, "ratio": f"{ladder.ratio:.6f}"}
    for index in range(3):
        params[f"code{index}"] = codes[index]
        params[f"guess{index}"] = f"{model_mv[index] * 1e-3:.6g}"
    slicer = decks.run("model_slicer.sp", folder / "slicer", params)
    *transistors_mv, window = decks.need(slicer, ["slicer_thr0_mv", "slicer_thr1_mv", "slicer_thr2_mv", "slicer_reach_mv"],
                                   "model_slicer.sp")
    outside = [index for index in range(3) if abs(transistors_mv[index] - model_mv[index]) >= window - 0.05]
    difference = model.worst_difference(model_mv, transistors_mv)
    seconds = time.monotonic() - started

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER"), "vref_mv": VREF_MV,
        "offset_mv": comparator.offset_mv, "gain": comparator.gain, "step_mv": comparator.step_mv,
        "half_mv": comparator.half_mv, "noise_mv": comparator.noise_mv, "tau_ps": comparator.tau_ps,
        "ladder_ratio": ladder.ratio, "codes": codes, "saturated": [flag for _, flag in searched],
        "model_thresholds_mv": model_mv, "transistor_thresholds_mv": transistors_mv,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    print("model parameters, from the block decks at this corner (schematic blocks, extracted core):")
    print(f"  offset {comparator.offset_mv:.3f} mV at code 32, H low; reference-pair gain {comparator.gain:.4f}")
    print(f"  trim step {comparator.step_mv:.4f} mV, reach {comparator.reach_mv():.2f} mV, half-step unit {comparator.half_mv:.3f} mV")
    print(f"  input noise {comparator.noise_mv:.3f} mV rms (.noise estimate); regeneration tau {comparator.tau_ps:.1f} ps")
    print(f"  ladder ratio (T5 - T1) / vref {ladder.ratio:.5f}, under one clocked slice")
    print(f"model search (noise-free): codes {codes[2]} {codes[1]} {codes[0]} (upper, middle, lower)")
    for index in (2, 1, 0):
        print(f"  comparator {index}: model {model_mv[index]:.3f} mV, transistors {transistors_mv[index]:.3f} mV, "
              f"difference {model_mv[index] - transistors_mv[index]:+.3f} mV")
    for index in outside:
        print(f"  comparator {index}: the transistors' search ended at its reach (+-{window:.2f} mV about the model), "
              f"so the difference is at least the figure printed")
    print(f"bench time {seconds:.1f} s")
    print("worst |model - transistors| over the three comparators, mV:")
    print(f"thr_diff_mv = {difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, ValueError, OSError, decks.subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
