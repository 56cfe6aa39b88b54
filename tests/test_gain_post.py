import pytest

import gain_post
import waves
from records import NS, assert_refused, drop_column, garble, measured, run_post, truncate
from scenarios import GAIN_AFTER, GAIN_LEVELS, write_gain

AFTER = ["--after", f"{GAIN_AFTER:g}"]


def figures_of(folder, after=GAIN_AFTER):
    return gain_post.measure(waves.read(folder / "gain.txt", gain_post.COLUMNS), 0.9, after)


# KNOWN ANSWERS

def test_harness_run_gives_the_gain_error(tmp_path):
    write_gain(tmp_path, gain=2, gain_error=0.003)
    assert measured(run_post("gain_post.py", tmp_path, *AFTER)) == {
        "gain_error_pct": pytest.approx(0.3, rel=1e-4),
        "hold_error_mv": pytest.approx(0.75, rel=1e-4),
    }


@pytest.mark.parametrize("gain", [1, 2])
@pytest.mark.parametrize("gain_error", [0.003, -0.003], ids=["high", "low"])
def test_gain_error_keeps_its_size_at_either_gain(tmp_path, gain, gain_error):
    write_gain(tmp_path, gain=gain, gain_error=gain_error)
    assert figures_of(tmp_path)["gain_error_pct"] == pytest.approx(0.3, rel=1e-4)


def test_offset_cancels_in_the_gain_and_shows_in_the_held_error(tmp_path):
    write_gain(tmp_path, gain=2, errors={index: 0.004 for index in range(4, len(GAIN_LEVELS))})
    found = figures_of(tmp_path)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-5)
    assert found["hold_error_mv"] == pytest.approx(2.0, rel=1e-5)


@pytest.mark.parametrize("errors", [{4: 0.003, 7: -0.007}, {4: -0.007, 7: 0.003}], ids=["worst_last", "worst_first"])
def test_held_error_takes_the_worst_hold_read(tmp_path, errors):
    write_gain(tmp_path, errors=errors)
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(7.0, rel=1e-5)


@pytest.mark.parametrize("errors", [{4: 0.002, 5: 0.0}, {4: 0.0, 5: -0.002}], ids=["low_hold", "high_hold"])
def test_one_hold_off_moves_the_gain_by_its_share(tmp_path, errors):
    # Two holds a side in 1 V between the means: 2 mV on one hold is 1 mV on the span.
    write_gain(tmp_path, gain=2, errors=errors)
    assert figures_of(tmp_path)["gain_error_pct"] == pytest.approx(0.1, rel=1e-4)


def test_holds_before_the_after_instant_are_left_out(tmp_path):
    # Holds 0 and 1 carry 50 mV each way.
    write_gain(tmp_path)
    assert figures_of(tmp_path)["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures_of(tmp_path, after=0.0)["gain_error_pct"] == pytest.approx(2.5, rel=1e-4)


# MISTAKES THAT MUST SHOW

def test_swapped_outputs_show(tmp_path):
    write_gain(tmp_path, gain=2, swap_outputs=True)
    assert figures_of(tmp_path)["gain_error_pct"] == pytest.approx(200, rel=1e-6)


def test_unity_output_read_at_gain_two_shows_half(tmp_path):
    write_gain(tmp_path, gain=2, gain_error=-0.5)
    assert figures_of(tmp_path)["gain_error_pct"] == pytest.approx(50, rel=1e-6)


def test_one_sign_only_is_refused(tmp_path):
    write_gain(tmp_path, levels=[0.5] * len(GAIN_LEVELS))
    with pytest.raises(waves.MeasureError, match="full scale"):
        figures_of(tmp_path)


def test_short_of_full_scale_is_refused(tmp_path):
    write_gain(tmp_path, levels=[0.4 * level for level in GAIN_LEVELS])
    with pytest.raises(waves.MeasureError, match="full scale"):
        figures_of(tmp_path)


def test_too_few_holds_are_refused(tmp_path):
    write_gain(tmp_path)
    truncate(tmp_path / "gain.txt", 1400 * NS)
    assert_refused(run_post("gain_post.py", tmp_path, *AFTER))


@pytest.mark.parametrize("column", ["v(gain)", "v(sinn)", "v(clk)"])
def test_missing_column_is_refused(tmp_path, column):
    write_gain(tmp_path)
    drop_column(tmp_path / "gain.txt", column)
    assert_refused(run_post("gain_post.py", tmp_path, *AFTER))


@pytest.mark.parametrize("kind", ["non_numeric", "ragged", "nan", "not_increasing"])
def test_garbled_record_is_refused(tmp_path, kind):
    write_gain(tmp_path)
    garble(tmp_path / "gain.txt", kind)
    assert_refused(run_post("gain_post.py", tmp_path, *AFTER))


def test_missing_record_is_refused(tmp_path):
    assert_refused(run_post("gain_post.py", tmp_path, *AFTER))


def test_supply_must_be_given(tmp_path):
    write_gain(tmp_path)
    assert_refused(run_post("gain_post.py", tmp_path, *AFTER, vdd=None))


def test_after_instant_must_be_given(tmp_path):
    write_gain(tmp_path)
    assert_refused(run_post("gain_post.py", tmp_path))
