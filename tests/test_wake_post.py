import pytest

import waves
import wake_post
from records import NS, assert_refused, measured, run_post
from scenarios import WAKE_ENABLE, WAKE_FIRST, WAKE_READY_EDGE, write_wake


def figures_of(folder):
    return wake_post.measure(waves.read(folder / "wake.txt", wake_post.COLUMNS), 0.9)


def test_harness_run_gives_every_figure(tmp_path):
    write_wake(tmp_path)
    found = measured(run_post("wake_post.py", tmp_path))
    assert found == {
        "sleep_ua": pytest.approx(1.6, rel=1e-5),
        "ready_ns": pytest.approx(450.3, rel=1e-5),
        "first_ns": pytest.approx(540.0, rel=1e-5),
        "first_error_pct": pytest.approx(0.08, rel=1e-5),
    }


def test_times_are_from_the_enable_edge(tmp_path):
    write_wake(tmp_path)
    found = figures_of(tmp_path)
    assert found["ready_ns"] == pytest.approx((WAKE_READY_EDGE + 0.3 * NS - WAKE_ENABLE) / NS, rel=1e-9)
    assert found["first_ns"] == pytest.approx((WAKE_FIRST + 90 * NS - WAKE_ENABLE) / NS, rel=1e-9)


def test_sleep_current_uses_whole_periods_from_200_ns(tmp_path):
    # 10 uA before 250 ns and 500 uA after en would both show if the window strayed.
    write_wake(tmp_path)
    assert figures_of(tmp_path)["sleep_ua"] == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("gain", [8e-4, -4e-4])
def test_first_error_against_the_hold_eight_later(tmp_path, gain):
    write_wake(tmp_path, first_gain=gain)
    assert figures_of(tmp_path)["first_error_pct"] == pytest.approx(100 * abs(gain), rel=1e-6)


def test_hold_that_raises_ready_is_the_first(tmp_path):
    # Ready crosses 0.3 ns after the clk edge that launches it, so that hold is the first read
    # and the one before it, 5 % off, is not.
    write_wake(tmp_path, first_gain=2e-4, before_gain=0.05)
    assert figures_of(tmp_path)["first_error_pct"] == pytest.approx(0.02, rel=1e-6)


def test_missing_reference_hold_is_refused(tmp_path):
    write_wake(tmp_path, stop=3150 * NS)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_negative_sleep_current_is_refused(tmp_path):
    write_wake(tmp_path, idd_sign=-1.0)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_too_few_sleeping_periods(tmp_path):
    write_wake(tmp_path)
    table = waves.read(tmp_path / "wake.txt", wake_post.COLUMNS)
    rises = waves.crossings(table["time"], table["v(clk)"], 0.9)
    with pytest.raises(waves.MeasureError, match="3 needed"):
        wake_post.sleep_ua(table["time"], table["idd"], rises, 800 * NS)
