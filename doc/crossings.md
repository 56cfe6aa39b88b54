# Crossing runs

The locked corners are tt, ss (1.7 V, -40 C, high R and C), ff (1.9 V, 105 C, low R and C),
ff_cold (1.9 V, -40 C, low R and C) and ss_rc_low (1.7 V, -40 C, low R and C). Before the corners
count as closed, the shortest bench of each block was run once outside CI at the crossings that the
supply and temperature ranges allow, with passives against transistors. The configuration is
`benches/crossings.toml` and the command is `make crossings`. The tables below are written by
`tools/crossings_table.py` from one run of `make crossings`, with the OTA simulated from its
extracted layout and the other blocks from their schematics. No mismatch was drawn in these runs.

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
| startup start_ns | 188.7 | 153.9 | 192.7 | 187.0 | 219.9 | 179.3 | 600 |
| startup stop_v | 1.611 | 1.653 | 1.617 | 1.614 | 1.617 | 1.613 | printed |
| loop gain_db | 71.83 | 67.93 | 68.91 | 69.90 | 71.64 | 71.04 | 60 min |
| loop pm_dm_deg | 85.1 | 85.4 | 86.5 | 85.6 | 83.5 | 86.4 | 55 min |
| loop pm_cm_deg | 95.3 | 97.3 | 94.7 | 96.0 | 95.1 | 95.9 | 45 min |
| loop gain_swing_db | 70.51 | 56.94 | 65.81 | 64.99 | 70.56 | 68.76 | printed |
| sim settle_pct | 2.4e-05 | 3.7e-05 | 1.2e-04 | 5.1e-06 | 5.2e-06 | 2.9e-05 | 0.1 |
| sim hold_error_mv | 0.169 | 0.411 | 0.250 | 0.236 | 0.183 | 0.182 | 5 |
| sim vocm_err_mv | 0.75 | 3.29 | 4.08 | 5.95 | 4.11 | 6.07 | 30 |
| sim idd_ma | 0.579 | 0.880 | 0.558 | 0.604 | 0.537 | 0.629 | 1 at tt |
| wake sleep_ua | 0.033 | 0.064 | 0.064 | 0.034 | 0.031 | 0.039 | 2 at ff |
| wake ready_ns | 1595.5 | 1395.4 | 1395.4 | 1395.6 | 1595.5 | 1395.5 | 2000 |
| wake first_ns | 1685 | 1485 | 1485 | 1485 | 1685 | 1485 | 2000 |
| wake first_error_pct | 3.4e-06 | 2.8e-04 | 2.1e-05 | 7.2e-05 | 1.2e-04 | 6.8e-05 | 0.1 |
| wake_twice ready_first_ns | 1595.5 | 1395.4 | 1395.4 | 1395.6 | 1595.5 | 1395.5 | 2000 |
| wake_twice ready_second_ns | 1395.5 | 1395.4 | 1595.4 | 1595.6 | 1595.5 | 1395.5 | 2000 |
| wake_twice held_second_v | 0.3999 | 0.3997 | 0.3998 | 0.3998 | 0.3999 | 0.3999 | printed |
| ramp sequence_edges | 7 | 7 | 7 | 7 | 7 | 7 | 7 min |
| ramp clear_v | 1.658 | 1.690 | 1.660 | 1.660 | 1.661 | 1.664 | printed |
| model error_mv | 0.023 | 0.017 | 0.025 | 0.016 | 0.029 | 0.019 | 1 |
| model error_25ns_mv | 0.337 | 0.015 | 3.106 | 2.262 | 0.176 | 1.060 | printed |
| model error_40ns_mv | 0.024 | 0.018 | 0.019 | 0.019 | 0.031 | 0.021 | printed |
| model gain_db | 71.83 | 67.93 | 68.91 | 69.90 | 71.64 | 71.04 | 60 min |
| model cm_offset_mv | 0.08 | 2.09 | -4.06 | 5.12 | -4.71 | 5.41 | printed |
| model sndr_db | 69.8 | 68.0 | 69.2 | 69.1 | 70.6 | 69.1 | 62 min at tt |

From `make crossings` on commit a4d2ca9ad886. Its circuits, benches and configurations are the same at 9a669c931ffe.
<!-- /crossings -->

Nothing broke. The closest case is fast and hot at 1.7 V with low R and C. There bias_ok fell at
1.653 V on the startup bench's slow fall, 47 mV under the supply and 22 mV under the lowest supply
of the ripple row, and it came back at 1.690 V on the ramp bench's return. The OTA's gain with the
outputs 0.25 V apart a side is 56.9 dB there, because its top output is close to the end of its
headroom, yet the held error stays at 0.41 mV and the settling at 3.7e-5 %. bias_ok now waits for
the headroom replica, so at tt and ff_cold_low the first wake took one clock more than at the
other crossings (1595.5 ns). The model bench's agreement at 25 ns reaches 3.1 mV at the hot
crossings with high R and C, where the transistors are still slewing, and it is within 0.031 mV
from 40 ns on everywhere.

## Brown-out

The brownout bench ran at its five dip levels at each crossing (`signoff sim benches/crossings.toml
brownout --at dip=1.6,1.5,1.4,1.3,1.2`). bad_holds is summed over the levels, the trip is the
highest supply at which bias_ok fell, and the valid supply is the lowest at which a hold read with
ready high was within 0.1 % of the last hold before the dip.

<!-- crossings_brownout -->
| Figure | tt | ff_hot_low_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold_low | ss_hot_high | Limit |
|---|---|---|---|---|---|---|---|
| brownout bad_holds (sum over the levels) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| brownout trip_v (max over the levels) | 1.608 | 1.653 | 1.617 | 1.613 | 1.618 | 1.604 | printed |
| brownout valid_v (min over the levels) | 1.605 | 1.661 | 1.605 | 1.605 | 1.605 | 1.605 | printed |

From `make crossings` on commit a4d2ca9ad886. Its circuits, benches and configurations are the same at 9a669c931ffe.
<!-- /crossings_brownout -->

No hold with ready high was more than 0.1 % off at any crossing. The trip spans 1.60 to 1.65 V over
the crossings and follows the locked corners' range, highest at ff and 105 C with low R and C,
where the OTA's output loses its headroom first.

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
