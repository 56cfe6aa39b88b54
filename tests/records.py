import contextlib
import importlib
import io
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NS = 1e-9
US = 1e-6
STEP = 0.5 * NS
EDGE = 1 * NS
VDD = 1.8
VCM = 0.9
RELEASE = 3 * NS  # outputs are let go this long after the falling clk crossing
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# TIME AXIS AND LOGIC

def grid(stop, step=STEP, offset=0.0):
    return offset + step * np.arange(int(round((stop - offset) / step)) + 1)


def logic(t, highs, vdd=VDD):
    """High from each rise to its fall (None: to the end), 1 ns edges centred on the instants."""
    times, levels = [t[0]], [0.0]
    for rise, fall in highs:
        times += [rise - EDGE / 2, rise + EDGE / 2]
        levels += [0.0, vdd]
        if fall is not None:
            times += [fall - EDGE / 2, fall + EDGE / 2]
            levels += [vdd, 0.0]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def clock_holds(first, count, stretched=(), period=200 * NS, high=100 * NS, long=1 * US):
    holds, start = [], first
    for index in range(count):
        length = long if index in stretched else high
        holds.append((start, start + length))
        start += length + period - high
    return holds


def settling(t, holds, targets, taus):
    """Outputs shorted while sampling, then an exponential towards each hold's target."""
    vd = np.zeros_like(t)
    for (start, end), target, tau in zip(holds, targets, taus):
        inside = (t >= start) & (t < end + RELEASE)
        vd[inside] = target * (1 - np.exp(-(t[inside] - start) / tau))
    return vd


def per_hold(t, holds, values, outside):
    level = np.full_like(t, outside)
    for (start, end), value in zip(holds, values):
        level[(t >= start) & (t < end + RELEASE)] = value
    return level


def sampled_input(t, holds, values):
    """Input differential stepping half way through each sampling phase, so it is flat at each hold start."""
    times, levels = [t[0]], [0.0]
    for (start, _), value in zip(holds, values):
        times += [start - 50 * NS - EDGE / 2, start - 50 * NS + EDGE / 2]
        levels += [levels[-1], value]
    times.append(t[-1])
    levels.append(levels[-1])
    return np.interp(t, times, levels)


def spikes(t, centres, charge, width=2 * NS):
    wave = np.zeros_like(t)
    for centre in centres:
        wave += 2 * charge / width * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)
    return wave


# FILES

def write_table(path, columns):
    """ngspice wrdata layout with wr_singlescale, wr_vecnames and numdgt=9."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<16}" for name in names)]
    lines += ["".join(f"{value: .9e} " for value in row) for row in np.column_stack(data)]
    Path(path).write_text("\n".join(lines) + "\n")


def edit_rows(path, change):
    lines = Path(path).read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    change(rows)
    Path(path).write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def garble(path, kind):
    """Spoil one file the way a broken run could."""
    path = Path(path)
    middle = (len(path.read_text().splitlines()) - 1) // 2

    def non_numeric(rows):
        rows[middle][1] = "1.2e-0x"

    def ragged(rows):
        rows[middle].pop()

    def nan(rows):
        rows[middle][1] = "nan"

    def not_increasing(rows):
        rows[middle], rows[middle + 1] = rows[middle + 1], rows[middle]

    edit_rows(path, {"non_numeric": non_numeric, "ragged": ragged, "nan": nan, "not_increasing": not_increasing}[kind])


def drop_column(path, name):
    lines = Path(path).read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, column in enumerate(header) if column != name]
    assert len(keep) < len(header)
    table = [line.split() for line in lines]
    Path(path).write_text("\n".join(" ".join(row[index] for index in keep) for row in table) + "\n")


def truncate(path, stop):
    lines = Path(path).read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= stop]
    Path(path).write_text("\n".join(kept) + "\n")


# HARNESS

def run_post(script, folder, *args, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if folder is None:
        environment.pop("SIGNOFF_DIR")
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, f"tools/{script}", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def run_main(script, folder, *args, vdd=VDD):
    """The script's main() in this process, with the environment that run_post gives."""
    module = importlib.import_module(script.removesuffix(".py"))
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    stdout, stderr = io.StringIO(), io.StringIO()
    try:
        for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", vdd)):
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = str(value)
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                code = module.main(list(args))
            except SystemExit as stop:
                code = stop.code
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def figures(done):
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def measured(done):
    assert done.returncode == 0, done.stderr
    return figures(done)


def assert_refused(done):
    assert done.returncode != 0
    assert not any(FIGURE.match(line) for line in (done.stdout + done.stderr).splitlines()), done.stdout + done.stderr
