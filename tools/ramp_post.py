#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasureError

COLUMNS = ("v(vdd)", "v(clk)", "v(ready)", "v(xdut.bias_ok)")
IN_RANGE = 0.95    # share of the final supply counted as its range
LOGIC_FLOOR = 0.6  # volts; below this the logic levels mean nothing


def high(table, name):
    """Logic level against half the supply at each instant, which a dip moves."""
    return table[name] - table["v(vdd)"] / 2


def rises(t, level):
    return waves.crossings(t, level, 0.0, rising=True)


def falls(t, level):
    return waves.crossings(t, level, 0.0, rising=False)


def dip(t, vdd):
    """Instants the supply leaves its range and comes back after first entering it, and the dip's bottom."""
    edge = IN_RANGE * vdd[-1]
    first = waves.first_crossing(t, vdd, edge, "v(vdd) into its range")
    down = waves.first_crossing(t, vdd, edge, "v(vdd) out of its range", rising=False, after=first)
    back = waves.first_crossing(t, vdd, edge, "v(vdd) back into its range", after=down)
    bottom = np.min(vdd[(t >= down) & (t <= back)])
    return down, back, bottom


def edges_between(clock_rises, start, end):
    return int(np.count_nonzero((clock_rises > start) & (clock_rises <= end)))


def measure(table):
    t, vdd = table["time"], table["v(vdd)"]
    ready, bias_ok = high(table, "v(ready)"), high(table, "v(xdut.bias_ok)")
    down, back, bottom = dip(t, vdd)
    awake = waves.first_crossing(t, vdd, LOGIC_FLOOR, "v(vdd) above the logic floor")
    if bottom < LOGIC_FLOOR:
        raise MeasureError(f"the dip reaches {bottom:.3g} V, below the logic floor of {LOGIC_FLOOR} V")
    clock_rises = rises(t, high(table, "v(clk)"))
    clock_rises = clock_rises[clock_rises > awake]

    # Power-up
    # The flip-flops may come up with ready high, so the wake is the last rise of ready before the dip.
    if waves.value_at(t, ready, down) < 0:
        raise MeasureError("ready was not high when the dip began")
    ready_rises = rises(t, ready)
    ready_rises = ready_rises[(ready_rises > awake) & (ready_rises < down)]
    if ready_rises.size == 0:
        raise MeasureError("ready did not rise after power-up")
    ready_first = ready_rises[-1]
    ok_rises = rises(t, bias_ok)
    ok_before = ok_rises[(ok_rises > awake) & (ok_rises < ready_first)]
    first_edges = edges_between(clock_rises, ok_before[-1], ready_first) if ok_before.size else 0

    # Dip
    # The clear is bias_ok falling and rising again. A ready that stays high counts no edges.
    ok_falls = falls(t, bias_ok)
    ok_falls = ok_falls[(ok_falls > down) & (ok_falls < back)]
    if ok_falls.size == 0:
        raise MeasureError("v(xdut.bias_ok) did not fall in the dip")
    clear = waves.first_crossing(t, bias_ok, 0.0, "v(xdut.bias_ok) after the dip", after=ok_falls[0])

    ready_falls = falls(t, ready)
    ready_falls = ready_falls[(ready_falls > down) & (ready_falls < clear)]
    if ready_falls.size == 0:
        sequence_edges = 0
    else:
        ready_back = waves.first_crossing(t, ready, 0.0, "v(ready) after the dip", after=ready_falls[0])
        sequence_edges = edges_between(clock_rises, clear, ready_back)

    return {
        "sequence_edges": sequence_edges,
        "first_edges": first_edges,
        "dip_v": bottom,
        "clear_v": waves.value_at(t, vdd, clear),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock edges from the sequencer's clear to ready, after power-up and after a supply dip.")
    parser.parse_args(argv)
    return waves.report(lambda: measure(waves.read(waves.run_file("ramp.txt"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
