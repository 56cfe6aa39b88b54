#!/usr/bin/env python3
import argparse
import sys

import sim_post
import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)", "v(gain)")
MIN_HOLDS = 5        # holds read, the first after the reset among them
FULL_SCALE = 0.45    # held output that counts as full scale, each way


def measure(table, level, after):
    t = table["time"]
    vd, vin, vcm = sim_post.outputs(table)
    gain = sim_post.held_gain(table)
    holds = [(start, end) for start, end in waves.holds(t, table["v(clk)"], level) if start >= after]
    if len(holds) < MIN_HOLDS:
        raise MeasureError(f"{len(holds)} complete holds from {after:g} s on, {MIN_HOLDS} needed")
    levels = [waves.value_at(t, vin, start) * gain for start, _ in holds]
    if max(levels) < FULL_SCALE or min(levels) > -FULL_SCALE:
        raise MeasureError("the holds read do not take full scale each way")
    return {
        "hold_error_mv": sim_post.hold_error_mv(t, holds, vd, vin, gain),
        "vocm_err_mv": sim_post.vocm_err_mv(t, holds, vcm),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held error and output common mode of the first holds after reset.")
    parser.add_argument("--after", type=float, required=True, help="start of the first hold after the reset, seconds")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("match.txt"), COLUMNS),
                                        waves.logic_level(args.vdd), args.after))


if __name__ == "__main__":
    sys.exit(main())
