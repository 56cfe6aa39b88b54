import pytest

import bias_ripple_post
import waves
from records import NS, assert_refused, garble, measured, run_post
from scenarios import RIPPLE_ENABLE, write_bias_ripple


def lowest(folder, after=800 * NS):
    return bias_ripple_post.measure(waves.read(folder / "bias_ripple.txt", bias_ripple_post.COLUMNS), after)["ok_min_pct"]


def test_harness_run_gives_the_lowest_share(tmp_path):
    write_bias_ripple(tmp_path, ok_dips=[(1500 * NS, 0.6)])
    assert measured(run_post("bias_ripple_post.py", tmp_path, vdd=None)) == {"ok_min_pct": pytest.approx(60.0, rel=1e-9)}


def test_bias_ok_following_the_ripple_is_whole(tmp_path):
    write_bias_ripple(tmp_path)
    assert lowest(tmp_path) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("dips", [[(1200 * NS, 0.5), (1900 * NS, 0.8)], [(1200 * NS, 0.8), (1900 * NS, 0.5)]])
def test_lowest_dip_in_either_order(tmp_path, dips):
    write_bias_ripple(tmp_path, ok_dips=dips)
    assert lowest(tmp_path) == pytest.approx(50.0, rel=1e-9)


def test_check_starts_800_ns_after_the_enable(tmp_path):
    # A dip 50 ns before the start is left out; one 50 ns after it is in.
    write_bias_ripple(tmp_path, ok_dips=[(RIPPLE_ENABLE + 750 * NS, 0.3)])
    assert lowest(tmp_path) == pytest.approx(100.0, rel=1e-9)
    write_bias_ripple(tmp_path, ok_dips=[(RIPPLE_ENABLE + 850 * NS, 0.3)])
    assert lowest(tmp_path) == pytest.approx(30.0, rel=1e-9)


def test_bias_ok_that_never_rises_reads_zero(tmp_path):
    write_bias_ripple(tmp_path, ok_rise=None)
    assert lowest(tmp_path) == pytest.approx(0.0, abs=1e-12)


def test_late_rise_is_caught(tmp_path):
    write_bias_ripple(tmp_path, ok_rise=1100 * NS)
    assert lowest(tmp_path) == pytest.approx(0.0, abs=1e-12)


def test_run_that_does_not_wake_from_power_down_is_refused(tmp_path):
    write_bias_ripple(tmp_path, asleep=1.0)
    with pytest.raises(waves.MeasureError, match="power-down"):
        lowest(tmp_path)


def test_record_ending_before_the_check_is_refused(tmp_path):
    write_bias_ripple(tmp_path, stop=900 * NS)
    assert_refused(run_post("bias_ripple_post.py", tmp_path, vdd=None))


def test_garbled_record_is_refused(tmp_path):
    write_bias_ripple(tmp_path)
    garble(tmp_path / "bias_ripple.txt", "non_numeric")
    assert_refused(run_post("bias_ripple_post.py", tmp_path, vdd=None))


def test_missing_record_is_refused(tmp_path):
    assert_refused(run_post("bias_ripple_post.py", tmp_path, vdd=None))
