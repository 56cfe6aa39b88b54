#!/usr/bin/env python3
import argparse
import sys

import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(en)", "v(ready)", "idd")
MIN_AWAKE = 2e-6      # en high at least this long before it falls
WINDOW = (1e-6, 2e-6)  # averaging window after en falls
MIN_EDGES = 4         # rising clock edges inside the window: the clock runs through the sleep


def sleep_ua(table, level):
    t = table["time"]
    enable = waves.first_crossing(t, table["v(en)"], level, "v(en)")
    disable = waves.first_crossing(t, table["v(en)"], level, "v(en)", rising=False, after=enable)
    if disable - enable < MIN_AWAKE:
        raise MeasureError(f"en high for {1e6 * (disable - enable):.3g} us, {1e6 * MIN_AWAKE:g} us needed")
    ready = waves.first_crossing(t, table["v(ready)"], level, "v(ready)", after=enable)
    if ready > disable:
        raise MeasureError("ready did not rise while en was high")
    start, end = disable + WINDOW[0], disable + WINDOW[1]
    rises = waves.crossings(t, table["v(clk)"], level)
    edges = rises[(rises > start) & (rises < end)].size
    if edges < MIN_EDGES:
        raise MeasureError(f"{edges} rising clock edges in the averaging window, {MIN_EDGES} needed")
    current = waves.mean(t, table["idd"], start, end)
    if current <= 0:
        raise MeasureError(f"mean sleep current of {current:.4g} A is not positive (sign of idd)")
    return 1e6 * current


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current 1 to 2 us after en falls, after a burst.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: {"sleep_ua": sleep_ua(waves.read(waves.run_file("burst.txt"), COLUMNS),
                                                       waves.logic_level(args.vdd))})


if __name__ == "__main__":
    sys.exit(main())
