import math

import pytest

import sim_post
import waves
from records import NS, assert_refused, drop_column, measured, run_post
from scenarios import SIM_LONG, sim_expected_idd_ma, sim_holds, write_sim

SETTLE_PCT = 100 * math.exp(-90 / 12)      # slower of the two stretched holds, tau 12 ns
LONG_RESIDUAL_MV = 1000 * 0.5 * math.exp(-90 / 12)


def figures_of(folder):
    return sim_post.measure(waves.read(folder / "sim.txt", sim_post.COLUMNS), 0.9)


# KNOWN ANSWERS

def test_harness_run_gives_every_figure(tmp_path):
    write_sim(tmp_path)
    found = measured(run_post("sim_post.py", tmp_path))
    assert found == {
        "settle_pct": pytest.approx(SETTLE_PCT, rel=1e-5),
        "hold_error_mv": pytest.approx(LONG_RESIDUAL_MV, rel=1e-5),
        "vocm_err_mv": pytest.approx(1.0, rel=1e-5),
        "idd_ma": pytest.approx(sim_expected_idd_ma(), rel=1e-5),
    }


def test_vdd_option_stands_in_for_the_environment(tmp_path):
    write_sim(tmp_path)
    found = measured(run_post("sim_post.py", tmp_path, "--vdd", "1.8", vdd=None))
    assert found["settle_pct"] == pytest.approx(SETTLE_PCT, rel=1e-5)


@pytest.mark.parametrize("taus", [{3: 12 * NS, 4: 6 * NS}, {3: 6 * NS, 4: 12 * NS}], ids=["worst_first", "worst_last"])
def test_settle_takes_the_slower_stretched_hold(tmp_path, taus):
    write_sim(tmp_path, taus=taus)
    assert figures_of(tmp_path)["settle_pct"] == pytest.approx(SETTLE_PCT, rel=1e-6)


def test_settle_is_against_the_end_of_the_hold(tmp_path):
    # A 2 mV error on the stretched hold moves the final value, not the settling.
    write_sim(tmp_path, taus={3: 15 * NS}, errors={3: 0.002})
    final = 0.502 * (1 - math.exp(-998 / 15))
    expected = 100 * abs(0.502 * (1 - math.exp(-6)) - final) / final
    assert figures_of(tmp_path)["settle_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("errors", [{6: 0.003, 12: -0.002}, {6: 0.002, 12: -0.003}], ids=["worst_first", "worst_last"])
def test_hold_error_takes_the_worst_valid_hold(tmp_path, errors):
    write_sim(tmp_path, errors=errors)
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_holds_before_ready_are_left_out(tmp_path):
    # Holds 0 and 1 carry 50 and 20 mV of error and 100 mV of common-mode error.
    write_sim(tmp_path)
    found = figures_of(tmp_path)
    assert found["hold_error_mv"] == pytest.approx(LONG_RESIDUAL_MV, rel=1e-6)
    assert found["vocm_err_mv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("cms", [{5: -0.007, 13: 0.004}, {5: 0.004, 13: -0.007}], ids=["worst_first", "worst_last"])
def test_vocm_takes_the_worst_valid_hold(tmp_path, cms):
    write_sim(tmp_path, cms=cms)
    assert figures_of(tmp_path)["vocm_err_mv"] == pytest.approx(7.0, rel=1e-6)


def test_idd_is_averaged_over_whole_periods_after_ready(tmp_path):
    write_sim(tmp_path)
    holds = sim_holds()
    # 0.4 mA plus 1 pC in each of the thirteen periods from hold 2, which raises ready, to the last rising edge
    assert sim_expected_idd_ma() == pytest.approx(0.4 + 13 * 1e-12 / (holds[-1][0] - holds[2][0]) * 1e3)
    assert figures_of(tmp_path)["idd_ma"] == pytest.approx(sim_expected_idd_ma(), rel=1e-6)


# MISTAKES THAT MUST SHOW

def test_swapped_outputs_show_as_hold_error(tmp_path):
    write_sim(tmp_path, swap_outputs=True)
    assert figures_of(tmp_path)["hold_error_mv"] > 100


def test_inverted_clock_is_refused(tmp_path):
    # The low phases are 100 ns long, so no stretched hold is found.
    write_sim(tmp_path, invert_clock=True)
    assert_refused(run_post("sim_post.py", tmp_path))


def test_negative_supply_current_is_refused(tmp_path):
    write_sim(tmp_path, idd_sign=-1.0)
    assert_refused(run_post("sim_post.py", tmp_path))


def test_one_stretched_hold_is_too_few(tmp_path):
    write_sim(tmp_path)
    table = waves.read(tmp_path / "sim.txt", sim_post.COLUMNS)
    holds = [hold for index, hold in enumerate(sim_holds()) if index != SIM_LONG[1]]
    with pytest.raises(waves.MeasureError, match="2 needed"):
        sim_post.settle_pct(table["time"], holds, table["v(outp)"] - table["v(outn)"])


def test_supply_must_be_given(tmp_path):
    write_sim(tmp_path)
    assert_refused(run_post("sim_post.py", tmp_path, vdd=None))


# GAIN OF TWO

def test_hold_error_at_gain_two_is_referred_to_the_input(tmp_path):
    write_sim(tmp_path, gain=2, errors={6: 0.004}, taus={3: 3 * NS, 4: 3 * NS})
    assert figures_of(tmp_path)["hold_error_mv"] == pytest.approx(2.0, rel=1e-5)


def test_settling_and_common_mode_do_not_scale_with_the_gain(tmp_path):
    write_sim(tmp_path, gain=2, cms={7: 0.006})
    found = figures_of(tmp_path)
    assert found["settle_pct"] == pytest.approx(SETTLE_PCT, rel=1e-6)
    assert found["vocm_err_mv"] == pytest.approx(6.0, rel=1e-6)


def test_unity_record_read_at_gain_two_shows_half_the_output(tmp_path):
    # The output holds the input at unity while the record says gain two.
    write_sim(tmp_path, gain=2)
    table = waves.read(tmp_path / "sim.txt", sim_post.COLUMNS)
    table["v(sinp)"], table["v(sinn)"] = 0.9 + (table["v(sinp)"] - 0.9) * 2, 0.9 + (table["v(sinn)"] - 0.9) * 2
    assert sim_post.measure(table, 0.9)["hold_error_mv"] == pytest.approx(250, rel=1e-3)


@pytest.mark.parametrize("value", [1.5, 0.0, -2.0], ids=["between", "zero", "negative"])
def test_gain_other_than_one_or_two_is_refused(tmp_path, value):
    write_sim(tmp_path)
    table = waves.read(tmp_path / "sim.txt", sim_post.COLUMNS)
    table["v(gain)"] = 0 * table["v(gain)"] + value
    with pytest.raises(waves.MeasureError, match="v\\(gain\\)"):
        sim_post.measure(table, 0.9)


def test_gain_changing_in_the_record_is_refused(tmp_path):
    write_sim(tmp_path)
    table = waves.read(tmp_path / "sim.txt", sim_post.COLUMNS)
    table["v(gain)"][len(table["time"]) // 2:] = 2.0
    with pytest.raises(waves.MeasureError, match="v\\(gain\\)"):
        sim_post.measure(table, 0.9)


def test_record_without_the_gain_is_refused(tmp_path):
    write_sim(tmp_path)
    drop_column(tmp_path / "sim.txt", "v(gain)")
    assert_refused(run_post("sim_post.py", tmp_path))
