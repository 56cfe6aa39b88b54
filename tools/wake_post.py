#!/usr/bin/env python3
import argparse
import sys

import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(en)", "v(ready)", "v(outp)", "v(outn)", "idd")
SLEEP_FROM = 200e-9  # skip the bench's own power-up
SLEEP_PERIODS = 3
REFERENCE_HOLD = 8   # steady-state hold, counted from the first valid one
MIN_AWAKE = 2e-6     # en high at least this long before it falls
BURST_WINDOW = (1e-6, 2e-6)  # averaging window after en falls
BURST_EDGES = 4      # rising clock edges inside the window: the clock runs through the sleep


def sleep_ua(t, idd, rises, enable):
    rises = rises[(rises >= SLEEP_FROM) & (rises < enable)]
    if rises.size < SLEEP_PERIODS + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole clock periods before en, {SLEEP_PERIODS} needed")
    current = waves.mean(t, idd, rises[0], rises[-1])
    if current <= 0:
        raise MeasureError(f"mean sleep current of {current:.4g} A is not positive (sign of idd)")
    return 1e6 * current


def first_error_pct(t, holds, vd, first, disable):
    valid = [(start, end) for start, end in holds if start >= first]
    if len(valid) <= REFERENCE_HOLD:
        raise MeasureError(f"no complete hold {REFERENCE_HOLD} holds after the first valid one")
    if valid[REFERENCE_HOLD][1] > disable:
        raise MeasureError("the steady-state hold ends after en falls")
    reference = waves.value_at(t, vd, waves.read_time(*valid[REFERENCE_HOLD]))
    if reference == 0:
        raise MeasureError("zero held output in the reference hold")
    early = waves.value_at(t, vd, waves.read_time(*valid[0]))
    return 100 * abs(early - reference) / abs(reference)


def burst_sleep_ua(t, idd, rises, enable, ready, disable):
    """Current 1 to 2 us after en falls, after a burst with ready high."""
    if disable - enable < MIN_AWAKE:
        raise MeasureError(f"en high for {1e6 * (disable - enable):.3g} us, {1e6 * MIN_AWAKE:g} us needed")
    if ready > disable:
        raise MeasureError("ready did not rise while en was high")
    start, end = disable + BURST_WINDOW[0], disable + BURST_WINDOW[1]
    edges = rises[(rises > start) & (rises < end)].size
    if edges < BURST_EDGES:
        raise MeasureError(f"{edges} rising clock edges in the averaging window, {BURST_EDGES} needed")
    current = waves.mean(t, idd, start, end)
    if current <= 0:
        raise MeasureError(f"mean sleep current of {current:.4g} A is not positive (sign of idd)")
    return 1e6 * current


def measure(table, level):
    t, clk = table["time"], table["v(clk)"]
    vd = table["v(outp)"] - table["v(outn)"]
    rises = waves.crossings(t, clk, level)
    holds = waves.holds(t, clk, level)

    enable = waves.first_crossing(t, table["v(en)"], level, "v(en)")
    disable = waves.first_crossing(t, table["v(en)"], level, "v(en)", rising=False, after=enable)
    ready = waves.first_crossing(t, table["v(ready)"], level, "v(ready)")
    if ready < enable:
        raise MeasureError("ready rises before en")
    first = waves.first_valid_hold(holds, ready)

    return {
        "sleep_ua": sleep_ua(t, table["idd"], rises, enable),
        "ready_ns": 1e9 * (ready - enable),
        "first_ns": 1e9 * (first + waves.READ_DELAY - enable),
        "first_error_pct": first_error_pct(t, holds, vd, first, disable),
        "burst_sleep_ua": burst_sleep_ua(t, table["idd"], rises, enable, ready, disable),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sleep current, wake-up times and sleep current after the burst of the wake bench.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("wake.txt"), COLUMNS), waves.logic_level(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
