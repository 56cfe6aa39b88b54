#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np

import waves
from waves import MeasureError

VOCM = 0.9
OP_TOLERANCE = 30e-3
OP_NAMES = ("outp", "outn", "topp", "topn", "vcmi")
SWING_SPLIT = 0.5       # differential output at which the swing gain is read
SPLIT_TOLERANCE = 5e-3


class OperatingPointError(MeasureError):
    pass


def read_values(path, names):
    values = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in lines:
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not match or not waves.is_number(match[2]) or not math.isfinite(float(match[2])):
            raise MeasureError(f"{path}: not a 'name = number' line: {line}")
        values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


def read_op(path):
    return read_values(path, OP_NAMES)


def check_op(op):
    vocm = (op["outp"] + op["outn"]) / 2
    if abs(vocm - VOCM) > OP_TOLERANCE:
        raise OperatingPointError(f"operating point refused: output common mode {vocm:.4f} V, "
                                  f"more than {OP_TOLERANCE * 1e3:g} mV from {VOCM} V")
    for side in ("topp", "topn"):
        if abs(op[side] - op["vcmi"]) > OP_TOLERANCE:
            raise OperatingPointError(f"operating point refused: {side} at {op[side]:.4f} V, "
                                      f"more than {OP_TOLERANCE * 1e3:g} mV from vcmi at {op['vcmi']:.4f} V")


def swing_split_v(path):
    split = read_values(path, ("swing_split_v",))["swing_split_v"]
    if abs(split - SWING_SPLIT) > SPLIT_TOLERANCE:
        raise MeasureError(f"swing gain refused: the search split the outputs {split:.4f} V apart, "
                           f"not {SWING_SPLIT} V within {SPLIT_TOLERANCE * 1e3:g} mV")
    return split


def swing_gain_db(gain_path, split_path):
    swing_split_v(split_path)
    return gain_db(read_ac(gain_path, "a"))


def gain_db(table):
    gain = abs(table["a"][0])
    if gain == 0:
        raise MeasureError("zero gain at the lowest frequency")
    return 20 * math.log10(gain)


def unity_crossing(frequency, loop):
    """Index of the point before the first fall of |loop| through 1, and log10 of its frequency."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain starts below 1")
    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError("loop gain never falls through 1")

    # Unity crossing on log frequency, log magnitude
    index = falling[0]
    x = np.log10(frequency[index:index + 2])
    y = np.log10(magnitude[index:index + 2])
    return index, x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])


def phase_margin_deg(table):
    frequency, loop = table["frequency"], table["t"]
    if loop[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (probe sign)")
    index, crossing = unity_crossing(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180 + np.interp(crossing, np.log10(frequency[index:index + 2]), phase[index:index + 2])


def read_ac(path, column):
    name = os.path.basename(path)
    table = waves.read(path, (column,))
    if "frequency" not in table:
        raise MeasureError(f"{name}: first column is not frequency")
    if not np.iscomplexobj(table[column]):
        raise MeasureError(f"{name}: {column} is not complex (real and imaginary columns)")
    return table


def measure():
    check_op(read_op(waves.run_file("loop_op.txt")))
    figures = {"gain_db": gain_db(read_ac(waves.run_file("loop_gain.txt"), "a"))}
    for name, figure in (("loop_dm.txt", "pm_dm_deg"), ("loop_cm.txt", "pm_cm_deg")):
        table = read_ac(waves.run_file(name), "t")
        try:
            figures[figure] = phase_margin_deg(table)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
    figures["gain_swing_db"] = swing_gain_db(waves.run_file("loop_gain_swing.txt"),
                                             waves.run_file("loop_swing_split.txt"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA gain and loop phase margins of the loop bench.")
    parser.parse_args(argv)
    return waves.report(measure)


if __name__ == "__main__":
    sys.exit(main())
