#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasureError

COLUMNS = ("v(vdd)", "v(clk)", "v(ready)", "v(xdut.bias_ok)", "v(outp)", "v(outn)")
IN_RANGE = 0.95    # share of the final supply counted as its range, as in ramp_post
STEADY = 0.995     # share of the final supply below which the dip has begun
LIMIT_PCT = 0.1


def high(table, name):
    """Logic level against half the supply at each instant, which the dip moves."""
    return table[name] - table["v(vdd)"] / 2


def dip(t, vdd):
    """Instants the supply first enters its range, starts to fall and comes back into its range."""
    edge = IN_RANGE * vdd[-1]
    first = waves.first_crossing(t, vdd, edge, "v(vdd) into its range")
    steady = waves.first_crossing(t, vdd, STEADY * vdd[-1], "v(vdd) at its final value", after=first)
    down = waves.first_crossing(t, vdd, STEADY * vdd[-1], "v(vdd) falling", rising=False, after=steady)
    back = waves.first_crossing(t, vdd, edge, "v(vdd) back into its range", after=down)
    return first, down, back


def measure(table):
    t, vdd = table["time"], table["v(vdd)"]
    vd = table["v(outp)"] - table["v(outn)"]
    ready, bias_ok = high(table, "v(ready)"), high(table, "v(xdut.bias_ok)")
    first, down, back = dip(t, vdd)

    # Holds read with ready high
    # The clock runs through the power-up ramp, where its first pulses are runts, so holds count
    # from the supply first reaching its range.
    holds = [(start, end) for start, end in waves.holds(t, high(table, "v(clk)"), 0.0) if start > first]
    reads = np.array([waves.read_time(start, end) for start, end in holds])
    if reads.size == 0:
        raise MeasureError("no complete hold after the supply reached its range")
    valid = waves.value_at(t, ready, reads) > 0
    reads, held, supply = reads[valid], waves.value_at(t, vd, reads[valid]), waves.value_at(t, vdd, reads[valid])

    # Reference
    if waves.value_at(t, ready, down) <= 0:
        raise MeasureError("ready was not high when the dip began")
    before = np.flatnonzero(reads < down)
    if before.size == 0:
        raise MeasureError("no hold read with ready high before the dip")
    reference = held[before[-1]]
    if reference == 0:
        raise MeasureError(f"zero held output in the reference hold at {reads[before[-1]]:.4g} s")
    if not np.any(reads > back):
        raise MeasureError("no hold read with ready high after the dip")

    # Holds after the reference
    later = slice(before[-1] + 1, None)
    error_pct = 100 * np.abs(held[later] - reference) / abs(reference)
    good = error_pct <= LIMIT_PCT

    # Trip
    # A fall anywhere from the reference read until the supply is back counts, because a trip near
    # the top of the range can come before the supply leaves it.
    falls = waves.crossings(t, bias_ok, 0.0, rising=False)
    falls = falls[(falls > reads[before[-1]]) & (falls < back)]

    figures = {"bad_holds": int(np.count_nonzero(~good))}
    if falls.size:
        figures["trip_v"] = waves.value_at(t, vdd, falls[0])
    if np.any(good):
        figures["valid_v"] = float(np.min(supply[later][good]))
    figures["worst_pct"] = float(np.max(error_pct))
    return figures

def main(argv=None):
    parser = argparse.ArgumentParser(description="Holds with ready high through a supply dip, against the last hold before it.")
    parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("brownout.txt"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
