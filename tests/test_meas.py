import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cal
import model_slicer
import pam4
import record
import residuals
import tcq
import thr
import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def figures(module, name):
    return module.measure(CASES / name)


@pytest.mark.parametrize("name, rise, fall, after0, after1", [("tcq_rise_slower.txt", 310, 190, 1.3, -0.4),
                                                              ("tcq_fall_slower.txt", 190, 310, -0.4, 1.3)])
def test_clock_to_d_takes_the_worse_edge_in_either_order(name, rise, fall, after0, after1):
    found = figures(tcq, name)
    assert found["rise_ps"] == pytest.approx(rise, abs=1)
    assert found["fall_ps"] == pytest.approx(fall, abs=1)
    assert found["delay_ps"] == pytest.approx(310, abs=1)
    assert found["threshold_after0_mv"] == pytest.approx(after0, abs=0.05)
    assert found["threshold_after1_mv"] == pytest.approx(after1, abs=0.05)
    assert found["overdrive_min_mv"] == pytest.approx(5.0, abs=0.05)


def test_clock_to_d_refuses_an_overdrive_other_than_5_mv():
    with pytest.raises(record.MeasureError, match="overdrive of 6"):
        figures(tcq, "tcq_overdrive_6mv.txt")


def test_clock_to_d_counts_from_the_rising_clock_edge(tmp_path):
    text = (CASES / "tcq_rise_slower.txt").read_text().split("\n")
    columns = text[2].split()
    clock = columns.index("clk")
    rows = [line.split() for line in text[3:] if line]
    for row in rows:
        row[clock] = f"{1.2 - float(row[clock]):.6g}"
    swapped = tmp_path / "record.txt"
    swapped.write_text("\n".join([text[2]] + [" ".join(row) for row in rows]) + "\n")
    try:
        found = tcq.measure(swapped)
    except record.MeasureError:
        return
    assert found["rise_ps"] != pytest.approx(310, abs=5)


def test_clock_to_d_reads_a_stuck_output_in_the_timed_cycles_as_a_whole_period(tmp_path):
    lines = [line for line in (CASES / "tcq_rise_slower.txt").read_text().split("\n")
             if line.strip() and not line.startswith("#")]
    header = lines[0].split()
    d, moment = header.index("d"), header.index("time")
    last_search = 0.5e-9 + 46 * 1e-9
    stuck = [lines[0]] + [" ".join("0" if index == d and float(line.split()[moment]) > last_search else value
                                   for index, value in enumerate(line.split())) for line in lines[1:]]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(stuck) + "\n")
    found = tcq.measure(path)
    assert found["delay_ps"] == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("name, after0, after1, untrimmed, shift, code", [
    ("cal_after0_worse.txt", 0.73, -0.41, -6.3, 0.5, 35),
    ("cal_after1_worse.txt", -0.41, 0.73, 4.2, 0.3, 28),
])
def test_residual_keeps_sign_and_size_and_takes_the_worse_history(name, after0, after1, untrimmed, shift, code):
    found = figures(cal, name)
    assert found["residual_after0_mv"] == pytest.approx(after0, abs=0.06)
    assert found["residual_after1_mv"] == pytest.approx(after1, abs=0.06)
    assert found["residual_mv"] == pytest.approx(0.73, abs=0.06)
    assert found["untrimmed_mv"] == pytest.approx(untrimmed, abs=0.06)
    assert found["cm_shift_mv"] == pytest.approx(shift, abs=0.1)
    assert found["code"] == code and found["h"] == 1


# sign-off's runs leave the common-mode searches out: no shift is read, and the rest is as before
def test_run_without_common_mode_search_reads_the_residual_and_no_shift():
    found = figures(cal, "cal_in_use_only.txt")
    assert found["residual_after0_mv"] == pytest.approx(-0.52, abs=0.06)
    assert found["residual_mv"] == pytest.approx(0.52, abs=0.06)
    assert found["untrimmed_mv"] == pytest.approx(2.1, abs=0.1)
    assert "cm_shift_mv" not in found and found["code"] == 30 and found["h"] == 0


def test_common_mode_trials_in_a_run_that_did_not_ask_fail(tmp_path):
    lines = (ROOT / "tests" / "cases" / "cal_after0_worse.txt").read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    common = lines[header].split().index("common")
    lines = lines[:header + 1] + [" ".join("0" if index == common else value for index, value in enumerate(line.split()))
                                  for line in lines[header + 1:]]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(record.MeasureError, match="did not ask"):
        cal.measure(path)


def test_residual_outside_the_window_reads_as_its_edge_and_fails_the_limit():
    found = figures(cal, "cal_out_of_window.txt")
    assert found["residual_after0_mv"] == pytest.approx(2.48, abs=0.01)
    assert found["residual_mv"] > 2.0


# a clipped untrimmed offset would shrink the sigma, so it fails rather than reading as the edge
def test_untrimmed_offset_outside_the_window_fails():
    with pytest.raises(record.MeasureError, match="untrimmed search ended at its window's edge"):
        figures(cal, "cal_untrimmed_out_of_window.txt")


def test_offset_beyond_the_conditioning_level_fails():
    with pytest.raises(record.MeasureError, match="did not follow a 0"):
        figures(cal, "cal_beyond_conditioning.txt")


@pytest.mark.parametrize("name, errors, worst", [
    ("thr_upper_worse.txt", (0.4, 1.3, -0.6, 0.2), 1.3),
    ("thr_lower_worse.txt", (0.6, -0.2, -1.3, 0.3), 1.3),
])
def test_outer_threshold_error_takes_the_worst_search_in_either_order(name, errors, worst):
    found = figures(thr, name)
    names = ("upper_after0_err_mv", "upper_after1_err_mv", "lower_after0_err_mv", "lower_after1_err_mv")
    for key, error in zip(names, errors):
        assert found[key] == pytest.approx(error, abs=0.06), key
    assert found["err_mv"] == pytest.approx(worst, abs=0.06)
    assert found["tap_dip_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["tap_left_mv"] == pytest.approx(2.5, abs=0.01)


def test_outer_threshold_outside_the_window_reads_as_its_edge_and_fails_the_limit():
    found = figures(thr, "thr_out_of_window.txt")
    # the window's top: trial code 127 of 7 bits by two lsb of 5 mV / 127, that is 126 lsb
    assert found["upper_after0_err_mv"] == pytest.approx(126 * 5.0 / 127, abs=0.01)
    assert found["err_mv"] > 3.0


def test_trim_reach_and_step():
    found = figures(trim, "trim_offsets.txt")
    assert found["offset_code0_mv"] == pytest.approx(-31.1, abs=0.05)
    assert found["offset_code32_mv"] == pytest.approx(0.4, abs=0.05)
    assert found["offset_code63_mv"] == pytest.approx(30.3, abs=0.05)
    assert found["half_range_mv"] == pytest.approx(29.9, abs=0.1)
    assert found["step_mv"] == pytest.approx(29.9 / 31.5, abs=0.004)


def test_trim_beyond_the_window_reads_as_its_edge():
    found = figures(trim, "trim_beyond_window.txt")
    assert found["offset_code63_mv"] == pytest.approx(81.84, abs=0.01)
    assert found["half_range_mv"] == pytest.approx(31.5, abs=0.1)


@pytest.mark.parametrize("name, offsets", [
    ("residuals_d1_worse.txt", {"d2": (0.3, -0.5), "d1": (-1.7, 0.2), "d0": (0.9, 1.1)}),
    ("residuals_d0_worse.txt", {"d2": (1.1, 0.9), "d1": (0.2, -0.5), "d0": (0.3, -1.7)}),
])
def test_slicer_residuals_keep_each_comparator_and_take_the_worst(name, offsets):
    found = figures(residuals, name)
    for output, pair in offsets.items():
        for history, value in enumerate(pair):
            assert found[f"{output}_after{history}_mv"] == pytest.approx(value, abs=0.05), (output, history)
    assert found["residual_mv"] == pytest.approx(1.7, abs=0.05)


def test_model_slicer_keeps_each_comparator_and_history():
    found = figures(model_slicer, "model_slicer_thresholds.txt")
    expected = {"d2": (67.64, 66.25), "d1": (0.42, -0.31), "d0": (-67.45, -68.84)}
    for output, pair in expected.items():
        for history, value in enumerate(pair):
            assert found[f"{output}_after{history}_mv"] == pytest.approx(value, abs=0.1), (output, history)


def test_model_slicer_threshold_outside_the_window_reads_as_its_edge():
    found = figures(model_slicer, "model_slicer_out_of_window.txt")
    # the upper search runs about 66.3 mV and reaches 15 steps of 0.1875 mV
    assert found["d2_after0_mv"] == pytest.approx(66.3 + 15 * 0.1875, abs=1e-6)
    assert found["d2_after1_mv"] == pytest.approx(66.3 + 15 * 0.1875, abs=1e-6)
    assert found["d0_after1_mv"] == pytest.approx(-66.9, abs=0.1)


def test_model_slicer_threshold_beyond_the_conditioning_level_reads_as_that_level():
    found = figures(model_slicer, "model_slicer_beyond_conditioning.txt")
    # the upper comparator gives no 1 at +100 mV, so its search after a 1 reads as +100 mV; after a 0
    # (behind -100 mV) it searches and ends at its window's top
    assert found["d2_after1_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["d2_after0_mv"] == pytest.approx(66.3 + 15 * 0.1875, abs=1e-6)
    assert found["d1_after1_mv"] == pytest.approx(-0.3, abs=0.1)


# power over each pattern's whole cycles: the records draw 4 times the alternating power in the
# stretch's first cycle and after it, so a window one cycle off misses by more than 1%
@pytest.mark.parametrize("name, errors, prbs, alternating, worse", [
    ("pam4_clean.txt", 0, 1.5, 1.8, 1.8),
    ("pam4_two_wrong.txt", 2, 1.5, 1.8, 1.8),
    ("pam4_prbs_worse.txt", 0, 1.9, 1.6, 1.9),
    ("pam4_wrong_in_stretch.txt", 3, 1.9, 1.6, 1.9),
])
def test_pam4_counts_errors_cycles_and_takes_the_worse_pattern_power(name, errors, prbs, alternating, worse):
    found = figures(pam4, name)
    assert found["errors"] == errors
    assert found["cal_cycles"] == 72
    assert found["power_prbs_mw"] == pytest.approx(prbs, rel=0.01)
    assert found["power_alternating_mw"] == pytest.approx(alternating, rel=0.01)
    assert found["power_mw"] == pytest.approx(worse, rel=0.01)


@pytest.mark.parametrize("name, message", [("pam4_no_stretch.txt", "no alternating stretch"),
                                           ("pam4_short_stretch.txt", "stretch of 10 symbols, 16 expected")])
def test_pam4_fails_a_missing_or_short_stretch(name, message):
    with pytest.raises(record.MeasureError, match=message):
        figures(pam4, name)


def test_pam4_fails_a_record_that_ends_within_the_stretch(tmp_path):
    lines = (CASES / "pam4_clean.txt").read_text().split("\n")
    # the stretch's symbols are at edges 139 to 154 of the record (0.5 ns + k ns); cut at edge 150
    cut = [line for line in lines[3:] if line and float(line.split()[0]) < 150.6e-9]
    shortened = tmp_path / "record.txt"
    shortened.write_text("\n".join(lines[2:3] + cut) + "\n")
    with pytest.raises(record.MeasureError, match="ends before the alternating stretch"):
        pam4.measure(shortened)


def test_pam4_fails_a_flagged_stretch_that_does_not_alternate(tmp_path):
    lines = (CASES / "pam4_clean.txt").read_text().split("\n")
    columns = lines[2].split()
    b0 = columns.index("b0")
    rows = [line.split() for line in lines[3:] if line]
    for row in rows:
        row[b0] = "0"
    flat = tmp_path / "record.txt"
    flat.write_text("\n".join([lines[2]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(record.MeasureError, match="does not alternate"):
        pam4.measure(flat)


def run_script(script, path):
    return subprocess.run([sys.executable, str(ROOT / "meas" / script), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("script", ["tcq.py", "trim.py", "cal.py", "thr.py", "pam4.py", "residuals.py",
                                    "model_slicer.py"])
def test_missing_record_fails(script, tmp_path):
    done = run_script(script, tmp_path / "absent.txt")
    assert done.returncode != 0 and "error:" in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("script, name", [("tcq.py", "tcq_rise_slower.txt"), ("cal.py", "cal_after0_worse.txt"),
                                          ("pam4.py", "pam4_clean.txt"), ("thr.py", "thr_upper_worse.txt"),
                                          ("trim.py", "trim_offsets.txt"),
                                          ("model_slicer.py", "model_slicer_thresholds.txt")])
def test_garbled_record_fails(script, name, tmp_path):
    lines = (CASES / name).read_text().split("\n")
    lines[40] = lines[40][:15] + " x?" + lines[40][18:]
    garbled = tmp_path / name
    garbled.write_text("\n".join(lines))
    done = run_script(script, garbled)
    assert done.returncode != 0 and "error:" in done.stderr


def test_missing_column_fails(tmp_path):
    lines = (CASES / "thr_upper_worse.txt").read_text().split("\n")
    lines[2] = lines[2].replace("vref", "vrfx")
    damaged = tmp_path / "record.txt"
    damaged.write_text("\n".join(lines))
    with pytest.raises(record.MeasureError, match="vref"):
        thr.measure(damaged)


def test_search_reads_the_bracket_and_the_window_edges():
    inputs = np.array([-9, 0.0, -9, 0.4, -9, 0.2, -9, 0.3, -9, 0.25]) * 1e-3
    chosen = np.arange(10) % 2 == 1
    decided = np.array([0, 0, 0, 1, 0, 0, 0, 1, 0, 1])
    assert record.search(inputs, decided, chosen, 0, 5) == (pytest.approx(0.225e-3), False)
    ones = np.where(chosen, 1, 0)
    assert record.search(inputs, ones, chosen, 0, 5) == (pytest.approx(0.0), True)
    zeros = np.zeros(10, dtype=int)
    assert record.search(inputs, zeros, chosen, 0, 5) == (pytest.approx(0.4e-3), True)


def test_search_reads_undecided_trials_inside_the_bracket_as_the_crossing():
    inputs = np.array([-9, 0.0, -9, 0.4, -9, 0.2, -9, 0.3, -9, 0.25]) * 1e-3
    chosen = np.arange(10) % 2 == 1
    decided = np.array([0, 0, 0, 1, 0, 0, 0, 1, 0, -1])
    assert record.search(inputs, decided, chosen, 0, 5)[0] == pytest.approx(0.25e-3)
    # a wide bracket, 0 to 0.4 mV, left by the harness reading undecided trials either way: the
    # undecided span 0.2 to 0.3 mV is the crossing, not the bracket's middle (0.2 mV)
    decided = np.array([0, 0, 0, 1, 0, -1, 0, -1, 0, -1])
    assert record.search(inputs, decided, chosen, 0, 5) == (pytest.approx(0.25e-3), False)
    # undecided trials 0.7 mV apart inside a bracket: wider than any metastable zone
    wide = np.array([-9, 0.0, -9, 1.4, -9, 0.2, -9, 0.9, -9, 0.25]) * 1e-3
    with pytest.raises(record.MeasureError, match="undecided"):
        record.search(wide, decided, chosen, 0, 5)
    # undecided just beyond the bracket [0.2, 0.3]: the span 0.2 to 0.4 mV is the crossing
    decided = np.array([0, 0, 0, -1, 0, 0, 0, 1, 0, 1])
    assert record.search(inputs, decided, chosen, 0, 5) == (pytest.approx(0.3e-3), False)
    # undecided 1.2 mV from the bracket: wider than any metastable zone, so no crossing is read
    far = np.array([-9, 0.0, -9, 1.4, -9, 0.2, -9, 0.3, -9, 0.25]) * 1e-3
    with pytest.raises(record.MeasureError, match="undecided"):
        record.search(far, decided, chosen, 0, 5)


def test_search_reads_undecided_trials_as_the_crossing_where_no_decided_side_brackets_it():
    # a search after calibration starts at 0 mV, inside the metastable zone: no 0 is ever decided
    inputs = np.array([-9, 0.0, -9, 2.56, -9, 1.28, -9, 0.64, -9, 0.1, -9, 0.02]) * 1e-3
    chosen = np.arange(12) % 2 == 1
    decided = np.array([0, -1, 0, 1, 0, 1, 0, 1, 0, -1, 0, -1])
    assert record.search(inputs, decided, chosen, 0, 6) == (pytest.approx(0.05e-3), False)
    # the mirror case: no 1 decided, the undecided trials above the highest 0
    flipped = np.where(decided == 1, 0, decided)
    flipped[::2] = 0
    assert record.search(-inputs, flipped, chosen, 0, 6) == (pytest.approx(-0.05e-3), False)
    # an undecided trial above a decided 1 with no 0 decided: no crossing can be read
    decided = np.array([0, 1, 0, 1, 0, 1, 0, -1, 0, 1, 0, -1])
    with pytest.raises(record.MeasureError, match="undecided"):
        record.search(inputs, decided, chosen, 0, 6)
    # every trial undecided: no side at all
    with pytest.raises(record.MeasureError, match="undecided"):
        record.search(inputs, np.where(chosen, -1, 0), chosen, 0, 6)


def test_search_fails_a_trial_with_the_wrong_history_or_a_cut_search():
    inputs = np.array([-9, 0.0, 9, 0.4, -9, 0.2]) * 1e-3
    chosen = np.arange(6) % 2 == 1
    decided = np.array([0, 1, 1, 1, 0, 0])
    with pytest.raises(record.MeasureError, match="1 of 3 trials did not follow a 0"):
        record.search(inputs, decided, chosen, 0, 3)
    decided = np.array([0, 1, 0, 1, 0, 0])
    with pytest.raises(record.MeasureError, match="3 trials in a search of 4"):
        record.search(inputs, decided, chosen, 0, 4)
    with pytest.raises(record.MeasureError, match="0 trials in a search of 3"):
        record.search(inputs, decided, np.zeros(6, dtype=bool), 0, 3)


def run_offset_deck(offset, folder):
    deck = (ROOT / "benches" / "cal.sp").read_text()
    deck = deck.replace("xs vdd 0 clk inp inn", "voffset inp pin {offset}\nxs vdd 0 clk pin inn")
    deck = deck.replace("../spice/", f"{ROOT}/spice/")
    assert "voffset" in deck
    folder.mkdir()
    (folder / "offset.sp").write_text(deck)
    done = subprocess.run([str(ROOT / "benches" / "run_deck.sh"), str(folder / "offset.sp"), str(folder / "run"),
                           "hold=1", "held=31", "common=1", "lsb=0.16m", f"offset={offset}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return cal.measure(folder / "run" / "record.txt")


# the cal bench with the code held at the balance point (31, H = 1) and a source of known sign and
# size in series with INP, so the slice sees the line less the offset. The nominal slice has a small
# offset of its own, so the pair of runs is judged: each must keep its sign, and half their difference
# must give back the source's 3 mV. The dac steps by 0.16 mV, so that the residual searches reach
# +-5 mV. On the common mode the source is cut off, so the shift is its
# negative.
def test_transistor_slice_shows_a_bench_offset_with_its_sign(tmp_path):
    plus = run_offset_deck(3e-3, tmp_path / "plus")
    minus = run_offset_deck(-3e-3, tmp_path / "minus")
    for name in ("untrimmed_mv", "residual_after0_mv", "residual_after1_mv"):
        assert plus[name] > 1.0 and minus[name] < -1.0, name
        assert (plus[name] - minus[name]) / 2 == pytest.approx(3.0, abs=0.3), name
    assert plus["cm_shift_mv"] < -1.0 < 1.0 < minus["cm_shift_mv"]
    assert (minus["cm_shift_mv"] - plus["cm_shift_mv"]) / 2 == pytest.approx(3.0, abs=0.3)
    assert plus["code"] == minus["code"] == 31
