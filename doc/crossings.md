# Crossings

Each block's bench ran once, outside CI, at the five crossings that the specification's ranges allow, on the present design (input-stage branches at 0.42 mA at tt with the tails held at 0.76 of the branch current, replica-biased 20/2 tails, the bias copy with its servo and the 1.1 kohm IF series resistors). The corners are defined in benches/crossings.toml. The mixer core is the extracted layout in every run, and the LNA, LO buffer and bias are schematic. `make crossings`, on the cells and benches of commit 4c8d401, wrote build/crossings/crossings.log, and `make crossings-tables` made the tables below from that log. The transistor two-tone runs inside the bench `model` at -42 dBm a tone, which also fits and runs the model at each crossing.

| Crossing | Process | VDD | Temp | R, C |
|---|---|---|---|---|
| ss_cold_high_rc | ss | 1.62 V | -40 C | high |
| ff_hot_low_rc | ff | 1.62 V | 85 C | low |
| ff_hot_high_rc | ff | 1.62 V | 85 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |

What the runs show (every row that signoff judges at the crossings, as printed in the log):

- IIP3 is least at ss, -40 C, 1.62 V, high R: -13.54 dBm on the transistors and -14.14 dBm on the model, against -15 dBm, with the third-order line rising 2.96 dB per dB from -48 dBm. At ff, 85 C, 1.62 V, low R the third-order lines stand 64 to 66 dB under the tones at -42 dBm and their slope reads 2.55, because the transient's own error is no longer small against them there. The intercept (-10.19 dBm) is far from the limit.
- Supply power reads 25.8 mW at tt with low R and 23.5 mW at ff, 85 C, 1.62 V, low R, over 22 mW. The specification states the power limit at typical only (21.5 mW there), so no row is missed, but the bias currents scale as 1/R_B² and the figure stays in the pending list (power_low_r). The target `make crossings` reports the chain's run as missed for this reason.
- S11 is least at ff, 85 C, 1.62 V, low R (-8.30 dB against -8 dB), and the LNA noise figure worst there (4.06 dB against 5 dB).
- The branch-to-copy ratio of the bias copy lies from 0.953 to 1.027.
- With a 50 ohm source the LNA loop gain stays under unity at four crossings, so its phase margin reads 180 degrees there. The row takes the open input, which gives 71.8 degrees or more.

### lna_ac

| Crossing | s11_max_db | av_2450mhz_db | lna_drain_v |
|---|---|---|---|
| ss_cold_high_rc | -10.68 | 10.93 | 0.4952 |
| ff_hot_low_rc | -8.295 | 9.826 | 0.7064 |
| ff_hot_high_rc | -8.629 | 10.69 | 0.7707 |
| tt_low_rc | -9.142 | 10.48 | 0.7345 |
| tt_high_rc | -9.963 | 11.31 | 0.7958 |

Commands:

- `signoff sim benches/crossings.toml lna_ac --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lna_noise

| Crossing | nf_max_db | nf_400mhz_db | nf_2450mhz_db |
|---|---|---|---|
| ss_cold_high_rc | 2.862 | 2.862 | 2.631 |
| ff_hot_low_rc | 4.055 | 4.055 | 3.657 |
| ff_hot_high_rc | 3.786 | 3.786 | 3.499 |
| tt_low_rc | 3.491 | 3.491 | 3.114 |
| tt_high_rc | 3.267 | 3.267 | 2.99 |

Commands:

- `signoff sim benches/crossings.toml lna_noise --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lna_loop

| Crossing | phase_margin_deg | gain_margin_db | phase_margin_open_deg | phase_margin_50ohm_deg |
|---|---|---|---|---|
| ss_cold_high_rc | 71.77 | 38.83 | 71.77 | 143 |
| ff_hot_low_rc | 102 | 38.25 | 102 | 180 |
| ff_hot_high_rc | 96.36 | 38.98 | 96.36 | 180 |
| tt_low_rc | 89.8 | 37.75 | 89.8 | 180 |
| tt_high_rc | 83.94 | 39.41 | 83.94 | 180 |

Commands:

- `signoff sim benches/crossings.toml lna_loop --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### bias_startup

| Crossing | iref_ua | settle_us | vb_cg_v | vb_sw_v | idd_ma |
|---|---|---|---|---|---|
| ss_cold_high_rc | 34.92 | 94.39 | 1.537 | 1.538 | 7.468 |
| ff_hot_low_rc | 68.97 | 92.71 | 1.378 | 1.382 | 14.45 |
| ff_hot_high_rc | 46.79 | 92.32 | 1.316 | 1.322 | 10.55 |
| tt_low_rc | 63.27 | 93.02 | 1.479 | 1.491 | 14.31 |
| tt_high_rc | 42.87 | 92.9 | 1.427 | 1.436 | 10.3 |

Commands:

- `signoff sim benches/crossings.toml bias_startup --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### lo_drive

| Crossing | gain_delta_db | cg_hi_db | cg_lo_db | vds_min_q1_lo |
|---|---|---|---|---|
| ss_cold_high_rc | 0.06688 | 20.04 | 20.11 | 0.5159 |
| ff_hot_low_rc | 0.2 | 22.06 | 21.86 | 0.2976 |
| ff_hot_high_rc | 0.1832 | 21.08 | 20.9 | 0.3843 |
| tt_low_rc | 0.003873 | 24.21 | 24.21 | 0.4899 |
| tt_high_rc | 0.0348 | 22.98 | 23.01 | 0.5742 |

Commands:

- `signoff sim benches/crossings.toml lo_drive --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### chain

| Crossing | cg_db | if_sfdr_db | lo_line_dbc | sum_line_dbc | if_imbalance_db | power_mw | vds_min_q1 | vds_min_q4 |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_rc | 20.11 | 67.74 | -81.27 | -67.74 | 0.0053 | 12.13 | 0.5159 | 0.5194 |
| ff_hot_low_rc | 21.86 | 60.68 | -65.73 | -60.68 | 0.04893 | 23.45 | 0.2976 | 0.3 |
| ff_hot_high_rc | 20.9 | 67.45 | -77.32 | -67.45 | 0.001969 | 17.12 | 0.3843 | 0.388 |
| tt_low_rc | 24.21 | 61.01 | -67.43 | -61.01 | 1.252e-07 | 25.79 | 0.4899 | 0.4909 |
| tt_high_rc | 23.01 | 67.77 | -78.98 | -67.77 | 0.004359 | 18.58 | 0.5742 | 0.5772 |

Commands:

- `signoff sim benches/crossings.toml chain --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5 --at frf=2.45e9`

### model

| Crossing | iip3_transistor_dbm | im3_slope_transistor | im3_low_transistor_dbc | im3_high_transistor_dbc | iip3_dbm | cg_error_db | iip3_gap_db |
|---|---|---|---|---|---|---|---|
| ss_cold_high_rc | -13.54 | 2.963 | -56.91 | -57.24 | -14.14 | 0.1205 | 0.5924 |
| ff_hot_low_rc | -10.19 | 2.552 | -63.62 | -65.94 | -9.636 | 0.338 | 0.5536 |
| ff_hot_high_rc | -10.4 | 2.997 | -63.26 | -63.21 | -10.6 | 0.3013 | 0.2033 |
| tt_low_rc | -10.04 | 2.965 | -63.91 | -64.98 | -9.744 | 0.2265 | 0.3012 |
| tt_high_rc | -11.09 | 3.002 | -61.82 | -62.16 | -11.48 | 0.169 | 0.3854 |

Commands:

- `signoff sim benches/crossings.toml model --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

### bias_copy

| Crossing | branch_copy_ratio | branch_q4_copy_ratio | branch_drop_mv | copy_drop_mv |
|---|---|---|---|---|
| ss_cold_high_rc | 0.9529 | 0.9529 | 306.2 | 321.3 |
| ff_hot_low_rc | 1.024 | 1.024 | 607.7 | 593.3 |
| ff_hot_high_rc | 1.027 | 1.027 | 552.2 | 537.7 |
| tt_low_rc | 1 | 1 | 524.5 | 524.5 |
| tt_high_rc | 1 | 1 | 472.4 | 472.4 |

Commands:

- `signoff sim benches/crossings.toml bias_copy --corner ss_cold_high_rc,ff_hot_low_rc,ff_hot_high_rc,tt_low_rc,tt_high_rc --samples 0 -j 5`

## Cold ends

The intercept is least at -40 C, where the constant-gm reference is least. `make cold-ends` ran the bench `model` once, outside CI, at -40 C with each process at both ends of the supply, on the cells and benches of commit 4c8d401. The slow and fast processes take high R and C, which give the least bias current. The corners are defined in benches/cold_ends.toml, and `make crossings-tables` made the table from build/crossings/cold_ends.log. Every row of the bench is met at every cold end. The least transistor intercept is -13.54 dBm (ss, 1.62 V, high R, the crossing above) and the least model intercept -14.14 dBm at the same corner.

| Corner | Process | VDD | R, C |
|---|---|---|---|
| cold_tt_low_vdd | tt | 1.62 V | typical |
| cold_tt_high_vdd | tt | 1.98 V | typical |
| cold_ss_low_vdd_high_rc | ss | 1.62 V | high |
| cold_ss_high_vdd_high_rc | ss | 1.98 V | high |
| cold_ff_low_vdd_high_rc | ff | 1.62 V | high |
| cold_ff_high_vdd_high_rc | ff | 1.98 V | high |

### model

| Corner | iip3_transistor_dbm | im3_slope_transistor | im3_low_transistor_dbc | im3_high_transistor_dbc | iip3_dbm | cg_error_db | iip3_gap_db |
|---|---|---|---|---|---|---|---|
| cold_tt_low_vdd | -11.65 | 3.02 | -60.7 | -61.33 | -11.77 | 0.1501 | 0.1208 |
| cold_tt_high_vdd | -11.66 | 3.004 | -60.67 | -61.8 | -11.63 | 0.07685 | 0.03868 |
| cold_ss_low_vdd_high_rc | -13.54 | 2.963 | -56.91 | -57.24 | -14.14 | 0.1205 | 0.5924 |
| cold_ss_high_vdd_high_rc | -12.92 | 2.964 | -58.16 | -58.77 | -13.4 | 0.06694 | 0.481 |
| cold_ff_low_vdd_high_rc | -12.54 | 2.957 | -58.96 | -58.92 | -12.78 | 0.05837 | 0.2393 |
| cold_ff_high_vdd_high_rc | -13.17 | 3.006 | -57.66 | -58.59 | -13.11 | 0.02096 | 0.0549 |

Commands:

- `signoff sim benches/cold_ends.toml model --corner cold_tt_low_vdd,cold_tt_high_vdd,cold_ss_low_vdd_high_rc,cold_ss_high_vdd_high_rc,cold_ff_low_vdd_high_rc,cold_ff_high_vdd_high_rc --samples 0 -j 3`
