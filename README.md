# dahsampler

dahsampler is a fully differential switched-capacitor sample-and-hold macro in SKY130 with 1.8 V
devices. It samples a differential input of ±0.5 V around 0.9 V on a 5 MHz clock and holds it on
1 pF a side for the SAR of a telemetry channel. The held output settles within 0.1 % of its final
value 90 ns into each hold phase, from 1.7 to 1.9 V and from -40 to 105 C. The output common mode
is set by a switched-capacitor common-mode feedback of MIM capacitors and transmission gates, with
no continuous-time common-mode amplifier. Between bursts the macro sleeps, and on en it wakes
through a sequencer in a fixed number of clocks. The OTA with its sampling capacitors is drawn,
and every bench simulates it from its extracted layout.

## Blocks

```
             vcmi                               vcm     vbref
              |                                  |        |
 inp ──[sha: input TG]──botp──┤Cs├──topp──┐  ┌──[cmfb: Cc, Cr, TGs]──┐
 inn ──[sha: input TG]──botn──┤Cs├──topn──┤  │          │ ctrl        │
        botp/botn flip to outp/outn in ph2│  │          v             │
                                        [ota: folded cascode]──outp/outn──> SAR, 1 pF a side
 clk ──[clkgen]── ph1 ph1e ph2 (and bars) ──> sha, cmfb        ^ vbn vbp vcasn vcasp
         ^ clk_en                                              |
 en ──[sequencer]── bias_en ──────────────────────────────> [bias] ── vbref
      ^  |── cm_rst ──> cmfb                                  |
      |  └── ready                                            |
      └─────────────────────── bias_ok ───────────────────────┘
```

| Block | File | Content |
|---|---|---|
| bias | `ip/bias.spice` | constant-gm core on res_high_po, start-up branch cut off by bias_en, bias_ok from a supply-headroom sense and from a replica of the OTA output stage compared with vcm, cascode bias, a copy of an OTA half as the sink replica for vbref, rails pulled in power-down |
| ota | `ip/ota.spice`, drawn by `layout/ota.py` | folded cascode with an nfet_01v8_lvt pair, PMOS sources and cascodes, NMOS cascodes and sinks driven by ctrl, the two 2 pF sampling capacitors and a 600 fF differential hold load |
| cmfb | `ip/cmfb.spice` | sense capacitors Cc (600 fF) and refresh capacitors Cr (150 fF), lvt switches, reset and power-down switches, 600 fF decoupling on vbref |
| sha | `ip/sha.spice` | input, top-plate, flip and output-short transmission gates |
| clkgen | `ip/clkgen.spice` | NAND gate on clk_en, non-overlapping ph1, ph1e and ph2 with their complements |
| sequencer | `rtl/sequencer.sv` | wake-up sequence behind one kit clock gate, cleared while en or bias_ok is low, synthesised to sky130_fd_sc_hd cells by `scripts/synth_sequencer.py` |

`ip/dahsampler_core.spice` wires the five analog blocks and `ip/dahsampler.spice` adds the
sequencer. Clock low is the sampling phase (ph1) and clock high the hold phase (ph2).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input, ±0.5 V around 0.9 V |
| outp, outn | output | held differential output, 1 pF a side |
| vcm | input | output common-mode reference, 0.9 V |
| vcmi | input | top-plate common mode, 0.9 V |
| clk | input | 5 MHz sampling clock |
| en | input | enable; low powers the macro down |
| ready | output | high from the first valid hold after enable |

## Results

The table below is written by `tools/datasheet.py` from the sign-off runs `signoff run
signoff/dahsampler.toml` and `signoff run signoff/ota.toml`, and the line under it names the runs,
their commit and their verdicts. The same table is in `doc/datasheet.md`. A blank cell is a corner
at which the row is not held, and the margin is the distance to the limit in the row's unit. Rows
with mismatch give the worst of their 8 fixed-seed samples and, in parentheses, the spread
(standard deviation) of the 8 figures. brownout_bad_holds is the sum over its five dip levels.
Every transistor bench simulates the OTA and its capacitors from their extracted layout
(capacitance only) and the other blocks from their schematics. The noise figure is an estimate
from .noise.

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

In a brown-out with en high, bias_ok falls before the OTA's top output runs out of headroom, so
ready falls with it and returns only after a whole wake. The brownout bench dips the supply to
1.6, 1.5, 1.4, 1.3 and 1.2 V for 2 us. The table gives, per corner over those dips, the highest
supply at which bias_ok fell and the lowest supply at which a hold read with ready high was within
0.1 % of the last hold before the dip.

<!-- brownout -->
| Figure | Unit | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|---|
| supply at which bias_ok falls | V | 1.608 | 1.578 | 1.645 | 1.611 | 1.606 |
| lowest supply of a valid hold with ready high | V | 1.605 | 1.582 | 1.663 | 1.605 | 1.605 |

From `signoff run signoff/dahsampler.toml` (SIGNOFF PASS) on commit 49d7b7b0c12a.
<!-- /brownout -->

The project's own rows are the two mismatch rows, supply_dip_sequence, bias_ok_ripple,
brownout_bad_holds and model_gain, which holds the gain that the model derives to the
specification's 60 dB. The mismatch rows read the first holds after the common-mode reset on a
deck of their own (`benches/match.sp`), whose input is the sim bench's up to those holds and then
full scale each way, because the reset's residue and the full-scale levels set their worst case.
model_gain reads the model's derivation from its loop block run alone (bench model_loop). All six
planted faults of the two configurations were caught in the same runs: the OTA's cascodes at
0.15 um (failing ota_gain and model_gain), the flip switches on the wrong phase, bias_ok left out of
the sequencer's clear, cm_rst released after ready, and one input-pair finger wired to the wrong
side in the layout (LVS).

The supply current is held at tt only. The sim bench of the same sign-off run drew 0.92 mA at ff
(1.9 V, 105 C, `build/signoff/dahsampler/spec/sim/ff`, OTA extracted), because the constant-gm bias
runs the OTA and its replicas hardest there.

The drawn OTA has its own configuration, `signoff/ota.toml`: no DRC error in the kit's KLayout
deck or in Magic's rules, an LVS match of its 15 devices, and the gain row met at every corner with
the cell extracted. The cell is 86.1 x 117.1 um (10,080 um2) and is drawn in `doc/ota_layout.png`.
The routed sequencer is described in `doc/datasheet.md`. Runs at the other corners that the ranges
allow are recorded in `doc/crossings.md`.

## Use

The project needs ngspice, Yosys, Magic, Netgen, KLayout with its Python module, Icarus Verilog,
OpenROAD with its stock flow scripts under `FLOW_HOME`, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

```
make sim CORNER=ss TEMP=-40    # whole macro on transistors: settling, output common mode, supply current
make wake CORNER=ff TEMP=105   # power-down, release and the first valid sample
make layout extract            # draw the OTA, extract it and run the whole macro on it again
make model logic               # the model against the transistors, then the sequencer's benches and flow
make test                      # measurement tests, then signoff run on every configuration
```

`make loop`, `make psrr`, `make match` (with its 8 mismatch samples), `make startup`, `make noise`,
`make ramp` and `make brownout` (at its five dip levels) run the other benches the same way, and `make layout-png` renders the layout picture. CORNER and TEMP default to tt and 27.
Every simulation target builds the GDS first, because the benches simulate the drawn OTA.

A clean-clone `.ci/run` of commit 49d7b7b, the run of the results table, took 20.3 minutes and
122 CPU minutes (user plus system) on 8 cores, of which the rows of `signoff/dahsampler.toml` took
896 s and its planted faults 263 s. The same CI of 42564ef, before the benches were made cheaper,
took 37.3 minutes and 211 CPU minutes. Each bench's share of the time is in
`doc/design_notes.md`.

`make model` compiles the real-number model and runs its bench at CORNER: block runs on
transistors give the model its parameters, and the model and the whole macro then hold the same
20-level ramp. `make logic` synthesises the sequencer, runs its self-checking testbench around the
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
