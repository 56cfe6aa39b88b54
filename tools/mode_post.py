#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import sim_post
import waves
from waves import MeasureError

COLUMNS = ("v(clk)", "v(ready)", "v(gain2)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)")
PERIOD = 200e-9
MIN_CHANGES = 4        # mode changes read, each way among them
MODE_TOLERANCE = 0.025  # a hold this far off its mode's gain times the input is in the wrong mode
SAME_LEVEL = 1e-3      # the two holds of one level take the same input within this


def modes(t, clk, gain2, holds, level):
    """The mode of each hold: gain2 at the falling clock edge that began its sampling phase."""
    falls = waves.crossings(t, clk, level, rising=False)
    result = []
    for start, _ in holds:
        before = falls[falls < start]
        if before.size == 0 or start - before[-1] > PERIOD:
            raise MeasureError(f"no falling clock edge in the period before the hold at {start:.4g} s")
        result.append(1 if waves.value_at(t, gain2, before[-1]) > level else 0)
    return result


def switch_mv(held, inputs, mode):
    """Worst difference between the first hold after a mode change and the second, held output in mV."""
    changes = [index for index in range(1, len(held) - 1) if mode[index] != mode[index - 1]]
    for index in changes:
        if mode[index + 1] != mode[index] or abs(inputs[index + 1] - inputs[index]) > SAME_LEVEL:
            raise MeasureError(f"hold {index} after a mode change is not followed by one of the same mode and level")
    if len(changes) < MIN_CHANGES or {mode[index] for index in changes} != {0, 1}:
        raise MeasureError(f"{len(changes)} mode changes read, {MIN_CHANGES} needed with both ways among them")
    return 1000 * max(abs(held[index] - held[index + 1]) for index in changes)


def measure(table, level):
    t = table["time"]
    vd, vin, _ = sim_post.outputs(table)
    holds = sim_post.valid_holds(table, waves.holds(t, table["v(clk)"], level), level)
    for (start, _), (following, _) in zip(holds, holds[1:]):
        if abs(following - start - PERIOD) > PERIOD / 4:
            raise MeasureError(f"the holds at {start:.4g} s and {following:.4g} s are not one period apart")
    mode = modes(t, table["v(clk)"], table["v(gain2)"], holds, level)
    held = [waves.value_at(t, vd, waves.read_time(start, end)) for start, end in holds]
    inputs = [waves.value_at(t, vin, start) for start, _ in holds]
    for (start, _), value, sampled, gain2 in zip(holds, held, inputs, mode):
        if abs(value - (1 + gain2) * sampled) > MODE_TOLERANCE:
            raise MeasureError(f"the hold at {start:.4g} s holds {value:.4g} V from {sampled:.4g} V, "
                               f"not the gain of {1 + gain2} that gain2 asked for")
    return {"switch_mv": switch_mv(np.array(held), np.array(inputs), mode)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="First hold after each mode change against the second.")
    parser.add_argument("--vdd", type=float, help="supply in volts (default SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("mode.txt"), COLUMNS), waves.logic_level(args.vdd)))


if __name__ == "__main__":
    sys.exit(main())
