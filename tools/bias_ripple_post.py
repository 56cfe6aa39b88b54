#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasureError
from psrr_post import ok_min_pct

COLUMNS = ("v(vdd)", "v(bias_en)", "v(bias_ok)")
ASLEEP = 0.1  # bias_ok under this share of the supply before the enable: a wake from power-down


def measure(table, ok_after):
    t, vdd = table["time"], table["v(vdd)"]
    if np.any(vdd <= 0):
        raise MeasureError("supply not positive")
    enable = waves.first_crossing(t, table["v(bias_en)"] / vdd, 0.5, "v(bias_en)")
    before = t < enable
    if not np.any(before) or np.max(table["v(bias_ok)"][before] / vdd[before]) >= ASLEEP:
        raise MeasureError("bias_ok is not low before the enable: the run does not wake from power-down")
    table["name"] = "bias_ripple.txt"
    return {"ok_min_pct": ok_min_pct([table], enable + ok_after)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lowest bias_ok after a wake under supply ripple, as a share of the supply.")
    parser.add_argument("--ok-after", type=float, default=800e-9, help="start of the check after the enable, seconds")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("bias_ripple.txt"), COLUMNS), args.ok_after))


if __name__ == "__main__":
    sys.exit(main())
