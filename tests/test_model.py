import sys
from math import erfc, sqrt
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import decks
import slicer_model as model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def comparator(offset=0.0, gain=1.0, step=1.0, half=0.5, noise=0.0):
    return model.Comparator(offset, gain, step, half, noise, 20.0)


def blocks(pos=66.7, neg=-66.7, code0=-32.0, half=0.5, taps=66.7, vref=100.05):
    return {"blocks_thr_pos_mv": pos, "blocks_thr_neg_mv": neg, "blocks_thr_code0_mv": code0,
            "blocks_thr_half_mv": half, "blocks_taps_pos_mv": taps, "blocks_taps_neg_mv": taps,
            "blocks_vref_mv": vref}


# parameters from the block bench

@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_offset_of_known_sign_and_size(offset):
    found, ladder = model.from_blocks(blocks(66.7 + offset, -66.7 + offset, -32.0 + offset, 0.5 + offset), 0.6, 20.0)
    assert found.offset_mv == pytest.approx(offset, abs=1e-9)
    assert found.gain == pytest.approx(1.0, abs=1e-9)
    assert found.step_mv == pytest.approx(1.0, abs=1e-9)
    assert found.half_mv == pytest.approx(0.5, abs=1e-9)


def test_gain_mismatch_moves_the_outer_thresholds_by_its_share():
    # reference pair 3% weaker: the thresholds at +-66.7 mV of taps come 2 mV nearer zero, and at
    # 100.05 mV of taps (vref 150.075 mV) 3 mV nearer
    found, ladder = model.from_blocks(blocks(64.7, -64.7), 0.6, 20.0)
    assert found.gain == pytest.approx(64.7 / 66.7, rel=1e-9)
    assert ladder.ratio == pytest.approx(2.0 / 3.0, rel=1e-9)
    upper, middle, lower = reversed(model.thresholds([found] * 3, ladder, 150.075, [32, 32, 32]))
    assert upper == pytest.approx(100.05 - 3.0 + 0.5, abs=1e-9)
    assert lower == pytest.approx(-100.05 + 3.0 + 0.5, abs=1e-9)
    assert middle == pytest.approx(0.5, abs=1e-9)


def line_block(offset, gain, taps, pull):
    return {"line_thr_upper_mv": offset + gain * taps * (1 + 3 * pull),
            "line_thr_lower_mv": offset - gain * taps * (1 + 3 * pull),
            "line_taps_upper_mv": taps, "line_taps_lower_mv": taps}


@pytest.mark.parametrize("offset, pull", [(2.0, 0.0125), (-2.0, 0.0125), (1.0, -0.004)])
def test_line_pull_from_the_line_block_whatever_the_offset(offset, pull):
    found = model.line_from_block(line_block(offset, 0.97, 66.3, pull), comparator(offset, gain=0.97))
    assert found.pull == pytest.approx(pull, abs=1e-12)


def test_line_pull_moves_the_outer_thresholds_outward_and_leaves_the_middle():
    # own thresholds -66, 0 and 66 mV: each outer one is 66 + 132 mV from the other two
    ladder = model.Ladder(0.66)
    lower, middle, upper = model.thresholds([comparator(-0.5)] * 3, ladder, 100.0, [32] * 3, model.Line(0.01))
    assert upper == pytest.approx(66.0 + 0.01 * 198.0, abs=1e-9)
    assert lower == pytest.approx(-66.0 - 0.01 * 198.0, abs=1e-9)
    assert middle == pytest.approx(0.0, abs=1e-9)
    alone = model.thresholds([comparator(-0.5)] * 3, ladder, 100.0, [32] * 3)
    assert alone == pytest.approx([-66.0, 0.0, 66.0], abs=1e-9)


def test_line_pull_moves_an_offset_middle_comparator_away_from_the_others():
    own = [-66.0, 2.0, 66.0]
    assert model.Line(0.01).at_source(own)[1] == pytest.approx(2.0 + 0.01 * (68.0 - 64.0), abs=1e-12)


def test_a_line_block_without_taps_fails():
    with pytest.raises(ValueError):
        model.line_from_block(line_block(0.0, 0.97, 0.0, 0.01), comparator(gain=0.97))


def test_trim_step_comes_from_code_zero_and_the_offset():
    found, ladder = model.from_blocks(blocks(67.7, -65.7, -24.6), 0.6, 20.0)
    assert found.offset_mv == pytest.approx(1.0)
    assert found.step_mv == pytest.approx(25.6 / 32)
    assert found.reach_mv() == pytest.approx(25.6)


def test_regeneration_time_constant_from_a_decade_of_overdrive():
    assert model.tau_from_delays(400.0, 400.0 - 30.0 * np.log(10.0)) == pytest.approx(30.0)


# the search as slicer_ctrl runs it

@pytest.mark.parametrize("offset, code", [(-10.3, 42), (10.3, 21), (0.0, 31), (-0.2, 32)])
def test_noise_free_search_truncates_to_the_code_below_zero(offset, code):
    found, saturated = model.search(comparator(offset))
    assert found == code
    assert not saturated
    residual = comparator(offset).threshold(0.0, found, 1)
    assert -0.5 <= residual <= 0.5


@pytest.mark.parametrize("offset, code", [(40.0, 0), (-40.0, 63)])
def test_search_flags_both_ends(offset, code):
    assert model.search(comparator(offset)) == (code, True)


class Votes:
    """Gives a fixed number of ones for every bit, in place of the binomial draw."""

    def __init__(self, ones):
        self.ones = ones

    def binomial(self, votes, probability):
        assert votes == model.VOTES
        return self.ones


def test_a_tie_of_four_clears_the_bit_and_five_keeps_it():
    assert model.search(comparator(), Votes(4)) == (0, True)
    assert model.search(comparator(), Votes(5)) == (63, True)


def test_noise_level_from_a_known_q_function():
    # one decision 1.5 sigma above the threshold reads 1 with probability 1 - Q(1.5)
    q = 0.5 * erfc(1.5 / sqrt(2.0))
    assert model.probability_high(0.0, 1.5, 1.0) == pytest.approx(1.0 - q, rel=1e-12)
    assert model.probability_high(0.0, -1.5, 1.0) == pytest.approx(q, rel=1e-12)
    assert q == pytest.approx(0.0668072, rel=1e-5)


def test_symbol_error_ratio_from_a_known_q_function():
    # thresholds midway, levels 10 mV from them, sigma 4 mV: inner levels err on two sides
    amplitude = 30.0
    q = 0.5 * erfc(2.5 / sqrt(2.0))
    ratio = model.symbol_error_ratio([-20.0, 0.0, 20.0], amplitude, 4.0)
    assert ratio == pytest.approx((q + 2 * q + 2 * q + q) / 4, rel=1e-9)


def test_residuals_spread_with_noise_and_stay_within_a_step_without():
    quiet, saturated = model.residuals(comparator(noise=0.0), 3.0, 400, seed=3)
    assert saturated == 0
    assert np.all(np.abs(quiet) <= 0.5 + 1e-9)
    noisy, _ = model.residuals(comparator(noise=2.0), 3.0, 400, seed=3)
    assert np.std(noisy) > np.std(quiet)


# the worst of three, whichever holds it

@pytest.mark.parametrize("model_mv, transistors_mv, worst", [
    ([-60.0, 0.0, 60.0], [-60.2, 0.1, 61.0], 1.0),
    ([-60.0, 0.0, 60.0], [-61.0, 0.1, 60.2], 1.0),
    ([-60.0, 0.3, 60.0], [-60.1, -0.6, 60.1], 0.9),
])
def test_worst_difference_in_any_order(model_mv, transistors_mv, worst):
    assert model.worst_difference(model_mv, transistors_mv) == pytest.approx(worst)
    assert model.worst_difference(transistors_mv, model_mv) == pytest.approx(worst)


# missing or garbled input

def test_missing_thresholds_fail():
    with pytest.raises(ValueError):
        model.worst_difference([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(ValueError):
        model.worst_difference([], [])


def test_a_block_bench_without_a_figure_fails():
    printed = decks.figures((CASES / "model_blocks_missing.log").read_text())
    with pytest.raises(decks.DeckError):
        decks.need(printed, ["blocks_thr_pos_mv", "blocks_thr_neg_mv", "blocks_thr_code0_mv"], "model_blocks.sp")


def test_a_garbled_figure_fails():
    with pytest.raises(decks.DeckError):
        decks.figures((CASES / "model_blocks_garbled.log").read_text())


def test_a_whole_block_log_is_read():
    printed = decks.figures((CASES / "model_blocks_missing.log").read_text())
    assert printed == {"blocks_thr_pos_mv": pytest.approx(65.30061), "blocks_thr_neg_mv": pytest.approx(-62.0496)}


def test_a_zero_reference_step_fails():
    with pytest.raises(ValueError):
        model.from_blocks(blocks(taps=0.0), 0.6, 20.0)


def test_a_deck_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(decks.DeckError):
        decks.run("model_blocks.sp", "unused")


def test_a_failed_measure_or_a_stopped_run_is_caught():
    assert decks.FAILED.search("x\n meas tran small_ready when v(d1)=0.6 rise=1 failed!\n")
    assert decks.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1.28e-08\n")
    assert not decks.FAILED.search("regen_tau_ps = 2.8e+01\n")


def test_records_refuse_a_parameter_file_without_a_parameter(tmp_path):
    import records
    broken = tmp_path / "model_parameters.json"
    broken.write_text('{"corner": "tt", "offset_mv": 1.6, "gain": 0.97}\n')
    with pytest.raises(ValueError):
        records.load(broken)
