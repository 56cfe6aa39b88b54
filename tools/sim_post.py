#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(ready)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)", "v(gain)", "idd")
LONG_HOLD = 0.9e-6  # the two stretched holds after the 1 V steps
END_MARGIN = 2e-9   # final value taken this far ahead of the falling clk crossing
VOCM = 0.9
GAINS = (1, 2)


def settle_pct(t, holds, vd):
    long_holds = [(start, end) for start, end in holds if end - start > LONG_HOLD]
    if len(long_holds) < 2:
        raise MeasureError(f"{len(long_holds)} holds longer than {LONG_HOLD * 1e6:g} us, 2 needed")
    worst = 0.0
    for start, end in long_holds:
        final = waves.value_at(t, vd, end - END_MARGIN)
        if final == 0:
            raise MeasureError(f"zero held output at the end of the hold at {start:.4g} s")
        early = waves.value_at(t, vd, waves.read_time(start, end))
        worst = max(worst, 100 * abs(early - final) / abs(final))
    return worst


def hold_error_mv(t, holds, vd, vin, gain=1):
    """Held output over the gain, off the sampled input: the error referred to the input."""
    return max(1000 * abs(waves.value_at(t, vd, waves.read_time(start, end)) / gain - waves.value_at(t, vin, start))
               for start, end in holds)


def held_gain(table):
    """The gain that the deck sets, one or two, written as a constant column."""
    gain = table["v(gain)"]
    for nominal in GAINS:
        if np.all(np.abs(gain - nominal) < 1e-6):
            return nominal
    raise MeasureError(f"v(gain) runs from {gain.min():.6g} to {gain.max():.6g}, not a constant {' or '.join(map(str, GAINS))}")


def vocm_err_mv(t, holds, vcm):
    return max(1000 * abs(waves.value_at(t, vcm, end - END_MARGIN) - VOCM) for start, end in holds)


def idd_ma(t, idd, rises):
    if rises.size < 2:
        raise MeasureError("no whole clock period after ready")
    current = waves.mean(t, idd, rises[0], rises[-1])
    if current <= 0:
        raise MeasureError(f"mean supply current of {current:.4g} A is not positive (sign of idd)")
    return 1000 * current


def valid_holds(table, holds, level):
    ready = waves.first_crossing(table["time"], table["v(ready)"], level, "v(ready)")
    first = waves.first_valid_hold(holds, ready)
    valid = [(start, end) for start, end in holds if start >= first]
    if not valid:
        raise MeasureError("no complete hold after ready")
    return valid


def outputs(table):
    """Differential output, differential input and output common mode."""
    return (table["v(outp)"] - table["v(outn)"], table["v(sinp)"] - table["v(sinn)"],
            (table["v(outp)"] + table["v(outn)"]) / 2)


def measure(table, level):
    t, clk = table["time"], table["v(clk)"]
    vd, vin, vcm = outputs(table)
    gain = held_gain(table)
    holds = waves.holds(t, clk, level)
    valid = valid_holds(table, holds, level)
    first = valid[0][0]
    rises = waves.crossings(t, clk, level)

    return {
        "settle_pct": settle_pct(t, holds, vd),
        "hold_error_mv": hold_error_mv(t, valid, vd, vin, gain),
        "vocm_err_mv": vocm_err_mv(t, valid, vcm),
        "idd_ma": idd_ma(t, table["idd"], rises[rises >= first]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling, held error, output common mode and supply current.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("sim.txt"), COLUMNS), waves.logic_level(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
