# Crossing runs

The locked corners are tt, ss (1.7 V, -40 C, high R and C), ff (1.9 V, 105 C, low R and C),
ff_cold (1.9 V, -40 C, low R and C) and ss_rc_low (1.7 V, -40 C, low R and C). Before the corners
count as closed, the shortest bench of each block was run once outside CI at the crossings that the
supply and temperature ranges allow, with passives against transistors. The configuration is
`benches/crossings.toml` and the command is `make crossings`. The tables below are written by
`tools/crossings_table.py` from one run of `make crossings`, with the OTA simulated from its
extracted layout and the other blocks from their schematics. No mismatch was drawn in these runs
but the bias_ripple bench's. The runs were made on c5992ee, with the clock generator holding ph1
through the common-mode reset and the benches at ngspice's default relative tolerance, with the
`-j 8` of this machine in place of the Makefile's `-j 4`.

| Corner | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_low_rc_low | ff | 1.7 V | 105 C | low |
| ff_hot_low_rc_high | ff | 1.7 V | 105 C | high |
| ss_hot | ss | 1.7 V | 105 C | high |
| ff_cold_low | ff | 1.7 V | -40 C | low |
| ss_hot_high | ss | 1.9 V | 105 C | high |

ss with 1.7 V, -40 C and low R and C was a crossing until it became the locked corner ss_rc_low.
Fast and hot at 1.7 V with low R and C took its place, because there the headroom trip of bias_ok
comes closest to the supply.

## Results

<!-- crossings -->
| Figure | tt | ff_hot_low_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| startup start_ns | 203.9 | 175.9 | 224.7 | 215.1 | 251.0 | 180.0 | 600 |
| startup stop_v | 1.582 | 1.624 | 1.584 | 1.584 | 1.592 | 1.584 | printed |
| loop gain_db | 68.03 | 65.15 | 66.16 | 65.95 | 68.02 | 67.19 | 60 min |
| loop pm_dm_deg | 83.3 | 84.3 | 85.3 | 84.3 | 81.0 | 85.1 | 55 min |
| loop pm_cm_deg | 95.1 | 97.0 | 94.5 | 95.7 | 94.9 | 95.6 | 45 min |
| loop gain_swing_db | 67.02 | 60.63 | 64.25 | 63.40 | 67.14 | 65.57 | printed |
| sim settle_pct | 1.4e-03 | 3.3e-03 | 1.1e-03 | 1.3e-03 | 1.2e-03 | 1.4e-03 | 0.1 |
| sim hold_error_mv | 0.190 | 0.422 | 0.291 | 0.297 | 0.280 | 0.252 | 5 |
| sim vocm_err_mv | 1.65 | 3.97 | 3.34 | 6.69 | 3.79 | 6.92 | 30 |
| sim idd_ma | 0.598 | 0.908 | 0.576 | 0.623 | 0.555 | 0.649 | 1 at tt |
| wake sleep_ua | 0.044 | 0.070 | 0.070 | 0.038 | 0.039 | 0.051 | 2 at ff |
| wake ready_ns | 1595.5 | 1395.4 | 1595.4 | 1595.6 | 1595.5 | 1395.5 | 2000 |
| wake first_ns | 1685 | 1485 | 1685 | 1685 | 1685 | 1485 | 2000 |
| wake first_error_pct | 9.4e-04 | 3.5e-04 | 9.9e-04 | 8.0e-03 | 1.2e-03 | 6.7e-05 | 0.1 |
| wake burst_sleep_ua | 0.059 | 0.082 | 0.082 | 0.049 | 0.055 | 0.062 | 0.5 |
| wake_twice ready_first_ns | 1595.5 | 1395.5 | 1595.5 | 1595.7 | 1595.5 | 1395.5 | 2000 |
| wake_twice ready_second_ns | 1595.5 | 1395.5 | 1595.5 | 1595.7 | 1595.5 | 1395.5 | 2000 |
| wake_twice held_second_v | 0.3998 | 0.3997 | 0.3998 | 0.3997 | 0.3998 | 0.3998 | printed |
| ramp sequence_edges | 7 | 6 | 6 | 7 | 7 | 7 | 7 min |
| ramp clear_v | 1.651 | 1.682 | 1.651 | 1.651 | 1.662 | 1.659 | printed |
| mode switch_mv | 0.0308 | 0.0359 | 0.0368 | 0.0283 | 0.0691 | 0.0200 | 1 |
| model error_mv | 0.022 | 0.024 | 0.023 | 0.016 | 0.024 | 0.020 | 1 |
| model error_25ns_mv | 0.960 | 0.489 | 7.137 | 6.135 | 1.805 | 3.266 | printed |
| model error_40ns_mv | 0.086 | 0.022 | 0.265 | 0.272 | 0.084 | 0.225 | printed |
| model gain_db | 68.03 | 65.15 | 66.16 | 65.95 | 68.02 | 67.19 | 60 min |
| model cm_offset_mv | 1.13 | 3.25 | -3.07 | 5.71 | -3.64 | 6.30 | printed |
| model sndr_db | 69.9 | 68.2 | 69.3 | 69.2 | 70.7 | 69.1 | 62 min at tt |

From `make crossings` on commit c5992ee197ca.
<!-- /crossings -->

One figure broke. The ramp bench counted 6 rising clock edges from bias_ok's return to ready at
ff_hot_low_rc_low and ff_hot_low_rc_high, where the full sequence is 7. Design runs of the same
deck at ff_hot_low_rc_high without device bypass counted 7, with the 0.5 us dip and a 5 ns step cap
and with the 2 us dip at a 5 ns cap, and the crossing run of 8336058, with bypass and a 5 ns cap,
counted 6 there and 0 at ff_cold_low. The count is therefore taken to come from device bypass in
a deck whose supply moves, not from the sequencer; it is listed under Open in
`doc/design_notes.md`, and the ramp deck is to run without bypass. At the locked corners the
sign-off's ramp runs count 7.

The closest case otherwise is fast and hot at 1.7 V with low R and C. There bias_ok fell at
1.624 V on the startup bench's slow fall, 76 mV under the supply and 51 mV under the lowest supply
of the ripple row, and it came back at 1.682 V on the ramp bench's return. The OTA's gain with the
outputs 0.25 V apart a side is 60.6 dB there, because its top output is close to the end of its
headroom, yet the held error stays at 0.42 mV. The settling figures read 1e-3 to 3e-3 %, the
numerical floor of the sim bench at 1e-3 with bypass. bias_ok waits for the headroom replica, and
it rose before the wake bench's clock edge at 1.5 us only at ff_hot_low_rc_low and ss_hot_high, so
the first wake took 1395.4 ns there and one clock more, 1595.5 ns, at the other crossings, against
2000 ns. The model bench's agreement at 25 ns reaches 7.1 mV at the hot crossings with high R and
C, where the transistors are still slewing, and it is within 0.3 mV from 40 ns on everywhere. The
current 1 to 2 us after a burst is at most 0.082 uA.

## Brown-out

The brownout bench ran at its five dip levels at each crossing (`signoff sim benches/crossings.toml
brownout --at dip=1.6,1.5,1.4,1.3,1.2`). bad_holds is summed over the levels, the trip is the
highest supply at which bias_ok fell, and the valid supply is the lowest at which a hold read with
ready high was within 0.1 % of the last hold before the dip.

<!-- crossings_brownout -->
| Figure | tt | ff_hot_low_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| brownout bad_holds (sum over the levels) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout trip_v (max over the levels) | 1.569 | 1.624 | 1.576 | 1.577 | 1.600 | 1.565 | printed |
| brownout valid_v (min over the levels) | 1.566 | 1.605 | 1.582 | 1.582 | 1.583 | 1.584 | printed |

From `make crossings` on commit c5992ee197ca.
<!-- /crossings_brownout -->

No hold with ready high was more than 0.1 % off at any crossing. The trip spans 1.57 to 1.63 V over
the crossings and follows the locked corners' range, highest at ff and 105 C with low R and C,
where the OTA's output loses its headroom first.

## bias_ok under the ripple against vcm

The bias_ripple bench ran at each crossing's own supply with vcm at both ends of its range
(`signoff sim benches/crossings.toml bias_ripple --at vcm=0.885,0.915 --samples 8`), over 8
fixed-seed mismatch samples. The figure is the lowest bias_ok from 800 ns after the bias wakes
under the 50 mV ripple, as a share of the supply, worst of the samples. Mismatch samples run at the
typical corner unless the corners are named, so the Makefile names the crossings. bias_ok rose and
stayed up in every run; the lowest figures are the ripple's own edges on bias_ok's driver.

<!-- crossings_ripple -->
| Figure | tt | ff_hot_low_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| bias_ripple ok_min_pct, vcm 0.885 V (min over 8 samples) | 99.79 | 99.77 | 99.77 | 99.73 | 99.79 | 99.79 | 90 min |
| bias_ripple ok_min_pct, vcm 0.915 V (min over 8 samples) | 99.79 | 99.77 | 99.77 | 99.73 | 99.79 | 99.79 | 90 min |

From `make crossings` on commit c5992ee197ca.
<!-- /crossings_ripple -->

## Gain of two

The benches of the gain-two rows ran at each crossing with gain2 high (`signoff sim
benches/crossings.toml sim gain psrr model --at gain2=1`), without mismatch samples, and the mode
bench ran with the other benches above. The held errors are referred to the input, as in the
rows.

<!-- crossings_gain2 -->
| Figure | tt | ff_hot_low_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| sim settle_pct | 6.3e-03 | 2.9e-03 | 2.3e-03 | 4.2e-04 | 7.7e-04 | 1.7e-03 | 0.1 |
| sim hold_error_mv | 0.291 | 0.465 | 0.332 | 0.344 | 0.281 | 0.342 | 5 |
| sim vocm_err_mv | 1.40 | 3.77 | 3.12 | 6.63 | 3.77 | 7.12 | 30 |
| sim idd_ma | 0.597 | 0.908 | 0.576 | 0.622 | 0.555 | 0.648 | 1 at tt |
| gain gain_error_pct | 0.119 | 0.183 | 0.139 | 0.147 | 0.124 | 0.129 | 0.5 |
| gain hold_error_mv | 0.299 | 0.459 | 0.351 | 0.370 | 0.311 | 0.324 | 5 |
| psrr err_mv | 0.049 | 0.065 | 0.038 | 0.059 | 0.046 | 0.054 | 0.5 |
| psrr ok_min_pct | 99.83 | 99.81 | 99.81 | 99.78 | 99.83 | 99.83 | 90 min |
| model error_mv | 0.010 | 0.017 | 0.038 | 0.008 | 0.015 | 0.008 | 1 |
| model error_40ns_mv | 0.337 | 0.204 | 0.455 | 0.439 | 0.086 | 0.482 | printed |
| model beta | 0.451 | 0.444 | 0.456 | 0.456 | 0.443 | 0.457 | printed |
| model ratio | 0.9994 | 0.9993 | 0.9995 | 0.9995 | 0.9994 | 0.9995 | printed |

From `make crossings` on commit c5992ee197ca.
<!-- /crossings_gain2 -->

Nothing broke at gain two. The gain error is largest fast and hot at 1.7 V with low R and C,
0.18 % against 0.5 %, where the OTA's gain is lowest, and the capacitor ratio that the model bench
derives is 0.9993 to 0.9995 everywhere. The model's agreement is within 0.038 mV at the read point;
at 40 ns into the hold it reaches 0.48 mV at the hot crossings with high R and C, where the loop at
gain two is slowest. The mode switch reads at most 0.069 mV from one hold to the next, the
numerical floor of the mode bench at 1e-3 with bypass.

## Second wake and supply dip

`wake_twice` sleeps the macro at 3.5 us and enables it again at 4.3 us, and the table above gives
ready after both enables and the first hold after the second wake, for 0.4 V in.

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
