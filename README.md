# dahsampler

dahsampler is a fully differential switched-capacitor sample-and-hold macro in SKY130 with 1.8 V
devices. It samples a differential input of ±0.5 V around 0.9 V on a 5 MHz clock and holds it on
1 pF a side for the SAR of a telemetry channel. The held output settles within 0.1 % of its final
value 90 ns into each hold phase, from 1.7 to 1.9 V and from -40 to 105 C. The output common mode
is set by a switched-capacitor common-mode feedback of MIM capacitors and transmission gates, with
no continuous-time common-mode amplifier. Between bursts the macro sleeps, and on en it wakes
through a sequencer in a fixed number of clocks. A pin gain2 selects a held gain of two for inputs
of half the range. The OTA with its sampling capacitors is drawn, and every bench simulates it from
its extracted layout.

## Blocks

```
             vcmi                                        vcm     vbref
              |                                           |        |
 inp ──[sha: input TGs]──bot1p──┤Cs1├──┬──topp──┐    ┌──[cmfb: Cc, Cr, TGs]──┐
                      └──bot2p──┤Cs2├──┘        │    │          │ ctrl        │
 inn ──[sha: input TGs]──bot1n, bot2n ──topn────┤    │          v             │
                                                └─[ota: folded cascode]──outp/outn──> SAR, 1 pF a side
 bot1 flips to its output in ph2; bot2 flips in ph2u at unity        ^ vbn vbp vcasn vcasp
 and is shorted to its partner in ph2g at gain two                   |
 clk ──[clkgen]── ph1 ph1e ph2 ph2u ph2g (and bars) ──> sha, cmfb    |
         ^ clk_en, cm_rst, g2                                        |
 en, gain2 ──[sequencer]── bias_en ────────────────────────────> [bias] ── vbref
      ^  |── cm_rst ──> cmfb                                         |
      |  └── ready                                                   |
      └──────────────────────────── bias_ok ─────────────────────────┘
```

| Block | File | Content |
|---|---|---|
| bias | `ip/bias.spice` | constant-gm core on res_high_po, start-up branch cut off by bias_en, bias_ok from a supply-headroom sense and from a replica of the OTA output stage compared with vcm, every node of it held off in power-down, cascode bias, a copy of an OTA half as the sink replica for vbref, rails pulled in power-down |
| ota | `ip/ota.spice`, drawn by `layout/ota.py` | folded cascode with an nfet_01v8_lvt pair, PMOS sources and cascodes, NMOS cascodes and sinks driven by ctrl, the sampling capacitors (Cs1 and Cs2 of 1 pF a side, each two 0.5 pF units drawn A B B A) and a 600 fF differential hold load |
| cmfb | `ip/cmfb.spice` | sense capacitors Cc (600 fF) and refresh capacitors Cr (150 fF), lvt switches, reset and power-down switches, 600 fF decoupling on vbref |
| sha | `ip/sha.spice` | input, top-plate, flip and output-short transmission gates, and the Cs2 short at gain two |
| clkgen | `ip/clkgen.spice` | NAND gate on clk_en and on cm_rst low, so that the common-mode reset runs in the sampling phase, non-overlapping ph1, ph1e and ph2 with their complements, and ph2 gated by g2 into ph2u (Cs2 flips, unity) and ph2g (Cs2 shorted, gain two) with ph2's edges |
| sequencer | `rtl/sequencer.sv` | wake-up sequence behind one kit clock gate, cleared while en or bias_ok is low, gain2 latched into g2 at each falling clock edge, synthesised to sky130_fd_sc_hd cells by `scripts/synth_sequencer.py` |

`ip/dahsampler_core.spice` wires the five analog blocks and `ip/dahsampler.spice` adds the
sequencer. Clock low is the sampling phase (ph1) and clock high the hold phase (ph2).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input around 0.9 V, ±0.5 V at unity and ±0.25 V at gain two |
| outp, outn | output | held differential output, 1 pF a side |
| vcm | input | output common-mode reference, 0.9 V ± 15 mV |
| vcmi | input | top-plate common mode, 0.9 V |
| clk | input | 5 MHz sampling clock |
| en | input | enable; low powers the macro down |
| gain2 | input | high for a held gain of two, taken at each falling clock edge for the hold after it |
| ready | output | high from the first valid hold after enable |

## Results

The table below is written by `tools/datasheet.py` from the sign-off runs `signoff run
signoff/dahsampler.toml` and `signoff run signoff/ota.toml`, and the line under it names the runs,
their commit and their verdicts. The same table is in `doc/datasheet.md`. A blank cell is a corner
at which the row is not held, and the margin is the distance to the limit in the row's unit. Rows
with mismatch give the worst of their 8 fixed-seed samples and, in parentheses, the spread
(standard deviation) of the 8 figures. brownout_bad_holds is the sum over its five dip levels.
The rows whose names begin with gain2 run the same benches with gain2 high, with the held errors
referred to the input, and mode_switch compares the first hold after each change of mode with the
second. Every transistor bench simulates the OTA and its capacitors from their extracted layout
(capacitance only) and the other blocks from their schematics. The noise figure is an estimate
from .noise. The transient benches run at ngspice's default relative tolerance, so figures that
compare two nearly equal holds read a numerical floor: settling up to about 0.01 % and mode_switch
about 0.1 mV (`doc/datasheet.md`, "Results").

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

In a brown-out with en high, bias_ok falls before the OTA's top output runs out of headroom, so
ready falls with it and returns only after a whole wake. The brownout bench dips the supply to
1.6, 1.5, 1.4, 1.3 and 1.2 V for 2 us. The table gives, per corner over those dips, the highest
supply at which bias_ok fell and the lowest supply at which a hold read with ready high was within
0.1 % of the last hold before the dip, and the lowest bias_ok of the row bias_ok_ripple_vcm: the
bias woken under the ripple at 1.7 V with vcm at either end of its range of 0.9 V ± 15 mV.

<!-- brownout -->
| Figure | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| supply at which bias_ok falls | V | 1.569 | 1.547 | 1.613 | 1.6 | 1.575 |
| lowest supply of a valid hold with ready high | V | 1.566 | 1.544 | 1.605 | 1.584 | 1.582 |
| lowest bias_ok under the ripple at 1.7 V, vcm 0.885 and 0.915 V, worst of 8 samples | % of the supply | not run | not run | 99.77 | not run | not run |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit c5992ee197ca.
<!-- /brownout -->

The project's own rows are the two mismatch rows, supply_dip_sequence, bias_ok_ripple,
bias_ok_ripple_vcm, supply_sleep_after_burst (the current 1 to 2 us after en falls, after the
wake bench's burst of 3.8 us), brownout_bad_holds, model_gain, which holds the gain that the
model derives to the specification's 60 dB, and the rows of the gain-two mode: gain2_settling,
gain2_function, gain2_output_cm and gain2_supply_active on the sim bench, gain2_gain_error and
gain2_hold_error_mismatch over 8 samples on `benches/gain.sp`, gain2_supply_ripple, gain2_noise
(stretch), mode_switch on `benches/mode.sp` and model_agreement_gain2. The mismatch rows read the
first holds after the common-mode reset on a deck of their own (`benches/match.sp`), the analog
core with the sequencer's edges from the bench, whose input is full scale through the reset with
its sign changing in every sampling phase, then the sim bench's first levels and full scale each
way, because the reset's residue and the full-scale levels set their worst case. model_gain reads the model's derivation from its loop block run alone (bench model_loop). All
seven planted faults of the two configurations were caught in the same runs: the OTA's cascodes at
0.15 um (failing ota_gain and model_gain), the flip switches on the wrong phase, bias_ok left out of
the sequencer's clear, cm_rst released after ready, gain2 latched on the rising clock edge (failing
the logic bench), and one input-pair finger wired to the wrong side in the layout (LVS).

The supply current is held at tt only. The sim bench of the same sign-off run drew 0.95 mA at ff
(1.9 V, 105 C, `build/signoff/dahsampler/spec/sim/ff`, OTA extracted), because the constant-gm bias
runs the OTA and its replicas hardest there.

The drawn OTA has its own configuration, `signoff/ota.toml`: no DRC error in the kit's KLayout
deck or in Magic's rules, an LVS match of its 21 devices, and the gain row met at every corner with
the cell extracted. The cell is 152.8 x 102.8 um (15,715 um2) and is drawn in `doc/ota_layout.png`.
Each side's Cs1 and Cs2 are two 0.5 pF units each, in one row in the order Cs1 Cs2 Cs2 Cs1, so the
ratio that sets the gain of two has a common centroid.
The routed sequencer is described in `doc/datasheet.md`. Runs at the other corners that the ranges
allow are recorded in `doc/crossings.md`.

## Use

The project needs ngspice, Yosys, Magic, Netgen, KLayout with its Python module, Icarus Verilog,
OpenROAD with its stock flow scripts under `FLOW_HOME`, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

```
make sim CORNER=ss TEMP=-40    # whole macro on transistors: settling, output common mode, supply current
make sim GAIN2=1               # the same at gain two
make mode CORNER=ff TEMP=105   # the mode changing every second sample
make wake CORNER=ff TEMP=105   # power-down, release, the first valid sample and the sleep after it
make layout extract            # draw the OTA, extract it and run the whole macro on it again
make model logic               # the model against the transistors, then the sequencer's benches and flow
make test                      # measurement tests, then signoff run on every configuration
```

`make loop`, `make psrr`, `make match` (with its 8 mismatch samples), `make gain GAIN2=1` (the gain
from full scale each way at gain two, with its 8 mismatch samples), `make startup`, `make noise`,
`make ramp`, `make brownout` (at its five dip levels) and `make bias_ripple` (the bias woken under
the ripple at 1.7 V, vcm at either end of its range) run the other benches the same way, and `make
layout-png` renders the layout picture. CORNER and TEMP default to tt and 27, and GAIN2=1 runs sim,
match, gain, loop, psrr, noise and model at gain two.
Every simulation target builds the GDS first, because the benches simulate the drawn OTA.

`signoff sim` prints every row that reads the bench it ran, as met or missed, whatever that row's
corners and conditions. A run at unity therefore also prints the gain2 rows of its bench, and a
run at ss prints the rows held at tt alone, from figures that those rows do not judge. Each
simulation target first prints a line from `tools/judged_rows.py` that names the rows its run
judges and, for every other row it prints, the corner or condition that the row needs. `make sim
CORNER=ss TEMP=-40` judges settling, output_cm and function; the gain2 rows, supply_active and
function_typical that it prints are not judged by that run. A row is judged only at its corner's
own temperature, so TEMP must match CORNER (27 at tt, -40 at ss, ss_rc_low and ff_cold, 105 at ff).

A clean-clone `.ci/run` of commit e7edf96 took 35.7 minutes and 165.6 CPU minutes (user plus
system, from `/usr/bin/time`) on 8 cores, SIGNOFF PASS on both configurations, with 1172 s of rows
and 829 s of planted faults in `signoff/dahsampler.toml`. That run is past the sign-off's budget of
25 minutes on 8 cores and 150 CPU minutes on a slow day. The same circuits and benches took 12.5
minutes and 67.4 CPU minutes (466 s of rows, 218 s of faults) in the clean-clone CI of 6e47c66 just
before it, on the same machine, so this machine's speed varied by a factor of about 2.5 between
two runs of identical work. At 165.6 CPU minutes a 2-core machine needs about 83 minutes, inside
CI's 120. The sign-off was made cheaper in c5992ee, whose clean-clone CI took 17.8 minutes and 88.8
CPU minutes. That of d2c013b, the commit before, ran right after it on the same machine and took
43.5 minutes and 252.4 CPU minutes, so the sign-off takes 35 % of its former CPU. Each bench's
share of the time, and every row before and after, are in `doc/design_notes.md` ("Sign-off time").

`make model` compiles the real-number model and runs its bench at CORNER: block runs on
transistors give the model its parameters, and the model and the analog core then hold the same
20-level ramp (GAIN2=1 runs it at gain two). `make logic` synthesises the sequencer, runs its self-checking testbench around the
model and its reset test in Icarus, and takes it through the stock OpenROAD flow under
`FLOW_HOME`. After a sign-off run, `make plots` renders the datasheet's plots and
`python3 tools/datasheet.py` writes its tables and this README's.

## Documents

- `doc/datasheet.md`: pins, operating conditions, the wake sequence, the brown-out window, every row
  at every corner, the model's parameters, the routed sequencer and the main plots.
- `doc/design_review.rst`: findings of the design review and what covers each.
- `doc/design_notes.md`: design failures met so far, with their causes and fixes, and the noise
  attempts.
- `doc/crossings.md`: runs at the corners that the ranges allow beyond the locked five.
