#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import sim_post
import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(outp)", "v(outn)", "v(vdd)", "v(bias_ok)", "v(gain)")
RIPPLED_RUNS = 4


def peak_error(quiet, rippled, start, end):
    # Both records are compared on every time point of either, so that a short ripple spike is caught at its peak.
    times = np.union1d(quiet["time"], rippled["time"])
    times = np.concatenate(([start], times[(times > start) & (times < end)], [end]))
    rippled_vd = waves.value_at(rippled["time"], rippled["vd"], times)
    quiet_vd = waves.value_at(quiet["time"], quiet["vd"], times)
    return np.max(np.abs(rippled_vd - quiet_vd))


def read_windows(run, level, after):
    holds = waves.holds(run["time"], run["v(clk)"], level)
    windows = [(waves.read_time(start, end), end) for start, end in holds if start >= after]
    if not windows:
        raise MeasureError(f"{run['name']}: no complete hold from {after:g} s on")
    return windows


def err_mv(quiet, rippled_runs, level, after):
    """Worst held error that the ripple adds, over the gain, so referred to the input."""
    windows = read_windows(quiet, level, after)
    gains = {sim_post.held_gain(run) for run in (quiet, *rippled_runs)}
    if len(gains) != 1:
        raise MeasureError(f"the runs hold at gains {sorted(gains)}")
    for run in rippled_runs:
        read_windows(run, level, after)
    return 1000 * max(peak_error(quiet, run, start, end) for run in rippled_runs for start, end in windows) / gains.pop()


def ok_min_pct(runs, start):
    """Lowest bias_ok from start on over every run, as a share of the supply at the same instant."""
    lowest = []
    for run in runs:
        t = run["time"]
        if start >= t[-1]:
            raise MeasureError(f"{run['name']}: the record ends before {start:g} s")
        inside = t >= start
        lowest.append(np.min(run["v(bias_ok)"][inside] / run["v(vdd)"][inside]))
    return 100 * min(lowest)


def load(path):
    table = waves.read(path, COLUMNS)
    table["vd"] = table["v(outp)"] - table["v(outn)"]
    table["name"] = os.path.basename(path)
    return table


def measure(level, after, ok_from):
    quiet = load(waves.run_file("psrr0.txt"))
    rippled_runs = [load(waves.run_file(f"psrr{number}.txt")) for number in range(1, RIPPLED_RUNS + 1)]
    return {
        "err_mv": err_mv(quiet, rippled_runs, level, after),
        "ok_min_pct": ok_min_pct([quiet, *rippled_runs], ok_from),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held error under supply ripple, against the run without ripple, and the lowest bias_ok.")
    parser.add_argument("--after", type=float, default=0.0, help="first hold start considered, seconds")
    parser.add_argument("--ok-from", type=float, default=0.0, help="first instant of the bias_ok check, seconds")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.logic_level(args.vdd), args.after, args.ok_from))


if __name__ == "__main__":
    sys.exit(main())
