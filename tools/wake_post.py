#!/usr/bin/env python3
import argparse
import sys

import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(en)", "v(ready)", "v(outp)", "v(outn)", "idd")
SLEEP_FROM = 200e-9  # skip the bench's own power-up
SLEEP_PERIODS = 3
REFERENCE_HOLD = 8   # steady-state hold, counted from the first valid one


def sleep_ua(t, idd, rises, enable):
    rises = rises[(rises >= SLEEP_FROM) & (rises < enable)]
    if rises.size < SLEEP_PERIODS + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole clock periods before en, {SLEEP_PERIODS} needed")
    current = waves.mean(t, idd, rises[0], rises[-1])
    if current <= 0:
        raise MeasureError(f"mean sleep current of {current:.4g} A is not positive (sign of idd)")
    return 1e6 * current


def first_error_pct(t, holds, vd, first):
    valid = [(start, end) for start, end in holds if start >= first]
    if len(valid) <= REFERENCE_HOLD:
        raise MeasureError(f"no complete hold {REFERENCE_HOLD} holds after the first valid one")
    reference = waves.value_at(t, vd, waves.read_time(*valid[REFERENCE_HOLD]))
    if reference == 0:
        raise MeasureError("zero held output in the reference hold")
    early = waves.value_at(t, vd, waves.read_time(*valid[0]))
    return 100 * abs(early - reference) / abs(reference)


def measure(table, level):
    t, clk = table["time"], table["v(clk)"]
    vd = table["v(outp)"] - table["v(outn)"]
    rises = waves.crossings(t, clk, level)
    holds = waves.holds(t, clk, level)

    enable = waves.first_crossing(t, table["v(en)"], level, "v(en)")
    ready = waves.first_crossing(t, table["v(ready)"], level, "v(ready)")
    if ready < enable:
        raise MeasureError("ready rises before en")
    first = waves.first_valid_hold(holds, ready)

    return {
        "sleep_ua": sleep_ua(t, table["idd"], rises, enable),
        "ready_ns": 1e9 * (ready - enable),
        "first_ns": 1e9 * (first + waves.READ_DELAY - enable),
        "first_error_pct": first_error_pct(t, holds, vd, first),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sleep current and wake-up times of the wake bench.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("wake.txt"), COLUMNS), waves.logic_level(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
