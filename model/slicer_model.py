"""Error-and-noise model of the slicer: three comparators on the ladder, the calibration search as
slicer_ctrl runs it, and the decisions that follow.

Every voltage is in mV, input-referred and differential. Comparator k decides D = 1 when

    vin + n > theta_k = offset_k + gain_k * vr_k + step_k * (code_k - 32) + half_k * H

with n the input-referred noise (Gaussian, sigma noise_k) and vr_k = V(RFP) - V(RFN) from the ladder,
+ratio * vref for the upper comparator, 0 for the middle one and -ratio * vref for the lower one.

The three comparators share one line behind the source's 50 ohm. Each pulls the line toward its own
threshold, by pull times the line's distance from it, so that comparator k decides at the source at

    Theta_k = theta_k + pull * sum over j != k of (theta_k - theta_j)

which moves the outer thresholds outward and leaves the middle one where it is.
"""

from dataclasses import dataclass, replace
from math import erf, log, sqrt

import numpy as np

BITS = 6
MID_CODE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
VOTES = 8
SIGNS = {2: 1.0, 1: 0.0, 0: -1.0}


@dataclass(frozen=True)
class Comparator:
    offset_mv: float
    gain: float
    step_mv: float
    half_mv: float
    noise_mv: float
    tau_ps: float

    def threshold(self, reference_mv, code, half):
        return self.offset_mv + self.gain * reference_mv + self.step_mv * (code - MID_CODE) + self.half_mv * half

    def reach_mv(self):
        return self.step_mv * MID_CODE


@dataclass(frozen=True)
class Ladder:
    ratio: float

    def reference_mv(self, index, vref_mv):
        return SIGNS[index] * self.ratio * vref_mv


@dataclass(frozen=True)
class Line:
    pull: float

    def at_source(self, own_mv):
        return [theta + self.pull * sum(theta - other for other in own_mv) for theta in own_mv]


def phi(x):
    return 0.5 * (1.0 + erf(x / sqrt(2.0)))


def probability_high(theta_mv, vin_mv, noise_mv):
    """P(D = 1) for one decision; without noise a decision exactly at the threshold reads 0."""
    if noise_mv <= 0:
        return 1.0 if vin_mv > theta_mv else 0.0
    return phi((vin_mv - theta_mv) / noise_mv)


def search(comparator, rng=None):
    """The calibration search of slicer_ctrl on one comparator, both pairs on the common mode.

    MSB first, H low; the decision in flight at each code change is discarded (it was made at the
    previous code and so is not drawn here), VOTES decisions are counted, and the bit stays only if
    more than half are 1: a tie clears it. Without rng the votes are noise-free. Returns the code
    and whether it is saturated (0 or 63)."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        theta = comparator.threshold(0.0, trial, 0)
        if rng is None:
            ones = VOTES if probability_high(theta, 0.0, 0.0) > 0.5 else 0
        else:
            ones = rng.binomial(VOTES, probability_high(theta, 0.0, comparator.noise_mv))
        if ones > VOTES // 2:
            code = trial
    return code, code in (0, TOP_CODE)


def calibrate(comparators, rng=None):
    return [search(comparator, rng) for comparator in comparators]


def thresholds(comparators, ladder, vref_mv, codes, line=Line(0.0)):
    """Thresholds in use after calibration (H high) at the source of the shared line, index 0 the lower
    comparator."""
    own = [comparator.threshold(ladder.reference_mv(index, vref_mv), code, 1)
           for index, (comparator, code) in enumerate(zip(comparators, codes))]
    return line.at_source(own)


def worst_difference(model_mv, transistors_mv):
    if len(model_mv) != len(transistors_mv) or not model_mv:
        raise ValueError("the model and the transistors give different numbers of thresholds")
    return max(abs(a - b) for a, b in zip(model_mv, transistors_mv))


def tau_from_delays(small_ps, large_ps, ratio=10.0):
    """A decision that resolves an input ratio times smaller takes tau * ln(ratio) longer."""
    return (small_ps - large_ps) / log(ratio)


def from_blocks(blocks, noise_mv, tau_ps):
    """One comparator and the ladder from the block bench: thresholds with the reference pair on the
    upper and on the lower taps of a ladder of its own (code 32, H low), at code 0, and at code 32 with
    H high, the last two with no reference. The taps are read under the clocked slice's load."""
    taps = blocks["blocks_taps_pos_mv"] + blocks["blocks_taps_neg_mv"]
    vref = blocks["blocks_vref_mv"]
    if not (taps > 0 and vref > 0):
        raise ValueError(f"block bench taps {taps / 2} mV and vref {vref} mV")
    upper = blocks["blocks_thr_pos_mv"]
    lower = blocks["blocks_thr_neg_mv"]
    offset = 0.5 * (upper + lower)
    gain = (upper - lower) / taps
    step = (offset - blocks["blocks_thr_code0_mv"]) / MID_CODE
    half = blocks["blocks_thr_half_mv"] - offset
    return Comparator(offset, gain, step, half, noise_mv, tau_ps), Ladder(0.5 * taps / vref)


def line_from_block(line, comparator):
    """The line's pull from the line block: two whole slicers at code 32 with H low, one searched at its
    upper threshold and one at its lower, each on a line and a ladder of its own. Each slicer's own
    thresholds are offset and offset +- gain * taps, so the outer ones sum to 3 * gain * taps away from
    the other two; the pull is what moves them further apart than 2 * gain * taps."""
    taps = line["line_taps_upper_mv"] + line["line_taps_lower_mv"]
    if not taps > 0 or not comparator.gain > 0:
        raise ValueError(f"line block taps {taps / 2} mV, gain {comparator.gain}")
    spread = line["line_thr_upper_mv"] - line["line_thr_lower_mv"]
    return Line((spread - comparator.gain * taps) / (3 * comparator.gain * taps))


# records too long for the bench

def residuals(comparator, offset_sigma_mv, parts, seed=1):
    """Residual offset (mV, the threshold at vr = 0 in use) over parts whose untrimmed offsets are
    Gaussian, with the noise of the comparator in every vote."""
    rng = np.random.default_rng(seed)
    values = np.empty(parts)
    saturated = 0
    for part in range(parts):
        sample = replace(comparator, offset_mv=comparator.offset_mv + rng.normal(0.0, offset_sigma_mv))
        code, flag = search(sample, rng)
        saturated += flag
        values[part] = sample.threshold(0.0, code, 1)
    return values, saturated


def symbol_error_ratio(thresholds_mv, amplitude_mv, noise_mv):
    """PAM4 at levels -A, -A/3, A/3, A with equal probability, Gaussian noise at the comparators."""
    levels = amplitude_mv * np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])
    edges = [-np.inf] + sorted(thresholds_mv) + [np.inf]
    errors = 0.0
    for symbol, level in enumerate(levels):
        low, high = edges[symbol], edges[symbol + 1]
        inside = phi((high - level) / noise_mv) - phi((low - level) / noise_mv)
        errors += 1.0 - inside
    return errors / len(levels)
