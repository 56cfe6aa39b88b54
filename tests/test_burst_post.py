import pytest

import burst_post
import waves
from records import NS, US, assert_refused, measured, run_post
from scenarios import BURST_DISABLE, BURST_SLEEP, write_burst


def sleep_of(folder, level=0.9):
    return burst_post.sleep_ua(waves.read(folder / "burst.txt", burst_post.COLUMNS), level)


def test_harness_run_gives_the_sleep_current(tmp_path):
    write_burst(tmp_path)
    assert measured(run_post("burst_post.py", tmp_path)) == {"sleep_ua": pytest.approx(1e6 * BURST_SLEEP, rel=1e-6)}


def test_window_is_one_to_two_us_after_en_falls(tmp_path):
    # 4 uA in the first microsecond after en falls and 20 uA after the second would each show if
    # the window moved by a fraction of it, or sat after the rising en edge.
    write_burst(tmp_path)
    assert sleep_of(tmp_path) == pytest.approx(0.2, rel=1e-6)


def test_window_follows_the_falling_edge(tmp_path):
    # en falling 200 ns later moves the whole pattern; the window must move with it.
    write_burst(tmp_path, disable=BURST_DISABLE + 200 * NS, stop=4800 * NS)
    assert sleep_of(tmp_path) == pytest.approx(0.2, rel=1e-6)


def test_short_burst_is_refused(tmp_path):
    write_burst(tmp_path, disable=2200 * NS)
    with pytest.raises(waves.MeasureError, match="2 us needed"):
        sleep_of(tmp_path)


def test_burst_without_ready_is_refused(tmp_path):
    write_burst(tmp_path, ready=None)
    assert_refused(run_post("burst_post.py", tmp_path))


def test_record_ending_inside_the_window_is_refused(tmp_path):
    write_burst(tmp_path, stop=BURST_DISABLE + 1.5 * US)
    assert_refused(run_post("burst_post.py", tmp_path))


def test_stopped_clock_is_refused(tmp_path):
    write_burst(tmp_path, clock_stop=BURST_DISABLE + 0.5 * US)
    with pytest.raises(waves.MeasureError, match="rising clock edges"):
        sleep_of(tmp_path)


def test_negative_current_is_refused(tmp_path):
    write_burst(tmp_path, idd_sign=-1.0)
    assert_refused(run_post("burst_post.py", tmp_path))


def test_missing_record_is_refused(tmp_path):
    assert_refused(run_post("burst_post.py", tmp_path))
