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
<!-- /crossings -->

## Brown-out

The brownout bench ran at its five dip levels at each crossing (`signoff sim benches/crossings.toml
brownout --at dip=1.6,1.5,1.4,1.3,1.2`). bad_holds is summed over the levels, the trip is the
highest supply at which bias_ok fell, and the valid supply is the lowest at which a hold read with
ready high was within 0.1 % of the last hold before the dip.

<!-- crossings_brownout -->
<!-- /crossings_brownout -->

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
