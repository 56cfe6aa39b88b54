# Crossing runs

The locked corners are tt, ss (1.7 V, -40 C, high R and C) and ff (1.9 V, 105 C, low R and C).
Before the corners count as closed, the benches were run once outside CI at the crossings that the
supply and temperature ranges allow, with passives against transistors. The configuration is
`benches/crossings.toml` and the command is `make crossings`. Every figure below is from the
schematic, from one run of `signoff sim benches/crossings.toml` on the committed netlists.

| Corner | Devices | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.7 V | -40 C | low |
| ff_hot_low_rc_high | ff | 1.7 V | 105 C | high |
| ss_hot | ss | 1.7 V | 105 C | high |
| ff_cold | ff | 1.9 V | -40 C | low |

## Results

| Figure | tt | ss_cold_rc_low | ff_hot_low_rc_high | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|---|
| startup start_ns | 143.9 | 153.4 | 146.6 | 148.8 | 386.1 | 600 |
| loop gain_db | 71.75 | 73.03 | 68.94 | 70.17 | 71.96 | 60 min |
| loop pm_dm_deg | 88.2 | 80.2 | 89.7 | 86.9 | 90.0 | 55 min |
| loop pm_cm_deg | 94.5 | 96.2 | 93.8 | 95.3 | 94.1 | 45 min |
| loop gain_swing_db | 70.51 | 71.72 | 65.65 | 66.10 | 71.22 | printed |
| sim settle_pct | 3.3e-6 | 4.1e-6 | 6.9e-6 | 1.1e-5 | 3.6e-7 | 0.1 |
| sim hold_error_mv | 0.170 | 0.157 | 0.250 | 0.223 | 0.151 | 5 |
| sim vocm_err_mv | 9.4 | 10.0 | 3.2 | 14.0 | 27.9 | 30 |
| sim idd_ma | 0.403 | 0.401 | 0.390 | 0.412 | 0.402 | 1 at tt |
| wake sleep_ua | 0.033 | 0.031 | 0.051 | 0.033 | 0.037 | 2 at ff |
| wake ready_ns | 1395.3 | 1395.5 | 1395.2 | 1395.4 | 1395.2 | 2000 |
| wake first_ns | 1484.8 | 1484.9 | 1484.8 | 1484.8 | 1484.8 | 2000 |
| wake first_error_pct | 5.2e-4 | 1.8e-4 | 3.1e-4 | 1.9e-4 | 1.9e-4 | 0.1 |

Nothing broke. The output common mode at ff_cold has the least margin (27.9 mV of 30). It is the
first hold after reset, and it decays by about 0.9 each clock toward 13 mV, so it is charge left on
Cc by the reset rather than a steady offset.

## Second wake and supply ramp with en high

`wake_twice` sleeps the macro at 3.5 us and enables it again at 4.3 us. Ready rose 1395.3 ns after
both enables at tt and at ff_hot_low_rc_high, and the first hold after the second wake held
0.3999 V for 0.4 V in.

The ramp bench, now one of the sign-off benches, ramps the supply from 0 V in 1 us with en high,
waits for ready, dips the supply to 0.9 V for 2 us and ramps it back. It was run with `signoff sim`
at tt, ff_cold and the three crossings, on the schematic with the OTA from its extracted layout.
At every one of them ready rose at the seventh rising clock edge after bias_ok, both after the
ramp from 0 V and after the dip (`sequence_edges` and `first_edges` of 7), and bias_ok came back
at 1.24 to 1.34 V. With bias_ok left out of the clear (the planted fault, on a copy with the OTA
schematic), ready stayed high through the dip at the same corners (`sequence_edges` of 0).
