import pytest

import match_post
import waves
from records import US, assert_refused, drop_column, measured, run_post
from scenarios import MATCH_AFTER, MATCH_COUNT, MATCH_FIRST_HOLD, write_match

AFTER = ["--after", f"{MATCH_AFTER:g}"]


def figures_of(folder, after=MATCH_AFTER):
    return match_post.measure(waves.read(folder / "match.txt", match_post.COLUMNS), 0.9, after)


# KNOWN ANSWERS

def test_harness_run_gives_both_figures(tmp_path):
    write_match(tmp_path, errors={6: 0.0021}, cms={5: -0.0042})
    assert measured(run_post("match_post.py", tmp_path, *AFTER)) == {
        "hold_error_mv": pytest.approx(2.1, rel=1e-5),
        "vocm_err_mv": pytest.approx(4.2, rel=1e-5),
    }


def test_vdd_option_stands_in_for_the_environment(tmp_path):
    write_match(tmp_path, errors={6: 0.0021})
    found = measured(run_post("match_post.py", tmp_path, *AFTER, "--vdd", "1.8", vdd=None))
    assert found["hold_error_mv"] == pytest.approx(2.1, rel=1e-5)


@pytest.mark.parametrize("errors", [{4: 0.003, 9: -0.002}, {4: 0.002, 9: -0.003}], ids=["worst_first", "worst_last"])
def test_hold_error_takes_the_worst_valid_hold(tmp_path, errors):
    write_match(tmp_path, errors=errors)
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("cms", [{4: -0.007, 10: 0.004}, {4: 0.004, 10: -0.007}], ids=["worst_first", "worst_last"])
def test_vocm_takes_the_worst_valid_hold(tmp_path, cms):
    write_match(tmp_path, cms=cms)
    assert figures_of(tmp_path)["vocm_err_mv"] == pytest.approx(7.0, rel=1e-6)


def test_holds_before_the_after_instant_are_left_out(tmp_path):
    # Holds 0 to 3 carry 50 mV of error and 100 mV of common-mode error.
    write_match(tmp_path)
    found = figures_of(tmp_path)
    assert found["hold_error_mv"] < 1e-6
    assert found["vocm_err_mv"] == pytest.approx(1.0, rel=1e-6)
    early = figures_of(tmp_path, after=0.0)
    assert early["hold_error_mv"] == pytest.approx(50.0, rel=1e-6)
    assert early["vocm_err_mv"] == pytest.approx(100.0, rel=1e-6)


def test_error_keeps_its_size_whatever_its_sign(tmp_path):
    write_match(tmp_path, errors={7: -0.0025})
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(2.5, rel=1e-6)


# MISTAKES THAT MUST SHOW

def test_swapped_outputs_show_as_hold_error(tmp_path):
    write_match(tmp_path, swap_outputs=True)
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(1000, rel=1e-6)


def test_too_few_holds_after_the_reset_are_refused(tmp_path):
    write_match(tmp_path, count=MATCH_FIRST_HOLD + match_post.MIN_HOLDS - 1)
    with pytest.raises(waves.MeasureError, match="needed"):
        figures_of(tmp_path)


def test_enough_holds_after_the_reset_are_measured(tmp_path):
    write_match(tmp_path, count=MATCH_FIRST_HOLD + match_post.MIN_HOLDS)
    assert figures_of(tmp_path)["vocm_err_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1], ids=["positive_only", "negative_only"])
def test_input_short_of_full_scale_each_way_is_refused(tmp_path, sign):
    write_match(tmp_path, levels=[sign * 0.5] * MATCH_COUNT)
    with pytest.raises(waves.MeasureError, match="full scale"):
        figures_of(tmp_path)


def test_half_scale_input_is_refused(tmp_path):
    write_match(tmp_path, levels=[0.25 if index % 2 else -0.25 for index in range(MATCH_COUNT)])
    with pytest.raises(waves.MeasureError, match="full scale"):
        figures_of(tmp_path)


def test_supply_must_be_given(tmp_path):
    write_match(tmp_path)
    assert_refused(run_post("match_post.py", tmp_path, *AFTER, vdd=None))


def test_after_instant_must_be_given(tmp_path):
    write_match(tmp_path)
    assert_refused(run_post("match_post.py", tmp_path))


def test_record_stop_leaves_out_the_last_holds(tmp_path):
    # The first hold read starts at 1.1 us, so a record to 1.5 us keeps two complete holds after it.
    write_match(tmp_path)
    table = waves.read(tmp_path / "match.txt", match_post.COLUMNS)
    short = {name: values[table["time"] <= 1.5 * US] for name, values in table.items()}
    with pytest.raises(waves.MeasureError, match="needed"):
        match_post.measure(short, 0.9, MATCH_AFTER)


# GAIN OF TWO

def test_hold_error_at_gain_two_is_referred_to_the_input(tmp_path):
    write_match(tmp_path, gain=2, errors={7: -0.005})
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(2.5, rel=1e-5)


def test_half_scale_input_at_gain_two_is_full_scale(tmp_path):
    write_match(tmp_path, gain=2)
    assert figures_of(tmp_path)["hold_error_mv"] < 1e-6


def test_gain_column_is_needed(tmp_path):
    write_match(tmp_path)
    drop_column(tmp_path / "match.txt", "v(gain)")
    assert_refused(run_post("match_post.py", tmp_path, *AFTER))
