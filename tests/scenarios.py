import math
from pathlib import Path

import numpy as np

from records import (NS, US, VCM, VDD, clock_holds, grid, logic, per_hold, sampled_input, settling, spikes,
                     write_table)

# SIM BENCH
# Holds 0 and 1 come before ready, which is launched by the rising edge of hold 2. Holds 3 and 4 are the
# stretched 1 us holds after a +0.5 V and a -0.5 V differential input.
SIM_LEVELS = [0.0, 0.0, 0.0, 0.5, -0.5, -0.45, -0.3, -0.15, 0.05, 0.2, 0.35, 0.45, 0.25, -0.2, 0.1, 0.3]
SIM_READY_HOLD = 2
SIM_LONG = (3, 4)
SIM_TAU = {3: 12 * NS, 4: 10 * NS}
SIM_IDLE = 0.4e-3
SIM_SPIKE = 1e-12  # charge drawn in every hold


def sim_holds():
    return clock_holds(300 * NS, len(SIM_LEVELS), stretched=SIM_LONG)


def write_sim(folder, taus=None, errors=None, cms=None, swap_outputs=False, idd_sign=1.0, invert_clock=False, gain=1):
    """SIM_LEVELS are held outputs; the input is each over gain, and errors are those of the held output."""
    holds = sim_holds()
    t = grid(holds[-1][1] + 60 * NS)
    count = len(holds)
    taus = {index: 3 * NS for index in range(count)} | SIM_TAU | (taus or {})
    errors = {0: 0.05, 1: 0.02} | (errors or {})
    cms = {index: (0.1 if index < SIM_READY_HOLD else 1e-3) for index in range(count)} | (cms or {})

    targets = [SIM_LEVELS[index] + errors.get(index, 0.0) for index in range(count)]
    vd = settling(t, holds, targets, [taus[index] for index in range(count)])
    vcm = per_hold(t, holds, [VCM + cms[index] for index in range(count)], VCM)
    vin = sampled_input(t, holds, [level / gain for level in SIM_LEVELS])
    outp, outn = vcm + vd / 2, vcm - vd / 2
    if swap_outputs:
        outp, outn = outn, outp

    clk = logic(t, holds)
    if invert_clock:
        clk = VDD - clk
    ready_at = holds[SIM_READY_HOLD][0] + 0.3 * NS
    first = holds[SIM_READY_HOLD][0]
    idd = np.where(t < first - 50 * NS, 2e-3, SIM_IDLE) + spikes(t, [start + 50 * NS for start, _ in holds], SIM_SPIKE)

    write_table(Path(folder) / "sim.txt", {
        "time": t, "v(clk)": clk, "v(ready)": logic(t, [(ready_at, None)]),
        "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2, "v(outp)": outp, "v(outn)": outn,
        "v(gain)": np.full_like(t, gain), "idd": idd_sign * idd,
    })


def sim_expected_idd_ma():
    holds = sim_holds()
    first, last = holds[SIM_READY_HOLD][0], holds[-1][0]
    count = sum(1 for start, _ in holds if first <= start + 50 * NS and start + 51 * NS <= last)
    return 1e3 * (SIM_IDLE + count * SIM_SPIKE / (last - first))


# MATCH BENCH
# Holds 0 to 3 come before the reset ends, and holds from MATCH_AFTER on are read, the first being hold 4;
# the input is at full scale throughout, its sign changing every sample.
MATCH_COUNT = 11
MATCH_FIRST_HOLD = 4
MATCH_AFTER = 1050 * NS


def match_holds(count=MATCH_COUNT):
    return clock_holds(300 * NS, count)


def write_match(folder, errors=None, cms=None, levels=None, count=MATCH_COUNT, swap_outputs=False, gain=1):
    """levels are held outputs; the input is each over gain, and errors are those of the held output."""
    holds = match_holds(count)
    t = grid(holds[-1][1] + 60 * NS)
    levels = levels or [0.5 if index % 2 else -0.5 for index in range(count)]
    errors = {index: (0.05 if index < MATCH_FIRST_HOLD else 0.0) for index in range(count)} | (errors or {})
    cms = {index: (0.1 if index < MATCH_FIRST_HOLD else 1e-3) for index in range(count)} | (cms or {})

    vd = settling(t, holds, [levels[index] + errors[index] for index in range(count)], [3 * NS] * count)
    vcm = per_hold(t, holds, [VCM + cms[index] for index in range(count)], VCM)
    vin = sampled_input(t, holds, [level / gain for level in levels])
    outp, outn = vcm + vd / 2, vcm - vd / 2
    if swap_outputs:
        outp, outn = outn, outp

    write_table(Path(folder) / "match.txt", {
        "time": t, "v(clk)": logic(t, holds), "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(outp)": outp, "v(outn)": outn, "v(gain)": np.full_like(t, gain),
    })


# MODE BENCH
# Holds start at 100 ns and every 200 ns after; ready is launched by the rising edge of hold 3. From
# hold 4 each level is held twice and the mode changes with every level. MODE_LEVELS are held outputs.
MODE_COUNT = 16
MODE_READY_HOLD = 3
MODE_MODES = [0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1]
MODE_LEVELS = [0, 0, 0, 0, 0.5, 0.5, -0.5, -0.5, 0.5, 0.5, 0.5, 0.5, -0.5, -0.5, 0.5, 0.5]
MODE_CHANGE = 50 * NS  # gain2 changes this long after the start of the hold before the change


def write_mode(folder, memory=None, modes=MODE_MODES, held_modes=None, change=MODE_CHANGE, count=MODE_COUNT):
    """memory: hold index to volts added to its held output. held_modes: the modes that the outputs
    follow, where they differ from the modes that gain2 asks for. change: instant of each gain2
    change after the start of the hold before the one that it applies to; from -100 ns to 0 it falls
    in the sampling phase before that hold, which the latch at the falling edge still catches."""
    holds = clock_holds(100 * NS, count)
    t = grid(holds[-1][1] + 60 * NS)
    held_modes = held_modes or modes
    memory = memory or {}

    highs, rise = [], None
    for index in range(1, count):
        if modes[index] != modes[index - 1]:
            when = holds[index - 1][0] + change
            if modes[index]:
                rise = when
            else:
                highs.append((rise, when))
                rise = None
    if rise is not None:
        highs.append((rise, None))

    inputs = [level / (1 + mode) for level, mode in zip(MODE_LEVELS[:count], modes)]
    targets = [(1 + mode) * value + memory.get(index, 0.0)
               for index, (mode, value) in enumerate(zip(held_modes, inputs))]
    vd = settling(t, holds, targets, [3 * NS] * count)
    vin = sampled_input(t, holds, inputs)
    ready_at = holds[MODE_READY_HOLD][0] + 0.3 * NS

    write_table(Path(folder) / "mode.txt", {
        "time": t, "v(clk)": logic(t, holds), "v(ready)": logic(t, [(ready_at, None)]),
        "v(gain2)": logic(t, highs), "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2,
    })


# GAIN BENCH
# Holds start at 100 ns and every 200 ns after; GAIN_LEVELS are held outputs, full scale with the sign
# changing every sample, and the holds from GAIN_AFTER on are read.
GAIN_LEVELS = [-0.5, 0.5, -0.5, 0.5, -0.5, 0.5, -0.5, 0.5]
GAIN_AFTER = 850 * NS


def write_gain(folder, gain=1, gain_error=0.0, errors=None, levels=GAIN_LEVELS, swap_outputs=False):
    """Each held output is its level times 1 + gain_error, plus its error; the input is each level over gain."""
    holds = clock_holds(100 * NS, len(levels))
    t = grid(holds[-1][1] + 20 * NS)
    errors = {0: 0.05, 1: -0.05} | (errors or {})
    vd = settling(t, holds, [level * (1 + gain_error) + errors.get(index, 0.0) for index, level in enumerate(levels)],
                  [3 * NS] * len(levels))
    vin = sampled_input(t, holds, [level / gain for level in levels])
    outp, outn = VCM + vd / 2, VCM - vd / 2
    if swap_outputs:
        outp, outn = outn, outp
    write_table(Path(folder) / "gain.txt", {
        "time": t, "v(clk)": logic(t, holds), "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(outp)": outp, "v(outn)": outn, "v(gain)": np.full_like(t, gain),
    })


# WAKE BENCH
# Clock holds start at 100 ns and every 200 ns after. en rises at 1050 ns and ready just after the edge of
# hold 7 (1500 ns), so hold 7 is the first valid one and its reference is hold 15 (3100 ns). Hold 6,
# the last before ready, carries a large error that must not be read. en falls at 3305 ns and ready
# with it. The current is 500 uA awake, then BURST_TAIL until 1 ns before the window 1 to 2 us after
# en falls, BURST_SLEEP through it and BURST_LATE from 1 ns after it, so a window that strayed by a
# few nanoseconds would read far more.
WAKE_HOLDS = clock_holds(100 * NS, 27)
WAKE_ENABLE = 1050 * NS
WAKE_DISABLE = 3305 * NS
WAKE_READY_HOLD = 7
WAKE_READY_EDGE = WAKE_HOLDS[WAKE_READY_HOLD][0]
WAKE_FIRST = WAKE_HOLDS[WAKE_READY_HOLD][0]
WAKE_HELD = 0.3
WAKE_SLEEP = 1.5e-6
WAKE_SPIKE = 20e-15  # charge drawn at every sleeping clock period, 0.1 uA on average
BURST_TAIL = 4e-6
BURST_SLEEP = 0.2e-6
BURST_LATE = 20e-6  # after the 2 us window


def write_wake(folder, first_gain=8e-4, before_gain=1e-2, stop=5400 * NS, idd_sign=1.0, disable=WAKE_DISABLE,
               ready=True, clock_stop=None):
    holds = [hold for hold in WAKE_HOLDS if clock_stop is None or hold[0] < clock_stop]
    t = grid(stop)
    fall = math.inf if disable is None else disable
    gains = {WAKE_READY_HOLD - 1: before_gain, WAKE_READY_HOLD: first_gain, WAKE_READY_HOLD + 1: 5e-4}
    targets = [WAKE_HELD * (1 + gains.get(index, 0.0)) if WAKE_READY_HOLD - 1 <= index and start < fall else 0.0
               for index, (start, _) in enumerate(holds)]
    vd = settling(t, holds, targets, [3 * NS] * len(holds))
    idd = np.select([t < 250 * NS, t < WAKE_ENABLE + 10 * NS, t < fall, t < fall + 1 * US - 1 * NS,
                     t < fall + 2 * US + 1 * NS], [10e-6, WAKE_SLEEP, 500e-6, BURST_TAIL, BURST_SLEEP], BURST_LATE)
    idd += spikes(t, [start + 50 * NS for start, _ in holds if start < WAKE_ENABLE], WAKE_SPIKE)

    write_table(Path(folder) / "wake.txt", {
        "time": t, "v(clk)": logic(t, holds), "v(en)": logic(t, [(WAKE_ENABLE, disable)]),
        "v(ready)": logic(t, [(WAKE_READY_EDGE + 0.3 * NS, None if disable is None else disable + 1 * NS)])
        if ready else np.zeros_like(t),
        "v(sinp)": np.full_like(t, VCM + WAKE_HELD / 2), "v(sinn)": np.full_like(t, VCM - WAKE_HELD / 2),
        "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2, "idd": idd_sign * idd,
    })


# PSRR BENCH
# The quiet run is sampled every 0.5 ns, the rippled runs on a grid offset by 0.25 ns. A one-sample spike
# in a rippled run is then seen at full height only on the union of both time axes. bias_ok rises at
# 150 ns, as after the bias start-up, and follows the supply, ripple included.
PSRR_AFTER = 250 * NS
PSRR_HOLDS = 6
PSRR_STOP = 1250 * NS
PSRR_LEVELS = [0.2, -0.4, 0.45, -0.1, 0.3, -0.25]
PSRR_OK_RISE = 150 * NS
PSRR_OK_FROM = 200 * NS
PSRR_RIPPLE = 0.05


def psrr_holds():
    return clock_holds(100 * NS, PSRR_HOLDS)


def psrr_columns(t, glitches, ripple=0.0, ok_dips=(), gain=1):
    holds = psrr_holds()
    vd = settling(t, holds, PSRR_LEVELS, [2 * NS] * PSRR_HOLDS)
    for when, height in glitches:
        vd[np.argmin(np.abs(t - when))] += height
    vdd = VDD + ripple / 2 * np.where(np.mod(t, 50 * NS) < 25 * NS, 1.0, -1.0)
    ok = vdd * logic(t, [(PSRR_OK_RISE, None)], 1.0)
    for when, share in ok_dips:
        index = np.argmin(np.abs(t - when))
        ok[index] = share * vdd[index]
    return {"time": t, "v(clk)": logic(t, holds), "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2,
            "v(vdd)": vdd, "v(bias_ok)": ok, "v(gain)": np.full_like(t, gain)}


def write_psrr(folder, glitches, ok_dips=None, gains=None):
    """glitches: for each rippled run, (hold index, offset into the hold, height in volts) triples.
    ok_dips: run number to (instant, bias_ok as a share of the supply) pairs. gains: run number to
    the gain its v(gain) column gives, one by default."""
    holds = psrr_holds()
    ok_dips = ok_dips or {}
    gains = gains or {}
    write_table(Path(folder) / "psrr0.txt",
                psrr_columns(grid(PSRR_STOP), [], ok_dips=ok_dips.get(0, ()), gain=gains.get(0, 1)))
    for number, run in enumerate(glitches, start=1):
        placed = [(holds[index][0] + offset, height) for index, offset, height in run]
        write_table(Path(folder) / f"psrr{number}.txt",
                    psrr_columns(grid(PSRR_STOP, offset=0.25 * NS), placed, PSRR_RIPPLE, ok_dips.get(number, ()),
                                 gains.get(number, 1)))


# STARTUP BENCH
STARTUP_FINAL = 20e-6
STARTUP_STEP = 1 * NS
ENABLE_AT = 1 * US
RAMP_AT = 0.5 * US


def write_startup(path, start, shape, stop=3 * US, final=STARTUP_FINAL):
    """shape: (delay after start, fraction of the final current) corners of a piecewise-linear start-up."""
    t = grid(stop, step=STARTUP_STEP)
    times = [t[0], start] + [start + delay for delay, _ in shape] + [t[-1]]
    levels = [0.0, 0.0] + [fraction for _, fraction in shape] + [shape[-1][1]]
    write_table(path, {"time": t, "iref": final * np.interp(t, times, levels)})


# Overshoot to 1.05 at 200 ns, back to 1 at 300 ns: the band is left for the last time at 280 ns.
ENABLE_SHAPE = [(200 * NS, 1.05), (300 * NS, 1.0)]
ENABLE_NS = 280.0
# Rises to 0.97 at 300 ns and to 1 at 400 ns: the band is entered at 366.67 ns.
RAMP_SHAPE = [(300 * NS, 0.97), (400 * NS, 1.0)]
RAMP_NS = 300 + 100 * 2 / 3


# Supply falling at 0.1 V/us from 2.6 us to 0.6 V, with bias_ok high from 100 ns until the supply
# passes the stop voltage.
FALL_AT = 2.6 * US
FALL_RATE = 0.1 / US
STOP_V = 1.3


def write_startup_fall(path, stop_v=STOP_V, ok_from=100 * NS):
    t = grid(16 * US, step=STARTUP_STEP)
    end = FALL_AT + (VDD - 0.6) / FALL_RATE
    vdd = np.interp(t, [t[0], FALL_AT, end, t[-1]], [VDD, VDD, 0.6, 0.6])
    stop = None if stop_v is None else FALL_AT + (VDD - stop_v) / FALL_RATE
    write_table(path, {"time": t, "v(vdd_bias)": vdd, "v(bias_ok)": vdd * logic(t, [(ok_from, stop)], 1.0)})


def write_startup_pair(folder, enable_shape=ENABLE_SHAPE, ramp_shape=RAMP_SHAPE):
    write_startup(Path(folder) / "startup_enable.txt", ENABLE_AT, enable_shape)
    write_startup(Path(folder) / "startup_ramp.txt", RAMP_AT, ramp_shape)
    write_startup_fall(Path(folder) / "startup_fall.txt")


# LOOP BENCH
LOOP_FREQUENCY = np.logspace(0, 10, 501)
OTA_GAIN = 2000.0
OTA_POLE = 1e4
SWING_GAIN = 1200.0
SWING_SPLIT = 0.5
DM_LOOP = (3000.0, 1e3, 2.5e6)   # dc gain and two poles
CM_LOOP = (500.0, 1e4, 2e6)
GOOD_OP = {"outp": 1.15, "outn": 0.65, "topp": 0.905, "topn": 0.897, "vcmi": 0.9}


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in f squared.
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    u = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    unity = math.sqrt(u)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def ota_gain(frequency, gain=OTA_GAIN):
    return -gain / (1 + 1j * frequency / OTA_POLE)


def write_op(path, values):
    Path(path).write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))


def write_loop(folder, dm=None, cm=None, gain=None, swing=None, op=GOOD_OP, frequency=LOOP_FREQUENCY,
               split=SWING_SPLIT):
    folder = Path(folder)
    write_op(folder / "loop_op.txt", op)
    dm = two_pole(frequency, *DM_LOOP) if dm is None else dm
    cm = two_pole(frequency, *CM_LOOP) if cm is None else cm
    gain = ota_gain(frequency) if gain is None else gain
    swing = ota_gain(frequency, SWING_GAIN) if swing is None else swing
    write_table(folder / "loop_dm.txt", {"frequency": frequency, "t": dm})
    write_table(folder / "loop_cm.txt", {"frequency": frequency, "t": cm})
    write_table(folder / "loop_gain.txt", {"frequency": frequency, "a": gain})
    write_table(folder / "loop_gain_swing.txt", {"frequency": frequency, "a": swing})
    write_op(folder / "loop_swing_split.txt", {"swing_split_v": split})


# RAMP BENCH
# The supply ramps from 0 at 100 ns to VDD at 1.1 us, falls to the dip level from 3 us to 3.1 us, stays
# there to 5.1 us and ramps back by 6.1 us. Clock rises at 100 ns + k x 200 ns and falls 100 ns later.
# bias_ok rises 50 ns after a falling clock edge, so a count of falling edges comes out one short.
RAMP_CLOCK = [(100 * NS + index * 200 * NS, 200 * NS + index * 200 * NS) for index in range(39)]
RAMP_OK_FIRST = 850 * NS
RAMP_OK_FALL = 3080 * NS
RAMP_CLEAR = 5650 * NS
RAMP_READY_FALL = 3082 * NS
RAMP_STOP = 8 * US
RAMP_SEQUENCE = 7


def ramp_supply(t, dip_level):
    return np.interp(t, [0, 100 * NS, 1.1 * US, 3 * US, 3.1 * US, 5.1 * US, 6.1 * US, t[-1]],
                     [0, 0, VDD, VDD, dip_level, dip_level, VDD, VDD])


def ready_edge(after, edges):
    """Instant ready rises: 0.3 ns after the given count of rising clock edges from an instant."""
    rises = [start for start, _ in RAMP_CLOCK if start > after]
    return rises[edges - 1] + 0.3 * NS


def write_ramp(folder, dip_level=0.9, first_edges=RAMP_SEQUENCE, sequence_edges=RAMP_SEQUENCE,
               ready_falls=True, ok_falls=True, ready_returns=True, power_up_high=False, stop=RAMP_STOP):
    t = grid(stop)
    vdd = ramp_supply(t, dip_level)
    ok = [(RAMP_OK_FIRST, RAMP_OK_FALL if ok_falls else None)] + ([(RAMP_CLEAR, None)] if ok_falls else [])
    if ready_falls:
        ready = [(ready_edge(RAMP_OK_FIRST, first_edges), RAMP_READY_FALL)]
        if ready_returns:
            ready.append((ready_edge(RAMP_CLEAR, sequence_edges), None))
    else:
        ready = [(ready_edge(RAMP_OK_FIRST, first_edges), None)]
    if power_up_high:
        ready.insert(0, (500 * NS, 700 * NS))

    # Every logic level follows the supply of its instant, as on the dipping rail.
    write_table(Path(folder) / "ramp.txt", {
        "time": t, "v(vdd)": vdd, "v(clk)": vdd * logic(t, RAMP_CLOCK, 1.0),
        "v(ready)": vdd * logic(t, ready, 1.0), "v(xdut.bias_ok)": vdd * logic(t, ok, 1.0),
    })


# BROWNOUT BENCH
# The supply ramps from 0 to VDD by 0.5 us, falls to the dip level from 2.2 us to 3.2 us, stays there
# to 5.2 us and ramps back by 6.2 us. Hold k starts at 100 ns + k x 200 ns and is read 90 ns later.
# ready rises just after the edge of hold 8, and hold 10 (read at 2.19 us) is the last before the
# supply leaves its range (2.35 us for a dip to 1.2 V). Holds 16 to 25 are read at the dip's bottom
# and 31 to 38 after the return. When bias_ok falls at the trip, ready falls with it, and ready comes
# back 7 rising edges after bias_ok's return (hold 34).
BROWNOUT_CLOCK = clock_holds(100 * NS, 39)
BROWNOUT_OK = 400 * NS
BROWNOUT_READY = BROWNOUT_CLOCK[8][0] + 0.3 * NS
BROWNOUT_REFERENCE = 10
BROWNOUT_TRIP = 2900 * NS
BROWNOUT_OK_BACK = 5650 * NS
BROWNOUT_HELD = 0.5
BROWNOUT_STOP = 8 * US


def brownout_supply(t, dip_level):
    return np.interp(t, [0, 0.5 * US, 2.2 * US, 3.2 * US, 5.2 * US, 6.2 * US, t[-1]],
                     [0, VDD, VDD, dip_level, dip_level, VDD, VDD])


def brownout_read(index):
    return BROWNOUT_CLOCK[index][0] + 90 * NS


def write_brownout(folder, dip_level=1.2, errors=None, trip=None, ready_first=BROWNOUT_READY, ready_returns=True,
                   stop=BROWNOUT_STOP):
    """errors: hold index to its error in % of BROWNOUT_HELD. trip: instant bias_ok and ready fall, or None."""
    t = grid(stop)
    vdd = brownout_supply(t, dip_level)
    holds = BROWNOUT_CLOCK
    errors = {8: 0.3, 9: -0.05} | (errors or {})
    targets = [BROWNOUT_HELD * (1 + errors.get(index, 0.0) / 100) if index >= 8 else -0.2 for index in range(len(holds))]
    vd = settling(t, holds, targets, [3 * NS] * len(holds))

    ok, ready = [(BROWNOUT_OK, None)], []
    if ready_first is not None:
        ready.append((ready_first, None))
    if trip is not None:
        back = next(start for start, _ in holds if start > BROWNOUT_OK_BACK)
        ok = [(BROWNOUT_OK, trip), (BROWNOUT_OK_BACK, None)]
        ready = [(rise, trip + 2 * NS) for rise, _ in ready if rise < trip]
        if ready_returns:
            ready.append((back + 6 * 200 * NS + 0.3 * NS, None))

    # Every logic level follows the supply of its instant, as on the dipping rail.
    write_table(Path(folder) / "brownout.txt", {
        "time": t, "v(vdd)": vdd, "v(clk)": vdd * logic(t, holds, 1.0), "v(ready)": vdd * logic(t, ready, 1.0),
        "v(xdut.bias_ok)": vdd * logic(t, ok, 1.0), "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2,
    })


# BIAS RIPPLE BENCH
# The supply is 1.7 V with the 50 mV square ripple, bias_en rises at 200 ns, and bias_ok rises at
# 450 ns and follows the supply; each dip sets bias_ok at one instant to a share of the supply.
RIPPLE_VDD = 1.7
RIPPLE_ENABLE = 200 * NS
RIPPLE_OK_RISE = 450 * NS
RIPPLE_STOP = 2200 * NS


def write_bias_ripple(folder, ok_rise=RIPPLE_OK_RISE, ok_dips=(), asleep=0.0, stop=RIPPLE_STOP):
    t = grid(stop)
    vdd = RIPPLE_VDD + 0.025 * np.where(np.mod(t, 50 * NS) < 25 * NS, 1.0, -1.0)
    ok = vdd * logic(t, [(ok_rise, None)] if ok_rise is not None else [], 1.0)
    ok[t < RIPPLE_ENABLE - 10 * NS] = asleep * vdd[t < RIPPLE_ENABLE - 10 * NS]
    for when, share in ok_dips:
        index = np.argmin(np.abs(t - when))
        ok[index] = share * vdd[index]
    write_table(Path(folder) / "bias_ripple.txt", {
        "time": t, "v(vdd)": vdd, "v(bias_en)": vdd * logic(t, [(RIPPLE_ENABLE, None)], 1.0), "v(bias_ok)": ok,
    })
