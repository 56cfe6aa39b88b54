import numpy as np
import pytest

import brownout_post
import waves
from records import NS, VDD, assert_refused, drop_column, garble, measured, run_post, truncate
from scenarios import (BROWNOUT_CLOCK, BROWNOUT_HELD, BROWNOUT_REFERENCE, BROWNOUT_TRIP, brownout_read,
                       write_brownout)

BAD = {14: -0.46, 15: -0.46, 16: 0.46}  # read below 1.35 V


def table_of(folder):
    return waves.read(folder / "brownout.txt", brownout_post.COLUMNS)


def figures_of(folder):
    return brownout_post.measure(table_of(folder))


def supply_at(read, dip_level=1.2):
    """Supply at a read point on the fall (2.2 to 3.2 us) or the return (5.2 to 6.2 us)."""
    if read < 3.2e-6:
        return VDD - (VDD - dip_level) * (read - 2.2e-6) / 1e-6
    return dip_level + (VDD - dip_level) * (read - 5.2e-6) / 1e-6


# COUNT

def test_harness_run_gives_every_figure(tmp_path):
    write_brownout(tmp_path, errors=BAD)
    assert measured(run_post("brownout_post.py", tmp_path)) == {
        "bad_holds": 3,
        "valid_v": pytest.approx(1.2, rel=1e-9),
        "worst_pct": pytest.approx(0.46, rel=1e-6),
    }


def test_ready_falling_before_the_bad_holds_counts_none(tmp_path):
    write_brownout(tmp_path, errors=BAD, trip=2850 * NS)
    found = figures_of(tmp_path)
    assert found["bad_holds"] == 0
    assert found["worst_pct"] < 1e-6


def test_bad_hold_with_ready_low_is_not_counted(tmp_path):
    # Hold 20 is read while ready is low and hold 36 after ready is back.
    write_brownout(tmp_path, errors={20: 5.0, 36: 0.2}, trip=BROWNOUT_TRIP)
    found = figures_of(tmp_path)
    assert found["bad_holds"] == 1
    assert found["worst_pct"] == pytest.approx(0.2, rel=1e-6)


def test_ready_is_judged_against_the_supply_of_its_instant(tmp_path):
    # At 0.7 V in a dip to 1.2 V, ready is high, though below half the full supply.
    write_brownout(tmp_path, errors=BAD)
    table = table_of(tmp_path)
    bottom = (table["time"] > 3.3e-6) & (table["time"] < 5.1e-6)
    table["v(ready)"][bottom] = 0.7
    assert brownout_post.measure(table)["bad_holds"] == 3


@pytest.mark.parametrize("error, bad", [(0.09, 0), (-0.09, 0), (0.11, 1), (-0.11, 1)])
def test_limit_is_a_tenth_of_a_percent(tmp_path, error, bad):
    write_brownout(tmp_path, errors={18: error})
    found = figures_of(tmp_path)
    assert found["bad_holds"] == bad
    assert found["worst_pct"] == pytest.approx(abs(error), rel=1e-6)


def test_reference_is_the_last_hold_before_the_dip(tmp_path):
    # Holds 8 and 9 sit 0.3 % and 0.05 % off hold 10, and every hold after it matches hold 10.
    write_brownout(tmp_path)
    found = figures_of(tmp_path)
    assert found["bad_holds"] == 0
    assert found["worst_pct"] < 1e-6


def test_reference_moves_with_the_last_hold_before_the_dip(tmp_path):
    # The reference itself 0.2 % high: every later hold is 0.2 % low against it.
    write_brownout(tmp_path, errors={BROWNOUT_REFERENCE: 0.2})
    found = figures_of(tmp_path)
    later = len(BROWNOUT_CLOCK) - BROWNOUT_REFERENCE - 1
    assert found["bad_holds"] == later
    assert found["worst_pct"] == pytest.approx(100 * 0.2 / 100.2, rel=1e-6)


# TRIP

def test_trip_is_read_on_the_falling_supply(tmp_path):
    write_brownout(tmp_path, trip=BROWNOUT_TRIP)
    assert figures_of(tmp_path)["trip_v"] == pytest.approx(supply_at(BROWNOUT_TRIP), abs=1e-3)


@pytest.mark.parametrize("trip", [2600 * NS, 3000 * NS])
def test_trip_follows_the_fall_of_bias_ok(tmp_path, trip):
    write_brownout(tmp_path, trip=trip)
    found = measured(run_post("brownout_post.py", tmp_path))
    assert found["trip_v"] == pytest.approx(supply_at(trip), abs=1e-3)


def test_no_trip_without_a_fall(tmp_path):
    write_brownout(tmp_path)
    assert "trip_v" not in measured(run_post("brownout_post.py", tmp_path))


# VALID FLOOR AND WORST

@pytest.mark.parametrize("bad, floor", [(range(14, 29), 13), (range(13, 28), 28)])
def test_valid_floor_is_the_lowest_good_hold(tmp_path, bad, floor):
    # Good holds on the fall and on the return at unequal supplies, the lower one first or last.
    write_brownout(tmp_path, errors={index: -1.0 for index in bad})
    found = figures_of(tmp_path)
    assert found["bad_holds"] == len(bad)
    assert found["valid_v"] == pytest.approx(supply_at(brownout_read(floor)), abs=1e-6)


def test_valid_floor_leaves_out_holds_with_ready_low(tmp_path):
    write_brownout(tmp_path, trip=BROWNOUT_TRIP)
    assert figures_of(tmp_path)["valid_v"] == pytest.approx(supply_at(brownout_read(13)), abs=1e-6)


@pytest.mark.parametrize("errors", [{15: -0.5, 30: 0.3}, {15: 0.3, 30: -0.5}])
def test_worst_is_the_largest_error_either_way(tmp_path, errors):
    write_brownout(tmp_path, errors=errors)
    found = figures_of(tmp_path)
    assert found["worst_pct"] == pytest.approx(0.5, rel=1e-6)
    assert found["bad_holds"] == 2


# REFUSALS

@pytest.mark.parametrize("column", brownout_post.COLUMNS)
def test_missing_column_is_refused(tmp_path, column):
    write_brownout(tmp_path)
    drop_column(tmp_path / "brownout.txt", column)
    assert_refused(run_post("brownout_post.py", tmp_path))


@pytest.mark.parametrize("kind", ["non_numeric", "ragged", "nan", "not_increasing"])
def test_garbled_table_is_refused(tmp_path, kind):
    write_brownout(tmp_path)
    garble(tmp_path / "brownout.txt", kind)
    assert_refused(run_post("brownout_post.py", tmp_path))


def test_missing_table_is_refused(tmp_path):
    assert_refused(run_post("brownout_post.py", tmp_path))


@pytest.mark.parametrize("ready_first", [None, BROWNOUT_CLOCK[34][0] + 0.3 * NS])
def test_no_ready_before_the_dip_is_refused(tmp_path, ready_first):
    write_brownout(tmp_path, ready_first=ready_first)
    with pytest.raises(waves.MeasureError, match="not high when the dip began"):
        figures_of(tmp_path)


def test_no_hold_read_before_the_dip_is_refused(tmp_path):
    # ready rises just after the read point of hold 10 and before the supply starts to fall.
    write_brownout(tmp_path, ready_first=brownout_read(10) + 5 * NS)
    with pytest.raises(waves.MeasureError, match="before the dip"):
        figures_of(tmp_path)
    assert_refused(run_post("brownout_post.py", tmp_path))


def test_no_ready_after_the_dip_is_refused(tmp_path):
    write_brownout(tmp_path, trip=BROWNOUT_TRIP, ready_returns=False)
    with pytest.raises(waves.MeasureError, match="after the dip"):
        figures_of(tmp_path)
    assert_refused(run_post("brownout_post.py", tmp_path))


def test_record_ending_before_the_read_after_ready_is_refused(tmp_path):
    # ready is back at 6.9 us, and the record ends before that hold is read.
    write_brownout(tmp_path, trip=BROWNOUT_TRIP, stop=6980 * NS)
    assert_refused(run_post("brownout_post.py", tmp_path))


def test_record_ending_in_the_dip_is_refused(tmp_path):
    write_brownout(tmp_path)
    truncate(tmp_path / "brownout.txt", 5 * 1e-6)
    assert_refused(run_post("brownout_post.py", tmp_path))


def test_held_value_is_read_at_90_ns(tmp_path):
    # A hold that settles with a 20 ns time constant is 1.1 % short at 90 ns.
    write_brownout(tmp_path)
    table = table_of(tmp_path)
    start, end = BROWNOUT_CLOCK[20]
    inside = (table["time"] >= start) & (table["time"] < end)
    settled = BROWNOUT_HELD * (1 - np.exp(-(table["time"][inside] - start) / (20 * NS)))
    table["v(outp)"][inside] = 0.9 + settled / 2
    table["v(outn)"][inside] = 0.9 - settled / 2
    found = brownout_post.measure(table)
    assert found["bad_holds"] == 1
    assert found["worst_pct"] == pytest.approx(100 * np.exp(-4.5), rel=1e-3)


def test_reference_is_read_before_the_supply_starts_to_fall(tmp_path):
    # With a dip to 1.6 V, hold 11 is read at 2.39 us on the falling supply, still above 95 % of it.
    # It carries 0.2 %, so it counts as bad and must not serve as the reference.
    write_brownout(tmp_path, dip_level=1.6, errors={BROWNOUT_REFERENCE + 1: 0.2})
    assert figures_of(tmp_path)["bad_holds"] == 1
