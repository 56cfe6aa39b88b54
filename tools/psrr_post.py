#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(outp)", "v(outn)")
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
    windows = read_windows(quiet, level, after)
    for run in rippled_runs:
        read_windows(run, level, after)
    return 1000 * max(peak_error(quiet, run, start, end) for run in rippled_runs for start, end in windows)


def load(path):
    table = waves.read(path, COLUMNS)
    table["vd"] = table["v(outp)"] - table["v(outn)"]
    table["name"] = os.path.basename(path)
    return table


def measure(level, after):
    quiet = load(waves.run_file("psrr0.txt"))
    rippled_runs = [load(waves.run_file(f"psrr{number}.txt")) for number in range(1, RIPPLED_RUNS + 1)]
    return {"err_mv": err_mv(quiet, rippled_runs, level, after)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held error under supply ripple, against the run without ripple.")
    parser.add_argument("--after", type=float, default=0.0, help="first hold start considered, seconds")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.logic_level(args.vdd), args.after))


if __name__ == "__main__":
    sys.exit(main())
