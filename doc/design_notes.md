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
- **Differential drive through the reset.** The clock ran through the common-mode reset, so the
  OTA held each sample in feedback while its outputs were tied to vcm. Its differential drive then
  flowed through the reset switches and left an input-dependent share on Cc. With full scale through
  the reset, its sign changing in every sampling phase, the worst output common mode of 8 samples
  was 13.33 mV at ss_rc_low, against 7.44 mV with zero input, past the 15 mV that the plan allows.
  cm_rst is now a third input of the clock generator's enable gate, so through the reset ph2 stays
  off and ph1 on. The OTA then sees its top plates at vcmi and its outputs shorted, the state of
  every sampling phase. This costs four devices and no clock. Sampling vcmi through the reset would
  have needed a gated phase of its own for the input switches. The wake keeps its count of clocks,
  and the first hold after the reset is still the one that raises ready.

  | Corner | Circuit | Full scale through the reset (mV) | Zero through the reset (mV) | Difference (mV) |
  |---|---|---|---|---|
  | ss_rc_low | clock through the reset | 13.33 | 7.44 | 5.89 |
  | ss_rc_low | ph1 held through the reset | 8.77 | 8.73 | 0.04 |
  | ff | clock through the reset | 10.07 | 5.82 | 4.25 |
  | ff | ph1 held through the reset | 7.92 | 7.92 | 0.00 |

  Worst output common mode off 0.9 V of the same 8 fixed-seed samples, from design runs of
  `signoff sim signoff/dahsampler.toml match --corner ss_rc_low,ff --samples 8 --at
  reset_swing=0.25` and `reset_swing=0` outside CI, the OTA extracted, at reltol 1e-4. The circuit
  with the clock through the reset is that of d2c013b, run with the new match deck. The match deck
  now drives full scale through the reset, so output_cm_mismatch reads the harder case.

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

## Gain of two

- **Phase expressions in the noise deck.** The noise deck's gated hold phases were first written
  with `|`, `&` and `!` inside braces. ngspice's parameter expressions know none of them, and the
  deck stopped with a fatal error. The phases are products of `sampling` and `gain2` now.
- **Gated phase ending early at ss.** The first ph2g chain, sized like the ph1e chain and with a
  0.15 um NMOS on ph2_loop_b, ended ph2g 99 to 115 ps ahead of ph2 at ss, where the other gated
  edges were within about 40 ps of ph2's. That NMOS is 0.25 um long now, and every gated edge is
  within 71 ps of ph2's at the five corners (scratch deck of the clock generator with the sha and
  cmfb switches as load, outside CI).
- **Gain error on the match bench.** gain2_gain_error first read the match bench at gain two: 94 s
  of CPU a sample, 8 samples at two corners, a quarter of the sign-off's time again. The gain needs
  only full scale each way after the reset, so it reads the core with its enables from the bench
  (`benches/gain.sp`, 1.62 us), 17 s a sample. Both gave the same spread at tt over 8 samples
  (0.096 to 0.155 % on the match bench, 0.100 to 0.157 % on the gain bench; the two decks hold
  different device lists, so the seeds draw other samples).
- **A comment that claimed too much.** The planted latch fault's entry first said that a rising-edge
  latch still applies any change to the next sample. That holds for a change made in the hold. A
  change made in the sampling phase is taken at the rising edge that starts the hold. The comment
  says so now, and the logic bench changes gain2 in both phases.
- **A comment edit that broke a planted fault.** The comment above the g2 flip-flop was reworded
  after the latch fault's patch had been written against it, so the clean-clone CI of 9d60f9e could
  not apply `tests/faults/gain2_latch_edge.patch` and ended in SIGNOFF FAIL with 5 of 6 faults
  caught. The patch carries the new comment as context now, and the three other patches that
  applied only with an offset or fuzz were written again against the current files, so every
  patch applies exactly (`git apply --check`).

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

In the circuit that landed with the brown-out work, the trip spanned only 1.57 to 1.65 V over the
corners while the failure spanned under 1.35 to 1.62 V, so the replica follows the failure much
less than the failure moves. It sufficed because the level comes from vcm through a ratio of
matched units. At ff with 105 C the trip kept about 20 mV from the failure on a slow fall and from
the ripple row's lowest supply (1.675 V) at 1.7 V; the next section widens that window.

## bias_ok's margins

Two places where the headroom replica cost the macro inside its ranges: the current right after a
burst, and a trip at ff and 105 C that a vcm a few millivolts high pushed over the ripple's trough.
The design runs below were outside CI, on the circuits of 1cc7d03 and the variants named, with the
OTA extracted and the sign-off's ngspice start-up file: the new burst and bias_ripple benches
through `signoff sim`, a scratch deck of the bias with the OTA as load whose supply falls from 1.95
to 1.35 V at 0.1 V/us and returns (the trip and return supplies), and a scratch deck of the core
with a full-scale input whose supply falls at 0.1 V/us from the corner's own (the supply at which a
hold first reads 0.1 % off the hold at the corner's supply, vcm at 0.9 V unless named).

- **Current after a burst.** The burst bench (en high for 2.2 us, the current averaged 1 to 2 us
  after en falls) gave 1.48 uA at tt, 0.75 uA at ss, 0.086 uA at ff, 5.60 uA at ff_cold and
  0.36 uA at ss_rc_low on the landed circuit, against 0.5 uA. In power-down the comparator's
  output cmp_o was left low and recharged by leakage alone, so the lvt device xco drove xpd10's
  clamp on room_ok. Two switches now hold cmp_o and cmp_d at the supply while bias_en is low:
  0.043 to 0.086 uA at every corner, as before the first wake. No other node that a clamp holds
  has a device that can drive it: pg, vbp and vcasp are pulled up, so the replica's source,
  cascode and the core's PMOS are off, and headroom, top, room_ok and start are pulled down.
- **bias_ok against vcm on the landed circuit.** The bias_ripple bench at ff with 1.7 V kept
  bias_ok up at both ends of vcm's range without mismatch, and over 8 samples at vcm 0.915 V two
  samples (6 and 7) never raised it. On the slow fall at ff a 1.15 V output first held 0.1 % low at
  1.620 V and bias_ok fell at 1.653 V, returning at 1.675 V, at the trough. Over 8 samples its
  trip spread from 1.641 to 1.675 V and its return to 1.697 V.
- **Output headroom at ff and 105 C.** With the outputs forced to 1.15 and 0.65 V at 1.7 V, the
  OTA's PMOS sources kept 0.55 to 0.62 times their saturation voltage spare at every corner (at ff
  0.367 V against 0.235 V), which the cascode needs more. The PMOS cascode diode xmpc went from
  1.5 to 2.5 um, leaving about a quarter: holds first read 0.1 % low at 1.570 V at ff in place of
  1.620 V, 1.446 V at tt in place of 1.466 V, and at 1.339 V (ss), 1.337 V (ss_rc_low) and 1.309 V
  (ff_cold). The gain fell from 71.8 to 68.0 dB at tt and from 69.2 to 66.4 dB at ff, the gain with
  the outputs 0.25 V apart a side at ff from 65.4 to 63.7 dB, against the 60 dB row. Diodes of 3
  and 3.5 um took the failure at ff to 1.559 and 1.553 V but raised the replica's trip by 7 and
  14 mV with it, for 4 mV of window at most, at more gain, so 2.5 um stayed.
- **A trip one for one with vcm, three attempts.** The failure moves 1.06 times as far as vcm
  (1.554, 1.570 and 1.586 V at vcm 0.885, 0.9 and 0.915 V, at ff), the trip that compares with a
  ratio of vcm about 1.5 times.
  1. A fixed level from the bias current through a resistor (top against vcm plus I R). The level
     that the trip needs above vcm and the replica's headroom is 0.39 V at tt and 0.48 V at ff
     (1.2 times), while the constant-gm current times a resistor of the same kind grows 1.38 times
     (81 and 112 mV across the core's resistor), because about 0.2 V of the needed level is the
     output's swing, which no bias current holds. Fitted under the trough at ff, such a trip sits
     under the failure at tt. This attempt is arithmetic on the measured figures, not a run.
  2. The replica's headroom multiplied (vdd - vcm against G (vdd - top), a divider from vdd to vcm
     on the comparator's other input). It moves exactly one for one, and G of about 3.3 fits tt
     and ff alike, but every offset of the replica and the comparator is multiplied by G too: over
     11 samples at ff the trip spread from 1.545 to 1.683 V about a nominal 1.610 V, and with a
     replica without its fold branch (G of 5) 8 samples spread from 1.482 to 1.644 V.
  3. Mostly one for one, with 0.2 times vcm for the swing and the rest from the replica's load
     current or a stack of vbn sinks through a resistor. The load that the level shift puts on the
     replica moves its headroom with vcm, so the measured slope was 1.33 to 1.40 in place of 1.2,
     and the current's mismatch spread 12 samples at ff from 1.552 to 1.648 V.
  The trip keeps its ratio of vcm, now 1.53 times at ff (1.601, 1.624 and 1.647 V at vcm 0.885,
  0.9 and 0.915 V), and the window is widened at its two ends instead: the output's headroom
  above, and the trip's offset below.
- **The trip's offset.** With the mismatch of all but one group of devices removed (a large mult
  on their kit devices, which only scales the mismatch term), 8 samples at ff moved the trip by up
  to 16 mV through the comparator, 13 mV through the bias core and its mirrors, 7 mV through the
  replica and 3 mV through the divider. The comparator's pair and mirror are now twice as wide
  and twice as long, which halved its part, with its tail raised from 4 to 16 uA for its delay.
  On the brownout bench's falls of 0.3 to 0.7 V/us the trip at ff now lags the slow-fall trip by
  10 to 28 mV, where the landed comparator lagged by 8 to 21 mV. Sixteen times the area lagged a
  0.1 V/us fall by 15 mV even with the 16 uA tail, where the landed comparator lagged by 3 mV.
- **Trip placed in the window.** The divider's bottom is now five and a quarter units, which puts
  the slow-fall trip at 1.624 V at ff with 27 mV of hysteresis, and 1.582 V (tt), 1.553 V (ss),
  1.592 V (ff_cold) and 1.580 V (ss_rc_low). On the brownout bench's faster falls the trip at ff
  was 1.596 to 1.614 V, 26 mV or more above the failure, and no hold with ready high was more
  than 0.1 % off at any corner or level. The bias_ripple bench at ff with 1.7 V kept bias_ok up in
  all 8 samples with vcm at 0.915 and 0.925 V, and lost it in some at 0.935 V. An earlier setting
  5.38 units long put the trip 12 mV lower. Its fastest-fall trip at ff (1.584 V), moved by the
  slope to vcm 0.885 V, is about 7 mV above the failure there, against 40 mV under the trough at
  0.915 V, so the trip was raised.
- **Scratch decks without the start-up file.** The first scratch runs were made in folders
  without the sign-off's ngspice start-up file (ngbehavior=hsa), and gave a bias current 4 %
  higher and trips 30 to 90 mV away from the same circuit's. Every figure above is from runs with
  it.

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

## Sign-off time

The clean-clone CI of 42564ef, whose circuits are those of the last landing with the OTA's fifth
corner added, took 37.3 minutes on 8 cores and 211 CPU minutes (user plus system, from
`/usr/bin/time`). The rows of `signoff/dahsampler.toml` took 1438 s and its planted faults 748 s.
In the last 12 minutes of that run, while the faults ran, the machine also carried design runs of
up to five ngspice processes, so the fault runs' times below are a little long. signoff reruns
each fault's row two corners at a time, so a fault takes about three of its runs end to end, and
the slowest fault sets the length of the fault stage.

The clean-clone CI of 49d7b7b, with the changes below, took 20.3 minutes on 8 cores and 122 CPU
minutes, with 896 s of rows and 263 s of faults. That is 58 % of the CPU time before, and of the
225 CPU minutes measured at the brown-out landing 54 %. In its first 40 s an earlier, stopped
start of the same CI ran its tests beside it.

Every run here simulates the OTA from its extraction and the other blocks from their schematics.
The tables give each bench's runs of `signoff run signoff/dahsampler.toml` and the wall time of
each run from its run folder's file times. Each ngspice run has one thread, so this is close to
its CPU time. `signoff/ota.toml` adds five loop runs of about 5 s each.

Before:

<!-- times_before -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| sim | 45 | 6.25 | 79.2 | 35 % |
| brownout | 25 | 8.00 | 50.7 | 22 % |
| model, fault fault_model_gain | 5 | 8.50 | 22.4 | 10 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 20.1 | 9 % |
| psrr | 16 | 6.00 | 20.0 | 9 % |
| model | 5 | 8.50 | 14.1 | 6 % |
| ramp | 5 | 8.00 | 10.2 | 4 % |
| wake | 5 | 4.80 | 7.0 | 3 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 1.6 | 1 % |
| startup | 5 | 20.50 | 1.2 | 1 % |
| flow | 1 | 0.00 | 1.0 | 0 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 0.8 | 0 % |
| loop | 5 | 0.00 | 0.4 | 0 % |
| noise | 5 | 0.00 | 0.2 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| all | 135 | | 228.8 | 100 % |

From `signoff run signoff/dahsampler.toml` in the clean-clone CI of 42564ef (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_before -->

After:

<!-- times_after -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 33.9 | 27 % |
| match | 40 | 3.25 | 31.9 | 26 % |
| psrr | 16 | 6.00 | 19.1 | 15 % |
| model | 5 | 8.50 | 11.3 | 9 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 7.9 | 6 % |
| sim | 5 | 6.25 | 6.0 | 5 % |
| wake | 5 | 4.80 | 4.9 | 4 % |
| ramp | 5 | 8.00 | 3.9 | 3 % |
| startup | 5 | 20.50 | 1.1 | 1 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 1.0 | 1 % |
| flow | 1 | 0.00 | 1.0 | 1 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 0.8 | 1 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 0.8 | 1 % |
| loop | 5 | 0.00 | 0.4 | 0 % |
| model_loop | 5 | 0.00 | 0.3 | 0 % |
| noise | 5 | 0.00 | 0.2 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| all | 140 | | 124.4 | 100 % |

From `signoff run signoff/dahsampler.toml` in the clean-clone CI of 49d7b7b (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_after -->

- **Step cap.** Every whole-macro transient capped its step at 0.5 ns. With 2 ns, the sim bench
  at tt ran in 60 s against 91 s and the ramp bench in 70 s against 120 s, and the sim figures
  moved by at most 0.9 uV (settle_pct 2.444e-5 to 2.387e-5 %, hold_error_mv 0.16943 to 0.17017,
  vocm_err_mv 0.75489 to 0.75578, idd_ma 0.579055 to 0.579063; design run `signoff sim
  signoff/dahsampler.toml sim ramp --corner tt` on the decks of 825e83e). The psrr deck keeps
  its 0.2 ns cap, which its peak search relies on, and the model's step deck its own.
- **Mismatch rows on a short deck.** The two mismatch rows ran the whole 6.25 us sim record forty
  times. Reading the baseline's forty sample runs hold by hold, every sample whose output common
  mode was more than 2.3 mV off had its worst at the first hold after ready, where the reset's
  residue adds to the replica's error, and every sample's held error was largest at a full-scale
  level. `benches/match.sp` keeps the sim deck's clock, enable and levels up to 2.45 us, then
  gives full scale each way, and ends at 3.25 us. At tt its 8 samples gave a worst of 2.176 mV
  held error and 5.192 mV common mode, against 2.172 and 5.194 mV from the sim record with the
  0.5 ns cap (design run `signoff sim signoff/dahsampler.toml match --corner tt`). The nominal sim
  bench keeps its whole record for settling, supply current and the function rows.
- **Model gain on the loop run alone.** fault_model_gain reran the whole model bench, with its
  transistor ramp, 150 to 300 s a corner. model_gain now reads the model_loop bench, which runs
  the model bench's loop block and the same derivation and stops (5 s at tt, 71.833 dB as before).
- **Power-on fault.** With bias_ok left out of the clear, the ramp run at tt took 263 s, because
  the clock generator and the switches keep running through the dip. With the 2 ns cap it took
  113 s, and a 5 ns cap gave 109 s, so the deck keeps 2 ns. The fault still drops
  supply_dip_sequence to 0 edges.
- **Fault stage after the first three changes.** The clean-clone CI of 1921149 took 24.4 minutes
  and 128 CPU minutes, with 902 s of rows and 514 s of faults. The faulted ramp set the fault
  stage: 196 s at ss and 207 s at ff_cold, where the same ss run took 101 s on an idle machine.
  Run times here vary that much between runs of one deck, so each time above names its run.
- **Ramp bench tolerance.** The ramp bench reads clock edges, ready and bias_ok's return, none of
  which needs the 1e-4 relative tolerance of the macro decks. At ngspice's default of 1e-3 the
  faulted ramp at ss took 53 s against 101 s, and the nominal ramp gave 7 edges at ss and tt with
  bias_ok returning at 1.6351 V and 1.6580 V, against 1.6355 V and 1.6583 V at 1e-4 in the CI of
  1921149 (design runs `signoff sim signoff/dahsampler.toml ramp --corner ss,tt` on the tree of
  1921149 with the tolerance changed). The deck now runs at 1e-3.
- **Full-scale input through the reset.** A first version of the match deck held the input at full
  scale from the start, through the common-mode reset. At tt the first hold after ready then sat
  about 3.3 mV higher in every one of the 8 samples, and the worst was 7.885 mV against 5.192 mV.
  The mismatch rows kept the sim bench's input so that they judged what they judged before, until
  the reset was mended ("Differential drive through the reset" above); the match deck now drives
  full scale through the reset.

Every row at every corner, worst of its samples, before and after, from the two clean-clone runs:

<!-- figures_compared -->
| Row (dahsampler) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| settling | 2.44e-05 → 2.39e-05 | 2.25e-04 → 2.22e-04 | 1.02e-05 → 9.76e-06 | 2.15e-05 → 2.10e-05 | 3.84e-05 → 3.75e-05 |
| ota_gain | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 |
| phase_margin_dm | 85.14 | 82.23 | 86.31 | 84.77 | 80.24 |
| phase_margin_cm | 95.33 | 94.73 | 97.35 | 95.03 | 96.73 |
| output_cm | 0.7549 → 0.7558 | 0.9571 → 0.9561 | 3.944 → 3.946 | 3.642 → 3.639 | 6.206 |
| supply_ripple | 0.07339 | 0.0953 |  |  |  |
| wake_ready | 1595.5 | 1595.7 | 1395.4 | 1595.4 | 1595.7 |
| wake_first_sample | 1685.0 | 1685.0 | 1485.0 | 1685.0 | 1685.0 |
| wake_first_error | 3.38e-06 → 8.96e-05 | 3.34e-05 → 9.69e-06 | 1.44e-04 → 1.37e-04 | 5.44e-06 → 1.49e-05 | 9.71e-06 → 2.88e-05 |
| supply_active | 0.5791 |  |  |  |  |
| supply_sleep |  |  | 0.07647 → 0.07613 |  |  |
| function_typical | 0.1694 → 0.1702 |  |  |  |  |
| function | 0.1694 → 0.1702 | 0.1636 → 0.1669 | 0.2681 → 0.2682 | 0.156 → 0.1602 | 0.1693 → 0.1676 |
| bias_startup | 188.7 | 275.9 | 136.9 | 186.1 | 201.8 |
| model_agreement | 0.02275 → 0.02502 | 0.02111 → 0.02238 | 0.03735 → 0.03827 | 0.0183 | 0.02604 → 0.02806 |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| flow_violations | 0 |  |  |  |  |
| flow_setup_slack | 77 |  |  |  |  |
| flow_hold_slack | 0.2034 |  |  |  |  |
| sndr | 69.81 |  |  |  |  |
| noise | 113.7 | 93.26 | 138.2 | 103.4 | 106.9 |
| hold_error_mismatch | 2.172 → 2.176 | 2.186 → 2.191 |  |  | 2.177 |
| output_cm_mismatch | 5.194 → 5.192 | 5.348 → 5.349 | 8.078 → 8.079 | 9.679 → 9.676 | 10.8 |
| supply_dip_sequence | 7 | 7 | 7 | 7 | 7 |
| bias_ok_ripple | 99.83 | 99.79 |  |  |  |
| brownout_bad_holds | 0 | 0 | 0 | 0 | 0 |
| model_gain | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 |

| Row (ota) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| ota_gain | 71.83 | 71.93 | 69.18 | 72.09 | 72.52 |

Each cell is the worst at that corner, "before → after" where the two print differently, from `signoff run` of both configurations in the clean-clone CIs of 42564ef and 49d7b7b (SIGNOFF PASS in all four), written by `tools/compare_runs.py`.
<!-- /figures_compared -->

Every nominal run is deterministic, so the scatter between two runs of one deck is nil and every
move above comes from the step cap, the ramp's tolerance or the mismatch rows' deck. The held
values moved by at most 4.2 uV (function at ff_cold), the output common mode by at most 3 uV,
settling by at most 5e-7 % of the held value, and the mismatch rows by at most 5 uV. model_agreement
rose by at most 2.3 uV, because the transistor ramp moved while the model's parameters, from the
loop and the step runs, did not. wake_first_error compares two holds that agree within a
microvolt, so its figure, 3e-6 % to 1.4e-4 % against a row of 0.1 %, is the simulator's own
resolution and moves with any change of the time points. The sleep current fell by 0.4 %. The ramp
bench's edge counts and the brown-out counts did not move. Of the printed figures, bias_ok's return
supply on the ramp bench moved by at most 0.7 mV, the brown-out trip supplies by at most 0.07 mV,
and the worst brown-out hold by at most 0.0016 % against its 0.1 % threshold.

### With the rows of bias_ok's margins

The clean-clone CI of c3e4e14, the circuits of bias_ok's margins with their two rows, took
26.7 minutes and 165 CPU minutes, and again 24.3 minutes and 152 CPU minutes (SIGNOFF PASS in
both), over two thirds of the 225 CPU minutes that R33 set against. The two new benches took
5.7 CPU minutes of it (burst 4.0, bias_ripple 1.7). Every other bench took 10 to 45 % longer than
in the CI of 1cc7d03, yet the same decks alone, one after the other, ran as fast with the new bias
block as with the landed one (design runs: the sim bench at tt in 66 s against 67 s, the brownout
bench at ss with a dip to 1.4 V in 91 s against 98 s, and the match bench's 8 samples at tt in 62 s
against 69 s), so the rest is the machine's own speed under eight runs at once, which varies.

The transient decks now solve with KLU in place of SPARSE 1.3. The same four runs of that CI, four
at a time before and after, took 23 % less time (match), 18 % (brownout), 10 % (psrr) and 28 %
(ramp), and a lone sim run at tt 18 % less, with every figure of their post scripts the same but
the worst brown-out hold (0.02295 % against 0.02312 %) and the sim bench's hold error (0.25076 mV
against 0.25105 mV). The noise bench keeps SPARSE, because KLU breaks .noise, and the loop bench's
.ac runs are short. The clean-clone CI of 95b77dd took 21.2 minutes and 134 CPU minutes (59 % of
225), with 977 s of rows and 239 s of faults:

<!-- times_klu -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 37.2 | 28 % |
| match | 40 | 3.25 | 31.7 | 23 % |
| psrr | 16 | 6.00 | 20.3 | 15 % |
| model | 5 | 8.50 | 11.8 | 9 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 7.2 | 5 % |
| sim | 5 | 6.25 | 6.5 | 5 % |
| wake | 5 | 4.80 | 4.8 | 4 % |
| ramp | 5 | 8.00 | 3.8 | 3 % |
| burst | 5 | 4.60 | 3.4 | 3 % |
| bias_ripple | 16 | 2.20 | 1.8 | 1 % |
| startup | 5 | 20.50 | 1.3 | 1 % |
| flow | 1 | 0.00 | 1.1 | 1 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 1.0 | 1 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 1.0 | 1 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 1.0 | 1 % |
| loop | 5 | 0.00 | 0.5 | 0 % |
| model_loop | 5 | 0.00 | 0.5 | 0 % |
| noise | 5 | 0.00 | 0.2 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| all | 161 | | 135.2 | 100 % |

Wall time of each run from its run folder's file times, in `signoff run signoff/dahsampler.toml` of the clean-clone CI of 95b77dd, written by `tools/run_times.py`.
<!-- /times_klu -->

Every row at every corner, worst of its samples, from the second CI of c3e4e14 (SPARSE) and the CI
of 95b77dd (KLU):

<!-- figures_klu -->
| Row (dahsampler) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| settling | 2.23e-05 → 2.24e-05 | 1.83e-05 → 1.86e-05 | 1.42e-05 → 1.41e-05 | 7.15e-06 → 7.11e-06 | 2.12e-06 → 2.01e-06 |
| ota_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |
| phase_margin_dm | 82.8 | 79.5 | 84.6 | 81.68 | 77.16 |
| phase_margin_cm | 95.14 | 94.54 | 97.04 | 94.87 | 96.27 |
| output_cm | 0.1727 → 0.1729 | 0.247 → 0.2467 | 3.143 | 3.944 | 5.12 → 5.121 |
| supply_ripple | 0.08491 | 0.0992 |  |  |  |
| wake_ready | 1595.5 | 1595.7 | 1395.4 | 1595.4 | 1595.7 |
| wake_first_sample | 1685.0 | 1685.0 | 1485.0 | 1685.0 | 1685.0 |
| wake_first_error | 3.98e-05 → 1.89e-05 | 1.97e-04 → 2.07e-04 | 1.15e-04 → 1.40e-04 | 6.71e-06 → 6.73e-06 | 8.33e-05 → 1.31e-04 |
| supply_active | 0.5972 |  |  |  |  |
| supply_sleep |  |  | 0.06897 |  |  |
| function_typical | 0.2508 → 0.251 |  |  |  |  |
| function | 0.2508 → 0.251 | 0.2633 → 0.2627 | 0.3326 → 0.3327 | 0.2251 → 0.2245 | 0.2647 → 0.2656 |
| bias_startup | 203.9 | 310.2 | 138.9 | 209.1 | 225.5 |
| model_agreement | 0.02181 → 0.02182 | 0.02207 | 0.0312 → 0.03115 | 0.01639 | 0.02551 |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| flow_violations | 0 |  |  |  |  |
| flow_setup_slack | 77 |  |  |  |  |
| flow_hold_slack | 0.2034 |  |  |  |  |
| sndr | 69.86 |  |  |  |  |
| noise | 113.0 | 92.57 | 137.4 | 103.1 | 106.2 |
| hold_error_mismatch | 3.729 | 3.718 |  |  | 3.771 |
| output_cm_mismatch | 3.473 | 3.534 | 6.871 | 7.005 → 7.004 | 8.931 |
| supply_dip_sequence | 7 | 7 | 7 | 7 | 7 |
| bias_ok_ripple | 99.83 | 99.79 |  |  |  |
| bias_ok_ripple_vcm |  |  | 99.77 |  |  |
| supply_sleep_after_burst | 0.04921 | 0.04294 → 0.04311 | 0.07913 → 0.07898 | 0.05156 | 0.04342 → 0.04373 |
| brownout_bad_holds | 0 | 0 | 0 | 0 | 0 |
| model_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |

| Row (ota) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| ota_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |

Each cell is the worst at that corner, "before → after" where the two print differently, from `signoff run` of both configurations in the clean-clone CIs of c3e4e14 (second run) and 95b77dd (SIGNOFF PASS in all four), written by `tools/compare_runs.py`.
<!-- /figures_klu -->

The held values and the output common mode moved by at most 0.9 uV, settling by at most 2.9e-7 %
of the held value, the mismatch rows by at most 3.1 uV, model_agreement by at most 0.05 uV and the
current after a burst by at most 0.3 nA. wake_first_error moved within the simulator's resolution,
as before. No count, gain, margin, time or share moved.

### With the gain-two rows

The gain-two rows first ran with the mismatch rows on the match bench as it was, the whole macro
from enable for 3.25 us, and the model's transistor ramp on the whole macro for 6.45 us. That
`signoff run signoff/dahsampler.toml` on the working tree (SIGNOFF PASS, 37 of 37 rows, 6 of 6
faults) took 33.1 minutes and 216 CPU minutes on 8 cores, with 1652 s of rows and 334 s of faults,
before the tests and the OTA's configuration.

<!-- times_gain2_first -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 60.7 | 27 % |
| match | 40 | 3.25 | 44.1 | 20 % |
| model | 10 | 8.50 | 28.1 | 13 % |
| psrr | 18 | 6.00 | 26.4 | 12 % |
| sim | 10 | 6.25 | 16.1 | 7 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 9.9 | 4 % |
| mode | 5 | 4.40 | 7.7 | 3 % |
| wake | 5 | 4.80 | 5.6 | 3 % |
| ramp | 5 | 8.00 | 5.5 | 2 % |
| burst | 5 | 4.60 | 5.5 | 2 % |
| gain | 16 | 1.62 | 3.8 | 2 % |
| bias_ripple | 16 | 2.20 | 2.1 | 1 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 1.4 | 1 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 1.4 | 1 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 1.3 | 1 % |
| flow | 1 | 0.00 | 1.2 | 1 % |
| startup | 5 | 20.50 | 1.2 | 1 % |
| loop | 5 | 0.00 | 0.7 | 0 % |
| model_loop | 5 | 0.00 | 0.7 | 0 % |
| noise | 10 | 0.00 | 0.5 | 0 % |
| logic, fault fault_gain2_latch_edge | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| all | 200 | | 223.9 | 100 % |

From `signoff run signoff/dahsampler.toml` on the working tree before 001f84e, whose match and model ramp decks were still the whole macro (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_gain2_first -->

The gain-two rows added about 37 CPU minutes: the sim bench at five corners, the mode bench, the
gain bench's 16 samples, two ripple runs and the model bench at five corners. The rest grew with
the circuit: the split capacitors, their switches and the gated phases add 43 devices to the 454
of a whole-macro deck, and the OTA's extraction has eight capacitor units in place of two. The
sequencer's cells are 388 of the 880 elements of such a deck, and its clock runs in every deck, so
the match bench and the model's transistor ramp now simulate the analog core with the sequencer's
edges from kit inverters on the bench, as the model's step run and the ripple bench already did:
the bias from 50 ns, clk_en and cm_rst on the falling edge at 800 ns, cm_rst released two clocks
later, so the hold at 1.3 us is the first after the reset. The match bench keeps the sim bench's
input around the reset and its first levels after it, then full scale each way, 2.25 us in all.
The ramp's 20 levels start at 1.3 us and the record ends at 5.25 us; the model keeps its own wake
and its first hold at 2.5 us. In design runs the match bench's 16 samples at tt and ss_rc_low took
15 s each against about 66 s, with the worst held error 3.27 mV (3.35 mV on the whole macro) and
output common mode 8.29 mV (9.12 mV), other samples being drawn because the sequencer's devices
are gone from the list. The model bench took 84 s a run against about 230 s, with model_agreement
0.0230 mV at tt against 0.0226 mV.

The clean-clone CI of 9d60f9e, with these two benches on the core, took 30.4 minutes and 185 CPU
minutes, with 1337 s of rows and 411 s of faults, and stopped there on the broken fault patch
above, before `signoff/ota.toml`. The fault stage is set by fault_power_on_clear, whose five ramp
runs with the clear broken took 58 to 201 s each (against 52 to 87 s with the clear), two at a
time, on an otherwise idle machine. One more change followed:

- The ripple bench's transients cap the step at 1 ns in place of 0.2 ns. The ripple's and the
  clock's edges are breakpoints, so each edge is still stepped through. In design runs of the
  bench at tt and ss over 2 samples it took 5.1 CPU minutes against 8.2, and the figures moved by
  at most 3.8 uV (0.0527 against 0.0556 mV at ss at gain two; 0.0752 to 0.1105 mV against 0.0764
  to 0.1073 mV over the samples at unity), against the 0.5 mV row.

The clean-clone CI of 9f4b841 ran the tests and the two configurations side by side. It took
30.8 minutes and 199 CPU minutes, because the machine was already busy with the rows, and the
stock flow of the sequencer failed at its floorplan: the parent make's jobserver reached the
flow's own make through MAKEFLAGS, and the flow ran its stages in parallel, which it does not
allow. `make test` runs the tests and the configurations one after the other again.

The clean-clone CI of b2bae53 (SIGNOFF PASS on both configurations) took 39.2 minutes and 240 CPU
minutes, with 1746 s of rows and 510 s of faults. Its brownout runs took 238 to 241 s each where the
same decks took 148 to 159 s in the CI of 9d60f9e, so the machine ran about 1.6 times slower than in
that run; the sign-off's time on this machine is 30 to 39 minutes, over the 30 minutes that it aims
at. The brownout bench, the whole macro for 8 us at each of five dip levels, has 44 % of it.

<!-- times_gain2 -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 106.6 | 44 % |
| sim | 10 | 6.25 | 24.6 | 10 % |
| psrr | 18 | 6.00 | 18.0 | 7 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 15.4 | 6 % |
| model | 10 | 7.30 | 13.8 | 6 % |
| match | 40 | 2.25 | 12.5 | 5 % |
| burst | 5 | 4.60 | 11.1 | 5 % |
| mode | 5 | 4.40 | 10.6 | 4 % |
| wake | 5 | 4.80 | 8.7 | 4 % |
| ramp | 5 | 8.00 | 7.7 | 3 % |
| gain | 16 | 1.62 | 4.2 | 2 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 2.0 | 1 % |
| bias_ripple | 16 | 2.20 | 1.9 | 1 % |
| startup | 5 | 20.50 | 1.4 | 1 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 1.3 | 1 % |
| flow | 1 | 0.00 | 1.3 | 1 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 1.3 | 1 % |
| loop | 5 | 0.00 | 0.8 | 0 % |
| model_loop | 5 | 0.00 | 0.8 | 0 % |
| noise | 10 | 0.00 | 0.5 | 0 % |
| logic, fault fault_gain2_latch_edge | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| all | 200 | | 244.3 | 100 % |

Wall time of each run from its run folder's file times, in `signoff run signoff/dahsampler.toml` of the clean-clone CI of b2bae53 (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_gain2 -->

### At half the CPU

The clean-clone CI of d2c013b took 48.9 minutes and 301 CPU minutes on 8 cores on a slow day, and a
later CI machine may have only 2 cores, so the sign-off's CPU is now its budget. Every row keeps
its limit, corners, mismatch samples and dip levels, and every planted fault is still run. The
cost went down as below. The clean-clone CI of c5992ee took 17.8 minutes and 88.8 CPU minutes, and
that of d2c013b, run right after it on the same machine, 43.5 minutes and 252.4 CPU minutes: 35 %
of the CPU. The same CI of d2c013b took 30.5 minutes and 166.1 CPU minutes three hours earlier in
the same session, against which c5992ee took 53 %, so the machine's speed moved by a factor of 1.5
between runs of identical work. The run times per bench are below, from the back-to-back pair.

- **Tolerance.** Every transient deck of the macro ran at a relative tolerance of 1e-4 with its step
  capped at 2 ns or less. Design runs of each deck at tt and ss, 8 at a time on 8 cores with the OTA
  extracted, gave the CPU times and figures below (seconds of user plus system time of `signoff
  sim` a run at tt, on the working tree with the mended reset).

  | Deck | 1e-4 as landed | 1e-4, bypass | 1e-3, 5 ns cap | 1e-3, bypass, 5 ns cap | Figure at tt: 1e-4, 1e-4 bypass, 1e-3, 1e-3 bypass |
  |---|---|---|---|---|---|
  | sim | 155 | 117 | 82 | 52 | settling 2.4e-5, 2.2e-4, 2.2e-5, 1.4e-3 % |
  | model | 116 | 83 | 62 | 59 | agreement at gain two 0.0025, 0.051, 0.012, 0.21 mV |
  | mode | 130 | 75 | 64 | 46 | mode switch 0.0014, 0.0037, 0.018, 0.031 mV |
  | match | 23 | 13 | 16 | 9 | held error 0.251, 0.251, 0.248, 0.222 mV |
  | gain | 20 | 11 | 12 | 7 | gain error 0.121, 0.121, 0.119, 0.110 % |

  ngspice's default tolerance of 1e-3 with a 5 ns cap halves most decks with little change. Device
  bypass, which skips a device whose terminals moved by less than the tolerance, saves another
  third, but it adds a numerical floor to figures that compare two holds: the model's agreement
  read 0.21 to 0.28 mV, the first sample after a wake at ff 0.014 % in place of 0.00014 %, and
  gain2_settling 0.012 % at ff_cold in a sign-off run on the working tree. Bypass also moved the
  operating point of the ripple deck, whose bias starts in it, to the zero-current state at ss, so
  bias_ok stayed low until 318 ns and the deck read -7.9 % of the supply.
- **Decks whose supply moves.** At 1e-3 the brown-out and ramp decks gave wrong answers with a
  step cap above 2 ns or with bypass. With bypass and a 5 ns cap, a brown-out run at
  ff_hot_low_rc_low with the dip to 1.2 V read the hold at 2.3 us 7.7 % off while ready was falling
  through its threshold (0.001 % off without bypass, 0.04 % at 1e-4), and the ramp deck at
  ff_cold_low raised ready with bias_ok right after its dip. Without bypass, a 10 ns cap did the
  same on the ramp deck at ff_cold, and a 5 ns cap on the brown-out deck at ff_cold with the dip to
  1.5 V gave 3 bad holds: when the clear was released, the flip-flops of ready and sync_1 came up
  with the state they had before the dip, without a clock edge. The same run at 1e-4 with a 5 ns
  cap, at 3e-4 with a 5 ns cap and at 1e-3 with a 2 or 1 ns cap restarted the sequence and gave no
  bad hold. With bypass and a 2 ns cap every one of these cases came out right again (0 bad holds,
  the valid supply at ff_hot_low_rc_low 1.6049 V as at 1e-4, 7 edges on both ramps), and a
  brown-out run at ss with the dip to 1.6 V took 93 s against 144 s without bypass. The two decks
  therefore keep their 2 ns cap, as the ramp deck had run since 1921149, at 1e-3 with bypass.
- **Which deck runs how.** The match and mode decks use bypass with a 5 ns cap, because their
  supply is steady, their operating point is the powered-down core or macro, which has one state
  only, and their figures stay far inside their bars. The sim deck does too, at the cost of a
  numerical floor of about 0.01 % on its settling figures, against the 0.1 % bar. The ripple, gain
  and model decks run at 1e-3 with a 5 ns cap and no bypass, and the wake deck with a 10 ns cap,
  which saved about a sixth on its two stretches of sleep with the same figures.
- **Shorter and fewer decks.** The burst deck is gone: the wake deck lets en fall after the
  reference hold, whose latest start the 2 us wake rows set, and reads the sleep current 1 to 2 us
  after that, 7.15 us in place of 4.8 and 4.6 us. The ramp deck holds its dip at 0.9 V for 0.5 us
  in place of 2 us and ends at 6.5 us, because bias_ok falls within nanoseconds of the dip; with the
  clear broken, the whole macro keeps switching at 0.9 V, so the faulted runs shrink the most. The
  ripple deck's transients end 200 ns earlier, with the reset released at 400 ns, and gave the
  same held error to 1e-6 mV over 3 samples at tt and ss. The model's step run caps its step at
  1 ns in place of 0.2 ns; the slew and the bandwidth moved by 0.5 % at most.
- **Settings that failed.** A truncation error factor (trtol) of 20 in place of 7 made the sim deck
  hold 204 mV off at tt. The trapezoidal rule with a 5 ns cap left ready low before the dip in a
  brown-out run. Neither is used.

Not done: the brown-out row's five dip levels still run as five decks at each corner, as the plan
has it. Two dips in one deck would save the power-up and the first wake of one deck in two, about
a sixth of the bench's time, but the datasheet's brown-out table and the run comparison read each
dip level from its own run.

The sleep current reads higher at 1e-3: 0.103 uA at ff where the same deck gives 0.0715 uA at
1e-4, and 0.114 uA after the burst against 0.082 uA. The clock generator's new inverter on cm_rst
is not the cause, since a 0.5 um long pull-down in its place gave the same figures at both
tolerances (design runs of the wake bench at ff). Both rows keep margins of 1.9 and 0.39 uA.

<!-- times_half_before -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 99.3 | 38 % |
| sim | 10 | 6.25 | 28.3 | 11 % |
| psrr | 18 | 6.00 | 21.1 | 8 % |
| ramp, fault fault_power_on_clear | 5 | 8.00 | 20.6 | 8 % |
| model | 10 | 7.30 | 17.3 | 7 % |
| mode | 5 | 4.40 | 14.4 | 5 % |
| match | 40 | 2.25 | 14.2 | 5 % |
| wake | 5 | 4.80 | 11.3 | 4 % |
| burst | 5 | 4.60 | 9.4 | 4 % |
| ramp | 5 | 8.00 | 8.9 | 3 % |
| gain | 16 | 1.62 | 4.7 | 2 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 2.7 | 1 % |
| bias_ripple | 16 | 2.20 | 2.3 | 1 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 1.6 | 1 % |
| flow | 1 | 0.00 | 1.6 | 1 % |
| startup | 5 | 20.50 | 1.5 | 1 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 1.5 | 1 % |
| loop | 5 | 0.00 | 0.9 | 0 % |
| model_loop | 5 | 0.00 | 0.8 | 0 % |
| noise | 10 | 0.00 | 0.6 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_gain2_latch_edge | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| all | 200 | | 262.9 | 100 % |

Wall time of each run from its run folder's file times, in `signoff run signoff/dahsampler.toml` of the clean-clone CI of d2c013b run right after that of c5992ee (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_half_before -->

<!-- times_half_after -->
| Bench | Runs | Simulated a run (us) | Run time (min) | Share |
|---|---|---|---|---|
| brownout | 25 | 8.00 | 29.1 | 32 % |
| ramp, fault fault_power_on_clear | 5 | 6.50 | 10.8 | 12 % |
| sim | 10 | 6.25 | 8.6 | 9 % |
| model | 10 | 7.30 | 7.9 | 9 % |
| psrr | 18 | 5.00 | 6.2 | 7 % |
| wake | 5 | 7.15 | 5.5 | 6 % |
| match | 40 | 2.25 | 4.5 | 5 % |
| ramp | 5 | 6.50 | 4.0 | 4 % |
| mode | 5 | 4.40 | 3.3 | 4 % |
| gain | 16 | 1.62 | 2.1 | 2 % |
| startup | 5 | 20.50 | 1.6 | 2 % |
| model_loop, fault fault_model_gain | 5 | 0.00 | 1.5 | 2 % |
| loop, fault ota_cascode_length | 5 | 0.00 | 1.4 | 2 % |
| flow | 1 | 0.00 | 1.4 | 2 % |
| model_loop | 5 | 0.00 | 0.8 | 1 % |
| bias_ripple | 16 | 2.20 | 0.8 | 1 % |
| loop | 5 | 0.00 | 0.8 | 1 % |
| sim, fault sha_flip_phase | 1 | 6.25 | 0.6 | 1 % |
| noise | 10 | 0.00 | 0.6 | 1 % |
| logic, fault fault_gain2_latch_edge | 1 | 0.00 | 0.0 | 0 % |
| logic | 1 | 0.00 | 0.0 | 0 % |
| logic, fault fault_sequencer_cm_rst | 1 | 0.00 | 0.0 | 0 % |
| all | 195 | | 91.4 | 100 % |

Wall time of each run from its run folder's file times, in `signoff run signoff/dahsampler.toml` of the clean-clone CI of c5992ee (SIGNOFF PASS), written by `tools/run_times.py`.
<!-- /times_half_after -->

Every row at every corner, worst of its samples, before and after, from the two clean-clone runs.
Two rows moved by more than a tenth of their margin. gain2_settling read 0.0103 and 0.0116 % at ff
and ff_cold, against 1.1e-5 and 6.2e-5 %, and settling up to 0.0043 %: the sim deck's numerical
floor with device bypass at 1e-3, against the 0.1 % bar. mode_switch read 0.119 mV at ff against
0.0034 mV, the floor of the mode deck, which compares two holds equal to within microvolts at
1e-4, against a 1 mV bar. The output common mode rows moved by up to 2.6 mV at ff, inside a tenth
of their margin, because the reset's residue now forms in the sampling phase, and
output_cm_mismatch reads full scale through the reset. The sleep currents read about 30 nA high at
1e-3, as above.

<!-- figures_half -->
| Row (dahsampler) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| settling | 2.39e-05 → 1.41e-03 | 2.55e-05 → 6.79e-04 | 1.41e-05 → 2.14e-03 | 7.98e-06 → 4.32e-03 | 3.46e-06 → 1.80e-03 |
| ota_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |
| phase_margin_dm | 83.29 | 79.93 | 85.12 | 82.24 | 77.7 |
| phase_margin_cm | 95.08 | 94.49 | 96.97 | 94.8 | 96.22 |
| output_cm | 0.1904 → 1.65 | 0.2672 → 1.341 | 3.18 → 5.303 | 3.917 → 2.982 | 5.123 → 5.461 |
| supply_ripple | 0.09756 → 0.1126 | 0.126 → 0.1296 |  |  |  |
| wake_ready | 1595.5 | 1595.7 → 1595.6 | 1395.4 | 1595.4 | 1595.7 → 1595.6 |
| wake_first_sample | 1685.0 | 1685.0 | 1485.0 | 1685.0 | 1685.0 |
| wake_first_error | 4.93e-06 → 9.36e-04 | 1.62e-04 → 1.23e-03 | 9.83e-05 → 1.44e-04 | 3.53e-05 → 3.52e-04 | 1.24e-04 → 1.46e-06 |
| supply_active | 0.5977 → 0.5978 |  |  |  |  |
| supply_sleep |  |  | 0.07145 → 0.1031 |  |  |
| function_typical | 0.2525 → 0.1902 |  |  |  |  |
| function | 0.2525 → 0.1902 | 0.2655 → 0.2443 | 0.3321 → 0.3335 | 0.2286 → 0.2078 | 0.267 → 0.2619 |
| bias_startup | 203.9 | 310.2 | 138.9 | 209.1 | 225.5 |
| model_agreement | 0.02302 → 0.02239 | 0.02007 → 0.02061 | 0.03014 → 0.0288 | 0.01776 → 0.01793 | 0.02532 → 0.02446 |
| logic_bench | 0 |  |  |  |  |
| logic_reset | 0 |  |  |  |  |
| flow_violations | 0 |  |  |  |  |
| flow_setup_slack | 1.956 |  |  |  |  |
| flow_hold_slack | 0.204 |  |  |  |  |
| sndr | 69.89 |  |  |  |  |
| noise | 112.7 | 92.21 | 137.1 | 102.9 | 105.9 |
| hold_error_mismatch | 3.214 → 3.187 | 3.256 → 3.243 |  |  | 3.266 → 3.255 |
| output_cm_mismatch | 5 → 4.416 | 5.361 → 5.163 | 5.915 → 8.041 | 9.714 → 8.527 | 8.29 → 8.725 |
| supply_dip_sequence | 7 | 7 | 7 | 7 | 7 |
| bias_ok_ripple | 99.83 | 99.79 |  |  |  |
| bias_ok_ripple_vcm |  |  | 99.77 |  |  |
| supply_sleep_after_burst | 0.04931 → 0.05932 | 0.04332 → 0.04549 | 0.08109 → 0.1143 | 0.05169 → 0.06572 | 0.04329 → 0.04558 |
| brownout_bad_holds | 0 | 0 | 0 | 0 | 0 |
| model_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |
| gain2_settling | 8.51e-05 → 6.35e-03 | 3.20e-04 → 2.45e-03 | 1.14e-05 → 0.0103 | 6.22e-05 → 0.01156 | 4.72e-05 → 3.06e-03 |
| gain2_function | 0.3016 → 0.291 | 0.306 → 0.257 | 0.3864 → 0.349 | 0.2913 → 0.3045 | 0.3199 → 0.2927 |
| gain2_output_cm | 0.331 → 1.401 | 0.5044 → 1.357 | 2.211 → 4.815 | 4.753 → 2.912 | 4.388 → 5.248 |
| gain2_supply_active | 0.5972 → 0.5973 |  |  |  |  |
| gain2_gain_error | 0.1575 → 0.1583 | 0.165 → 0.1559 |  |  |  |
| gain2_hold_error_mismatch | 3.225 → 3.212 | 3.255 → 3.234 |  |  |  |
| gain2_noise | 87.67 | 71.16 | 106.4 | 80.89 | 81.09 |
| gain2_supply_ripple | 0.04843 → 0.04871 | 0.05266 → 0.05279 |  |  |  |
| mode_switch | 5.43e-04 → 0.03082 | 4.72e-03 → 0.08896 | 3.37e-03 → 0.1191 | 3.33e-03 → 0.03196 | 2.03e-03 → 0.01451 |
| model_agreement_gain2 | 2.04e-03 → 9.97e-03 | 0.01203 → 0.01175 | 4.73e-03 → 5.36e-03 | 2.42e-03 → 2.72e-03 | 2.58e-03 → 5.10e-03 |

| Row (ota) | tt | ss | ff | ff_cold | ss_rc_low |
|---|---|---|---|---|---|
| ota_gain | 68.03 | 67.29 | 66.44 | 68.67 | 67.75 |

From the clean-clone CIs of d2c013b (before) and c5992ee (after), both SIGNOFF PASS, written by `tools/compare_runs.py`.
<!-- /figures_half -->

## Open

- **Held error over mismatch.** The input pair alone is about 1.4 mV sigma, and a 30-seed
  operating-point estimate gives 1.5 mV for the whole OTA. The worst of the 8 fixed seeds was
  2.2 mV at tt, ss and ss_rc_low in the clean-clone CI of 49d7b7b, and 3.7 to 3.8 mV at the same
  corners in the CI of a954bcc, whose bias block has three devices more and so draws other samples:
  its third sample reads 3.73 mV at tt, and 3.71 mV with the same device list and the old cascode
  diode (design run of the match bench at tt), where that seed read 1.86 mV before. Design runs with
  other device lists reached 4.4 mV at ss against 5 mV. A larger pair is not the cure, because its
  capacitance lowers the feedback factor.
- **Slew under its budget.** The model bench's step run gives a differential slew rate of 25 V/us
  at ss and 41 V/us at tt, with the OTA extracted, against the 70 V/us (35 V/us a side) that the
  plan budgets at ss. The 600 fF differential hold load added for noise counts twice in the
  differential mode, so each output drives about 3 pF in place of 1.65 pF. The step still settles
  in about 30 ns and the settling row keeps a worst of 2.4e-4 % against 0.1 %, so nothing was
  changed.
- **Gated hold phases held by no row.** ph2u and ph2g end with ph2 because they share its chain
  from ph2_loop_b on, and their edges and gaps to ph1 were measured only on a scratch deck of the
  clock generator outside CI (at least 0.568 ns of non-overlap, at ff_cold, every gated edge within
  71 ps of ph2's). ph1's non-overlap gate waits on ph2 alone, so a gated driver sized slower than
  ph2's would overlap ph1 with no row failing. The clock generator's own row, once it is drawn,
  holds the gated phases' non-overlap too.
- **Ramp bench with device bypass at the hot crossings.** In `make crossings` on c5992ee the ramp
  bench counted 6 rising clock edges from bias_ok's return to ready at ff_hot_low_rc_low and
  ff_hot_low_rc_high, against the 7 of the whole sequence. Without bypass the same deck counted 7
  at ff_hot_low_rc_high (design runs with the 0.5 us and the 2 us dip), and the sign-off's ramp
  runs at the five locked corners count 7 with bypass. Bypass in a deck whose supply moves has now
  given wrong sequencer states three times, so the ramp deck is to run without it, at the cost of
  about a third more run time on the ramp row and its planted fault. Not done in this change,
  whose CI times are stated with bypass on the ramp deck.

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
