#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import waves
import brownout_post
from loop_post import phase_margin_deg
from model_bench import SNDR_CYCLES, SNDR_SAMPLES, error_mv, sndr_db, unity_mhz
from sim_post import END_MARGIN, LONG_HOLD, held_gain
from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SIGNOFF_RUN = ROOT / "build/signoff/dahsampler/spec"
CORNER = "tt"
BROWNOUT_RUN = "ff_dip_1.5"  # the corner where holds fail first, through a dip well under the trip
GAIN2_RUN = f"{CORNER}_gain2_1"  # as the rows write gain2 = 1; signoff sim --at gain2=1 names its runs gain2_1.0

SIZE = (6, 3.5)  # inches
DPI = 100
CLOCK_HZ = 5e6
FULL_SCALE = 0.5  # differential peak, 0 dBFS
SETTLE_PCT = 0.1
STEP_V = 1.0  # differential input step at unity; the deck divides it by the gain
STEP_PLOTS = {1: "plot_step.png", 2: "plot_step_gain2.png"}
STEP_LEAD = 100e-9  # shown ahead of the hold
TAIL_SPAN = 200e-9
TAIL_FLOOR_PCT = 1e-6

plt.rcParams.update({
    "font.size": 8,
    "axes.titlesize": 9,
    "axes.grid": True,
    "grid.linewidth": 0.4,
    "grid.alpha": 0.5,
    "lines.linewidth": 1.0,
    "legend.fontsize": 7,
    "legend.frameon": False,
})


# RUN FOLDERS

def table_path(folder, name):
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder / name


def clock_level(table):
    """Half the clock's swing. The clock comes from a kit inverter on the bench supply, so
    this is half the supply of the run, whichever corner it was."""
    clk = table["v(clk)"]
    return (clk.min() + clk.max()) / 2


def read_sine(path):
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != "held":
        raise MeasureError(f"{path}: no 'held' header line")
    if len(lines) - 1 != SNDR_SAMPLES:
        raise MeasureError(f"{path}: {len(lines) - 1} samples, {SNDR_SAMPLES} expected")
    try:
        held = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric sample") from None
    if not np.all(np.isfinite(held)):
        raise MeasureError(f"{path}: NaN or infinite sample")
    return held


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def save(figure, name, source):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py", "Source": shown(source)})
    plt.close(figure)
    print(f"{shown(path)}: {path.stat().st_size / 1000:.0f} kB from {shown(source)}")


# STEP

def load_step(folder, gain=1):
    path = table_path(folder, "sim.txt")
    table = waves.read(path, ("v(clk)", "v(outp)", "v(outn)") + (("v(gain)",) if gain != 1 else ()))

    # Runs from before the gain-two mode have no v(gain) column, and were all at unity.
    if "v(gain)" in table:
        try:
            found = held_gain(table)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if found != gain:
            raise MeasureError(f"{path}: a run at a gain of {found}, and the plot is of a gain of {gain}")

    t = table["time"]
    holds = waves.holds(t, table["v(clk)"], clock_level(table))
    long_holds = [(start, end) for start, end in holds if end - start > LONG_HOLD]
    if not long_holds:
        raise MeasureError(f"{path}: no hold longer than {LONG_HOLD * 1e6:g} us")
    start, end = long_holds[0]
    if start - STEP_LEAD < t[0]:
        raise MeasureError(f"{path}: the step's hold starts too early in the record")
    vd = table["v(outp)"] - table["v(outn)"]
    final = waves.value_at(t, vd, end - END_MARGIN)
    if final == 0:
        raise MeasureError(f"{path}: zero held output at the end of the step's hold")
    read = waves.read_time(start, end)
    return {"source": path, "gain": gain, "t": t, "vd": vd, "start": start, "end": end, "final": final,
            "read": read, "early": waves.value_at(t, vd, read)}


def load_step_gain2(folder):
    return load_step(folder, gain=2)


def plot_step(data):
    t, vd, start, end, gain = data["t"], data["vd"], data["start"], data["end"], data["gain"]
    window = (t >= start - STEP_LEAD) & (t <= end)
    hold = (t >= start) & (t <= end)
    read_ns = (data["read"] - start) * 1e9
    settle = 100 * abs(data["early"] - data["final"]) / abs(data["final"])
    step = f"{STEP_V:g} V differential step" if gain == 1 else f"Gain two, {STEP_V / gain:g} V differential input step"

    figure, (output, tail) = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    figure.suptitle(f"{step}: {settle:.2g} % off the final value at {read_ns:.0f} ns", fontsize=9)

    output.plot((t[window] - start) * 1e9, vd[window])
    output.axvline(0, color="0.5", linestyle=":", label="hold starts")
    output.set_xlabel("time from hold start (ns)")
    output.set_ylabel("differential output (V)" if gain == 1 else "differential output at gain two (V)")
    output.legend(loc="center right")

    # The table holds 9 digits, so errors under about 1e-6 % are rounding. They are left
    # below the axis, and the span ends once the error has reached them.
    error = 100 * np.abs(vd[hold] - data["final"]) / abs(data["final"])
    error = np.where(error > 0, error, np.nan)
    tail.semilogy((t[hold] - start) * 1e9, error)
    tail.axhline(SETTLE_PCT, color="C3", linestyle="--", label=f"{SETTLE_PCT:g} %")
    tail.axvline(read_ns, color="C2", linestyle=":", label=f"read at {read_ns:.0f} ns")
    tail.set_xlabel("time from hold start (ns)")
    tail.set_ylabel("error against end of hold (%)")
    tail.set_xlim(0, TAIL_SPAN * 1e9)
    tail.set_ylim(TAIL_FLOOR_PCT, 1e3)
    tail.legend(loc="upper right")
    save(figure, STEP_PLOTS[gain], data["source"])


# LOOP

def load_loop(folder):
    loops = {}
    for name, label in (("loop_dm.txt", "differential"), ("loop_cm.txt", "common mode")):
        path = table_path(folder, name)
        table = waves.read(path, ("t",))
        if "frequency" not in table or not np.iscomplexobj(table["t"]):
            raise MeasureError(f"{path}: no complex t against frequency")
        try:
            unity = unity_mhz(table["frequency"], table["t"]) * 1e6
            margin = phase_margin_deg(table)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        loops[label] = {"frequency": table["frequency"], "t": table["t"], "unity": unity, "margin": margin}
    return {"source": folder, "loops": loops}


def plot_loop(data):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    margins = ", ".join(f"{label} {loop['margin']:.0f}\N{DEGREE SIGN}" for label, loop in data["loops"].items())
    magnitude.set_title(f"Hold-phase loop gain, phase margin {margins}")

    for color, (label, loop) in zip(("C0", "C1"), data["loops"].items()):
        frequency, gain = loop["frequency"], loop["t"]
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        at_unity = np.interp(np.log10(loop["unity"]), np.log10(frequency), degrees)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color,
                           label=f"{label}, unity at {loop['unity'] / 1e6:.0f} MHz")
        magnitude.plot(loop["unity"], 0, "o", color=color, markersize=4)
        phase.semilogx(frequency, degrees, color=color)
        phase.plot(loop["unity"], at_unity, "o", color=color, markersize=4)
        for axes in (magnitude, phase):
            axes.axvline(loop["unity"], color=color, linestyle=":", linewidth=0.8)

    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("magnitude (dB)")
    magnitude.legend(loc="lower left")
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, "plot_loop.png", data["source"])


# WAKE

def load_wake(folder):
    path = table_path(folder, "wake.txt")
    table = waves.read(path, ("v(clk)", "v(en)", "v(ready)", "v(outp)", "v(outn)"))
    t = table["time"]
    level = clock_level(table)
    enable = waves.first_crossing(t, table["v(en)"], level, "v(en)")
    ready = waves.first_crossing(t, table["v(ready)"], level, "v(ready)", after=enable)
    holds = waves.holds(t, table["v(clk)"], level)
    first = waves.first_valid_hold(holds, ready)
    end = next(end for start, end in holds if start == first)
    vd = table["v(outp)"] - table["v(outn)"]
    read = waves.read_time(first, end)
    return {"source": path, "t": t, "en": table["v(en)"], "ready": table["v(ready)"], "vd": vd,
            "enable": enable, "first": first, "end": end, "read": read, "held": waves.value_at(t, vd, read)}


def plot_wake(data):
    us = data["t"] * 1e6
    read_ns = (data["read"] - data["enable"]) * 1e9

    figure, (logic, output) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    logic.set_title(f"Wake-up: first valid sample read {read_ns:.0f} ns after en")
    logic.plot(us, data["en"], label="en")
    logic.plot(us, data["ready"], label="ready")
    logic.set_ylabel("logic (V)")
    logic.legend(loc="upper left")

    output.plot(us, data["vd"], color="C2")
    output.plot(data["read"] * 1e6, data["held"], "o", color="C3", markersize=4,
                label=f"first valid hold, {data['held']:.4f} V at its read point")
    output.set_ylabel("differential output (V)")
    output.set_xlabel("time (\N{MICRO SIGN}s)")
    output.legend(loc="upper left")
    for axes in (logic, output):
        axes.axvspan(data["first"] * 1e6, data["end"] * 1e6, color="C3", alpha=0.15, linewidth=0)
    output.set_xlim(us[0], us[-1])
    save(figure, "plot_wake.png", data["source"])


# MODEL

def load_model(folder):
    path = table_path(folder, "comparison.txt")
    table = waves.read(path, ("transistor", "model"))
    if "level" not in table:
        raise MeasureError(f"{path}: first column is not level")
    return {"source": folder, "level": table["level"], "transistor": table["transistor"],
            "model": table["model"], "held": read_sine(table_path(folder, "sine_held.txt"))}


def plot_model_ramp(data):
    level = data["level"]
    difference = 1000 * (data["model"] - data["transistor"])
    worst = error_mv(data["transistor"], data["model"])

    figure, (held, gap) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained",
                                       gridspec_kw={"height_ratios": (3, 2)})
    held.set_title(f"Model against transistors on the {level.size}-level ramp, worst {worst:.3g} mV apart")
    held.plot(level, data["transistor"], "o", markersize=4, markerfacecolor="none", label="transistors")
    held.plot(level, data["model"], "x", markersize=4, label="model")
    held.set_ylabel("held output (V)")
    held.legend(loc="upper left")

    gap.plot(level, difference, "o-", markersize=3, color="C2")
    gap.axhline(0, color="0.5", linewidth=0.6)
    gap.set_ylabel("model - transistors (mV)")
    gap.set_xlabel("differential input level (V)")
    save(figure, "plot_model_ramp.png", data["source"])


def plot_sndr(data):
    held = data["held"]
    count = held.size
    amplitude = 2 * np.abs(np.fft.rfft(held)) / count
    bins = np.arange(1, amplitude.size)
    with np.errstate(divide="ignore"):
        dbfs = 20 * np.log10(amplitude[bins] / FULL_SCALE)
    megahertz = bins * CLOCK_HZ / count / 1e6

    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    axes.set_title(f"Model output spectrum, {count} samples at {CLOCK_HZ / 1e6:g} MHz, "
                   f"SNDR {sndr_db(held):.1f} dB")
    axes.plot(megahertz, dbfs, linewidth=0.7)
    axes.plot(megahertz[SNDR_CYCLES - 1], dbfs[SNDR_CYCLES - 1], "o", color="C3", markersize=4,
              label=f"signal, bin {SNDR_CYCLES}, {dbfs[SNDR_CYCLES - 1]:.2f} dBFS")
    axes.set_xlim(0, CLOCK_HZ / 2 / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel(f"magnitude (dBFS, 0 dBFS = {FULL_SCALE:g} V peak)")
    axes.legend(loc="upper right")
    save(figure, "plot_sndr.png", data["source"])


# BROWN-OUT

def load_brownout(folder):
    path = table_path(folder, "brownout.txt")
    table = waves.read(path, brownout_post.COLUMNS)
    t, vdd = table["time"], table["v(vdd)"]
    first, down, _ = brownout_post.dip(t, vdd)
    holds = [(start, end) for start, end in waves.holds(t, brownout_post.high(table, "v(clk)"), 0.0) if start > first]
    reads = np.array([waves.read_time(start, end) for start, end in holds])
    vd = table["v(outp)"] - table["v(outn)"]
    ready = waves.value_at(t, brownout_post.high(table, "v(ready)"), reads) > 0
    before = np.flatnonzero(ready & (reads < down))
    if before.size == 0:
        raise MeasureError(f"{path}: no hold read with ready high before the dip")
    reference = waves.value_at(t, vd, reads[before[-1]])
    error = 100 * (waves.value_at(t, vd, reads) - reference) / reference
    return {"source": folder, "t": t, "vdd": vdd, "ok": table["v(xdut.bias_ok)"], "ready": table["v(ready)"],
            "reads": reads, "error": error, "valid": ready}


def plot_brownout(data):
    t = data["t"] * 1e6
    reads, error, valid = data["reads"] * 1e6, data["error"], data["valid"]
    figure, (levels, holds) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    levels.set_title("Supply dip to 1.5 V with en high, ff and 105 C")
    levels.plot(t, data["vdd"], label="vdd")
    levels.plot(t, data["ok"], label="bias_ok")
    levels.plot(t, data["ready"], label="ready")
    levels.set_ylabel("voltage (V)")
    levels.legend(loc="center", ncol=3)

    holds.plot(reads[valid], np.abs(error[valid]), "o", markersize=3, label="ready high")
    holds.plot(reads[~valid], np.abs(error[~valid]), "x", markersize=3, color="0.6", label="ready low")
    holds.axhline(brownout_post.LIMIT_PCT, color="C3", linestyle=":", label="0.1 %")
    holds.set_yscale("log")
    holds.set_ylabel("held error (%)")
    holds.set_xlabel("time (us)")
    holds.legend(loc="lower center", ncol=3)
    save(figure, "plot_brownout.png", data["source"])


# MAIN

BENCHES = {
    "sim": (load_step, (plot_step,)),
    "sim_gain2": (load_step_gain2, (plot_step,)),
    "loop": (load_loop, (plot_loop,)),
    "wake": (load_wake, (plot_wake,)),
    "model": (load_model, (plot_model_ramp, plot_sndr)),
    "brownout": (load_brownout, (plot_brownout,)),
}
RUNS = {"brownout": ("brownout", BROWNOUT_RUN), "sim_gain2": ("sim", GAIN2_RUN)}
ABOUT = {"sim_gain2": "the sim bench at gain two"}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Datasheet plots in doc/ from the benches' run folders. With no folder given, every plot "
                    f"is drawn from the last sign-off run at {CORNER} ({shown(SIGNOFF_RUN)}/BENCH/{CORNER}); "
                    "otherwise only the plots of the folders given.")
    for name in BENCHES:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=Path, metavar="DIR",
                            help=f"run folder of {ABOUT.get(name, f'the {name} bench')}")
    args = parser.parse_args(argv)

    program = os.path.basename(sys.argv[0])
    folders = {name: getattr(args, name) for name in BENCHES if getattr(args, name)}
    if not folders:
        if not SIGNOFF_RUN.is_dir():
            print(f"{program}: no sign-off run in {shown(SIGNOFF_RUN)}; run 'signoff run signoff/dahsampler.toml' "
                  "or give the run folders", file=sys.stderr)
            return 1
        folders = {name: SIGNOFF_RUN.joinpath(*RUNS.get(name, (name, CORNER))) for name in BENCHES}

    # Every table is read before the first plot is drawn, so a failed run leaves no partial set.
    try:
        loaded = {name: BENCHES[name][0](folder) for name, folder in folders.items()}
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    DOC.mkdir(exist_ok=True)
    for name, data in loaded.items():
        for plot in BENCHES[name][1]:
            plot(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
