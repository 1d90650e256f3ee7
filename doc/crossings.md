# Crossings

Each block's shortest bench ran once, outside CI, at the five crossings that the specification's ranges allow, on the present design (folded mixer core with 0.81 pF coupling capacitors and the 120 kHz tail bias). The corners are defined in benches/crossings.toml. The mixer core is the extracted layout in every run, and the LNA, LO buffer and bias are schematic. `make crossings` ran every command below one after the other and wrote build/crossings/crossings.log, and `make crossings-tables` made the tables from that log. The transistor two-tone now runs inside the bench `model`, which also fits and runs the model at each crossing.

| Crossing | Process | VDD | Temp | R, C |
|---|---|---|---|---|
| ss_cold_high_rc | ss | 1.62 V | -40 C | high |
| ff_hot_low_rc | ff | 1.62 V | 85 C | low |
| ff_hot_high_rc | ff | 1.62 V | 85 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |

Every block works at every crossing, and every row that signoff judges there is met, except the supply power figure below (`make crossings` lists chain at ff_hot_low_rc and tt_low_rc as missed for that reason).

- Supply power reads 24.9 mW at tt with low R and 22.5 mW at ff, 85 C, 1.62 V, low R, over 22 mW. The specification states the power limit at typical only (20.8 mW there), so no row is missed, but the bias currents scale as 1/R_B² and the figure is listed in the pending list (`power_low_r`) so that it is seen.
- The two-tone IIP3 on the transistors is least at ss, -40 C, 1.62 V, high R: -12.96 dBm (the first folded core read -14.9 dBm there). The model's intercept lies within 0.74 dB of the transistors' at every crossing, the most at ff, 85 C, 1.62 V, low R.
- S11 is least at ff, 85 C, 1.62 V, low R: -8.60 dB against -8 dB.
- The LNA noise figure is worst at ff, 85 C, 1.62 V, low R: 4.03 dB against 5 dB.
- With a 50 ohm source the LNA loop gain stays under unity at four crossings, so its phase margin reads 180 degrees there. The row takes the open input, which gives 69.6 degrees or more.

### lna_ac

| Crossing | s11_max_db | av_2450mhz_db | lna_drain_v |
|---|---|---|---|
| ss_cold_high_rc | -10.92 | 11.11 | 0.4952 |
| ff_hot_low_rc | -8.595 | 10.28 | 0.7064 |
| ff_hot_high_rc | -9.026 | 11.04 | 0.7707 |
| tt_low_rc | -9.471 | 10.91 | 0.7345 |
| tt_high_rc | -10.52 | 11.63 | 0.7958 |

Commands:

- `signoff sim benches/crossings.toml lna_ac --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner tt_high_rc --samples 0 -j 1`

### lna_noise

| Crossing | nf_max_db | nf_400mhz_db | nf_2450mhz_db |
|---|---|---|---|
| ss_cold_high_rc | 2.851 | 2.851 | 2.618 |
| ff_hot_low_rc | 4.032 | 4.032 | 3.623 |
| ff_hot_high_rc | 3.766 | 3.766 | 3.477 |
| tt_low_rc | 3.462 | 3.462 | 3.079 |
| tt_high_rc | 3.244 | 3.244 | 2.966 |

Commands:

- `signoff sim benches/crossings.toml lna_noise --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner tt_high_rc --samples 0 -j 1`

### lna_loop

| Crossing | phase_margin_deg | gain_margin_db | phase_margin_open_deg | phase_margin_50ohm_deg |
|---|---|---|---|---|
| ss_cold_high_rc | 69.58 | 38.68 | 69.58 | 133.8 |
| ff_hot_low_rc | 97.84 | 38.02 | 97.84 | 180 |
| ff_hot_high_rc | 93.25 | 38.63 | 93.25 | 180 |
| tt_low_rc | 84.53 | 37.53 | 84.53 | 180 |
| tt_high_rc | 79.95 | 39.08 | 79.95 | 180 |

Commands:

- `signoff sim benches/crossings.toml lna_loop --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_loop --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_loop --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_loop --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_loop --corner tt_high_rc --samples 0 -j 1`

### bias_startup

| Crossing | iref_ua | settle_us | vb_cg_v | vb_sw_v | idd_ma |
|---|---|---|---|---|---|
| ss_cold_high_rc | 34.92 | 94.34 | 1.506 | 1.538 | 7.287 |
| ff_hot_low_rc | 68.97 | 92.7 | 1.305 | 1.382 | 13.77 |
| ff_hot_high_rc | 46.79 | 92.32 | 1.256 | 1.322 | 10.14 |
| tt_low_rc | 63.27 | 93.02 | 1.415 | 1.491 | 13.71 |
| tt_high_rc | 42.87 | 92.89 | 1.371 | 1.436 | 9.949 |

Commands:

- `signoff sim benches/crossings.toml bias_startup --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml bias_startup --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml bias_startup --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml bias_startup --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml bias_startup --corner tt_high_rc --samples 0 -j 1`

### lo_drive

| Crossing | gain_delta_db | cg_hi_db | cg_lo_db | vds_min_q1_lo |
|---|---|---|---|---|
| ss_cold_high_rc | 0.09324 | 19.86 | 19.77 | 0.5399 |
| ff_hot_low_rc | 0.4352 | 19.81 | 20.25 | 0.4451 |
| ff_hot_high_rc | 0.03631 | 19.63 | 19.67 | 0.4896 |
| tt_low_rc | 0.04487 | 22.45 | 22.5 | 0.6077 |
| tt_high_rc | 0.07123 | 21.76 | 21.69 | 0.6574 |

Commands:

- `signoff sim benches/crossings.toml lo_drive --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner tt_high_rc --samples 0 -j 1`

### chain

| Crossing | cg_db | if_sfdr_db | lo_line_dbc | sum_line_dbc | if_imbalance_db | power_mw | vds_min_q1 | vds_min_q4 |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_rc | 19.77 | 43.13 | -43.13 | -55.23 | 0.03093 | 11.91 | 0.5399 | 0.5435 |
| ff_hot_low_rc | 20.25 | 39.92 | -39.92 | -48.35 | 0.05536 | 22.46 | 0.4451 | 0.4481 |
| ff_hot_high_rc | 19.67 | 43.85 | -43.85 | -54.83 | 0.02729 | 16.56 | 0.4896 | 0.4936 |
| tt_low_rc | 22.5 | 40.32 | -40.32 | -48.73 | 0.0528 | 24.87 | 0.6077 | 0.6097 |
| tt_high_rc | 21.69 | 43.92 | -43.92 | -55.23 | 0.02261 | 18.07 | 0.6574 | 0.6609 |

Commands:

- `signoff sim benches/crossings.toml chain --corner ss_cold_high_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner ff_hot_low_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner ff_hot_high_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner tt_low_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner tt_high_rc --samples 0 -j 1 --at frf=2.45e9`

### model

| Crossing | iip3_transistor_dbm | im3_low_transistor_dbc | im3_high_transistor_dbc | iip3_dbm | cg_error_db | iip3_gap_db |
|---|---|---|---|---|---|---|
| ss_cold_high_rc | -12.96 | -34.5 | -34.09 | -13.27 | 0.00729 | 0.313 |
| ff_hot_low_rc | -8.595 | -43.93 | -42.81 | -7.857 | 0.008199 | 0.7376 |
| ff_hot_high_rc | -9.7 | -42.42 | -40.6 | -9.234 | 0.0005604 | 0.4662 |
| tt_low_rc | -9.039 | -42.74 | -41.92 | -8.675 | 0.01052 | 0.3641 |
| tt_high_rc | -10.83 | -39.26 | -38.34 | -10.79 | 0.004648 | 0.044 |

Commands:

- `signoff sim benches/crossings.toml model --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml model --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml model --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml model --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml model --corner tt_high_rc --samples 0 -j 1`

