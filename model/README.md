# Error-and-noise model

The model describes each comparator by the input at which its decision changes. With every voltage
input-referred, differential and in mV, comparator k decides D = 1 when

    vin + n > offset + gain * vr_k + step * (code - 32) + half * H

where n is Gaussian input noise of rms `noise`, and vr_k = V(RFP) - V(RFN) is +ratio * vref for the
upper comparator, 0 for the middle one and -ratio * vref for the lower one. That right-hand side,
theta_k, is the comparator's threshold on a line of its own. The three comparators share one line
behind the source's 50 ohm, and each pulls that line toward its own threshold by `pull` times the
line's distance from it, so comparator k decides at the source at

    Theta_k = theta_k + pull * (sum over j != k of (theta_k - theta_j))

which moves the outer thresholds outward by about 3 * pull * gain * ratio * vref and leaves the
middle one in place.

The calibration search is the one in slicer_ctrl: both pairs on the common mode (the line is cut
off, so the pull plays no part), MSB first with H low, the decision in flight at each code change
discarded, eight votes a bit, the bit kept on five or more ones (a tie of four clears it), then H
high. Codes 0 and 63 are flagged as saturated. The regeneration time constant
`tau` is carried for metastability records and is not used by the thresholds.

## Parameters

Every parameter comes from simulations that the model bench runs at the corner, with the extracted
core and the schematic blocks.

| parameter | deck | how |
|---|---|---|
| offset, gain | model_blocks | thresholds with the reference pair on the upper and on the lower taps of a ladder of its own, code 32, H low: offset is their mean, gain their difference over the taps |
| ratio | model_blocks | (T5 - T1) / vref of those ladders, under the clocked slice |
| pull | model_line | two whole slicers (one line, one ladder, three slices each) at code 32 with H low, one searched at its upper threshold and one at its lower: how far the outer thresholds sit beyond offset +- gain * taps |
| step | model_blocks | threshold at code 0 against the offset, over 32 codes |
| half | model_blocks | threshold at code 32 with H high, less the offset |
| noise | noise | the project's .noise estimate of one slice while it integrates |
| tau | model_regen | decision delays at 4 mV and 40 mV past the offset: their difference over ln 10 |

Each block deck finds its thresholds by bench searches in one transient (benches/search.spice):
after two idle periods the input moves by s0 / 2^n against decision n, so the slice is never driven
by the calibration logic and its trim code is set by the bench.

## Agreement with the transistors

The bench then simulates the whole slicer as it is built (spice/slicer.spice: one line and one
ladder, each behind 50 ohm a side, and three slices) at vref = 100 mV, at the codes that the model's
noise-free search gives, with H high. A harness in Icarus (benches/model_harness.sv) runs six
interleaved 5-bit searches by 0.1875 mV about the model's thresholds, each comparator after a 0 and
after a 1 (every trial behind a conditioning symbol at +-vref), and meas/model_slicer.py reads them. The bench prints both sets of thresholds and the
worst of the six differences as thr_diff_mv (row model_threshold). The model has no memory of the
last decision, so it is held to both. It also takes the offset seen during calibration as the
offset in use: the shift between the two modes (kickback behind different source impedances) is
measured by the cal bench and is not in the model.

## Records

`python3 model/records.py doc PARAMETERS.json ...` reads the parameter files that the bench writes
and plots the residual offset over 20000 parts a corner (untrimmed offsets Gaussian with the sigma
of the recorded cal runs, noise in every vote) and the PAM4 symbol error ratio against eye amplitude
with vref equal to the outer level, with the line's pull. Both plots are the model's.
