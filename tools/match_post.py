#!/usr/bin/env python3
import argparse
import sys

import sim_post
import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(ready)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)")
MIN_HOLDS = 5        # valid holds read, the first after the reset among them
FULL_SCALE = 0.45    # differential input that counts as full scale, each way


def measure(table, level):
    t = table["time"]
    vd, vin, vcm = sim_post.outputs(table)
    valid = sim_post.valid_holds(table, waves.holds(t, table["v(clk)"], level), level)
    if len(valid) < MIN_HOLDS:
        raise MeasureError(f"{len(valid)} complete holds after ready, {MIN_HOLDS} needed")
    levels = [waves.value_at(t, vin, start) for start, _ in valid]
    if max(levels) < FULL_SCALE or min(levels) > -FULL_SCALE:
        raise MeasureError("the holds after ready do not take full scale each way")
    return {
        "hold_error_mv": sim_post.hold_error_mv(t, valid, vd, vin),
        "vocm_err_mv": sim_post.vocm_err_mv(t, valid, vcm),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Held error and output common mode of the first holds after reset.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("match.txt"), COLUMNS), waves.logic_level(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
