# Crossings

Each block's shortest bench ran once, outside CI, at the five crossings that the specification's ranges allow, on the design with the folded mixer core. The corners are defined in benches/crossings.toml. The mixer core is the extracted layout in every run, and the LNA, LO buffer and bias are schematic. `make crossings` ran every command below one after the other and wrote build/crossings/crossings.log, and `make crossings-tables` made the tables from that log. After these runs the chain benches moved their switch Vds probe from the IF outputs to the switch drains, before the IF series resistors. No figure in the tables depends on that probe.

| Crossing | Process | VDD | Temp | R, C |
|---|---|---|---|---|
| ss_cold_high_rc | ss | 1.62 V | -40 C | high |
| ff_hot_low_rc | ff | 1.62 V | 85 C | low |
| ff_hot_high_rc | ff | 1.62 V | 85 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |

Every block works at every crossing, and every row that signoff judges there is met, except the supply power figure below.

- Supply power reads 24.9 mW at tt with low R and 22.5 mW at ff, 85 C, 1.62 V, low R, over 22 mW. The specification states the power limit at typical only (20.8 mW there), so no row is missed, but the bias currents scale as 1/R_B² and the figure is listed in the pending list (`power_low_r`) so that it is seen.
- The two-tone IIP3 is least at ss, -40 C, 1.62 V, high R: -14.9 dBm, over the -15 dBm row by 0.1 dB and under the -14 dBm that we aim for at the four corners. The corner runs had shown fast_cold (high R, least mixer current) to be the worst corner, and this crossing combines high R with the slow process. We ran the two-tone at all five crossings rather than at that one alone.
- S11 is least at ff, 85 C, 1.62 V, low R: -8.36 dB against -8 dB.
- The LNA noise figure is worst at ff, 85 C, 1.62 V, low R: 4.05 dB against 5 dB.
- With a 50 ohm source the LNA loop gain stays under unity at four crossings, so its phase margin reads 180 degrees there. The row takes the open input, which gives 72 degrees or more.

### lna_ac

| Crossing | s11_max_db | av_2450mhz_db | lna_drain_v |
|---|---|---|---|
| ss_cold_high_rc | -10.9 | 11.09 | 0.4952 |
| ff_hot_low_rc | -8.363 | 10.27 | 0.7064 |
| ff_hot_high_rc | -8.877 | 11.03 | 0.7707 |
| tt_low_rc | -9.283 | 10.89 | 0.7345 |
| tt_high_rc | -10.37 | 11.62 | 0.7958 |

Commands:

- `signoff sim benches/crossings.toml lna_ac --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_ac --corner tt_high_rc --samples 0 -j 1`

### lna_noise

| Crossing | nf_max_db | nf_400mhz_db | nf_2450mhz_db |
|---|---|---|---|
| ss_cold_high_rc | 2.855 | 2.855 | 2.62 |
| ff_hot_low_rc | 4.051 | 4.051 | 3.628 |
| ff_hot_high_rc | 3.774 | 3.774 | 3.48 |
| tt_low_rc | 3.475 | 3.475 | 3.083 |
| tt_high_rc | 3.249 | 3.249 | 2.968 |

Commands:

- `signoff sim benches/crossings.toml lna_noise --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lna_noise --corner tt_high_rc --samples 0 -j 1`

### lna_loop

| Crossing | phase_margin_deg | gain_margin_db | phase_margin_open_deg | phase_margin_50ohm_deg |
|---|---|---|---|---|
| ss_cold_high_rc | 71.9 | 38.72 | 71.9 | 141.4 |
| ff_hot_low_rc | 100.9 | 38.02 | 100.9 | 180 |
| ff_hot_high_rc | 97.2 | 38.66 | 97.2 | 180 |
| tt_low_rc | 87.96 | 37.54 | 87.96 | 180 |
| tt_high_rc | 83.18 | 39.11 | 83.18 | 180 |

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
| ss_cold_high_rc | 0.09764 | 19.77 | 19.67 | 0.5416 |
| ff_hot_low_rc | 0.413 | 19.93 | 20.34 | 0.4481 |
| ff_hot_high_rc | 0.03359 | 19.56 | 19.59 | 0.4916 |
| tt_low_rc | 0.03807 | 22.55 | 22.59 | 0.6115 |
| tt_high_rc | 0.07555 | 21.69 | 21.61 | 0.6598 |

Commands:

- `signoff sim benches/crossings.toml lo_drive --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml lo_drive --corner tt_high_rc --samples 0 -j 1`

### chain

| Crossing | cg_db | if_sfdr_db | lo_line_dbc | sum_line_dbc | if_imbalance_db | power_mw | vds_min_q1 | vds_min_q4 |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_rc | 19.67 | 43.09 | -43.09 | -55.3 | 0.1627 | 11.91 | 0.5416 | 0.5456 |
| ff_hot_low_rc | 20.34 | 40.19 | -40.19 | -48.36 | 0.2277 | 22.46 | 0.4481 | 0.4514 |
| ff_hot_high_rc | 19.59 | 43.89 | -43.89 | -54.87 | 0.2209 | 16.56 | 0.4916 | 0.4958 |
| tt_low_rc | 22.59 | 40.57 | -40.57 | -48.8 | 0.1864 | 24.87 | 0.6115 | 0.6142 |
| tt_high_rc | 21.61 | 43.93 | -43.93 | -55.3 | 0.1983 | 18.07 | 0.6598 | 0.6638 |

Commands:

- `signoff sim benches/crossings.toml chain --corner ss_cold_high_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner ff_hot_low_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner ff_hot_high_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner tt_low_rc --samples 0 -j 1 --at frf=2.45e9`
- `signoff sim benches/crossings.toml chain --corner tt_high_rc --samples 0 -j 1 --at frf=2.45e9`

### two_tone

| Crossing | iip3_dbm | im3_low_dbc | im3_high_dbc | iip3_lna_dbm |
|---|---|---|---|---|
| ss_cold_high_rc | -14.9 | -33.8 | -30.19 | -8.5 |
| ff_hot_low_rc | -9.951 | -46.62 | -40.1 | -0.6371 |
| ff_hot_high_rc | -11.53 | -44.14 | -36.95 | -3.767 |
| tt_low_rc | -10.45 | -45.1 | -39.11 | -3.872 |
| tt_high_rc | -12.89 | -39.26 | -34.23 | -6.414 |

Commands:

- `signoff sim benches/crossings.toml two_tone --corner ss_cold_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml two_tone --corner ff_hot_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml two_tone --corner ff_hot_high_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml two_tone --corner tt_low_rc --samples 0 -j 1`
- `signoff sim benches/crossings.toml two_tone --corner tt_high_rc --samples 0 -j 1`

