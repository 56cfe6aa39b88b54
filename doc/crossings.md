# Crossing runs

The locked corners are tt, ss (1.7 V, -40 C, high R and C), ff (1.9 V, 105 C, low R and C) and
ff_cold (1.9 V, -40 C, low R and C). Before the corners count as closed, the shortest bench of each
block was run once outside CI at the crossings that the supply and temperature ranges allow, with
passives against transistors. The configuration is `benches/crossings.toml` and the command is
`make crossings`. Every figure below is from one run of `make crossings` on the committed
netlists, with the OTA simulated from its extracted layout and the other blocks from their
schematics. No mismatch was drawn in these runs.

| Corner | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.7 V | -40 C | low |
| ff_hot_low_rc_high | ff | 1.7 V | 105 C | high |
| ss_hot | ss | 1.7 V | 105 C | high |
| ff_cold_low | ff | 1.7 V | -40 C | low |
| ss_hot_high | ss | 1.9 V | 105 C | high |

## Results

| Figure | tt | ss_cold_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| startup start_ns | 180.7 | 191.2 | 184.2 | 180.7 | 194.3 | 169.1 | 600 |
| startup stop_v | 1.284 | 1.362 | 1.197 | 1.236 | 1.326 | 1.236 | printed |
| loop gain_db | 71.83 | 72.52 | 68.91 | 69.90 | 71.64 | 71.04 | 60 min |
| loop pm_dm_deg | 85.1 | 80.2 | 86.5 | 85.6 | 83.5 | 86.4 | 55 min |
| loop pm_cm_deg | 94.9 | 96.4 | 94.3 | 95.5 | 94.8 | 95.5 | 45 min |
| loop gain_swing_db | 70.51 | 71.09 | 65.81 | 64.99 | 70.56 | 68.76 | printed |
| sim settle_pct | 2.7e-5 | 3.0e-5 | 8.7e-5 | 1.5e-5 | 1.1e-5 | 3.2e-5 | 0.1 |
| sim hold_error_mv | 0.170 | 0.167 | 0.250 | 0.233 | 0.184 | 0.183 | 5 |
| sim vocm_err_mv | 2.2 | 12.6 | 3.5 | 9.3 | 3.7 | 8.1 | 30 |
| sim idd_ma | 0.540 | 0.549 | 0.520 | 0.565 | 0.500 | 0.588 | 1 at tt |
| wake sleep_ua | 0.033 | 0.031 | 0.052 | 0.033 | 0.031 | 0.039 | 2 at ff |
| wake ready_ns | 1395.5 | 1395.7 | 1395.4 | 1395.6 | 1395.5 | 1395.5 | 2000 |
| wake first_ns | 1485 | 1485 | 1485 | 1485 | 1485 | 1485 | 2000 |
| wake first_error_pct | 2.5e-6 | 3.0e-5 | 4.0e-5 | 1.9e-4 | 1.7e-4 | 9.5e-5 | 0.1 |
| ramp sequence_edges | 7 | 7 | 7 | 7 | 8 | 7 | 7 min |
| ramp first_edges | 7 | 7 | 7 | 7 | 7 | 7 | printed |
| ramp clear_v | 1.344 | 1.291 | 1.252 | 1.301 | 1.200 | 1.309 | printed |

Nothing broke. The output common mode has the least margin at ss_cold_rc_low (12.6 mV of 30
with no mismatch, against 6.5 mV at the locked ss corner with high resistors and capacitors), so
the worst mismatch sample there can pass the 15 mV that the locked corners keep. It was not run
over mismatch. The same corner keeps the least phase margin (80.2 degrees). At ff_cold_low the
clear was released inside a flip-flop's recovery window, so the sequence took one edge more after
the dip. bias_ok returned with the supply at 1.20 to 1.34 V, well above the 0.9 V of the dip at
every crossing.

The first set of crossing runs, on the first cut and on the schematic, had its least margin at
ff_cold (27.9 mV of 30 on the output common mode). That corner is now locked, and the output
common mode was mended at its causes (`doc/design_notes.md`).

## Second wake and supply dip

`wake_twice` sleeps the macro at 3.5 us and enables it again at 4.3 us. In the run above, ready
rose 1395.4 to 1395.7 ns after both enables at every crossing, and the first hold after the second
wake held 0.3998 to 0.3999 V for 0.4 V in.

The ramp bench is a sign-off bench. It ramps the supply from 0 V in 1 us with en high, waits for
ready, dips the supply to 0.9 V for 2 us and ramps it back. Ready rose after the whole sequence
both times at every crossing above. With bias_ok left out of the clear (the planted fault, run
during design on a copy of the tree at tt, ss, ff, ff_cold and three crossings, with the OTA
schematic), ready stayed high through the dip (`sequence_edges` of 0).

The flip-flops' own state-loss voltage was searched for with `benches/retention.sp`, which stops
the clock and dips the supply with no clear. In these models the sequencer kept its state through
a 2 us dip at every level down to 0 V at tt, ss, ff, ff_cold and three crossings, so simulation
can't place that voltage. The dip therefore tests the hazard where it is sharpest, with every
flip-flop still holding its state.

## Model bench

The model bench came after the run above, so it was run on its own at the same corners with
`signoff sim benches/crossings.toml model -j 6` on the same netlists (the crossings target now
includes it). Its block runs and its ramp simulate the OTA extracted, and no mismatch was drawn.

| Figure | tt | ss_cold_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| error_mv | 0.023 | 0.024 | 0.025 | 0.016 | 0.030 | 0.019 | 1 |
| gain_db | 71.83 | 72.52 | 68.91 | 69.90 | 71.64 | 71.04 | 60 min |
| beta | 0.901 | 0.888 | 0.911 | 0.912 | 0.887 | 0.913 | printed |
| bandwidth_mhz | 75.4 | 95.3 | 58.3 | 60.7 | 91.0 | 62.3 | printed |
| slew_v_per_us | 41.3 | 48.1 | 32.9 | 36.5 | 42.4 | 40.2 | printed |
| cm_offset_mv | 0.28 | 5.94 | -4.55 | 6.43 | -5.37 | 6.45 | printed |
| sndr_db | 69.8 | 70.3 | 69.2 | 69.0 | 70.6 | 69.0 | 62 min at tt |

The model agreed with the transistors within 0.030 mV at every crossing, and nothing broke.
