import math
import shutil

import numpy as np
import pytest

import loop_post
from records import CASES, assert_refused, measured, run_post
from scenarios import (CM_LOOP, DM_LOOP, GOOD_OP, LOOP_FREQUENCY, OTA_GAIN, SWING_GAIN, ota_gain, two_pole,
                       two_pole_margin, write_loop)
from waves import MeasureError

PM_TOLERANCE = 0.02  # degrees, from interpolating 50 points a decade


def test_harness_run_gives_gain_and_margins(tmp_path):
    write_loop(tmp_path)
    found = measured(run_post("loop_post.py", tmp_path))
    assert found == {
        "gain_db": pytest.approx(20 * math.log10(OTA_GAIN), abs=1e-4),
        "gain_swing_db": pytest.approx(20 * math.log10(SWING_GAIN), abs=1e-4),
        "pm_dm_deg": pytest.approx(two_pole_margin(*DM_LOOP), abs=PM_TOLERANCE),
        "pm_cm_deg": pytest.approx(two_pole_margin(*CM_LOOP), abs=PM_TOLERANCE),
    }


def test_swing_gain_comes_from_its_own_file(tmp_path):
    write_loop(tmp_path, swing=ota_gain(LOOP_FREQUENCY, gain=700.0))
    found = measured(run_post("loop_post.py", tmp_path))
    assert found["gain_swing_db"] == pytest.approx(20 * math.log10(700.0), abs=1e-4)
    assert found["gain_db"] == pytest.approx(20 * math.log10(OTA_GAIN), abs=1e-4)


def test_first_order_loop_has_90_degrees():
    frequency = LOOP_FREQUENCY
    table = {"frequency": frequency, "t": 1000 / (1 + 1j * frequency / 1e3)}
    unity = 1e3 * math.sqrt(1000 ** 2 - 1)
    expected = 180 - math.degrees(math.atan(unity / 1e3))
    assert loop_post.phase_margin_deg(table) == pytest.approx(expected, abs=PM_TOLERANCE)


def test_first_of_several_unity_crossings():
    # |T| falls through 1 between 10 and 100 Hz, rises above it again and falls once more.
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([100.0, 10.0, 0.5, 2.0, 0.1])
    phase = -45.0 * np.log10(frequency)
    loop = magnitude * np.exp(1j * np.radians(phase))
    crossing = 1 + 1 / (1 - math.log10(0.5))
    assert loop_post.phase_margin_deg({"frequency": frequency, "t": loop}) == pytest.approx(180 - 45 * crossing)


def test_margin_past_180_degrees_stays_negative():
    # Three poles put the phase below -180 degrees before the unity crossing.
    frequency = LOOP_FREQUENCY
    loop = two_pole(frequency, 1e4, 1e3, 1e5) / (1 + 1j * frequency / 2e5)
    unity = 10 ** float(np.interp(0, -np.log10(np.abs(loop)), np.log10(frequency)))
    phase = -sum(math.degrees(math.atan(unity / pole)) for pole in (1e3, 1e5, 2e5))
    assert 180 + phase < -10
    assert loop_post.phase_margin_deg({"frequency": frequency, "t": loop}) == pytest.approx(180 + phase, abs=0.1)


def test_flipped_probe_sign_is_refused(tmp_path):
    write_loop(tmp_path, dm=-two_pole(LOOP_FREQUENCY, *DM_LOOP))
    assert_refused(run_post("loop_post.py", tmp_path))


def test_loop_gain_below_one_is_refused(tmp_path):
    write_loop(tmp_path, cm=two_pole(LOOP_FREQUENCY, 0.8, 1e4, 1e6))
    assert_refused(run_post("loop_post.py", tmp_path))


def test_loop_gain_that_never_falls_through_one_is_refused(tmp_path):
    frequency = LOOP_FREQUENCY[:200]  # stops at 10 kHz
    write_loop(tmp_path, frequency=frequency, dm=two_pole(frequency, *DM_LOOP), cm=two_pole(frequency, *CM_LOOP),
               gain=ota_gain(frequency))
    assert_refused(run_post("loop_post.py", tmp_path))


def test_real_loop_gain_is_refused(tmp_path):
    write_loop(tmp_path, dm=np.abs(two_pole(LOOP_FREQUENCY, *DM_LOOP)))
    assert_refused(run_post("loop_post.py", tmp_path))


# OPERATING POINT

@pytest.mark.parametrize("case", ["loop_op_cm_off.txt", "loop_op_top_off.txt"])
def test_operating_point_case_gives_no_figure(tmp_path, case):
    write_loop(tmp_path)
    shutil.copy(CASES / case, tmp_path / "loop_op.txt")
    done = run_post("loop_post.py", tmp_path)
    assert_refused(done)
    assert "operating point" in done.stderr


@pytest.mark.parametrize("name, limit", [("outp", 0.06), ("outn", -0.06), ("topp", 0.025), ("topn", -0.027),
                                         ("vcmi", -0.025)])
def test_operating_point_limits(name, limit):
    # Each shift is the one that takes its check to 30 mV from the good point.
    inside, outside = dict(GOOD_OP), dict(GOOD_OP)
    inside[name] += 0.98 * limit
    outside[name] += 1.02 * limit
    loop_post.check_op(inside)
    with pytest.raises(loop_post.OperatingPointError):
        loop_post.check_op(outside)


@pytest.mark.parametrize("text", ["outp = 0.9\noutn = 0.9\ntopp = 0.9\ntopn = 0.9\n",
                                  "outp = 0.9\noutn = 0.9\ntopp = 0.9\ntopn = 0.9\nvcmi = 0.9x\n",
                                  "outp = 0.9\noutn = 0.9\ntopp = 0.9\ntopn = 0.9\nvcmi = nan\n",
                                  "outp = 0.9\noutn = 0.9\ntopp = 0.9\ntopn 0.9\nvcmi = 0.9\n"],
                         ids=["missing", "non_numeric", "nan", "no_equals"])
def test_garbled_operating_point_is_refused(tmp_path, text):
    write_loop(tmp_path)
    (tmp_path / "loop_op.txt").write_text(text)
    assert_refused(run_post("loop_post.py", tmp_path))


# SWING GAIN

def test_short_split_is_refused(tmp_path):
    write_loop(tmp_path, split=0.2)
    done = run_post("loop_post.py", tmp_path)
    assert_refused(done)
    assert "swing gain refused" in done.stderr


@pytest.mark.parametrize("split", [0.496, 0.5, 0.504])
def test_split_within_5_mv_of_half_a_volt_is_accepted(tmp_path, split):
    write_loop(tmp_path, split=split)
    assert loop_post.swing_split_v(tmp_path / "loop_swing_split.txt") == pytest.approx(split, abs=1e-12)
    assert "gain_swing_db" in measured(run_post("loop_post.py", tmp_path))


@pytest.mark.parametrize("split", [0.494, 0.506, 0.25, 1.0, -0.5])
def test_split_off_half_a_volt_is_refused(tmp_path, split):
    write_loop(tmp_path, split=split)
    with pytest.raises(MeasureError):
        loop_post.swing_split_v(tmp_path / "loop_swing_split.txt")
    assert_refused(run_post("loop_post.py", tmp_path))


@pytest.mark.parametrize("name", ["loop_gain_swing.txt", "loop_swing_split.txt"])
def test_missing_swing_file_is_refused(tmp_path, name):
    write_loop(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(run_post("loop_post.py", tmp_path))


@pytest.mark.parametrize("text", ["", "swing_split_v = 0.5x\n", "swing_split_v = nan\n", "swing_split_v 0.5\n",
                                  "split_v = 0.5\n"],
                         ids=["empty", "non_numeric", "nan", "no_equals", "other_name"])
def test_garbled_split_is_refused(tmp_path, text):
    write_loop(tmp_path)
    (tmp_path / "loop_swing_split.txt").write_text(text)
    assert_refused(run_post("loop_post.py", tmp_path))
