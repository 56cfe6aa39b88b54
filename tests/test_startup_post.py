import pytest

import startup_post
import waves
from records import NS, US, assert_refused, measured, run_post
from scenarios import (ENABLE_AT, ENABLE_NS, ENABLE_SHAPE, FALL_AT, RAMP_AT, RAMP_NS, RAMP_SHAPE, STOP_V, write_startup,
                       write_startup_fall, write_startup_pair)

STARTS = ["--enable-at", f"{ENABLE_AT:g}", "--ramp-at", f"{RAMP_AT:g}", "--fall-at", f"{FALL_AT:g}"]
QUICK_RAMP = [(100 * NS, 1.02), (200 * NS, 1.0)]  # leaves the band at 150 ns


def settle_ns(path, start):
    table = waves.read(path, ("iref",))
    return startup_post.settle_time(table["time"], table["iref"], start) / NS


@pytest.mark.parametrize("ramp, expected", [(RAMP_SHAPE, RAMP_NS), (QUICK_RAMP, ENABLE_NS)],
                         ids=["worst_last", "worst_first"])
def test_harness_run_takes_the_slower_start(tmp_path, ramp, expected):
    write_startup_pair(tmp_path, ramp_shape=ramp)
    assert measured(run_post("startup_post.py", tmp_path, *STARTS)) == {
        "start_ns": pytest.approx(expected, rel=1e-6),
        "stop_v": pytest.approx(STOP_V, rel=1e-6),
    }


def test_overshoot_counts_until_the_last_exit(tmp_path):
    write_startup(tmp_path / "startup_enable.txt", ENABLE_AT, ENABLE_SHAPE)
    assert settle_ns(tmp_path / "startup_enable.txt", ENABLE_AT) == pytest.approx(280.0, rel=1e-9)


def test_time_is_counted_from_the_given_start(tmp_path):
    write_startup(tmp_path / "startup_ramp.txt", RAMP_AT, RAMP_SHAPE)
    assert settle_ns(tmp_path / "startup_ramp.txt", RAMP_AT - 100 * NS) == pytest.approx(RAMP_NS + 100, rel=1e-9)


def test_negative_reference_current_is_judged_by_magnitude(tmp_path):
    write_startup(tmp_path / "startup_ramp.txt", RAMP_AT, RAMP_SHAPE, final=-15e-6)
    assert settle_ns(tmp_path / "startup_ramp.txt", RAMP_AT) == pytest.approx(RAMP_NS, rel=1e-9)


def test_current_already_settled_is_refused(tmp_path):
    path = tmp_path / "startup_enable.txt"
    write_startup(path, 0.1 * US, [(1 * NS, 1.0)])
    with pytest.raises(waves.MeasureError, match="power-down"):
        startup_post.settle_time(*waves.read(path, ("iref",)).values(), ENABLE_AT)
    write_startup_pair(tmp_path)
    write_startup(path, 0.1 * US, [(1 * NS, 1.0)])
    assert_refused(run_post("startup_post.py", tmp_path, *STARTS))


def test_ramp_settled_before_the_supply_is_in_range_counts_zero(tmp_path):
    path = tmp_path / "startup_ramp.txt"
    write_startup(path, 0.1 * US, [(200 * NS, 1.0)])
    table = waves.read(path, ("iref",))
    assert startup_post.settle_time(table["time"], table["iref"], 1 * US, table["time"][0]) == 0.0
    assert startup_post.settle_time(table["time"], table["iref"], 0.2 * US, table["time"][0]) / NS == pytest.approx(100 - 2, rel=1e-6)


def test_ramp_that_never_was_off_is_refused(tmp_path):
    write_startup_pair(tmp_path)
    path = tmp_path / "startup_ramp.txt"
    write_startup(path, 0.0, [(1 * NS, 1.0)], final=15e-6)
    table = waves.read(path, ("iref",))
    table["iref"][0] = table["iref"][-1]
    with pytest.raises(waves.MeasureError, match="power-down"):
        startup_post.settle_time(table["time"], table["iref"], RAMP_AT, table["time"][0])


def test_current_still_moving_at_the_end_is_refused(tmp_path):
    write_startup_pair(tmp_path, ramp_shape=[(2.4 * US, 0.9), (2.45 * US, 1.0)])
    assert_refused(run_post("startup_post.py", tmp_path, *STARTS))


def test_zero_final_current_is_refused(tmp_path):
    write_startup_pair(tmp_path, enable_shape=[(200 * NS, 1.0), (300 * NS, 0.0)])
    assert_refused(run_post("startup_post.py", tmp_path, *STARTS))


@pytest.mark.parametrize("drop", ["--enable-at", "--ramp-at", "--fall-at"])
def test_both_start_instants_are_required(tmp_path, drop):
    write_startup_pair(tmp_path)
    index = STARTS.index(drop)
    assert_refused(run_post("startup_post.py", tmp_path, *(STARTS[:index] + STARTS[index + 2:])))


def test_start_outside_the_record_is_refused(tmp_path):
    write_startup_pair(tmp_path)
    assert_refused(run_post("startup_post.py", tmp_path, "--enable-at", "5e-6", "--ramp-at", f"{RAMP_AT:g}"))


# BIAS_OK ON THE SUPPLY FALL

def stop_v(path, fall_at=FALL_AT):
    table = waves.read(path, ("v(vdd_bias)", "v(bias_ok)"))
    return startup_post.stop_voltage(table["time"], table["v(vdd_bias)"], table["v(bias_ok)"], fall_at)


@pytest.mark.parametrize("stop", [1.45, 1.25, 0.95])
def test_stop_voltage_is_the_supply_where_bias_ok_falls(tmp_path, stop):
    write_startup_fall(tmp_path / "startup_fall.txt", stop_v=stop)
    assert stop_v(tmp_path / "startup_fall.txt") == pytest.approx(stop, abs=1e-6)


def test_bias_ok_that_follows_the_supply_down_is_refused(tmp_path):
    # Against a fixed half of the starting supply this record would read as a fall at 0.9 V.
    write_startup_fall(tmp_path / "startup_fall.txt", stop_v=None)
    with pytest.raises(waves.MeasureError, match="bias_ok"):
        stop_v(tmp_path / "startup_fall.txt")


def test_bias_ok_low_before_the_fall_is_refused(tmp_path):
    write_startup_pair(tmp_path)
    write_startup_fall(tmp_path / "startup_fall.txt", ok_from=2.7 * US)
    assert_refused(run_post("startup_post.py", tmp_path, *STARTS))


def test_missing_fall_record_is_refused(tmp_path):
    write_startup_pair(tmp_path)
    (tmp_path / "startup_fall.txt").unlink()
    assert_refused(run_post("startup_post.py", tmp_path, *STARTS))
