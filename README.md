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
| bias | `ip/bias.spice` | constant-gm core on res_high_po, start-up branch cut off by bias_en, bias_ok from a supply-headroom sense, cascode bias, a copy of an OTA half as the sink replica for vbref, rails pulled in power-down |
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

The figures below are from the last whole run of `signoff run signoff/dahsampler.toml` in
`.ci/run`, which ended SIGNOFF OPEN with only the model, logic and flow rows open. In every bench
the OTA and its capacitors are simulated from their extracted layout (capacitance only), and the
other blocks from their schematics. A blank cell is a corner at which the row is not held. All
three planted faults of this configuration were caught in the same run.

| Row | Limit | tt | ss | ff | ff_cold |
|---|---|---|---|---|---|
| settling | at most 0.1 % | 2.7e-05 | 2.4e-04 | 5.6e-06 | 2.1e-05 |
| ota_gain | at least 60 dB | 71.8 | 71.9 | 69.2 | 72.1 |
| phase_margin_dm | at least 55 deg | 85.1 | 82.2 | 86.3 | 84.7 |
| phase_margin_cm | at least 45 deg | 94.9 | 94.3 | 97.0 | 94.7 |
| output_cm | at most 30 mV | 2.19 | 6.49 | 4.59 | 3.16 |
| supply_ripple, worst of 8 samples | at most 0.5 mV | 0.067 | 0.095 | | |
| wake_ready | at most 2000 ns | 1395.5 | 1395.7 | 1395.4 | 1395.4 |
| wake_first_sample | at most 2000 ns | 1485 | 1485 | 1485 | 1485 |
| wake_first_error | at most 0.1 % | 2.5e-06 | 1.2e-05 | 2.0e-04 | 5.5e-05 |
| supply_active | at most 1 mA | 0.540 | | | |
| supply_sleep | at most 2 uA | | | 0.064 | |
| function_typical | at most 5 mV | 0.170 | | | |
| function | at most 5 mV | 0.170 | 0.164 | 0.267 | 0.158 |
| bias_startup | at most 600 ns | 180.7 | 256.2 | 129.3 | 180.8 |
| noise (stretch) | at most 150 uV | 113.9 | 93.4 | 138.5 | 103.6 |

The project's own rows, in `signoff/dahsampler.toml`, come from the same run. The mismatch rows
give the worst of 8 fixed-seed samples, and in parentheses the spread (sigma) of the same 8
figures, which are magnitudes.

| Row | Limit | tt | ss | ff | ff_cold |
|---|---|---|---|---|---|
| hold_error_mismatch | at most 5 mV | 2.89 (0.79) | 2.87 (0.80) | | |
| output_cm_mismatch | at most 30 mV | 9.21 (3.16) | 14.79 (4.17) | 11.93 (3.60) | 6.48 (1.20) |
| supply_dip_sequence | at least 7 edges | 7 | 7 | 7 | 7 |
| bias_ok_ripple, worst of 8 samples | at least 90 % | 99.83 | 99.79 | | |

The supply current is held at tt only. A design run of the same sim bench at ff (1.9 V, 105 C,
`signoff sim signoff/dahsampler.toml sim --corner ff`, OTA extracted) drew 0.86 mA, because the
constant-gm bias runs the OTA and its replica hardest there.

The drawn OTA has its own configuration, `signoff/ota.toml`, which ended SIGNOFF PASS in the same
`.ci/run`: no DRC error in the kit's KLayout deck or in Magic's rules, an LVS match of its 15
devices, and the gain row met at every corner with the cell extracted. The input-finger fault of
the layout was caught by LVS. The cell is 86.1 x 117.1 um (10,080 um2) and is drawn in
`doc/ota_layout.png`.

The rows model_agreement, logic_bench, logic_reset, flow_violations, flow_setup_slack and
flow_hold_slack, and the stretch row sndr, are not measured because the model, the sequencer's
logic bench and its flow are not built yet. They stand in `signoff/pending`. The noise figure is an
estimate from .noise. Runs at the other corners that the ranges allow are recorded in
`doc/crossings.md`.

## Use

The project needs ngspice, Yosys, Magic, Netgen, KLayout with its Python module, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. Open items are listed in `signoff/pending`.

```
make sim CORNER=ss TEMP=-40    # whole macro on transistors: settling, output common mode, supply current
make wake CORNER=ff TEMP=105   # power-down, release and the first valid sample
make layout extract            # draw the OTA, extract it and run the whole macro on it again
make test                      # measurement tests, then signoff run on every configuration
```

`make loop`, `make psrr`, `make startup`, `make noise` and `make ramp` run the other benches the
same way, and `make layout-png` renders the layout picture. CORNER and TEMP default to tt and 27.
Every simulation target builds the GDS first, because the benches simulate the drawn OTA. The
real-number model, the sequencer's logic bench and its OpenROAD flow are not built yet.

## Documents

- `doc/design_review.rst`: findings of the design review and what covers each.
- `doc/design_notes.md`: design failures met so far, with their causes and fixes, and the noise
  attempts.
- `doc/crossings.md`: runs at the corners that the ranges allow beyond the locked four.
