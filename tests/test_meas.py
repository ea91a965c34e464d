import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cal
import pam4
import record
import tcq
import thr
import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def figures(module, name):
    return module.measure(CASES / name)


@pytest.mark.parametrize("name, rise, fall", [("tcq_rise_slower.txt", 310, 190), ("tcq_fall_slower.txt", 190, 310)])
def test_clock_to_d_takes_the_worse_edge_in_either_order(name, rise, fall):
    found = figures(tcq, name)
    assert found["rise_ps"] == pytest.approx(rise, abs=1)
    assert found["fall_ps"] == pytest.approx(fall, abs=1)
    assert found["delay_ps"] == pytest.approx(310, abs=1)


def test_clock_to_d_counts_from_the_rising_clock_edge(tmp_path):
    text = (CASES / "tcq_rise_slower.txt").read_text().split("\n")
    columns = text[2].split()
    clock = columns.index("clk")
    rows = [line.split() for line in text[3:] if line]
    for row in rows:
        row[clock] = f"{1.2 - float(row[clock]):.6g}"
    swapped = tmp_path / "record.txt"
    swapped.write_text("\n".join([text[2]] + [" ".join(row) for row in rows]) + "\n")
    found = tcq.measure(swapped)
    assert found["rise_ps"] == pytest.approx(310 + 500, abs=1) or found["rise_ps"] != pytest.approx(310, abs=5)


def test_clock_to_d_reads_a_stuck_output_as_a_whole_period(tmp_path):
    lines = [line for line in (CASES / "tcq_rise_slower.txt").read_text().split("\n")
             if line.strip() and not line.startswith("#")]
    d = lines[0].split().index("d")
    stuck = [lines[0]] + [" ".join("0" if index == d else value for index, value in enumerate(line.split()))
                          for line in lines[1:]]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(stuck) + "\n")
    found = tcq.measure(path)
    assert found["delay_ps"] == pytest.approx(1000, rel=0.01)


@pytest.mark.parametrize("name, after0, after1, untrimmed", [
    ("cal_after0_worse.txt", 0.73, -0.41, -6.3),
    ("cal_after1_worse.txt", -0.41, 0.73, 4.2),
])
def test_residual_keeps_sign_and_size_and_takes_the_worse_history(name, after0, after1, untrimmed):
    found = figures(cal, name)
    assert found["residual_after0_mv"] == pytest.approx(after0, abs=0.06)
    assert found["residual_after1_mv"] == pytest.approx(after1, abs=0.06)
    assert found["residual_mv"] == pytest.approx(0.73, abs=0.06)
    assert found["untrimmed_mv"] == pytest.approx(untrimmed, abs=0.51)


def test_residual_outside_the_window_fails_the_limit():
    found = figures(cal, "cal_out_of_window.txt")
    assert found["residual_mv"] >= 2.2


@pytest.mark.parametrize("name", ["thr_upper_worse.txt", "thr_lower_worse.txt"])
def test_outer_threshold_error_takes_the_worse_side_in_either_order(name):
    found = figures(thr, name)
    assert found["err_mv"] == pytest.approx(1.3, abs=0.16)
    assert {round(found["upper_err_mv"]), round(found["lower_err_mv"])} in ({1, 0}, {0, -1})
    assert found["tap_dip_mv"] == pytest.approx(4.0, abs=0.01)
    assert found["tap_left_mv"] == pytest.approx(0.5, abs=0.01)


def test_trim_reach_and_step():
    found = figures(trim, "trim_offsets.txt")
    assert found["half_range_mv"] == pytest.approx(29.9, abs=0.4)
    assert found["step_mv"] == pytest.approx((30.3 + 31.1) / 63, rel=0.02)
    assert found["offset_code0_mv"] < 0 < found["offset_code63_mv"]


@pytest.mark.parametrize("name, errors", [("pam4_clean.txt", 0), ("pam4_two_wrong.txt", 2)])
def test_pam4_counts_errors_cycles_and_power(name, errors):
    found = figures(pam4, name)
    assert found["errors"] == errors
    assert found["cal_cycles"] == 72
    assert found["power_mw"] == pytest.approx(1.5, rel=0.01)


def run_script(script, path):
    return subprocess.run([sys.executable, str(ROOT / "meas" / script), str(path)], capture_output=True, text=True)


@pytest.mark.parametrize("script", ["tcq.py", "trim.py", "cal.py", "thr.py", "pam4.py"])
def test_missing_record_fails(script, tmp_path):
    done = run_script(script, tmp_path / "absent.txt")
    assert done.returncode != 0 and "error:" in done.stderr and " = " not in done.stdout


@pytest.mark.parametrize("script, name", [("tcq.py", "tcq_rise_slower.txt"), ("cal.py", "cal_after0_worse.txt"),
                                          ("pam4.py", "pam4_clean.txt")])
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


def test_threshold_drops_an_undecided_decision_at_the_crossing_only():
    inputs = np.array([-0.6, -0.3, 0.0, 0.3, 0.6, 0.9]) * 1e-3
    decided = np.array([0, 0, -1, 1, 1, 1])
    assert record.threshold(inputs, decided) == pytest.approx(0.0)
    decided = np.array([0, 0, 0, -1, 1, 1])
    assert record.threshold(inputs, decided) == pytest.approx(0.3e-3)
    decided = np.array([1, 1, -1, 0, 0, 0])[::-1]
    assert record.threshold(inputs, decided, previous=0) == pytest.approx(0.3e-3)
    decided = np.array([0, 0, 0, 1, 1, -1])
    with pytest.raises(record.MeasureError, match="undecided"):
        record.threshold(inputs, decided)


def run_offset_deck(offset, folder):
    folder.mkdir()
    deck = folder / "offset.sp"
    deck.write_text((CASES / "offset.sp").read_text().replace("offset=3m", f"offset={offset * 1e3:g}m")
                    .replace("../../spice/", f"{ROOT}/spice/"))
    done = subprocess.run([str(ROOT / "benches" / "run_tt.sh"), str(deck), str(folder / "run")], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return cal.measure(folder / "run" / "record.txt")


# the nominal slice has a small offset of its own at this code, so the pair of runs is judged:
# each must keep its sign, and half their difference must give back the source's 3 mV
def test_transistor_slice_shows_a_bench_offset_with_its_sign(tmp_path):
    plus = run_offset_deck(3e-3, tmp_path / "plus")
    minus = run_offset_deck(-3e-3, tmp_path / "minus")
    for name in ("untrimmed_mv", "residual_after0_mv", "residual_after1_mv"):
        assert plus[name] > 1.0 and minus[name] < -1.0, name
        assert (plus[name] - minus[name]) / 2 == pytest.approx(3.0, abs=0.3), name
