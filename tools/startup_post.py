#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import waves
from waves import MeasureError

BAND = 0.01
SETTLED_TAIL = 0.05  # the record's last fraction must lie inside the band


def settle_time(t, iref, start, off_at=None):
    # The current must lie outside its final band at off_at: at the enable edge itself, or at the
    # start of a supply ramp. A ramp is counted from the supply entering its range, and the bias
    # may already have settled by then, which counts as zero.
    if off_at is None:
        off_at = start
    if not t[0] <= off_at <= start < t[-1]:
        raise MeasureError(f"start at {start:g} s is outside the record")
    final = iref[-1]
    if final == 0:
        raise MeasureError("final reference current is zero")
    band = BAND * abs(final)
    if abs(waves.value_at(t, iref, off_at) - final) <= band:
        raise MeasureError(f"reference current is inside its final band at {off_at:g} s, so the run did not start from power-down")

    outside = np.flatnonzero(np.abs(iref - final) > band)
    last = outside[-1]
    edge = final + np.sign(iref[last] - final) * band
    leave = t[last] + (edge - iref[last]) * (t[last + 1] - t[last]) / (iref[last + 1] - iref[last])

    if leave > t[-1] - SETTLED_TAIL * (t[-1] - t[0]):
        raise MeasureError("reference current still outside its final band near the end of the record")
    return max(leave - start, 0.0)


def stop_voltage(t, vdd, bias_ok, fall_at):
    """Supply at which bias_ok falls below half of it on the slow fall."""
    if not t[0] <= fall_at < t[-1]:
        raise MeasureError(f"fall at {fall_at:g} s is outside the record")
    level = bias_ok - vdd / 2
    if waves.value_at(t, level, fall_at) < 0:
        raise MeasureError("bias_ok is already low where the supply starts to fall")
    when = waves.first_crossing(t, level, 0.0, "v(bias_ok) on the supply fall", rising=False, after=fall_at)
    return waves.value_at(t, vdd, when)


def measure(enable_at, ramp_at, fall_at):
    times = []
    for name, start, off_at in (("startup_enable.txt", enable_at, enable_at), ("startup_ramp.txt", ramp_at, None)):
        table = waves.read(waves.run_file(name), ("iref",))
        try:
            times.append(settle_time(table["time"], table["iref"], start, table["time"][0] if off_at is None else off_at))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    table = waves.read(waves.run_file("startup_fall.txt"), ("v(vdd_bias)", "v(bias_ok)"))
    try:
        stop_v = stop_voltage(table["time"], table["v(vdd_bias)"], table["v(bias_ok)"], fall_at)
    except MeasureError as error:
        raise MeasureError(f"startup_fall.txt: {error}") from None
    return {"start_ns": 1e9 * max(times), "stop_v": stop_v}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias start-up time from an enable edge and from a supply ramp, and the supply at which bias_ok falls.")
    parser.add_argument("--enable-at", type=float, required=True, help="instant of the enable edge, seconds")
    parser.add_argument("--ramp-at", type=float, required=True, help="instant the ramped supply enters its range, seconds")
    parser.add_argument("--fall-at", type=float, required=True, help="instant the slow supply fall starts, seconds")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(args.enable_at, args.ramp_at, args.fall_at))


if __name__ == "__main__":
    sys.exit(main())
