import math
import os

import numpy as np
import pytest

import model_bench
import waves
from records import CASES, NS, US, VCM, clock_holds, grid, logic, write_table
from scenarios import SWING_GAIN, write_loop
from waves import MeasureError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


# LOOP

def one_pole_loop(dc=1000.0, unity=80e6, beta=0.75):
    frequency = 100 * 10 ** (np.arange(161) / 20)
    loop = dc / (1 + 1j * frequency * dc / unity)
    return frequency, loop, loop / beta


def test_feedback_factor_and_unity_frequency():
    frequency, loop, gain = one_pole_loop()
    assert model_bench.feedback_factor(frequency, loop, gain) == pytest.approx(0.75, rel=1e-9)
    assert model_bench.unity_mhz(frequency, loop) == pytest.approx(80.0, rel=2e-3)


def test_feedback_factor_is_read_above_the_leakage_corner():
    # A 2.6 Mohm shunt on the 2 pF top plate leaves 0.8 of the loop gain below 30 kHz.
    frequency, loop, gain = one_pole_loop()
    leak = 1 / (1 + 0.25 / (1 + 1j * frequency / 30e3))
    assert model_bench.feedback_factor(frequency, loop * leak, gain) == pytest.approx(0.75, rel=2e-3)
    assert abs(loop[0] * leak[0] / gain[0]) == pytest.approx(0.6, rel=1e-3)


def test_sweep_that_misses_the_reading_frequency_is_refused():
    frequency, loop, gain = one_pole_loop()
    with pytest.raises(MeasureError):
        model_bench.feedback_factor(frequency[:60], loop[:60], gain[:60])


@pytest.mark.parametrize("unity", [40e6, 160e6])
def test_unity_frequency_follows_the_loop(unity):
    frequency, loop, _ = one_pole_loop(unity=unity)
    assert model_bench.unity_mhz(frequency, loop) == pytest.approx(unity / 1e6, rel=2e-3)


def test_loop_larger_than_the_gain_is_refused():
    frequency, loop, gain = one_pole_loop()
    with pytest.raises(MeasureError):
        model_bench.feedback_factor(frequency, gain, loop)


@pytest.mark.parametrize("dc, unity", [(0.5, 1e6), (1e9, 1e30)])
def test_loop_that_never_crosses_one_is_refused(dc, unity):
    frequency, loop, _ = one_pole_loop(dc=dc, unity=unity)
    with pytest.raises(MeasureError):
        model_bench.unity_mhz(frequency, loop)


def test_swing_gain_is_taken_at_half_a_volt(tmp_path):
    write_loop(tmp_path, split=0.503)
    assert model_bench.loop_parameters(tmp_path)["gain_swing_db"] == pytest.approx(20 * math.log10(SWING_GAIN),
                                                                                   abs=1e-4)


@pytest.mark.parametrize("split", [0.2, 0.494, 0.506])
def test_swing_gain_off_half_a_volt_is_refused(tmp_path, split):
    write_loop(tmp_path, split=split)
    with pytest.raises(MeasureError, match="swing gain refused"):
        model_bench.loop_parameters(tmp_path)


@pytest.mark.parametrize("name", ["loop_gain_swing.txt", "loop_swing_split.txt"])
def test_swing_gain_without_its_files_is_refused(tmp_path, name):
    write_loop(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError):
        model_bench.loop_parameters(tmp_path)


# STEP

STEP_HOLDS = clock_holds(100 * NS, 10)
STEP_LEVELS = {6: 0.0, 7: 0.5, 8: -0.5, 9: 0.0}  # holds at 1.3, 1.5, 1.7 and 1.9 us


def write_step(folder, offset=0.3e-3, common=2e-3, rates=(50.0, 50.0), stop=2.05 * US):
    t = grid(stop, 0.1 * NS)
    clk = logic(t, STEP_HOLDS)
    vin = np.zeros_like(t)
    vd = np.zeros_like(t)
    vocm = np.full_like(t, VCM)
    slews = iter(rates)
    for index, level in STEP_LEVELS.items():
        start, end = STEP_HOLDS[index]
        vin[(t >= start - 50 * NS) & (t < start + 150 * NS)] = level
        inside = (t >= start) & (t < end)
        if level:
            rate = next(slews) * 1e6
            vd[inside] = np.sign(level) * np.minimum(rate * (t[inside] - start), abs(level))
        else:
            vd[inside] = offset
        vocm[inside] = VCM + common
    write_table(folder / "step.txt", {
        "time": t, "v(clk)": clk, "v(sinp)": VCM + vin / 2, "v(sinn)": VCM - vin / 2,
        "v(outp)": vocm + vd / 2, "v(outn)": vocm - vd / 2,
    })


def step_of(folder):
    return model_bench.step_parameters(waves.read(folder / "step.txt"), 0.9)


def test_step_gives_offsets_and_slew(tmp_path):
    write_step(tmp_path)
    found = step_of(tmp_path)
    assert found["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert found["cm_offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert found["slew_v_per_us"] == pytest.approx(50.0, rel=1e-2)


def test_offsets_keep_their_sign(tmp_path):
    write_step(tmp_path, offset=-0.3e-3, common=-2e-3)
    found = step_of(tmp_path)
    assert found["offset_mv"] == pytest.approx(-0.3, rel=1e-6)
    assert found["cm_offset_mv"] == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("rates", [(40.0, 60.0), (60.0, 40.0)])
def test_slew_is_the_mean_of_both_steps(tmp_path, rates):
    write_step(tmp_path, rates=rates)
    assert step_of(tmp_path)["slew_v_per_us"] == pytest.approx(50.0, rel=1e-2)


def test_step_record_without_its_last_hold_is_refused(tmp_path):
    write_step(tmp_path, stop=1.85 * US)
    with pytest.raises(MeasureError):
        step_of(tmp_path)


# STEP AT GAIN TWO

def test_step_at_gain_two_takes_half_scale_input_as_full_scale(tmp_path):
    # The held output steps 0.5 V each way while the input steps 0.25 V.
    write_step(tmp_path)
    table = waves.read(tmp_path / "step.txt")
    table["v(sinp)"], table["v(sinn)"] = VCM + (table["v(sinp)"] - VCM) / 2, VCM + (table["v(sinn)"] - VCM) / 2
    found = model_bench.step_parameters(table, 0.9, gain=2)
    assert found["offset_mv"] == pytest.approx(0.3, rel=1e-6)
    assert found["slew_v_per_us"] == pytest.approx(50.0, rel=1e-2)
    assert sorted(vin for _, vin in found["full_scale"]) == pytest.approx([-0.25, 0.25], abs=1e-9)
    assert sorted(held for held, _ in found["full_scale"]) == pytest.approx([-0.5, 0.5], abs=1e-9)


def test_step_at_gain_two_refuses_unity_input(tmp_path):
    # At gain two the zero holds are those under 25 mV in, so a 0.5 V input is not full scale twice over.
    write_step(tmp_path)
    table = waves.read(tmp_path / "step.txt")
    table["v(sinp)"], table["v(sinn)"] = VCM + (table["v(sinp)"] - VCM) / 20, VCM + (table["v(sinn)"] - VCM) / 20
    with pytest.raises(MeasureError, match="full scale"):
        model_bench.step_parameters(table, 0.9, gain=2)


def test_step_at_unity_gives_no_full_scale_pairs(tmp_path):
    write_step(tmp_path)
    assert "full_scale" not in step_of(tmp_path)


# CAPACITOR RATIO

def held_at_gain_two(vin, ratio, gain_db, gain_swing_db, beta, offset_mv):
    """The model's own gain-two hold, v = (1 + ratio) vin - eps(v) / beta + offset, solved closely."""
    gain = 10 ** (gain_db / 20)
    curvature = (10 ** ((gain_db - gain_swing_db) / 20) - 1) / 0.25
    v = (1 + ratio) * vin
    for _ in range(200):
        v = (1 + ratio) * vin - (v + curvature * v ** 3 / 3) / (gain * beta)
    return v + offset_mv / 1000


@pytest.mark.parametrize("order", [1, -1], ids=["high_first", "low_first"])
@pytest.mark.parametrize("ratio", [0.9985, 1.004])
def test_capacitor_ratio_inverts_the_models_hold(ratio, order):
    # 40 dB and a feedback factor of 0.45 leave 2 % of loop error, so a slip in it would show.
    conditions = dict(gain_db=40.0, gain_swing_db=37.0, beta=0.45, offset_mv=1.5)
    pairs = [(held_at_gain_two(vin, ratio, **conditions), vin) for vin in (0.25, -0.25)][::order]
    assert model_bench.capacitor_ratio(pairs, **conditions) == pytest.approx(ratio, abs=1e-9)


def test_capacitor_ratio_counts_the_loop_error_once():
    # Read as the held span over the input span alone, the ratio would be 2 % low.
    conditions = dict(gain_db=40.0, gain_swing_db=40.0, beta=0.45, offset_mv=0.0)
    pairs = [(held_at_gain_two(vin, 1.0, **conditions), vin) for vin in (0.25, -0.25)]
    naive = (pairs[0][0] - pairs[1][0]) / 0.5 - 1
    assert naive < 0.98
    assert model_bench.capacitor_ratio(pairs, **conditions) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("pairs", [[(0.5, 0.25)], [(0.5, 0.25), (0.49, 0.24)], [(-0.5, -0.25), (-0.49, -0.24)]],
                         ids=["one_hold", "both_high", "both_low"])
def test_capacitor_ratio_needs_one_hold_each_way(pairs):
    with pytest.raises(MeasureError):
        model_bench.capacitor_ratio(pairs, 68.0, 67.0, 0.45, 0.0)


def test_capacitor_ratio_out_of_reason_is_refused():
    # Held at unity while the bench ran at gain two
    with pytest.raises(MeasureError, match="ratio"):
        model_bench.capacitor_ratio([(0.25, 0.25), (-0.25, -0.25)], 68.0, 67.0, 0.45, 0.0)


# RAMP

def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    values = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(value.rstrip("n")) * (NS if value.endswith("n") else 1) for value in values[0::2]]
    return np.array(times), np.array([float(value) for value in values[1::2]])


def test_ramp_source_sets_each_level_in_its_sampling_phase():
    levels = [-0.4, 0.1, 0.3]
    text = model_bench.ramp_source(levels)
    for name, sign in (("vinp", 1), ("vinn", -1)):
        times, values = pwl_points(text, name)
        for index, level in enumerate(levels):
            start = model_bench.FIRST_HOLD + index * model_bench.PERIOD
            before = levels[max(index - 1, 0)]
            assert np.interp(start, times, values) == pytest.approx(VCM + sign * level / 2)
            assert np.interp(start - 60 * NS, times, values) == pytest.approx(VCM + sign * before / 2)


def ramp_table(levels, clock_from=100 * NS, gain=0.999, stop=5.25 * US):
    """Holds every 200 ns from clock_from; the levels are held from the hold at FIRST_HOLD on."""
    t = grid(stop, 0.5 * NS)
    holds = clock_holds(clock_from, 32)
    vd = np.zeros_like(t)
    first = next(index for index, (start, _) in enumerate(holds) if start >= model_bench.FIRST_HOLD - 1 * NS)
    for index, level in enumerate(levels):
        start, end = holds[first + index]
        vd[(t >= start) & (t < end)] = gain * level
    return {"time": t, "v(clk)": logic(t, holds), "v(outp)": VCM + vd / 2, "v(outn)": VCM - vd / 2}


def test_transistor_held_values_at_the_read_point():
    levels = np.linspace(-0.5, 0.5, 20)
    held = model_bench.transistor_held(ramp_table(levels), 0.9, 20)
    assert sorted(held) == [25, 40, 60, 90]
    for values in held.values():
        assert values == pytest.approx(0.999 * levels, abs=1e-9)


def test_each_read_point_takes_its_own_instant():
    # The output rises linearly through each hold, reaching its level 100 ns in, so a read d ns in
    # gives d / 100 of the level.
    levels = np.linspace(-0.5, 0.5, 20)
    table = ramp_table(levels)
    t = table["time"]
    vd = np.zeros_like(t)
    for index, level in enumerate(levels):
        start = model_bench.FIRST_HOLD + index * model_bench.PERIOD
        inside = (t >= start) & (t < start + 100 * NS)
        vd[inside] = level * (t[inside] - start) / (100 * NS)
    table["v(outp)"], table["v(outn)"] = VCM + vd / 2, VCM - vd / 2
    held = model_bench.transistor_held(table, 0.9, 20)
    for delay in (25, 40, 60, 90):
        assert held[delay] == pytest.approx(delay / 100 * levels, abs=1e-9)


def test_clock_off_its_edges_is_refused():
    # Holds from 200 ns on fall half a period away from every nominal hold.
    with pytest.raises(MeasureError, match="no single hold"):
        model_bench.transistor_held(ramp_table(np.zeros(20), clock_from=200 * NS), 0.9, 20)


def test_record_short_of_the_last_hold_is_refused():
    with pytest.raises(MeasureError):
        model_bench.transistor_held(ramp_table(np.zeros(20), stop=5.0 * US), 0.9, 20)


@pytest.mark.parametrize("order", [1, -1])
def test_error_is_the_worst_difference(order):
    transistor = np.array([0.0, 0.001, -0.002])[::order]
    model = np.array([0.0, 0.0015, -0.0005])[::order]
    assert model_bench.error_mv(transistor, model) == pytest.approx(1.5, rel=1e-9)
    assert model_bench.error_mv(model, transistor) == pytest.approx(1.5, rel=1e-9)


def test_unequal_sample_counts_are_refused():
    with pytest.raises(MeasureError):
        model_bench.error_mv([0.0, 0.1], [0.0])


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_is_the_worst_difference_at_each_read_point(order):
    # Model minus transistors, in mV: the worst sample moves and the worst figure differs by read point.
    gaps = {25: [4.0, -12.0, 3.0], 40: [0.5, 0.2, -0.8], 60: [0.05, 0.3, 0.1], 90: [-0.02, 0.01, 0.015]}
    transistor = {delay: np.array([0.1, -0.2, 0.3])[::order] for delay in gaps}
    model = {delay: transistor[delay] + np.array(gap)[::order] * 1e-3 for delay, gap in gaps.items()}
    expected = {"error_mv": 0.02, "error_25ns_mv": 12.0, "error_40ns_mv": 0.8, "error_60ns_mv": 0.3}
    assert model_bench.agreement_mv(transistor, model) == pytest.approx(expected, rel=1e-6)
    assert model_bench.agreement_mv(model, transistor) == pytest.approx(expected, rel=1e-6)


def test_agreement_without_a_read_point_is_refused():
    transistor = {delay: np.zeros(3) for delay in (25, 40, 60, 90)}
    model = {delay: np.zeros(3) for delay in (25, 60, 90)}
    with pytest.raises(MeasureError):
        model_bench.agreement_mv(transistor, model)


def test_model_record_is_read():
    held = model_bench.read_model_held(CASES / "model_held_ok.txt", 3)
    assert held == {
        25: pytest.approx([-0.499125, 0.00025, 0.499125]),
        40: pytest.approx([-0.49964, 0.00004, 0.49964]),
        60: pytest.approx([-0.49969, 0.000006, 0.49969]),
        90: pytest.approx([-0.499698029, 0.0, 0.499698029]),
    }


@pytest.mark.parametrize("name", ["model_held_garbled.txt", "model_held_short.txt", "model_held_not_ready.txt",
                                  "model_held_no_column.txt", "model_held_ragged.txt", "model_held_nan.txt",
                                  "model_held_four_columns.txt"])
def test_spoilt_model_record_is_refused(name):
    with pytest.raises(MeasureError):
        model_bench.read_model_held(CASES / name, 3)


def test_missing_model_record_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_model_held(tmp_path / "held.txt", 3)


# SNDR

def test_sndr_of_a_known_spur():
    n = np.arange(1024)
    held = 0.01 + 0.49 * np.sin(2 * math.pi * 101 * n / 1024) + 0.49e-3 * np.sin(2 * math.pi * 303 * n / 1024)
    assert model_bench.sndr_db(held) == pytest.approx(60.0, abs=1e-6)


def test_sndr_falls_6_db_for_twice_the_spur():
    n = np.arange(1024)
    held = 0.49 * np.sin(2 * math.pi * 101 * n / 1024) + 0.98e-3 * np.cos(2 * math.pi * 200 * n / 1024)
    assert model_bench.sndr_db(held) == pytest.approx(20 * math.log10(500), abs=1e-6)


def test_sndr_of_white_noise_draws():
    n = np.arange(1024)
    noise = np.random.default_rng(1).normal(0, 100e-6, n.size)
    held = 0.49 * np.sin(2 * math.pi * 101 * n / 1024) + noise
    assert model_bench.sndr_db(held) == pytest.approx(10 * math.log10(0.49 ** 2 / 2 / 100e-6 ** 2), abs=0.3)


def test_sine_levels_are_coherent():
    levels = model_bench.sine_levels()
    spectrum = np.abs(np.fft.rfft(levels))
    assert np.argmax(spectrum) == model_bench.SNDR_CYCLES
    assert np.max(np.abs(levels)) == pytest.approx(model_bench.SNDR_AMPLITUDE, rel=1e-3)


# DECKS AND PRINTED FIGURES

def test_deck_loses_its_leaf_cells_and_gets_the_header(tmp_path):
    text = model_bench.prepare(model_bench.BENCHES / "loop.sp", "/run/header.spice", "/run/cells.spice", ".subckt inv\n.ends\n")
    lines = text.splitlines()
    assert lines[0].startswith("dahsampler")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("ip/ota.spice" in line or "ip/bias.spice" in line for line in lines)


def test_deck_keeps_its_upper_levels():
    text = model_bench.prepare(model_bench.BENCHES / "model_ramp.sp", "h", "n", "")
    assert f".include {model_bench.ROOT / 'ip/dahsampler_core.spice'}" in text
    assert ".include ramp_input.spice" in text


def test_deck_without_a_title_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include ../ip/ota.spice\n.end\n")
    with pytest.raises(MeasureError):
        model_bench.prepare(deck, "h", "n", "")


def test_deck_parameter_is_set_to_its_value():
    text = model_bench.prepare(model_bench.BENCHES / "model_step.sp", "h", "n", "", {"gain2": 1})
    assert ".param gain2=1" in text.splitlines()
    assert ".param gain2=0" not in text.splitlines()


def test_deck_without_the_parameter_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param other=0\n.end\n")
    with pytest.raises(MeasureError, match="gain2"):
        model_bench.prepare(deck, "h", "n", "", {"gain2": 1})


@pytest.mark.parametrize("text, value", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_gain2_setting(monkeypatch, text, value):
    if text is None:
        monkeypatch.delenv("SIGNOFF_GAIN2", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN2", text)
    assert model_bench.gain2_setting() == value


@pytest.mark.parametrize("text", ["2", "0.5", "-1", "one", ""])
def test_gain2_setting_other_than_zero_or_one_is_refused(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GAIN2", text)
    with pytest.raises(MeasureError, match="SIGNOFF_GAIN2"):
        model_bench.gain2_setting()


def test_printed_figure():
    assert model_bench.printed("sampled_uv = 58.1\ntotal_uv = 113.86\n", "total_uv") == pytest.approx(113.86)


@pytest.mark.parametrize("text", ["sampled_uv = 58.1\n", "total_uv = 1\ntotal_uv = 2\n", "total_uv = 11x\n"])
def test_missing_or_garbled_printed_figure_is_refused(text):
    with pytest.raises(MeasureError):
        model_bench.printed(text, "total_uv")


# LOOP-ONLY RUN

def fake_blocks(monkeypatch, folder):
    """Block runs that write a known loop and record their names, with no simulator."""
    ran = []

    def ngspice(block_folder, text):
        ran.append(block_folder.name)
        block_folder.mkdir(parents=True, exist_ok=True)
        if block_folder.name == "loop":
            write_loop(block_folder)
        return ""

    monkeypatch.setattr(model_bench, "ngspice", ngspice)
    for name, value in (("SIGNOFF_DIR", str(folder)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    return ran


def test_loop_only_derives_the_loop_parameters_from_the_loop_alone(tmp_path, monkeypatch):
    ran = fake_blocks(monkeypatch, tmp_path)
    figures = model_bench.measure(loop_only=True)
    assert ran == ["loop"]
    (tmp_path / "known").mkdir()
    write_loop(tmp_path / "known")
    assert figures == model_bench.loop_parameters(tmp_path / "known")
    assert set(figures) == {"gain_db", "gain_swing_db", "beta", "bandwidth_mhz"}


def test_whole_bench_goes_on_past_the_loop(tmp_path, monkeypatch):
    ran = fake_blocks(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="step.txt"):
        model_bench.measure()
    assert ran == ["loop", "step"]


def test_loop_only_without_its_loop_record_is_refused(tmp_path, monkeypatch):
    fake_blocks(monkeypatch, tmp_path)
    monkeypatch.setattr(model_bench, "ngspice", lambda block_folder, text: "")
    with pytest.raises(MeasureError):
        model_bench.measure(loop_only=True)


# MODEL

BASE = {"VDD": 1.8, "GAIN_DB": 60.0, "GAIN_SWING_DB": 60.0, "BETA": 0.5, "BANDWIDTH_MHZ": 100.0,
        "SLEW_V_PER_US": 1000.0, "OFFSET_MV": 1.0, "CM_OFFSET_MV": 0.0}
LEVELS = [-0.5, 0.0, 0.25, 0.5]


def model_reads(tmp_path, **changes):
    return model_bench.model_run(tmp_path, "case", LEVELS, dict(BASE, **changes), PDK_ROOT)


def model_held(tmp_path, **changes):
    return model_reads(tmp_path, **changes)[model_bench.READ_NS]


def test_model_holds_with_its_finite_gain(tmp_path):
    expected = np.array(LEVELS) / (1 + 1 / (1000 * 0.5)) + 1e-3
    assert model_held(tmp_path) == pytest.approx(expected, abs=1e-7)


def test_model_gain_compresses_over_the_swing(tmp_path):
    # Incremental gain 40 dB at 0.5 V: A(v) = 1000 / (1 + 36 v^2)
    held = model_held(tmp_path, GAIN_SWING_DB=40.0, OFFSET_MV=0.0)
    for level, value in zip(LEVELS, held):
        v = level
        for _ in range(20):
            v = level - (v + 12 * v ** 3) / 500
        assert value == pytest.approx(v, abs=1e-7)


def test_model_slews_at_its_rate(tmp_path):
    # 5 V/us is 0.45 V after 90 ns, short of the 0.5 V level
    held = model_held(tmp_path, GAIN_DB=120.0, GAIN_SWING_DB=120.0, OFFSET_MV=0.0, SLEW_V_PER_US=5.0)
    assert held[3] == pytest.approx(0.45, abs=2e-3)
    assert held[0] == pytest.approx(-0.45, abs=2e-3)


def test_model_settles_with_its_time_constant(tmp_path):
    # A 30 ns time constant leaves exp(-3) of the level at the read point
    held = model_held(tmp_path, GAIN_DB=120.0, GAIN_SWING_DB=120.0, OFFSET_MV=0.0,
                      BANDWIDTH_MHZ=1e3 / (2 * math.pi * 30))
    assert held[3] == pytest.approx(0.5 * (1 - math.exp(-3)), rel=5e-3)


def test_model_is_read_at_each_read_point(tmp_path):
    # With a 30 ns time constant, a read d ns into the hold gives 1 - exp(-d / 30) of the level.
    reads = model_reads(tmp_path, GAIN_DB=120.0, GAIN_SWING_DB=120.0, OFFSET_MV=0.0,
                        BANDWIDTH_MHZ=1e3 / (2 * math.pi * 30))
    for delay in (25, 40, 60, 90):
        assert reads[delay][3] == pytest.approx(0.5 * (1 - math.exp(-delay / 30)), rel=5e-3)
        assert reads[delay][0] == pytest.approx(-0.5 * (1 - math.exp(-delay / 30)), rel=5e-3)
