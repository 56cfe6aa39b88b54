import pytest

import waves
import wake_post
from records import NS, US, assert_refused, measured, run_post
from scenarios import WAKE_DISABLE, WAKE_ENABLE, WAKE_FIRST, WAKE_READY_EDGE, write_wake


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
        "burst_sleep_ua": pytest.approx(0.2, rel=1e-5),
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
    write_wake(tmp_path, clock_stop=3050 * NS)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_reference_hold_after_en_falls_is_refused(tmp_path):
    # en falling at 3150 ns cuts hold 15 (3100 to 3200 ns), the reference, short.
    write_wake(tmp_path, disable=3150 * NS)
    with pytest.raises(waves.MeasureError, match="ends after en falls"):
        figures_of(tmp_path)


# SLEEP AFTER THE BURST

def test_burst_window_is_one_to_two_us_after_en_falls(tmp_path):
    # 4 uA in the first microsecond after en falls and 20 uA after the second would each show if
    # the window moved by a fraction of it, or sat after the rising en edge.
    write_wake(tmp_path)
    assert figures_of(tmp_path)["burst_sleep_ua"] == pytest.approx(0.2, rel=1e-6)


def test_burst_window_follows_the_falling_edge(tmp_path):
    # en falling 200 ns later moves the whole pattern; the window must move with it.
    write_wake(tmp_path, disable=WAKE_DISABLE + 200 * NS, stop=5600 * NS)
    assert figures_of(tmp_path)["burst_sleep_ua"] == pytest.approx(0.2, rel=1e-6)


def test_short_burst_is_refused(tmp_path):
    write_wake(tmp_path)
    table = waves.read(tmp_path / "wake.txt", wake_post.COLUMNS)
    rises = waves.crossings(table["time"], table["v(clk)"], 0.9)
    with pytest.raises(waves.MeasureError, match="2 us needed"):
        wake_post.burst_sleep_ua(table["time"], table["idd"], rises, WAKE_ENABLE, WAKE_READY_EDGE,
                                 WAKE_ENABLE + 1.95 * US)


def test_burst_without_ready_is_refused(tmp_path):
    write_wake(tmp_path, ready=False)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_en_that_never_falls_is_refused(tmp_path):
    write_wake(tmp_path, disable=None)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_record_ending_inside_the_burst_window_is_refused(tmp_path):
    write_wake(tmp_path, stop=WAKE_DISABLE + 1.5 * US)
    assert_refused(run_post("wake_post.py", tmp_path))


def test_stopped_clock_is_refused(tmp_path):
    write_wake(tmp_path, clock_stop=WAKE_DISABLE + 0.5 * US)
    with pytest.raises(waves.MeasureError, match="rising clock edges"):
        figures_of(tmp_path)


def test_missing_record_is_refused(tmp_path):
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
