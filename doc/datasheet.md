# dahsampler datasheet

dahsampler is a fully differential flip-around sample-and-hold in SKY130 with 1.8 V devices, for
the SAR of a telemetry channel. It samples a differential input of ±0.5 V around 0.9 V on a 5 MHz
clock and holds it on the SAR's 1 pF a side. The held output comes within 0.1 % of its final value
90 ns into each hold phase, from 1.7 to 1.9 V and from -40 to 105 C. The output common mode is set
by a switched-capacitor common-mode feedback of MIM capacitors and transmission gates. Between
bursts the macro sleeps with the clock running, and on en it wakes in a fixed number of clocks.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, shared by the analog blocks, the clock generator and the sequencer |
| inp, inn | input | differential input, ±0.5 V around 0.9 V |
| outp, outn | output | held differential output, for 1 pF a side |
| vcm | input | output common-mode reference, 0.9 V |
| vcmi | input | common mode of the OTA inputs while sampling, 0.9 V |
| clk | input | 5 MHz sampling clock, low to sample and high to hold |
| en | input | enable, asynchronous to clk; low powers the macro down |
| ready | output | high from the first valid hold after enable |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 105 C |
| Clock | 5 MHz, 50 % duty cycle |
| Input | ±0.5 V differential around 0.9 V, from up to 500 ohm a side |
| vcm and vcmi | 0.9 V, from up to 200 ohm |
| Load | 1 pF a side to vss |
| Read point | 90 ns after the rising clock edge |

The benches feed every input through these impedances with 1 ns edges, and drive clk and en
through a kit inverter.

## Operation

The clock is low for sampling and high for holding. While sampling, the bottom plates of the two
2 pF sampling capacitors follow inp and inn, the top plates sit at vcmi and the outputs are shorted
together, so every hold starts from zero differential. At the rising clock edge the top plates are
released first, then the inputs, and each bottom plate flips to the output of its own side. The
OTA then drives outp minus outn to the sampled inp minus inn. The held value has no memory of the
previous sample. The output common mode settles to vcm plus the small difference between the
control voltage that the OTA needs and the replica's vbref.

## Wake sequence

en high raises bias_en at once and starts the bias. The sequencer's flip-flops are cleared while
en or bias_ok is low, so the count starts at the first rising clock edge after bias_ok rises.
Counted in rising clock edges from there:

| Edge | Event |
|---|---|
| 1, 2 | en synchronised in two flip-flops |
| 3, 4 | BIAS_WAIT of 2 clocks |
| falling edge after 4 | clk_en and cm_rst rise, the clock generator starts and the CMFB is reset |
| falling edge after 6 | cm_rst falls after CM_RESET of 2 clocks |
| 7 | ready rises, and this hold is the first valid sample |

At 5 MHz, ready comes about 1.4 us after en and the first valid sample is read about 1.49 us
after en. en low clears the sequencer at once and powers every block down. A supply dip that stops
the bias drops bias_ok, which clears the sequencer as en does, and the whole sequence runs again
once the supply returns.

## Brown-out

ready high means that the hold being read is valid, also when the supply dips below its range with
en high. The bias block holds a quarter-scale copy of the OTA's output stage on the OTA's own bias
lines and compares its headroom with vcm through a resistor ratio. bias_ok falls, with about 15 mV
of hysteresis, at a supply a little above the one at which a 1.15 V output would first hold 0.1 %
low, and clears the sequencer, so ready falls and returns only after a whole wake sequence once the
supply is back. The brownout bench holds a full-scale input and dips the supply to 1.6, 1.5, 1.4,
1.3 and 1.2 V for 2 us, with a 1 us fall and a 1 us return. The table gives, per corner over those
runs, the highest supply at which bias_ok fell and the lowest supply at which a hold read with
ready high was within 0.1 % of the last hold before the dip.

<!-- brownout -->
| Figure | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| supply at which bias_ok falls | V | 1.608 | 1.578 | 1.645 | 1.611 | 1.606 |
| lowest supply of a valid hold with ready high | V | 1.605 | 1.582 | 1.663 | 1.605 | 1.605 |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit 49d7b7b0c12a.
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
first holds after the common-mode reset on `benches/match.sp`, whose input is the sim bench's up to
those holds and then full scale each way. brownout_bad_holds is the sum over its five dip levels.

Every transistor bench simulates the OTA and its capacitors from their extracted layout
(capacitance only), and the bias, the CMFB, the switches, the clock generator and the sequencer
from their schematics, with junction areas and estimated wire loads. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis. The two stretch rows, noise
and sndr, are met at every corner where they are held.

<!-- rows -->
| Row | Limit | tt | ss | ff | ff_cold | ss_rc_low | Worst | Margin | Source |
|---|---|---|---|---|---|---|---|---|---|
| settling | at most 0.1 % | 2.39e-05 | 2.22e-04 | 9.76e-06 | 2.10e-05 | 3.75e-05 | 2.22e-04 | 0.09978 | transistors, OTA extracted |
| ota_gain | at least 60 dB | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 | 69.18 | 9.178 | transistors, OTA extracted |
| phase_margin_dm | at least 55 deg | 85.14 | 82.23 | 86.31 | 84.77 | 80.24 | 80.24 | 25.24 | transistors, OTA extracted |
| phase_margin_cm | at least 45 deg | 95.33 | 94.73 | 97.35 | 95.03 | 96.73 | 94.73 | 49.73 | transistors, OTA extracted |
| output_cm | at most 30 mV | 0.7558 | 0.9561 | 3.946 | 3.639 | 6.206 | 6.206 | 23.79 | transistors, OTA extracted |
| supply_ripple | at most 0.5 mV | 0.07339 (4.87e-03) | 0.0953 (5.62e-03) |  |  |  | 0.0953 | 0.4047 | transistors, OTA extracted |
| wake_ready | at most 2000 ns | 1595.5 | 1595.7 | 1395.4 | 1595.4 | 1595.7 | 1595.7 | 404.3 | transistors, OTA extracted |
| wake_first_sample | at most 2000 ns | 1685.0 | 1685.0 | 1485.0 | 1685.0 | 1685.0 | 1685.0 | 315.0 | transistors, OTA extracted |
| wake_first_error | at most 0.1 % | 8.96e-05 | 9.69e-06 | 1.37e-04 | 1.49e-05 | 2.88e-05 | 1.37e-04 | 0.09986 | transistors, OTA extracted |
| supply_active | at most 1 mA | 0.5791 |  |  |  |  | 0.5791 | 0.4209 | transistors, OTA extracted |
| supply_sleep | at most 2 uA |  |  | 0.07613 |  |  | 0.07613 | 1.924 | transistors, OTA extracted |
| function_typical | at most 5 mV | 0.1702 |  |  |  |  | 0.1702 | 4.83 | transistors, OTA extracted |
| function | at most 5 mV | 0.1702 | 0.1669 | 0.2682 | 0.1602 | 0.1676 | 0.2682 | 4.732 | transistors, OTA extracted |
| bias_startup | at most 600 ns | 188.7 | 275.9 | 136.9 | 186.1 | 201.8 | 275.9 | 324.1 | transistors, OTA extracted |
| model_agreement | at most 1 mV | 0.02502 | 0.02238 | 0.03827 | 0.0183 | 0.02806 | 0.03827 | 0.9617 | model against transistors, OTA extracted |
| logic_bench | at most 0 | 0 |  |  |  |  | 0 | 0 | RTL and kit cell models in Icarus |
| logic_reset | at most 0 | 0 |  |  |  |  | 0 | 0 | RTL and kit cell models in Icarus |
| flow_violations | at most 0 | 0 |  |  |  |  | 0 | 0 | routed layout, OpenSTA |
| flow_setup_slack | at least 0 ns | 77 |  |  |  |  | 77 | 77 | routed layout, OpenSTA |
| flow_hold_slack | at least 0 ns | 0.2034 |  |  |  |  | 0.2034 | 0.2034 | routed layout, OpenSTA |
| sndr (stretch) | at least 62 dB | 69.81 |  |  |  |  | 69.81 | 7.811 | model |
| noise (stretch) | at most 150 uV | 113.7 | 93.26 | 138.2 | 103.4 | 106.9 | 138.2 | 11.79 | .noise estimate, OTA extracted |
| hold_error_mismatch | at most 5 mV | 2.176 (0.5792) | 2.191 (0.5884) |  |  | 2.177 (0.5816) | 2.191 | 2.809 | transistors, OTA extracted |
| output_cm_mismatch | at most 30 mV | 5.192 (1.665) | 5.349 (1.727) | 8.079 (3.034) | 9.676 (3.483) | 10.8 (3.901) | 10.8 | 19.2 | transistors, OTA extracted |
| supply_dip_sequence | at least 7 edges | 7 | 7 | 7 | 7 | 7 | 7 | 0 | transistors, OTA extracted |
| bias_ok_ripple | at least 90 % | 99.83 (2.16e-03) | 99.79 (3.36e-03) |  |  |  | 99.79 | 9.791 | transistors, OTA extracted |
| brownout_bad_holds | at most 0 holds | 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors, OTA extracted |
| model_gain | at least 60 dB | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 | 69.18 | 9.178 | loop block run, OTA extracted |
| ota_gain (signoff/ota.toml) | at least 60 dB | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 | 69.18 | 9.178 | transistors, OTA extracted |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) and `signoff run signoff/ota.toml` (SIGNOFF PASS) on commit 49d7b7b0c12a.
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
value then solves v = vin - (v + k v³ / 3) / (A0 β).

The model bench (`tools/model_bench.py`) derives these parameters at each corner from short block
runs on transistors, with the OTA extracted: the loop bench gives the gain, the feedback factor β
and the loop's unity-gain frequency, a run of the analog core with its enables from the bench gives
the offsets and the slew, and the noise bench gives the noise. The whole macro and the model then
hold the same 20 levels from -0.5 to +0.5 V, and the worst difference of the held differential
output at the read point is model_agreement. The model bench also compares the two 25, 40 and
60 ns into each hold, where the transistors are still settling, and the sentence under the table
gives the earliest read point from which the model holds 1 mV. model_gain holds the derived gain to
60 dB. It reads the same derivation on the loop block run alone (bench model_loop), so a faulty
OTA shows there without the transistor ramp.

<!-- model -->
| Parameter | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| gain A0 | dB | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 |
| gain at 0.5 V differential | dB | 70.51 | 71.02 | 65.44 | 71.38 | 71.09 |
| feedback factor β |  | 0.9013 | 0.9109 | 0.8893 | 0.888 | 0.8884 |
| loop unity-gain frequency | MHz | 75.08 | 55 | 104.2 | 94.06 | 94.74 |
| differential slew rate | V/us | 40.89 | 24.83 | 70.32 | 46.2 | 47.71 |
| differential output offset | mV | -1.47e-04 | -4.64e-03 | -3.89e-04 | -7.96e-05 | -5.23e-04 |
| output common-mode offset | mV | 0.08117 | 0.3502 | 2.715 | -4.224 | 3.906 |
| input-referred noise | uV rms | 113.7 | 93.26 | 138.2 | 103.4 | 106.9 |
| model against transistors, read at 25 ns | mV | 0.2148 | 17.23 | 0.04194 | 0.3007 | 0.6516 |
| model against transistors, read at 40 ns | mV | 0.02531 | 0.3398 | 0.03734 | 0.01921 | 0.03193 |
| model against transistors, read at 60 ns | mV | 0.02544 | 0.02696 | 0.03801 | 0.01837 | 0.02872 |
| model against transistors, read at 90 ns | mV | 0.02502 | 0.02238 | 0.03827 | 0.0183 | 0.02806 |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit 49d7b7b0c12a.

The model is within 1 mV of the transistors at every corner from the 40 ns read point on.
<!-- /model -->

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
| Standard cells after synthesis | 25 |
| Cell area | 321.6 um2 |
| Die area | 1944.4 um2 |
| Routing, DRC and antenna violations | 0 |
| Worst setup slack, slow and fast, 5 % derate | 76.995 ns |
| Worst hold slack, slow and fast, 5 % derate | 0.203 ns |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit 49d7b7b0c12a.
<!-- /flow -->

The violations are the detailed router's remaining DRC count, the antenna check of the final
database, and the slew, capacitance and fanout counts at both corners. The kit's KLayout DRC deck
has not been run on the routed GDS. The worst setup path is clk_en, launched on the falling edge
and due 20 ns before the next rising edge, and the worst hold path is the synchroniser's second
stage at the fast corner.

## Plots

The plots are rendered by `tools/plots.py` from the tt run folders of the sign-off run named
above. The layout is rendered from the GDS by `layout/render.py`.

![1 V differential step and its settling tail](plot_step.png)

![Loop gain and phase of the differential and common-mode loops](plot_loop.png)

![Wake sequence](plot_wake.png)

![Model against the transistors on the 20-level ramp](plot_model_ramp.png)

![Output spectrum of the model](plot_sndr.png)

![OTA layout](ota_layout.png)
