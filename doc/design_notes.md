# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

## OTA and bias

- **PMOS sources off at the first bias guess.** The first bias voltages assumed a PMOS threshold
  near 0.6 V. In this kit a pfet_01v8 at L = 1 um needs about 1.2 V of source-gate voltage for
  20 uA/um, so the sources carried almost nothing and the folding nodes fell to ground. We measured
  the I-V curves of the three device types first and set every bias from them.
- **Sinks in triode.** With vcasn at 0.95 V the sinks sat at 0.12 V drain-source against 0.2 V of
  saturation voltage at tt. The cascode-bias diode was narrowed to W = 0.5, L = 1, which puts vcasn
  at 1.06 V and the sinks 80 to 100 mV into saturation at tt, ss and ff.
- **Supply-ramp start-up can't be counted from the ramp's start.** The core conducts only once the
  supply passes about 1.4 V, so with a 1 us ramp the current reaches its band about 900 ns after
  the ramp begins. The startup bench counts from the supply entering its specified range (1.7 V)
  instead. At ss the bias has settled by then, and the enable edge sets the worst case.
- **Output common mode off after reset at ff, -40 C.** The first hold after ready sat 27.9 mV off
  0.9 V there, and a mismatch run at tt reached 22 mV. Three causes added up. The one-eighth
  replica put vbref 12 mV under the control voltage that the OTA needs at ff_cold, because its
  input copy (a tail device with 1.6 V on its drain) carried more than its share. The reset left
  Cc charged to that error while the OTA's imbalance current flowed through 0.6 kohm switches. Once
  released, the floating ctrl node then moved the outputs by about (1 + Cg/2Cc) times the error,
  where the sinks' gate capacitance Cg was as large as 2Cc. We made the replica a whole OTA half at
  the OTA's own sizes, with its input copy cascoded so that its tail device sees about the OTA
  tail's drain voltage. We tripled Cc and Cr (600 fF and 150 fF), halved the sinks' gate area and
  cut the reset switches to a quarter, since little current is left for them to carry. In design
  runs with the OTA extracted (`signoff sim ... sim --samples 8`), the worst of 8 samples went from
  15.0 mV at ff_cold with a half-sized replica and the old sinks to 6.4 mV, and the last two steps
  took ff from 15.1 to 12.6 mV (whole replica) and ss from 15.4 to 14.8 mV (Cc of 600 fF).
- **Output common mode after reset at ss_rc_low.** Over 8 fixed-seed samples the first hold after
  ready sat up to 21.5 mV off 0.9 V at ss_rc_low, and 12.6 mV with no mismatch (design run
  `signoff sim ... sim --corner ss_rc_low --samples 8`). During reset the OTA's imbalance current
  at ctrl = vbref, 7.2 uA there, flowed through the reset switches and the 200 ohm vcm source and
  held the outputs 7.8 mV above vcm, and Cc kept that error after release. The reset multiplied
  the replica's error by about 1 + gm R, with the sinks' gm and the switches' resistance. With the
  reset switches four times wider (back to their first size) the worst of 8 samples was 13.1 mV
  at ss_rc_low, 10.5 mV at ff, 7.3 mV at ss, 7.0 mV at tt and 6.6 mV at ff_cold, against 21.5,
  11.9, 14.8, 9.2 and 6.5 mV before (design run `signoff sim ... sim --corner
  tt,ss,ff,ff_cold,ss_rc_low --samples 8`). What remains is the replica's own mismatch, about
  2.5 mV sigma, which reaches the output one for one. The headroom replica added devices after
  that run, so the sign-off run draws other samples, and its worst is in the results table.
- **Replica input copy too high at ff.** With an lvt input copy, gated by vcasn, the replica's tail
  node sat 0.1 to 0.15 V above the OTA's tail at ff, and the output common mode moved +7.8 mV
  there in an operating-point run. A standard-threshold copy of W = 15 um holds it at 0.21 to
  0.39 V over the corners, and the error at -2.8 to +3.5 mV.
- **Longer sources carried more current.** At L = 2 um the sources ran 8 % above their L = 1 um
  current at the same ratio, because less drain-induced barrier lowering is left at their 0.3 to
  0.4 V drain. Their width went from 256 to 240 um.
- **Bias start-up slowed to 837 ns at ss.** The 2 um sources put about 10 pF of gate on vbp, and the
  11 uA of its diode branch needed over 400 ns to slew the line down from the power-down rail. The
  vbp branch now carries 45 uA, and start-up is 256 ns at ss with the whole replica on vbp too.
- **Sinks at the edge of saturation with 1.7 V and 105 C.** With the new currents the sinks kept
  only 42 mV above their saturation voltage at ff, 1.7 V and 105 C. The cascode-bias diode was
  narrowed to W = 0.42 um, which gives the sinks 73 to 157 mV over the corners while the NMOS
  cascodes keep at least 90 mV at the low output.

## Sampling switches and clock generator

- **Dead band of 1.8 V switches.** At ss, 1.7 V and -40 C a transmission gate of nfet_01v8 and
  pfet_01v8 conducts almost nothing around 0.9 V, so no sensible width meets the on-resistance
  budgets. Every signal switch uses the lvt devices.
- **Injection offset on ctrl.** With equal minimum switches on the ctrl side of Cr, the output
  common mode sat 2.3 mV off at tt and 4.1 mV off at ff. The ph2 switch dumped most of its charge
  onto Cr, because vbref is a high-impedance replica gate. A 200 fF MIM now decouples vbref inside
  the cmfb block, and the ph1 switch on the ctrl side is wider (0.65 um against 0.42 um).
- **ctrl-side switch too slow.** vbref came out at 0.71 to 0.76 V, higher than first assumed. There
  a minimum nfet_01v8 has 470 kohm at ss, so ctrl would not settle in the 400 ns reset. The
  ctrl-side switches are minimum lvt devices (18 kohm at ss and 0.8 V).
- **Common-mode offset after reset.** In reset the OTA's imbalance current flows through the reset
  switches and the 200 ohm vcm source, so Cc charges off target. With 1 kohm reset switches this
  gave 33 to 43 mV in a block test with a stand-in OTA. The reset switches were widened to
  0.59 kohm at ss. What remains decays by about 0.8 each clock through the refresh capacitors.
- **Clock generator leakage.** With pfet_01v8 at L = 0.15 um the clock generator drew 1.32 uA in
  sleep at ff and 105 C, because such a device leaks about 85 nA per um there (1.45 nA at
  L = 0.18 um). Every PMOS of the clock generator now has L of at least 0.2 um, and the sleep
  current is 6 nA.
- **Slow ph1b edge.** A pass gate handed the slow edge of the long-channel delay line straight to
  the ph1b driver, so the ph1 to ph1b skew reached 163 ps at ss. A restoring inverter now ends the
  delay line, and the skew is at most 53 ps.

## Sequencer

- **Netlist writer crash.** Yosys left unnamed nets and an unconnected conb_1 output, which broke
  the SPICE writer. Unnamed nets are named from their bit number and open outputs get their own
  nets.
- **X after reset in RTL simulation.** A testbench that declares en as 0 at time zero gives no
  falling edge, so the asynchronous clear never fires. Driving en low from an initial block at time
  zero is not enough either: the clear then falls before the flip-flops' processes wait for it, and
  in Icarus clk_en and cm_rst stayed X for the whole run. Every testbench holds en unknown for the
  first nanosecond and then drives it low.
- **Flow removed the bias buffer.** The stock flow's resizer deleted the kit buffer that drives
  bias_en and left the port buffer alone on it. `flow/keep_cells.tcl` marks the clock gate, the
  buffer and the clear gate don't-touch after synthesis.
- **OpenSTA crash on the fanout count.** Counting fanout violations in the timing script crashed
  OpenSTA (signal 11) until the fanout limit had been asked for first. The script asks for each
  limit before it counts.

## Model

- **Model testbench ran without end.** The first stimulus set each level a quarter period before
  its hold from the last read point, which is later, so the delay was negative and Icarus waited
  on it for ever. Each level is now set in the middle of its own sampling phase, as on the
  transistor bench, and the bench has a fixed stop.
- **Feedback factor read at 0.74.** The first model bench took the feedback factor as the loop gain
  over the OTA's gain at 100 Hz, which gave 0.72 to 0.79 against 0.91 expected from the 2 pF
  sampling capacitor and the 136 fF of the input pair's gate. The ratio climbs to 0.90 above about
  100 kHz. The off top-plate switches (lvt devices with no drain-source voltage) conduct a few
  megohms, and with 2 pF that shunt matters only below about 30 kHz, far slower than a 100 ns hold.
  The bench now reads the ratio at 1 MHz, where only the capacitors count, and gets 0.89 to 0.91.
- **Holds started off zero with a slow slew.** The model let the outputs return to zero in sampling
  at the OTA's slew rate, so at 5 V/us a hold started 2 mV off zero. In the macro the output short
  is a switch, so the model now shorts the outputs with a 1 ns time constant of their own.

## Power-on clear

bias_ok clears every flip-flop of the sequencer, as en does. The ramp bench dips the supply to
0.9 V, which must lie below the supply at which bias_ok falls and above the one at which the
flip-flops lose their state. Both were found with `signoff sim` on the schematic, with the OTA
from its extracted layout: bias_ok's fall on the startup bench's slow fall (0.1 V/us, bias with its
OTA load), its return as `clear_v` of the ramp bench (1 V/us), and the flip-flops on the retention
bench.

| Corner | bias_ok falls | bias_ok returns | Flip-flop state after 2 us |
|---|---|---|---|
| tt | 1.284 V | 1.344 V | kept down to 0 V |
| ss | 1.311 V | 1.293 V | kept down to 0 V |
| ff | 1.274 V | 1.325 V | kept down to 0 V |
| ff_cold | 1.326 V | 1.241 V | kept down to 0 V |
| ss_cold_rc_low | 1.362 V | 1.291 V | kept down to 0 V |
| ff_hot_low_rc_high | 1.197 V | 1.252 V | kept down to 0 V |
| ss_hot | 1.236 V | 1.301 V | kept down to 0 V |

- **Start-up sense blind to a supply dip.** With bias_ok taken from the start-up sense alone, a
  slow supply fall left it high down to 0.5 V at every corner. Below about 1.3 V the core falls
  out of regulation, but it does not return to its zero-current state. At 0.9 V ng still sits at
  0.49 to 0.56 V and the core carries 0.04 % (ss) to 11 % (ff) of its current, so the sense
  inverter never flips. A headroom sense (xhn) now pulls bias_ok low once pg falls a threshold
  below ng, which happens only when the PMOS mirror runs out of supply.
- **pg sensed against ground was too weak at ss.** The first headroom sense was an lvt NMOS with
  its gate on pg, against a weak copy of xmp2. At ss, -40 C and 1.7 V pg sits at only 0.41 V,
  below that device's threshold, so bias_ok was low in normal operation at ss, ss_cold_rc_low and
  ff_cold. xhn senses ng minus pg instead, with its source on pg, and bias_ok now falls at 1.20 to
  1.36 V, at least 0.31 V under the lowest supply with ripple (1.675 V).
- **Replica comparator too shallow at ff and 105 C.** A quarter-scale copy of xmn2 with four times
  xrb, against 3/8 of xmp2, flips once xmn2 leaves saturation. At ff and 105 C, however, the core
  still carries 11 % of its current at 0.9 V, the copy's lead grows only 1.4 times, and it tripped
  at 0.95 to 1.02 V, too close to the dip. It also needed four more poly resistors, so it was
  dropped for xhn.
- **No flip-flop loss point in simulation.** With the clock stopped and bias_ok tied high, the
  sequencer came back with ready, clk_en and cm_rst intact after 2 us at every level down to 0 V,
  at all seven corners. A storage node keeps its charge for 2 us in the models and the latch
  resolves to its old value on the return, so the simulation can't show where silicon loses its
  state. The dip level is therefore set by bias_ok, and the planted fault shows the hazard itself:
  without the clear, ready stayed high through the 0.9 V dip at every corner with the clock running.
- **Random power-up state read as the wake.** The flip-flops can come up with ready high before the
  clear takes hold (at ss it stayed high until the supply reached 0.99 V). The first version of
  `tools/ramp_post.py` took the first rise of ready above 0.6 V as the wake, so such a pulse would
  have been measured instead. The wake is now the last rise of ready before the dip.
- **Probe named inside the core.** The psrr deck first saved `xdut.bias_ok`, but it instantiates
  dahsampler_core, whose bias_ok is a port, so ngspice found no such vector and every run failed.
  The deck now saves the bench's own net.

## Brown-out

bias_ok needs two things now: the core running (the headroom sense of the power-on clear) and
room_ok, from a quarter-scale replica of one OTA half whose drain is compared with vcm. The design
runs below were scratch decks built from the sign-off sim deck, run with the sign-off's ngspice
start-up file, with the OTA extracted and the other blocks on their schematics. The supply fell at
0.1 V/us after ready with a full-scale input, so each hold was read at a known supply.

- **Ready over bad holds in a dip.** On the landed circuit a 1.15 V output first held 0.1 % low at
  1.62 V at ff (105 C), 1.53 V at ff with 105 C, 1.7 V and high resistors and capacitors, and
  1.465 V at tt. At ff_cold and ss_rc_low every hold stayed within 0.08 % down to 1.35 V. bias_ok
  fell only at 1.2 to 1.36 V, so ready stayed high over the bad holds. The gain falls once the
  PMOS cascode leaves saturation, which the hot corners reach first because their overdrives are
  largest.
- **Replica trips where its source leaves saturation.** The replica's drain is loaded a little
  under its cascode current, so it settles where the stack can no longer carry that current. That
  is 0.17 to 0.21 V under the supply over the corners, because the source device is the one that
  runs out, while the OTA loses gain when its cascode leaves saturation, 0.3 to 0.47 V under. With
  the comparator level at 1.2 V (a divider of one over three) bias_ok fell at 1.38 V (ff with
  1.7 V and high resistors and capacitors) to 1.46 V (ss_rc_low), under the failure at ff and tt. The level was raised to 1.44 V, three units
  over five, which put the trip at 1.60 V (tt) and 1.64 V (ff) on the slow fall.
- **Chatter near the trip.** Without hysteresis bias_ok fell at 1.599 V at ff_cold, came back for
  9 ns and fell again. A switch now shorts an eighth of the divider's bottom unit while headroom
  is short, which raises the return threshold by about 15 mV.
- **Late trip on a fast fall.** In the brownout bench at ff a dip to 1.2 V falls at 0.7 V/us, and
  with a 2 uA comparator bias_ok fell at 1.616 V, against 1.641 V on the slow fall. The last hold
  read with ready high was 0.085 % off. We doubled the comparator's currents and took 9 % of a unit
  off the divider's bottom, which raises the level to 1.45 V. The same bench then gave a trip at
  1.632 to 1.645 V and a worst hold of 0.049 % at ff (`signoff sim ... brownout --corner
  tt,ss,ff,ff_cold,ss_rc_low`, five levels, 0 bad holds at every corner).
- **Wake one clock later.** bias_ok now waits for the replica's drain to pass the return
  threshold, so it rises 120 to 300 ns after en, once the bias has settled, where the old sense
  rose earlier. At every locked corner but ff it came after the rising edge at 1.5 us in the wake
  bench, so ready rose one clock later, 1595.7 ns at worst against the 2000 ns row. The wake deck
  ended 90 ns short of the reference hold eight holds after the first valid one, so its record is
  200 ns longer, and `wake_twice` reads its second first hold 90 ns after ready in place of a
  fixed instant.
- **Two devices of one name.** The replica's source was first named xhs, as the start-up pull-down
  of the headroom sense already was. ngspice ran both, because each expands to a device named after
  its own model, but a layout or LVS of the block would not tell them apart. The replica's devices
  are now xos, xoft, xof, xoc and xol. A sim run at tt with two mismatch samples gave the same
  figures to every printed digit before and after the rename.
- **Startup bench rang.** With the replica added, the startup bench's supply current alternated by
  1.5 % from one time point to the next at ss while every node held to a few microvolts, so the
  post script found no settled current. It was the trapezoidal rule, and the deck now integrates
  with gear as the macro decks do.

The trip spans only 1.57 to 1.65 V over the corners while the failure spans under 1.35 to 1.62 V,
so the replica follows the failure much less than the failure moves. It suffices because the
level comes from vcm through a ratio of matched units, and the comparator's offset is a few
millivolts. At ff with 105 C the trip keeps about 20 mV from the failure on a slow fall and from
the ripple row's lowest supply (1.675 V) at 1.7 V.

## Benches

- **Loop gain read negative at the first point.** The 1 GH top-plate inductors resonate with the
  2 pF sampling capacitors near 3.6 Hz, so at 1 Hz the loop-break ratio was dominated by the
  instrument. The sweep starts at 100 Hz, where the inductors are far out of the loop.
- **Outputs held together at DC.** The first held-voltage instrument gave each Cc its own ideal
  source and inductor to the shared ctrl node, which ties outp to outn at DC. The search for the
  gain at 0.25 V a side could then not split the outputs. One instrument on the output common mode
  now sets ctrl.
- **Comparison read as a redirect.** ngspice's control language takes `>` as an output redirect,
  so the noise bench's operating-point check failed to parse. It uses `gt`.
- **Scratch decks disagreed with the sign-off runs.** An operating-point deck run without the
  sign-off's ngspice start-up file (which selects HSPICE compatibility) put the output common mode
  at ff_cold 6 mV off where the sign-off run gave 12 mV, and a copy of the sim deck gave 14 mV
  where the sign-off run gave 28 mV after reset. Every exploratory deck now runs with that file.
- **Mismatch row drawn at tt alone.** The first output_cm_mismatch row named no corners, and a row
  with samples draws them only at the typical corner unless its corners are listed. The row now
  lists all four locked corners.

## OTA layout

- **Blank layout picture.** The first PNG from `layout/render.py` was white and 4 kB, because the
  last argument of `save_image_with_options` is monochrome and had been passed as true. It is now
  false, and the picture shows every layer with the port labels.
- **Cell 2.4 times wider with 2 um sources.** The script cut every schematic finger wider than
  8 um in two, so the 15 um fingers of the 2 um sources became 64 fingers in one row, about 150 um
  long, and the cell grew to 160 x 112 um. The limit is now 16 um, and the cell is 86 x 117 um.
- **Fault patch offset.** The two new constants in `layout/ota.py` moved the context of
  `tests/faults/layout_input_finger.patch` by two lines. The hunk header was regenerated, and the
  slip it makes is unchanged.

## Planted faults

- **A fault that moves the operating point is not a catch.** The first OTA fault tied the PMOS
  cascode gates to vbp. That pushes the sources into triode, so the sink current needed by the
  common-mode loop no longer matches the replica, and the output common mode moves 32 to 48 mV at
  tt and ff. The loop bench then refuses its operating point and prints no gain, which the sign-off
  counts as a run error, not as a missed row. Gates tied to vss do not serve either, because a PMOS
  whose threshold is near 1 V still cascodes there (70 dB at tt). The fault now draws the four
  cascodes at the kit's minimum length of 0.15 um. The currents stay put and the gain falls to 53,
  56 and 50 dB at tt, ss and ff.

## Open

- **Held error over mismatch.** The input pair alone is about 1.4 mV sigma, and a 30-seed
  operating-point estimate gives 1.5 mV for the whole OTA. The worst of the 8 fixed seeds was
  2.9 mV at tt and ss in the last sign-off run, but design runs with other device lists, and so
  other draws, reached 4.4 mV at ss against 5 mV. A larger pair is not the cure, because its
  capacitance lowers the feedback factor.
- **Slew under its budget.** The model bench's step run gives a differential slew rate of 25 V/us
  at ss and 41 V/us at tt, with the OTA extracted, against the 70 V/us (35 V/us a side) that the
  plan budgets at ss. The 600 fF differential hold load added for noise counts twice in the
  differential mode, so each output drives about 3 pF in place of 1.65 pF. The step still settles
  in about 30 ns and the settling row keeps a worst of 2.4e-4 % against 0.1 %, so nothing was
  changed.

## Noise attempts

The noise row is a stretch goal and gates nothing. Each attempt was checked with the loop bench at
the four corners (gain and both margins met), and attempt 3 with the sim bench at every corner as
well. The figures are from the noise bench on the schematic, at tt, ss, ff and ff_cold.

| Attempt | Change | Total noise (uV rms) |
|---|---|---|
| first cut | sources at twice the pair's share | 164.5, 134.8, 200.4, not run |
| 1 | sources at 1.5 times the pair's share, sinks at 1.5 um | 153.0, 124.6, 187.0, 137.6 |
| 2 | 500 fF differential hold load (two 250 fF MIMs) | 123.4, 98.8, 151.7, 112.3 |
| 3 | 600 fF hold load | 119.3, 95.4, 146.7, 108.7 |

Attempt 3 met the goal at every corner. The hold load narrows the noise bandwidth, and settling
pays for it (0.0003 % at ss against 0.1 %). With the OTA drawn and the later sizes, the figures are
in the README.
