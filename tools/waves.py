import math
import os
import sys

import numpy as np

READ_DELAY = 90e-9  # read point after the rising clk crossing


class MeasureError(ValueError):
    pass


# TABLES

def read(path, need=()):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None

    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds no column names (set wr_vecnames)")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, the names give {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric entry") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite entry")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {names[0]} is not increasing")

    # Pair complex columns
    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in table:
            raise MeasureError(f"{path}: column {name} repeated")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1

    missing = [name for name in need if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")
    return table


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# EDGES AND HOLDS

def crossings(t, v, level, rising=True):
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, name, rising=True, after=-math.inf):
    found = crossings(t, v, level, rising)
    found = found[found >= after]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasureError(f"no {edge} crossing of {name}")
    return found[0]


def holds(t, clk, level):
    rises = crossings(t, clk, level, rising=True)
    falls = crossings(t, clk, level, rising=False)
    following = np.searchsorted(falls, rises, side="right")
    return [(start, falls[index]) for start, index in zip(rises, following) if index < falls.size]


def first_valid_hold(holds, ready):
    # Ready is launched by a rising clk edge and crosses just after it, so the hold in progress
    # when ready rises is the first valid sample; if it rises between holds, the next one is.
    for start, end in holds:
        if end > ready:
            return start
    raise MeasureError("no complete hold at or after ready")


def read_time(start, end):
    when = start + READ_DELAY
    if when > end:
        raise MeasureError(f"hold at {start:.4g} s ends before its read point")
    return when


# SAMPLING

def value_at(t, v, when):
    when = np.asarray(when, dtype=float)
    if np.any(when < t[0]) or np.any(when > t[-1]):
        raise MeasureError(f"instant outside the record ({t[0]:.4g} s to {t[-1]:.4g} s)")
    result = np.interp(when, t, v)
    return result if result.ndim else result.item()


def mean(t, v, start, end):
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError("averaging window outside the record")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start)


# RUN FOLDER AND REPORT

def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def logic_level(vdd=None):
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("no supply given (--vdd or SIGNOFF_VDD)")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply of {vdd} V")
    return vdd / 2


def report(measure):
    program = os.path.basename(sys.argv[0])
    try:
        figures = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
