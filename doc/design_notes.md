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
  falling edge, so the asynchronous clear never fires. Testbenches drive en low from an initial
  block.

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

## OTA layout

- **Blank layout picture.** The first PNG from `layout/render.py` was white and 4 kB, because the
  last argument of `save_image_with_options` is monochrome and had been passed as true. It is now
  false, and the picture shows every layer with the port labels.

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

- **Common-mode margin after reset at ff and -40 C.** The first hold after ready sits 27.9 mV off
  0.9 V at ff, 1.9 V and -40 C (crossing run, `doc/crossings.md`), against the 30 mV row. The reset
  leaves Cc charged off target while the OTA's imbalance current flows through the reset switches,
  and the refresh capacitors remove it at about 0.9 each clock. The locked corners show at most
  9.4 mV. Releasing cm_rst where no hold current flows, or a longer reset with the outputs shorted,
  are the candidates.

- **Noise over the stretch goal.** The noise estimate is 164.5 uV at tt and 200.4 uV at ff against the
  150 uV goal. Most of it is the hold-phase noise of the OTA, whose PMOS sources carry twice the
  input pair's current. This is a stretch row and gates nothing.
