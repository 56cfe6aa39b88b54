#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import sim_post
import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)", "v(gain)")
FULL_SCALE = 0.45    # held output that counts as full scale, each way
MIN_HOLDS = 2        # holds read each way


def gain_error_pct(t, holds, vd, vin, gain):
    """Gain from the full-scale holds each way against the nominal gain. The difference cancels the offset."""
    high = [hold for hold in holds if waves.value_at(t, vin, hold[0]) * gain >= FULL_SCALE]
    low = [hold for hold in holds if waves.value_at(t, vin, hold[0]) * gain <= -FULL_SCALE]
    if len(high) < MIN_HOLDS or len(low) < MIN_HOLDS:
        raise MeasureError(f"{len(high)} holds at full scale up and {len(low)} down, {MIN_HOLDS} each needed")

    def held(group):
        return np.mean([waves.value_at(t, vd, waves.read_time(start, end)) for start, end in group])

    def sampled(group):
        return np.mean([waves.value_at(t, vin, start) for start, _ in group])

    measured = (held(high) - held(low)) / (sampled(high) - sampled(low))
    return 100 * abs(measured / gain - 1)


def measure(table, level, after):
    t = table["time"]
    vd, vin, _ = sim_post.outputs(table)
    holds = [(start, end) for start, end in waves.holds(t, table["v(clk)"], level) if start >= after]
    gain = sim_post.held_gain(table)
    return {
        "gain_error_pct": gain_error_pct(t, holds, vd, vin, gain),
        "hold_error_mv": sim_post.hold_error_mv(t, holds, vd, vin, gain),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held gain from full scale each way, off its nominal value, and the held error referred to the input.")
    parser.add_argument("--after", type=float, required=True, help="start of the first hold read, after the reset, seconds")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("gain.txt"), COLUMNS),
                                        waves.logic_level(args.vdd), args.after))


if __name__ == "__main__":
    sys.exit(main())
