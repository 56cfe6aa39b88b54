# dahsampler datasheet

dahsampler is a fully differential flip-around sample-and-hold in SKY130 with 1.8 V devices, for
the SAR of a telemetry channel. It samples a differential input of ±0.5 V around 0.9 V on a 5 MHz
clock and holds it on the SAR's 1 pF a side. The held output comes within 0.1 % of its final value
90 ns into each hold phase, from 1.7 to 1.9 V and from -40 to 105 C. The output common mode is set
by a switched-capacitor common-mode feedback of MIM capacitors and transmission gates. Between
bursts the macro sleeps with the clock running, and on en it wakes in a fixed number of clocks. A
pin gain2 selects a held gain of two, for inputs that span half the range or less.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, shared by the analog blocks, the clock generator and the sequencer |
| inp, inn | input | differential input around 0.9 V, ±0.5 V at unity and ±0.25 V at gain two |
| outp, outn | output | held differential output, for 1 pF a side |
| vcm | input | output common-mode reference, 0.9 V ± 15 mV |
| vcmi | input | common mode of the OTA inputs while sampling, 0.9 V |
| clk | input | 5 MHz sampling clock, low to sample and high to hold |
| en | input | enable, asynchronous to clk; low powers the macro down |
| gain2 | input | gain select, synchronous to clk; high for a held gain of two, taken at each falling clock edge |
| ready | output | high from the first valid hold after enable |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 105 C |
| Clock | 5 MHz, 50 % duty cycle |
| Input | ±0.5 V differential around 0.9 V at unity, ±0.25 V at gain two, from up to 500 ohm a side |
| gain2 | steady from 2 ns before to 2 ns after each falling clock edge |
| vcm | 0.9 V ± 15 mV, from up to 200 ohm |
| vcmi | 0.9 V, from up to 200 ohm |
| Load | 1 pF a side to vss |
| Read point | 90 ns after the rising clock edge |

The benches feed every input through these impedances with 1 ns edges, and drive clk, en and
gain2 through a kit inverter.

vcm's range is 0.9 V ± 15 mV because the output common mode follows vcm one for one: the
specification holds the output common mode within 30 mV of 0.9 V, and the plan gives the macro's
own errors half of that. bias_ok's trip moves with vcm too (see Brown-out), and the row
bias_ok_ripple_vcm holds it at both ends of the range.

## Operation

The clock is low for sampling and high for holding. While sampling, the bottom plates of the
sampling capacitors follow inp and inn, the top plates sit at vcmi and the outputs are shorted
together, so every hold starts from zero differential. At the rising clock edge the top plates are
released first, then the inputs, and each bottom plate flips to the output of its own side. The
OTA then drives outp minus outn to the sampled inp minus inn (at gain two only one half of each
sampling capacitor flips, as below). The held value has no memory of the previous sample. The
output common mode settles to vcm plus the small difference between the control voltage that the
OTA needs and the replica's vbref.

While cm_rst is high after a wake, the clock generator keeps the sampling phase on and skips the
holds, so the OTA gets no differential input while the common-mode reset ties its outputs to vcm.
The residue that the reset leaves on Cc then does not depend on the input.

## Gain of two

Each side's 2 pF sampling capacitor is two halves of 1 pF, Cs1 and Cs2, with their own bottom
plates. Both halves sample the input in both modes, so the sampled charge and its kT/C are those of
2 pF. In hold, Cs1 flips to its output. At unity Cs2 flips too, and the gain does not depend on the
ratio of the halves. At gain two the bottom plates of the two Cs2 are shorted together instead, so
Cs2 hands its charge to Cs1 and the held difference is (Cs1 + Cs2) / Cs1 times the input. The short
draws no charge from vcmi and leaves the top plates' common mode as it is at unity. The OTA, its
bias and the common-mode feedback are the same in both modes. Only the sequencer's latch, the clock
generator's gated hold phases and the Cs2 switches know the mode.

At gain two the feedback factor is about half that at unity, so the hold loop is about half as
fast and the OTA's offset and noise reach the output about twice. The held output spans ±0.5 V in
both modes. The held error rows at gain two are therefore read referred to the input, that is the
held output over two against the input. The output common mode, the mode switch and the model's
agreement are read at the output. The gain error is read from full scale each way, so the offset
cancels in it. It holds the loop's finite gain and the mismatch of the two capacitor halves, each
two units of one shape drawn in common centroid (A B B A), and is held over 8 mismatch samples. The
input-referred noise at gain two is the stretch row gain2_noise and the held error over mismatch,
offset included, the row gain2_hold_error_mismatch, both in the results. The model's table at gain
two gives the offset without mismatch, at the output and referred to the input.

The sequencer takes gain2 into g2 at each falling clock edge, at the start of sampling, so the mode
holds through that sampling phase and the hold after it. gain2 may change at any time in the hold
before and must be steady from 2 ns before to 2 ns after the falling edge. A change never reaches
the hold in progress. g2 is cleared with the rest of the sequencer, so the first sample after a
wake is at unity unless gain2 is high at the falling edge before it. The clock generator forms the
gated hold phases from ph2's own chain, from the node that also ends ph2, so a g2 edge that races
the end of a hold can shorten a gated phase but not hold it past ph2. Their edges and their gaps to
ph1 were measured on a scratch deck of the clock generator with the switches as load, outside CI,
at the five corners in both modes: every gated edge within 71 ps of ph2's, and at least 0.568 ns of
non-overlap (ff_cold). No row holds them yet.

## Wake sequence

en high raises bias_en at once and starts the bias. The sequencer's flip-flops are cleared while
en or bias_ok is low, so the count starts at the first rising clock edge after bias_ok rises.
Counted in rising clock edges from there:

| Edge | Event |
|---|---|
| 1, 2 | en synchronised in two flip-flops |
| 3, 4 | BIAS_WAIT of 2 clocks |
| falling edge after 4 | clk_en and cm_rst rise, the clock generator starts in its sampling phase and the CMFB is reset |
| falling edge after 6 | cm_rst falls after CM_RESET of 2 clocks |
| 7 | ready rises, and this hold is the first valid sample |

At 5 MHz, ready came 1.40 to 1.60 us after en in the sign-off runs, and the first valid sample
1.49 to 1.69 us after en (wake_ready and wake_first_sample in the results). Both can come up to
one clock period later, depending on where bias_ok rises against clk. en low clears the sequencer
at once and powers every block down. Every node that a
power-down clamp holds is driven to its off level at once, so 1 to 2 us after en falls the macro
draws its sleep current again (row supply_sleep_after_burst). A supply dip that stops
the bias drops bias_ok, which clears the sequencer as en does, and the whole sequence runs again
once the supply returns.

## Brown-out

ready high means that the hold being read is valid, also when the supply dips below its range with
en high. The bias block holds a quarter-scale copy of the OTA's output stage on the OTA's own bias
lines and compares its headroom with vcm through a resistor ratio. bias_ok falls, with about 25 mV
of hysteresis, at a supply a little above the one at which a 1.15 V output would first hold 0.1 %
low, and clears the sequencer, so ready falls and returns only after a whole wake sequence once the
supply is back. The brownout bench holds a full-scale input, with vcm at 0.9 V, and dips the supply
to 1.6, 1.5, 1.4, 1.3 and 1.2 V for 2 us, with a 1 us fall and a 1 us return. The table gives, per
corner over those runs, the highest supply at which bias_ok fell and the lowest supply at which a
hold read with ready high was within 0.1 % of the last hold before the dip.

The window is narrowest at ff and 105 C. There, on a slow fall and with vcm at 0.9 V, a 1.15 V
output first holds 0.1 % low at 1.57 V, bias_ok falls at 1.62 V, and the ripple row's trough at the
lowest supply is 1.675 V. The failure moves 1.06 times as far as vcm, and the trip, which compares
with a ratio of vcm, 1.5 times as far, so at the ends of vcm's range the trip is 1.60 V (0.885 V)
and 1.65 V (0.915 V). The last line of the table is the row bias_ok_ripple_vcm: the bias woken from
power-down under the ripple at 1.7 V, with vcm at both ends of its range, over 8 mismatch samples.
The slow-fall figures of this paragraph are from design runs outside CI on the circuits of a954bcc,
recorded in the design notes.

<!-- brownout -->
| Figure | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| supply at which bias_ok falls | V | 1.569 | 1.547 | 1.613 | 1.6 | 1.575 |
| lowest supply of a valid hold with ready high | V | 1.566 | 1.544 | 1.605 | 1.584 | 1.582 |
| lowest bias_ok under the ripple at 1.7 V, vcm 0.885 and 0.915 V, worst of 8 samples | % of the supply | not run | not run | 99.77 | not run | not run |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit c5992ee197ca.
<!-- /brownout -->

![Supply dip to 1.5 V at ff: supply, bias_ok, ready and the error of each hold](plot_brownout.png)

## Results

Every row below is from the sign-off runs `signoff run signoff/dahsampler.toml` and `signoff run
signoff/ota.toml`, and the line under each table names the runs, the commit they ran on and their
verdicts. The tables of rows, model parameters, brown-out figures and flow figures are written
from those runs by `tools/datasheet.py`, which refuses a failed run and marks the rows that an open
run leaves pending, and the plots by `tools/plots.py`. A blank cell is a corner at which the row is
not held. The margin is the distance to the limit in the row's unit, positive when the row is met.
Rows with mismatch give the worst of their 8 fixed-seed samples and, in parentheses, the spread
(sigma) of the 8 figures, which are magnitudes. hold_error_mismatch and output_cm_mismatch read the
first holds after the common-mode reset on `benches/match.sp`, the analog core with the
sequencer's edges from the bench, whose input is full scale through the reset with its sign
changing in every sampling phase, then the sim bench's first levels and full scale each way.
brownout_bad_holds is the sum over its five dip levels. The rows whose names begin with gain2 run
the same benches with gain2 high, and their held errors are referred to the input.
gain2_gain_error and gain2_hold_error_mismatch read two full-scale holds each way on
`benches/gain.sp`, the core as on the match bench. mode_switch holds each level twice with the mode
changing at every level, and compares the first hold after each change with the second.

Every transistor bench simulates the OTA and its capacitors from their extracted layout
(capacitance only), and the bias, the CMFB, the switches, the clock generator and the sequencer
from their schematics, with junction areas and estimated wire loads. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis. The two stretch rows, noise
and sndr, are met at every corner where they are held.

The transient benches run at ngspice's default relative tolerance of 1e-3, and the sim, match,
mode, brown-out and ramp benches with device bypass, so that the sign-off fits its CPU budget. The
figures that compare two nearly equal holds then read a numerical floor: settling and
gain2_settling up to about 0.01 % (under 1e-3 % at a tolerance of 1e-4), mode_switch about
0.1 mV, and the sleep currents about 30 nA high at ff. Each floor sits well inside its bar.
`doc/design_notes.md` ("Sign-off time") compares every figure with that of the sign-off at 1e-4
before.

<!-- rows -->
| Row | Limit | tt | ss | ff | ff_cold | ss_rc_low | Worst | Margin | Source |
|---|---|---|---|---|---|---|---|---|---|
| settling | at most 0.1 % | 1.41e-03 | 6.79e-04 | 2.14e-03 | 4.32e-03 | 1.80e-03 | 4.32e-03 | 0.09568 | transistors, OTA extracted |
| ota_gain | at least 60 dB | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 | 66.44 | 6.437 | transistors, OTA extracted |
| phase_margin_dm | at least 55 deg | 83.29 | 79.93 | 85.12 | 82.24 | 77.7 | 77.7 | 22.7 | transistors, OTA extracted |
| phase_margin_cm | at least 45 deg | 95.08 | 94.49 | 96.97 | 94.8 | 96.22 | 94.49 | 49.49 | transistors, OTA extracted |
| output_cm | at most 30 mV | 1.65 | 1.341 | 5.303 | 2.982 | 5.461 | 5.461 | 24.54 | transistors, OTA extracted |
| supply_ripple | at most 0.5 mV | 0.1126 (0.01081) | 0.1296 (7.34e-03) |  |  |  | 0.1296 | 0.3704 | transistors, OTA extracted |
| wake_ready | at most 2000 ns | 1595.5 | 1595.6 | 1395.4 | 1595.4 | 1595.6 | 1595.6 | 404.4 | transistors, OTA extracted |
| wake_first_sample | at most 2000 ns | 1685.0 | 1685.0 | 1485.0 | 1685.0 | 1685.0 | 1685.0 | 315.0 | transistors, OTA extracted |
| wake_first_error | at most 0.1 % | 9.36e-04 | 1.23e-03 | 1.44e-04 | 3.52e-04 | 1.46e-06 | 1.23e-03 | 0.09877 | transistors, OTA extracted |
| supply_active | at most 1 mA | 0.5978 |  |  |  |  | 0.5978 | 0.4022 | transistors, OTA extracted |
| supply_sleep | at most 2 uA |  |  | 0.1031 |  |  | 0.1031 | 1.897 | transistors, OTA extracted |
| function_typical | at most 5 mV | 0.1902 |  |  |  |  | 0.1902 | 4.81 | transistors, OTA extracted |
| function | at most 5 mV | 0.1902 | 0.2443 | 0.3335 | 0.2078 | 0.2619 | 0.3335 | 4.666 | transistors, OTA extracted |
| bias_startup | at most 600 ns | 203.9 | 310.2 | 138.9 | 209.1 | 225.5 | 310.2 | 289.8 | transistors, OTA extracted |
| model_agreement | at most 1 mV | 0.02239 | 0.02061 | 0.0288 | 0.01793 | 0.02446 | 0.0288 | 0.9712 | model against transistors, OTA extracted |
| logic_bench | at most 0 | 0 |  |  |  |  | 0 | 0 | RTL and kit cell models in Icarus |
| logic_reset | at most 0 | 0 |  |  |  |  | 0 | 0 | RTL and kit cell models in Icarus |
| flow_violations | at most 0 | 0 |  |  |  |  | 0 | 0 | routed layout, OpenSTA |
| flow_setup_slack | at least 0 ns | 1.956 |  |  |  |  | 1.956 | 1.956 | routed layout, OpenSTA |
| flow_hold_slack | at least 0 ns | 0.204 |  |  |  |  | 0.204 | 0.204 | routed layout, OpenSTA |
| sndr (stretch) | at least 62 dB | 69.89 |  |  |  |  | 69.89 | 7.886 | model |
| noise (stretch) | at most 150 uV | 112.7 | 92.21 | 137.1 | 102.9 | 105.9 | 137.1 | 12.91 | .noise estimate, OTA extracted |
| hold_error_mismatch | at most 5 mV | 3.187 (0.9292) | 3.243 (0.9393) |  |  | 3.255 (0.9392) | 3.255 | 1.745 | transistors, OTA extracted |
| output_cm_mismatch | at most 30 mV | 4.416 (1.362) | 5.163 (1.655) | 8.041 (2.569) | 8.527 (2.77) | 8.725 (2.795) | 8.725 | 21.27 | transistors, OTA extracted |
| supply_dip_sequence | at least 7 edges | 7 | 7 | 7 | 7 | 7 | 7 | 0 | transistors, OTA extracted |
| bias_ok_ripple | at least 90 % | 99.83 (1.36e-03) | 99.79 (2.48e-03) |  |  |  | 99.79 | 9.788 | transistors, OTA extracted |
| bias_ok_ripple_vcm | at least 90 % |  |  | 99.77 (1.48e-03) |  |  | 99.77 | 9.77 | bias block with the OTA as load, OTA extracted |
| supply_sleep_after_burst | at most 0.5 uA | 0.05932 | 0.04549 | 0.1143 | 0.06572 | 0.04558 | 0.1143 | 0.3857 | transistors, OTA extracted |
| brownout_bad_holds | at most 0 holds | 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, OTA extracted |
| model_gain | at least 60 dB | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 | 66.44 | 6.437 | loop block run, OTA extracted |
| gain2_settling | at most 0.1 % | 6.35e-03 | 2.45e-03 | 0.0103 | 0.01156 | 3.06e-03 | 0.01156 | 0.08844 | transistors, OTA extracted |
| gain2_function | at most 5 mV | 0.291 | 0.257 | 0.349 | 0.3045 | 0.2927 | 0.349 | 4.651 | transistors, OTA extracted |
| gain2_output_cm | at most 30 mV | 1.401 | 1.357 | 4.815 | 2.912 | 5.248 | 5.248 | 24.75 | transistors, OTA extracted |
| gain2_supply_active | at most 1 mA | 0.5973 |  |  |  |  | 0.5973 | 0.4027 | transistors, OTA extracted |
| gain2_gain_error | at most 0.5 % | 0.1583 (0.01843) | 0.1559 (0.02028) |  |  |  | 0.1583 | 0.3417 | transistors, OTA extracted |
| gain2_hold_error_mismatch | at most 5 mV | 3.212 (0.8972) | 3.234 (0.9189) |  |  |  | 3.234 | 1.766 | transistors, OTA extracted |
| gain2_noise (stretch) | at most 150 uV | 87.67 | 71.16 | 106.4 | 80.89 | 81.09 | 106.4 | 43.58 | .noise estimate, OTA extracted |
| gain2_supply_ripple | at most 0.5 mV | 0.04871 | 0.05279 |  |  |  | 0.05279 | 0.4472 | transistors, OTA extracted |
| mode_switch | at most 1 mV | 0.03082 | 0.08896 | 0.1191 | 0.03196 | 0.01451 | 0.1191 | 0.8809 | transistors, OTA extracted |
| model_agreement_gain2 | at most 1 mV | 9.97e-03 | 0.01175 | 5.36e-03 | 2.72e-03 | 5.10e-03 | 0.01175 | 0.9882 | model against transistors, OTA extracted |
| ota_gain (signoff/ota.toml) | at least 60 dB | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 | 66.44 | 6.437 | transistors, OTA extracted |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) and `signoff run signoff/ota.toml` (SIGNOFF PASS) on commit c5992ee197ca.
<!-- /rows -->

The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, high R and C), ff (1.9 V, 105 C, low R and C),
ff_cold (1.9 V, -40 C, low R and C) and ss_rc_low (1.7 V, -40 C, low R and C). Runs at five more
crossings of supply, temperature and passives are recorded in `doc/crossings.md`.

## Model

`model/dahsampler.sv` is a real-number SystemVerilog model with the macro's pins. The sequencer
inside it is `rtl/sequencer.sv` itself, with the kit's Verilog models of its clock gate and gates,
so the wake timing is the RTL's. In each hold the output approaches the sampled input with the
loop's finite gain, slews at the derived slew rate and then settles with the derived time constant.
The output offset and the common-mode offset are added to it. The gain compresses over the output
swing as A(v) = A0 / (1 + k v²), fitted to the gain at zero and at 0.5 V differential. The held
value then solves v = vin - (v + k v³ / 3) / (A0 β) at unity, and v = (1 + r) vin - (v + k v³ / 3) /
(A0 β2) at gain two, where r is Cs2 over Cs1 and β2 the feedback factor with only Cs1 in the loop.
Each hold takes its mode from g2 at the rising clock edge, which g2 never moves on, and each mode
has its own time constant, slew rate and offsets.

The model bench (`tools/model_bench.py`) derives these parameters at each corner from short block
runs on transistors, with the OTA extracted: the loop bench gives the gain, the feedback factor β
and the loop's unity-gain frequency, a run of the analog core with its enables from the bench gives
the offsets and the slew, and the noise bench gives the noise. The analog core, with the
sequencer's edges from the bench as on the match bench, and the model then hold the same 20 levels
from -0.5 to +0.5 V, and the worst difference of the held differential output at the read point is
model_agreement. The model bench also compares the two 25, 40 and
60 ns into each hold, where the transistors are still settling, and the sentence under the table
gives the earliest read point from which the model holds 1 mV. model_gain holds the derived gain to
60 dB. It reads the same derivation on the loop block run alone (bench model_loop), so a faulty
OTA shows there without the transistor ramp.

<!-- model -->
| Parameter | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| gain A0 | dB | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |
| gain at 0.5 V differential | dB | 67.02 | 66.52 | 63.67 | 68.09 | 66.65 |
| feedback factor β |  | 0.901 | 0.9112 | 0.8885 | 0.8871 | 0.8877 |
| loop unity-gain frequency | MHz | 70.77 | 50.79 | 99.37 | 88.08 | 87.26 |
| differential slew rate | V/us | 38.64 | 22.93 | 67.01 | 43.25 | 44.4 |
| differential output offset | mV | -9.77e-05 | -4.32e-03 | -4.93e-04 | -9.56e-05 | -4.19e-04 |
| output common-mode offset | mV | 1.133 | 0.8956 | 4.284 | -2.654 | 4.591 |
| input-referred noise | uV rms | 112.7 | 92.21 | 137.1 | 102.9 | 105.9 |
| model against transistors, read at 25 ns | mV | 0.9603 | 24.46 | 0.3349 | 1.929 | 2.407 |
| model against transistors, read at 40 ns | mV | 0.08573 | 1.341 | 0.02432 | 0.08284 | 0.1274 |
| model against transistors, read at 60 ns | mV | 0.02273 | 0.04155 | 0.02867 | 0.01783 | 0.02445 |
| model against transistors, read at 90 ns | mV | 0.02239 | 0.02061 | 0.0288 | 0.01793 | 0.02446 |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit c5992ee197ca.

The model is within 1 mV of the transistors at every corner from the 60 ns read point on.
<!-- /model -->

At gain two (model_agreement_gain2) the same runs are made with gain2 high and the 20 levels run
from -0.25 to +0.25 V. The loop bench then gives β2 and the loop's unity-gain frequency at gain
two, and the core's run gives the offsets, the slew and r. r is solved from the held outputs at the
end of the two full-scale holds, with the loop's error eps(v) / β2 added back, so the offset
cancels and the loop gain is not counted twice. No noise or SNDR is derived at gain two.

<!-- model_gain2 -->
| Parameter | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| feedback factor β |  | 0.4506 | 0.4557 | 0.4443 | 0.4437 | 0.4439 |
| capacitor ratio Cs2/Cs1 |  | 0.9994 | 0.9995 | 0.9993 | 0.9994 | 0.9994 |
| loop unity-gain frequency | MHz | 37.47 | 26.93 | 52.45 | 47.06 | 47.16 |
| differential slew rate | V/us | 30.68 | 18.45 | 52.19 | 34.93 | 35.55 |
| differential output offset | mV | -4.56e-04 | -4.63e-03 | -1.40e-03 | -5.22e-04 | -7.45e-04 |
| differential offset referred to the input, output offset over two | mV | -2.28e-04 | -2.32e-03 | -6.98e-04 | -2.61e-04 | -3.72e-04 |
| output common-mode offset | mV | 1.096 | 0.8522 | 4.096 | -2.737 | 4.528 |
| model against transistors, read at 25 ns | mV | 1.409 | 42.87 | 0.8295 | 1.963 | 2.105 |
| model against transistors, read at 40 ns | mV | 0.3369 | 3.54 | 0.1498 | 0.09079 | 0.1053 |
| model against transistors, read at 60 ns | mV | 0.02689 | 0.1342 | 7.12e-03 | 4.46e-03 | 6.49e-03 |
| model against transistors, read at 90 ns | mV | 9.97e-03 | 0.01175 | 5.36e-03 | 2.72e-03 | 5.10e-03 |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit c5992ee197ca.

The model at gain two is within 1 mV of the transistors at every corner from the 60 ns read point on.
<!-- /model_gain2 -->

The slew is the 25 % to 75 % rate of a 0.5 V differential step at the output, and the bandwidth
is the unity-gain frequency of the differential hold loop. The SNDR run holds a 0.49 V sine in bin
101 of 1024 samples, with the noise estimate drawn per sample from seeded normal draws.

## Sequencer

The sequencer is synthesised to sky130_fd_sc_hd cells by `scripts/synth_sequencer.py` for the
transistor benches, and taken through the stock OpenROAD flow by `scripts/flow_sequencer.py` with
`flow/config.mk` and `flow/sequencer.sdc`. The flow times the slow (ss, 1.6 V, -40 C) and fast (ff,
1.95 V, -40 C) Liberty corners with a 5 % derate, and the script times the routed database again
at each corner alone.

<!-- flow -->
| Figure | Value |
|---|---|
| Standard cells after synthesis | 26 |
| Cell area | 346.6 um2 |
| Die area | 2082.1 um2 |
| Routing, DRC and antenna violations | 0 |
| Worst setup slack, slow and fast, 5 % derate | 1.956 ns |
| Worst hold slack, slow and fast, 5 % derate | 0.204 ns |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit c5992ee197ca.
<!-- /flow -->

The violations are the detailed router's remaining DRC count, the antenna check of the final
database, and the slew, capacitance and fanout counts at both corners. The kit's KLayout DRC deck
has not been run on the routed GDS. The constraints give gain2 an input delay of 198 ns at most
and 2 ns at least after the falling clock edge, which is the 2 ns setup and hold window of the
operating conditions. The worst setup path is gain2 into g2, so the setup slack is what the
sequencer leaves of that window. The worst hold path is the synchroniser's second stage at the fast
corner. clk_en, cm_rst and g2 are launched on the falling edge and due 20 ns before the next rising
edge.

## Plots

The plots are rendered by `tools/plots.py` from the tt run folders of the sign-off run named
above. The layout is rendered from the GDS by `layout/render.py`.

![1 V differential step and its settling tail](plot_step.png)

![Gain two, 0.5 V differential input step and its settling tail](plot_step_gain2.png)

![Loop gain and phase of the differential and common-mode loops](plot_loop.png)

![Wake sequence](plot_wake.png)

![Model against the transistors on the 20-level ramp](plot_model_ramp.png)

![Output spectrum of the model](plot_sndr.png)

![OTA layout](ota_layout.png)
