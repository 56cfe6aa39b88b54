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

## Results

Every row below is from the sign-off runs of `.ci/run` on a clean clone of the commit that carries
this datasheet, `signoff run signoff/dahsampler.toml` and `signoff run signoff/ota.toml`. The
table between the markers is written from those runs' values by `tools/datasheet.py`. A blank cell
is a corner at which the row is not held. The margin is the distance to the limit in the row's
unit, positive when the row is met. Rows with mismatch give the worst of their 8 fixed-seed
samples and, in parentheses, the spread (sigma) of the 8 figures, which are magnitudes.

Every transistor bench simulates the OTA and its capacitors from their extracted layout
(capacitance only), and the bias, the CMFB, the switches, the clock generator and the sequencer
from their schematics, with junction areas and estimated wire loads. The noise figure is an
estimate from .noise, because ngspice has no periodic noise analysis. The two stretch rows, noise
and sndr, are met at every corner where they are held.

<!-- rows -->
<!-- /rows -->

The corners are tt (1.8 V, 27 C), ss (1.7 V, -40 C, high R and C), ff (1.9 V, 105 C, low R and C)
and ff_cold (1.9 V, -40 C, low R and C). Runs at five more crossings of supply, temperature and
passives are recorded in `doc/crossings.md`. None broke, and the output common mode kept its least
margin at ss with low R and C and -40 C (12.6 mV of 30 with no mismatch), where no mismatch run has
been made.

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
output at the read point is model_agreement.

<!-- model -->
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
<!-- /flow -->

## Plots

The plots are rendered by `tools/plots.py` from the run folders of the sign-off run named above,
at tt.

![1 V differential step and its settling tail](plot_step.png)

![Loop gain and phase of the differential and common-mode loops](plot_loop.png)

![Wake sequence](plot_wake.png)

![Model against the transistors on the 20-level ramp](plot_model_ramp.png)

![Output spectrum of the model](plot_sndr.png)

![OTA layout](ota_layout.png)
