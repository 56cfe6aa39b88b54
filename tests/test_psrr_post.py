import numpy as np
import pytest

import psrr_post
from records import NS, assert_refused, measured, run_post, truncate
from scenarios import PSRR_AFTER, PSRR_OK_FROM, PSRR_OK_RISE, PSRR_RIPPLE, VDD, write_psrr

AFTER = ["--after", f"{PSRR_AFTER:g}", "--ok-from", f"{PSRR_OK_FROM:g}"]
BASE_SPIKES = [[(2, 95 * NS, 1e-4)], [(3, 40 * NS, 5e-3)], [(5, 120 * NS, 2e-2)], [(0, 95 * NS, 1e-2)]]


def load(folder):
    return [psrr_post.load(folder / f"psrr{number}.txt") for number in range(5)]


def test_harness_run_takes_the_worst_run(tmp_path):
    # Left out: a spike before the read point, one after the hold and one in a hold before --after.
    spikes = [list(run) for run in BASE_SPIKES]
    spikes[1].append((4, 99 * NS, -4.5e-4))
    write_psrr(tmp_path, spikes)
    assert measured(run_post("psrr_post.py", tmp_path, *AFTER)) == {
        "err_mv": pytest.approx(0.45, rel=1e-6),
        "ok_min_pct": pytest.approx(100.0, rel=1e-9),
    }


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_over_runs_and_holds(tmp_path, order):
    if order == "worst_last":
        spikes = [[(1, 92 * NS, 3e-4)], [], [], [(5, 97 * NS, -6e-4)]]
    else:
        spikes = [[(1, 92 * NS, -6e-4)], [], [], [(5, 97 * NS, 3e-4)]]
    write_psrr(tmp_path, spikes)
    quiet, *rippled = load(tmp_path)
    assert psrr_post.err_mv(quiet, rippled, 0.9, PSRR_AFTER) == pytest.approx(0.6, rel=1e-6)


def test_after_option_lets_early_holds_in(tmp_path):
    write_psrr(tmp_path, BASE_SPIKES)
    assert measured(run_post("psrr_post.py", tmp_path))["err_mv"] == pytest.approx(10.0, rel=1e-6)


def test_holds_count_from_the_after_instant_on(tmp_path):
    # Hold 1 starts at 300 ns.
    write_psrr(tmp_path, [[(1, 95 * NS, 2e-4)], [(2, 95 * NS, 1e-4)], [], []])
    quiet, *rippled = load(tmp_path)
    assert psrr_post.err_mv(quiet, rippled, 0.9, 299.9 * NS) == pytest.approx(0.2, rel=1e-6)
    assert psrr_post.err_mv(quiet, rippled, 0.9, 300.1 * NS) == pytest.approx(0.1, rel=1e-6)


def test_spike_between_quiet_samples_is_caught_at_its_peak(tmp_path):
    write_psrr(tmp_path, [[(3, 93 * NS, 8e-4)], [], [], []])
    quiet, *rippled = load(tmp_path)
    start, end = 700 * NS, 800 * NS
    assert psrr_post.peak_error(quiet, rippled[0], start + 90 * NS, end) == pytest.approx(8e-4, rel=1e-6)
    # On the quiet run's own time points the spike would read at half height.
    times = quiet["time"][(quiet["time"] >= start + 90 * NS) & (quiet["time"] <= end)]
    rippled_vd = np.interp(times, rippled[0]["time"], rippled[0]["vd"])
    halved = np.max(np.abs(rippled_vd - np.interp(times, quiet["time"], quiet["vd"])))
    assert halved == pytest.approx(4e-4, rel=1e-6)


def test_swapped_outputs_in_one_run_show(tmp_path):
    write_psrr(tmp_path, [[], [], [], []])
    path = tmp_path / "psrr2.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outp)", "v(tmp)").replace("v(outn)", "v(outp)").replace("v(tmp)", "v(outn)")
    path.write_text("\n".join(lines) + "\n")
    assert measured(run_post("psrr_post.py", tmp_path, *AFTER))["err_mv"] > 100


def test_rippled_run_without_a_hold_is_refused(tmp_path):
    write_psrr(tmp_path, [[], [], [], []])
    truncate(tmp_path / "psrr4.txt", 200 * NS)
    assert_refused(run_post("psrr_post.py", tmp_path, *AFTER))


# BIAS_OK UNDER RIPPLE

def ok_min(folder, start=PSRR_OK_FROM):
    return psrr_post.ok_min_pct(load(folder), start)


def test_bias_ok_following_the_ripple_is_whole(tmp_path):
    # Against the quiet supply, the rippled bias_ok would read 1.4 % low half the time.
    write_psrr(tmp_path, [[], [], [], []])
    assert ok_min(tmp_path) == pytest.approx(100.0, rel=1e-9)
    rippled = load(tmp_path)[1]
    absolute = np.min(rippled["v(bias_ok)"][rippled["time"] >= PSRR_OK_FROM]) / VDD
    assert 100 * absolute == pytest.approx(100 * (VDD - PSRR_RIPPLE / 2) / VDD, rel=1e-9)


@pytest.mark.parametrize("run", [0, 2, 4])
def test_lowest_bias_ok_of_any_run(tmp_path, run):
    write_psrr(tmp_path, [[], [], [], []], ok_dips={run: [(700 * NS, 0.4)], 3: [(900 * NS, 0.8)]})
    assert ok_min(tmp_path) == pytest.approx(40.0, rel=1e-9)


def test_start_up_is_left_out(tmp_path):
    write_psrr(tmp_path, [[], [], [], []], ok_dips={1: [(PSRR_OK_FROM - 10 * NS, 0.1)], 2: [(600 * NS, 0.7)]})
    assert ok_min(tmp_path) == pytest.approx(70.0, rel=1e-9)
    assert ok_min(tmp_path, start=PSRR_OK_RISE - 50 * NS) == pytest.approx(0.0, abs=1e-12)


def test_bias_ok_check_after_the_record_is_refused(tmp_path):
    write_psrr(tmp_path, [[], [], [], []])
    assert_refused(run_post("psrr_post.py", tmp_path, "--after", f"{PSRR_AFTER:g}", "--ok-from", "2e-6"))


# GAIN OF TWO

def test_error_at_gain_two_is_referred_to_the_input(tmp_path):
    write_psrr(tmp_path, BASE_SPIKES, gains={number: 2 for number in range(5)})
    assert measured(run_post("psrr_post.py", tmp_path, *AFTER))["err_mv"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("run", [0, 3])
def test_runs_at_different_gains_are_refused(tmp_path, run):
    write_psrr(tmp_path, BASE_SPIKES, gains={run: 2})
    assert_refused(run_post("psrr_post.py", tmp_path, *AFTER))
