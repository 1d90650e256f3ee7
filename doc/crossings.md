# Crossings

Each block's bench ran once, outside CI, at the five crossings that the specification's ranges allow, on the present design (redrawn core with the replica-biased 20/2 tails, the bias copy with its servo and the 1.1 kohm IF series resistors). The corners are defined in benches/crossings.toml. The mixer core is the extracted layout in every run, and the LNA, LO buffer and bias are schematic. `make crossings`, on the cells and benches of commit c87df2b, wrote build/crossings/crossings.log, and `make crossings-tables` made the tables below from that log. The transistor two-tone runs inside the bench `model`, which also fits and runs the model at each crossing.

| Crossing | Process | VDD | Temp | R, C |
|---|---|---|---|---|
| ss_cold_high_rc | ss | 1.62 V | -40 C | high |
| ff_hot_low_rc | ff | 1.62 V | 85 C | low |
| ff_hot_high_rc | ff | 1.62 V | 85 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |

What the runs show (every row that signoff judges at the crossings, as printed in the log):

- IIP3 is missed at ss, -40 C, 1.62 V, high R: -15.56 dBm on the transistors and -16.19 dBm on the model, against -15 dBm. At the specification's four corners the least is -13.89 dBm (fast_cold). The chain runs on its least bias there (reference current 34.9 uA, conversion gain 16.3 dB). No repair has been tried yet (pending item iip3_crossing).
- Supply power reads 24.7 mW at tt with low R and 22.4 mW at ff, 85 C, 1.62 V, low R, over 22 mW. The specification states the power limit at typical only (20.6 mW there), so no row is missed, but the bias currents scale as 1/R_B² and the figure stays in the pending list (power_low_r).
- At ff, 85 C, 1.62 V, high R the single-tone sweep does not compress by 1 dB up to -10 dBm, so the bench prints no P1dB there and p1db_gap has no value. The P1dB is that of a 250 ns run (pending item p1db_settling).
- The branch-to-copy ratio of the bias copy lies from 0.947 to 1.035. S11 is least at ff, 85 C, 1.62 V, low R (-8.88 dB against -8 dB), and the LNA noise figure worst there (3.99 dB against 5 dB).
- With a 50 ohm source the LNA loop gain stays under unity at three crossings, so its phase margin reads 180 degrees there. The row takes the open input, which gives 63.7 degrees or more.

### lna_ac

| Crossing | s11_max_db | av_2450mhz_db | lna_drain_v |
|---|---|---|---|
| ss_cold_high_rc | -11.06 | 11.34 | 0.4952 |
| ff_hot_low_rc | -8.882 | 10.52 | 0.7064 |
| ff_hot_high_rc | -9.67 | 11.3 | 0.7707 |
| tt_low_rc | -9.747 | 11.14 | 0.7345 |
| tt_high_rc | -11.38 | 11.87 | 0.7958 |

Commands:

- `signoff sim benches/crossings.toml lna_ac --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lna_noise

| Crossing | nf_max_db | nf_400mhz_db | nf_2450mhz_db |
|---|---|---|---|
| ss_cold_high_rc | 2.818 | 2.818 | 2.594 |
| ff_hot_low_rc | 3.99 | 3.99 | 3.598 |
| ff_hot_high_rc | 3.73 | 3.73 | 3.448 |
| tt_low_rc | 3.425 | 3.425 | 3.061 |
| tt_high_rc | 3.213 | 3.213 | 2.944 |

Commands:

- `signoff sim benches/crossings.toml lna_noise --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lna_loop

| Crossing | phase_margin_deg | gain_margin_db | phase_margin_open_deg | phase_margin_50ohm_deg |
|---|---|---|---|---|
| ss_cold_high_rc | 63.71 | 38.06 | 63.71 | 115.9 |
| ff_hot_low_rc | 94.24 | 37.65 | 94.24 | 180 |
| ff_hot_high_rc | 88.64 | 38.11 | 88.64 | 180 |
| tt_low_rc | 80.28 | 37.66 | 80.28 | 180 |
| tt_high_rc | 74.74 | 38.53 | 74.74 | 145.5 |

Commands:

- `signoff sim benches/crossings.toml lna_loop --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### bias_startup

| Crossing | iref_ua | settle_us | vb_cg_v | vb_sw_v | idd_ma |
|---|---|---|---|---|---|
| ss_cold_high_rc | 34.92 | 94.39 | 1.489 | 1.538 | 7.203 |
| ff_hot_low_rc | 68.97 | 92.71 | 1.286 | 1.382 | 13.78 |
| ff_hot_high_rc | 46.79 | 92.32 | 1.233 | 1.322 | 10.09 |
| tt_low_rc | 63.27 | 93.02 | 1.407 | 1.491 | 13.69 |
| tt_high_rc | 42.87 | 92.9 | 1.362 | 1.436 | 9.884 |

Commands:

- `signoff sim benches/crossings.toml bias_startup --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lo_drive

| Crossing | gain_delta_db | cg_hi_db | cg_lo_db | vds_min_q1_lo |
|---|---|---|---|---|
| ss_cold_high_rc | 0.0666 | 16.21 | 16.27 | 0.6512 |
| ff_hot_low_rc | 0.2741 | 19.36 | 19.09 | 0.5609 |
| ff_hot_high_rc | 0.1823 | 17.66 | 17.48 | 0.6249 |
| tt_low_rc | 0.02671 | 21.18 | 21.15 | 0.726 |
| tt_high_rc | 0.03195 | 19.27 | 19.3 | 0.7867 |

Commands:

- `signoff sim benches/crossings.toml lo_drive --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### chain

| Crossing | cg_db | if_sfdr_db | lo_line_dbc | sum_line_dbc | if_imbalance_db | power_mw | vds_min_q1 | vds_min_q4 |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_rc | 16.27 | 67.83 | -81.56 | -67.83 | 0.004382 | 11.7 | 0.6512 | 0.6568 |
| ff_hot_low_rc | 19.09 | 60.91 | -66.85 | -60.91 | 0.02764 | 22.36 | 0.5609 | 0.5646 |
| ff_hot_high_rc | 17.48 | 67.7 | -78.29 | -67.7 | 0.004589 | 16.37 | 0.6249 | 0.63 |
| tt_low_rc | 21.15 | 61.15 | -67.95 | -61.15 | 0.003907 | 24.68 | 0.726 | 0.7292 |
| tt_high_rc | 19.3 | 67.93 | -79.77 | -67.93 | 0.005012 | 17.83 | 0.7867 | 0.7921 |

Commands:

- `signoff sim benches/crossings.toml chain --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5 --at frf=2.45e9`

### model

| Crossing | iip3_transistor_dbm | im3_low_transistor_dbc | im3_high_transistor_dbc | iip3_dbm | cg_error_db | iip3_gap_db |
|---|---|---|---|---|---|---|
| ss_cold_high_rc | -15.56 | -28.87 | -29.87 | -16.19 | 0.1025 | 0.6214 |
| ff_hot_low_rc | -9.523 | -40.95 | -42.57 | -9.278 | 0.3104 | 0.2451 |
| ff_hot_high_rc | -11.31 | -37.37 | -38.28 | -11.89 | 0.2693 | 0.5753 |
| tt_low_rc | -11.45 | -37.09 | -38.71 | -11.42 | 0.1889 | 0.03765 |
| tt_high_rc | -13.56 | -32.88 | -33.99 | -14.04 | 0.1392 | 0.4819 |

Commands:

- `signoff sim benches/crossings.toml model --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### bias_copy

| Crossing | branch_copy_ratio | branch_q4_copy_ratio | branch_drop_mv | copy_drop_mv |
|---|---|---|---|---|
| ss_cold_high_rc | 0.9468 | 0.9468 | 193.6 | 204.5 |
| ff_hot_low_rc | 1.032 | 1.032 | 378.1 | 366.4 |
| ff_hot_high_rc | 1.035 | 1.035 | 343.1 | 331.6 |
| tt_low_rc | 1 | 1 | 321.8 | 321.8 |
| tt_high_rc | 1 | 1 | 290 | 290 |

Commands:

- `signoff sim benches/crossings.toml bias_copy --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

