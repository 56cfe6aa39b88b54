#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import loop_post
import waves
from waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAVES = ("bias", "ota", "cmfb", "sha", "clkgen", "sequencer")
INVERTER = "sky130_fd_sc_hd__inv_1"

VCM = 0.9
PERIOD = 200e-9
FIRST_HOLD = 1.3e-6     # rising clock edge of the first compared hold on transistors, the first after the reset
RAMP_LEVELS = np.linspace(-0.5, 0.5, 20)   # at unity; divided by the gain at gain two
READ_NS = round(waves.READ_DELAY * 1e9)  # read point of the transistor rows
READS_NS = (25, 40, 60, READ_NS)
AGREEMENT = {READ_NS: "error_mv", 25: "error_25ns_mv", 40: "error_40ns_mv", 60: "error_60ns_mv"}
STEP_FROM = 1.25e-6     # holds of the step deck after the common-mode reset
BETA_AT = 1e6           # frequency at which the feedback factor is read
SWING_V = 0.5           # output split of the swing gain, as in the model
END_MARGIN = 2e-9

SNDR_SAMPLES = 1024
SNDR_CYCLES = 101       # odd and prime to 1024, so every sample has its own phase
SNDR_AMPLITUDE = 0.49   # differential peak, 0.18 dB under the 0.5 V full scale

NGSPICE_TIMEOUT_S = 1500
ICARUS_TIMEOUT_S = 300


# BLOCK DECKS

def kit_inverter(pdk_root):
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt {INVERTER} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{path}: no {INVERTER}")
    return match[0] + "\n"


def prepare(deck, header, netlist, inverter, params=None):
    """The deck with signoff's header and netlist in place of its own copies of the leaf cells, and
    its own .param lines of the names in params set to their values."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise MeasureError(f"{deck}: no title line")
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=.*", line, re.IGNORECASE)
        if match and match[1] in params:
            body.append(f".param {match[1]}={params.pop(match[1])}")
            continue
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and match[1].startswith("../"):
            target = (Path(deck).parent / match[1]).resolve()
            if target.parent == ROOT / "ip" and target.stem in LEAVES:
                continue
            line = f".include {target}"
        body.append(line)
    if params:
        raise MeasureError(f"{deck}: no .param line for {', '.join(params)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", inverter.rstrip(), *body]) + "\n"


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice in {folder.name} passed {NGSPICE_TIMEOUT_S} s") from None
    output = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b", output, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed in {folder.name}, see {log}")
    return output


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not waves.is_number(found[0]) or not math.isfinite(float(found[0])):
        raise MeasureError(f"{name}: {len(found)} lines of the form '{name} = number'")
    return float(found[0])


# LOOP: GAIN, FEEDBACK FACTOR AND BANDWIDTH

def feedback_factor(frequency, loop, gain):
    """Loop gain over OTA gain at BETA_AT.

    The off top-plate switches conduct a few megohms at zero drain-source voltage, which lowers the
    loop gain against the OTA's below about 100 kHz. A hold lasts 100 ns, so the divider is read at
    1 MHz, where only the capacitors count.
    """
    if not frequency[0] <= BETA_AT <= frequency[-1]:
        raise MeasureError(f"the sweep misses {BETA_AT:g} Hz")
    index = int(np.argmin(np.abs(np.log(frequency / BETA_AT))))
    if abs(gain[index]) == 0:
        raise MeasureError(f"zero OTA gain at {frequency[index]:g} Hz")
    beta = abs(loop[index]) / abs(gain[index])
    if not 0 < beta <= 1:
        raise MeasureError(f"feedback factor of {beta:.4g}")
    return beta


def unity_mhz(frequency, loop):
    return 10 ** loop_post.unity_crossing(frequency, loop)[1] / 1e6


def loop_parameters(folder):
    loop_post.check_op(loop_post.read_op(folder / "loop_op.txt"))
    loop = loop_post.read_ac(folder / "loop_dm.txt", "t")
    gain = loop_post.read_ac(folder / "loop_gain.txt", "a")
    figures = {"gain_db": loop_post.gain_db(gain),
               "gain_swing_db": loop_post.swing_gain_db(folder / "loop_gain_swing.txt",
                                                        folder / "loop_swing_split.txt")}
    if not np.array_equal(loop["frequency"], gain["frequency"]):
        raise MeasureError("loop_dm.txt and loop_gain.txt have different frequencies")
    figures["beta"] = feedback_factor(loop["frequency"], loop["t"], gain["a"])
    figures["bandwidth_mhz"] = unity_mhz(loop["frequency"], loop["t"])
    return figures


# STEP: OFFSETS AND SLEW

def step_parameters(table, level, gain=1):
    t = table["time"]
    vd = table["v(outp)"] - table["v(outn)"]
    vin = table["v(sinp)"] - table["v(sinn)"]
    vocm = (table["v(outp)"] + table["v(outn)"]) / 2
    holds = [(start, end) for start, end in waves.holds(t, table["v(clk)"], level) if start > STEP_FROM]

    zero = [hold for hold in holds if abs(waves.value_at(t, vin, hold[0])) * gain < 0.05]
    steps = [hold for hold in holds if abs(waves.value_at(t, vin, hold[0])) * gain > 0.4]
    if len(zero) != 2 or len(steps) != 2:
        raise MeasureError(f"{len(zero)} holds at zero input and {len(steps)} at full scale, 2 and 2 expected")

    offset = np.mean([waves.value_at(t, vd, waves.read_time(*hold)) for hold in zero])
    common = np.mean([waves.value_at(t, vocm, end - END_MARGIN) - VCM for _, end in holds])

    # Slew from 25 % to 75 % of the held value, while the OTA still slews
    rates = []
    for start, end in steps:
        held = waves.value_at(t, vd, waves.read_time(start, end))
        sign = math.copysign(1.0, held)
        inside = (t >= start) & (t <= end)
        early = waves.first_crossing(t[inside], sign * vd[inside], 0.25 * abs(held), "output at 25 %")
        late = waves.first_crossing(t[inside], sign * vd[inside], 0.75 * abs(held), "output at 75 %")
        rates.append(0.5 * abs(held) / (late - early) / 1e6)

    figures = {"offset_mv": 1000 * offset, "cm_offset_mv": 1000 * common, "slew_v_per_us": float(np.mean(rates))}
    if gain != 1:
        # Held output and sampled input at the end of each full-scale hold, for the capacitor ratio
        figures["full_scale"] = [(waves.value_at(t, vd, end - END_MARGIN), waves.value_at(t, vin, start))
                                 for start, end in steps]
    return figures


def capacitor_ratio(full_scale, gain_db, gain_swing_db, beta, offset_mv, swing=SWING_V):
    """Cs2 over Cs1 from the held output at full scale each way, with the model's own loop error.

    The model holds v = (1 + ratio) vin - eps(v) / beta + offset, with eps(v) = (v + c v^3 / 3) / A,
    so the two full-scale holds give the ratio, the offset cancelling in their difference.
    """
    if len(full_scale) != 2:
        raise MeasureError(f"{len(full_scale)} full-scale holds, 2 expected")
    (high, vin_high), (low, vin_low) = sorted(full_scale, key=lambda pair: -pair[1])
    if not vin_high > 0 > vin_low:
        raise MeasureError("the full-scale holds are not one each way")
    gain = 10 ** (gain_db / 20)
    curvature = (10 ** ((gain_db - gain_swing_db) / 20) - 1) / swing ** 2

    def eps(v):
        v = v - offset_mv / 1000
        return (v + curvature * v ** 3 / 3) / gain

    ratio = (high - low + (eps(high) - eps(low)) / beta) / (vin_high - vin_low) - 1
    if not 0.5 < ratio < 2:
        raise MeasureError(f"capacitor ratio of {ratio:.4g}, where the two halves are drawn equal")
    return ratio


# RAMP: TRANSISTORS AGAINST THE MODEL

def ramp_source(levels):
    def pwl(sign):
        points = [f"0 {VCM + sign * levels[0] / 2:.6f}"]
        for index, level in enumerate(levels[1:], start=1):
            change = FIRST_HOLD + index * PERIOD - PERIOD / 4
            points.append(f"{(change - 0.5e-9) * 1e9:.1f}n {VCM + sign * levels[index - 1] / 2:.6f}")
            points.append(f"{(change + 0.5e-9) * 1e9:.1f}n {VCM + sign * level / 2:.6f}")
        return " ".join(points)

    return f"vinp sinp 0 pwl({pwl(1)})\nvinn sinn 0 pwl({pwl(-1)})\n"


def transistor_held(table, level, count):
    """Differential output of each compared hold at every read point, by read point in ns."""
    t, clk = table["time"], table["v(clk)"]
    vd = table["v(outp)"] - table["v(outn)"]
    holds = waves.holds(t, clk, level)
    held = {delay: [] for delay in READS_NS}
    for index in range(count):
        nominal = FIRST_HOLD + index * PERIOD
        near = [hold for hold in holds if abs(hold[0] - nominal) < PERIOD / 4]
        if len(near) != 1:
            raise MeasureError(f"no single hold near {nominal * 1e9:.0f} ns")
        start, end = near[0]
        for delay in READS_NS:
            when = start + delay * 1e-9
            if when > end:
                raise MeasureError(f"hold at {start * 1e9:.1f} ns ends before its {delay} ns read point")
            held[delay].append(waves.value_at(t, vd, when))
    return {delay: np.array(values) for delay, values in held.items()}


def read_model_held(path, count):
    """The model testbench's table, by read point in ns."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = ["sample", "level", *(f"held_{delay}ns" for delay in READS_NS), "ready"]
    if lines[0].split() != header:
        raise MeasureError(f"{path}: header is not '{' '.join(header)}'")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} samples, {count} expected")
    held = {delay: [] for delay in READS_NS}
    for number, row in enumerate(rows):
        values = row[1:-1]
        if (len(row) != len(header) or row[0] != str(number)
                or not all(waves.is_number(value) and math.isfinite(float(value)) for value in values)):
            raise MeasureError(f"{path}: garbled sample {number}")
        if row[-1] != "1":
            raise MeasureError(f"{path}: ready is {row[-1]} at sample {number}")
        for delay, value in zip(READS_NS, values[1:]):
            held[delay].append(float(value))
    return {delay: np.array(values) for delay, values in held.items()}


def error_mv(transistor, model):
    if len(transistor) != len(model) or len(model) == 0:
        raise MeasureError(f"{len(transistor)} transistor samples against {len(model)} of the model")
    return 1000 * float(np.max(np.abs(np.asarray(model) - np.asarray(transistor))))


def agreement_mv(transistor, model):
    """Worst model error over the samples at each read point."""
    figures = {}
    for delay, name in AGREEMENT.items():
        if delay not in transistor or delay not in model:
            raise MeasureError(f"no {delay} ns read point on both sides")
        figures[name] = error_mv(transistor[delay], model[delay])
    return figures


# SNDR OF THE MODEL

def sine_levels(count=SNDR_SAMPLES, cycles=SNDR_CYCLES, amplitude=SNDR_AMPLITUDE):
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count)


def sndr_db(held, cycles=SNDR_CYCLES):
    """Coherent record: the signal is one bin, everything but DC and that bin is noise and distortion."""
    held = np.asarray(held, dtype=float)
    power = np.abs(np.fft.rfft(held)) ** 2
    if not 0 < cycles < power.size - 1:
        raise MeasureError(f"signal bin {cycles} outside the spectrum")
    rest = power[1:].sum() - power[cycles]
    if rest <= 0:
        raise MeasureError("no noise or distortion in the record")
    return 10 * math.log10(power[cycles] / rest)


# MODEL RUNS

def model_run(folder, name, levels, parameters, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    levels_path = folder / f"{name}_levels.txt"
    held_path = folder / f"{name}_held.txt"
    levels_path.write_text("".join(f"{level:.9f}\n" for level in levels))
    verilog = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    overrides = [f"-Pmodel_tb.{key}={value:.9g}" if isinstance(value, float) else f"-Pmodel_tb.{key}={value}"
                 for key, value in parameters.items()]
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *overrides,
                       "-o", str(folder / f"{name}.vvp"), str(BENCHES / "model_tb.sv"),
                       str(ROOT / "model/dahsampler.sv"), str(ROOT / "rtl/sequencer.sv"),
                       str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v")]
    run_command = ["vvp", "-n", str(folder / f"{name}.vvp"), f"+levels={levels_path}", f"+held={held_path}"]
    for command in (compile_command, run_command):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} passed {ICARUS_TIMEOUT_S} s") from None
        (folder / f"{name}.{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise MeasureError(f"{command[0]} failed for the {name} run, see {folder}")
    return read_model_held(held_path, len(levels))


# BENCH

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def gain2_setting():
    """0 for unity, 1 for gain two; the bench runs at unity unless a row sets gain2."""
    text = os.environ.get("SIGNOFF_GAIN2", "0")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_GAIN2 is not a number: {text}") from None
    if value not in (0, 1):
        raise MeasureError(f"SIGNOFF_GAIN2 of {text}, 0 or 1 expected")
    return int(value)


def measure(loop_only=False):
    env = environment()
    gain2 = gain2_setting()
    gain = 1 + gain2
    folder = Path(env["SIGNOFF_DIR"])
    level = waves.logic_level()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    inverter = kit_inverter(pdk_root)

    def block(name, deck):
        return ngspice(folder / name, prepare(BENCHES / deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], inverter,
                                              {"gain2": gain2}))

    # Gain, feedback factor and bandwidth from the hold loop
    block("loop", "loop.sp")
    figures = loop_parameters(folder / "loop")
    if loop_only:
        return figures

    # Offsets, slew and at gain two the capacitor ratio from the core
    block("step", "model_step.sp")
    step = step_parameters(waves.read(folder / "step/step.txt", ("v(clk)", "v(sinp)", "v(sinn)", "v(outp)", "v(outn)")),
                           level, gain)
    if gain2:
        step["ratio"] = capacitor_ratio(step.pop("full_scale"), figures["gain_db"], figures["gain_swing_db"],
                                        figures["beta"], step["offset_mv"])
    figures.update(step)

    # Noise estimate for the SNDR draws, which run at unity only
    if not gain2:
        figures["noise_uv"] = printed(block("noise", "noise.sp"), "total_uv")

    # The ramp on the core and on the model
    levels = RAMP_LEVELS / gain
    (folder / "ramp").mkdir(parents=True, exist_ok=True)
    (folder / "ramp/ramp_input.spice").write_text(ramp_source(levels))
    block("ramp", "model_ramp.sp")
    transistor = transistor_held(waves.read(folder / "ramp/ramp.txt", ("v(clk)", "v(outp)", "v(outn)")),
                                 level, len(levels))
    parameters = {"VDD": float(env["SIGNOFF_VDD"]), "GAIN_DB": figures["gain_db"], "GAIN_SWING_DB": figures["gain_swing_db"]}
    if gain2:
        parameters.update(GAIN2=1, BETA2=figures["beta"], RATIO=figures["ratio"], BANDWIDTH2_MHZ=figures["bandwidth_mhz"],
                          SLEW2_V_PER_US=figures["slew_v_per_us"], OFFSET2_MV=figures["offset_mv"],
                          CM_OFFSET2_MV=figures["cm_offset_mv"])
    else:
        parameters.update(BETA=figures["beta"], BANDWIDTH_MHZ=figures["bandwidth_mhz"],
                          SLEW_V_PER_US=figures["slew_v_per_us"], OFFSET_MV=figures["offset_mv"],
                          CM_OFFSET_MV=figures["cm_offset_mv"])
    model = model_run(folder / "model", "ramp", levels, parameters, pdk_root)
    figures.update(agreement_mv(transistor, model))
    with open(folder / "comparison.txt", "w") as handle:
        handle.write("level transistor model\n")
        for row in zip(levels, transistor[READ_NS], model[READ_NS]):
            handle.write(" ".join(f"{value:.9f}" for value in row) + "\n")
    with open(folder / "comparison_reads.txt", "w") as handle:
        handle.write("level " + " ".join(f"transistor_{delay}ns model_{delay}ns" for delay in READS_NS) + "\n")
        for index, level in enumerate(levels):
            row = [level] + [side[delay][index] for delay in READS_NS for side in (transistor, model)]
            handle.write(" ".join(f"{value:.9f}" for value in row) + "\n")
    if gain2:
        return figures

    # SNDR with the noise drawn per sample and the gain's compression
    parameters.update(NOISE_UV=figures["noise_uv"], SEED=1)
    held = model_run(folder / "model", "sine", sine_levels(), parameters, pdk_root)[READ_NS]
    figures["sndr_db"] = sndr_db(held)
    np.savetxt(folder / "sine_held.txt", held, fmt="%.9f", header="held", comments="")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters from block runs, model against the macro, model SNDR.")
    parser.add_argument("--loop-only", action="store_true",
                        help="derive the loop's parameters (gain, feedback factor, bandwidth) and stop")
    args = parser.parse_args(argv)
    return waves.report(lambda: measure(loop_only=args.loop_only))


if __name__ == "__main__":
    sys.exit(main())
