# Design notes

These notes keep the budgets as they came out at tt and each design failure met on the way, with its cause and fix. Every figure names its run. The sections up to Run times describe the first cut and come from the schematic netlists (no block was drawn then), from `signoff sim signoff/copmix.toml BENCH --corner tt --samples 0` unless a line says otherwise. The sections from Linearity on describe the present design, and say for each figure whether the mixer core was the schematic or the extracted layout.

## Gain at tt, 2.45 GHz

| Term | Plan | Now | Run |
|---|---|---|---|
| LNA voltage gain into the micromixer | about 3 | 4.0 (11.9 dB), 4.1 at 0.4 GHz | `lna_ac` (av_2450mhz_db) |
| Micromixer input resistance | about 130 ohm | about 120 ohm (gm of Q1 and Q2 near 4 mS each) | operating point of the mixer alone with ideal bias, scratch run |
| Branch current | 0.25 mA | 0.2495 mA | scratch transient of the bias with the mixer at tt |
| IF pole | 55 to 70 MHz | 62.4 MHz (930 ohm a side, differential) | `if_pole` |
| Conversion gain | 19 dB | 25.0 dB | `chain`, frf = 2.45 GHz |

The LNA gain came out higher than planned because 7 mA gives about 113 mS of combined nfet and pfet gm. That helps the noise figure and the conversion gain, and it costs compression (below).

Conversion gain at tt, `chain`: 29.0 dB at 0.4 GHz, 28.4 dB at 0.9 GHz, 25.0 dB at 2.45 GHz and 23.5 dB at 3 GHz. The IF line stands 36.7 dB over the largest other line at 2.45 GHz, which is the f_RF + f_LO line. The LO line is 43.3 dB down.

The IF pole from `if_pole` is 62.4 MHz at tt, 76.4 MHz at slow_cold, 76.0 MHz at slow_hot and 50.8 MHz at fast_cold, as the low R and C corners move it.

## Single-tone compression at 2.45 GHz, tt

`make compression` (the chain bench at tt with the source EMF stepped, LO at 400 mVpp), run once.

| Available power (dBm) | -40 | -30 | -25 | -20 | -18 | -17 | -16 | -15 | -10 |
|---|---|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 25.02 | 25.10 | 25.24 | 24.92 | 23.94 | 23.10 | 21.87 | 20.16 | 5.24 |
| Least Vds of Q1 (V) | 0.189 | 0.156 | 0.123 | 0.093 | 0.004 | -0.042 | -0.079 | -0.111 | -0.254 |

The input 1 dB compression point is near -18.2 dBm. Compression starts where Q1 runs out of drain-source voltage, because the LNA output swing at the micromixer input then reaches the switch common source. The class AB input stage itself is not what limits. The model's cubic term will be fitted to this sweep.

## Headroom at tt and slow_cold

In the first cut, the least Vds over the window at -40 dBm, from `chain` at 2.45 GHz: Q1 0.189 V, Q4 0.193 V, switches 0.386 V at tt. With the LO at rest the bias gives Q1 a Vds of 0.117 V at tt.

| Corner | VB_CG needed / made | VB_SW needed / made | Q1 Vds at rest | Branch current |
|---|---|---|---|---|
| tt | 1.395 / 1.390 V | 1.445 / 1.460 V | 0.117 V | 249.5 uA |
| slow_cold | 1.546 / 1.538 V | 1.617 / 1.558 V | 0.060 V | 218 uA |
| slow_hot | 1.424 / 1.416 V | 1.496 / 1.499 V | 0.110 V | 338 uA |
| fast_cold | 1.401 / 1.399 V | 1.428 / 1.433 V | 0.106 V | 183 uA |

"Needed" is the level that gives five times the reference current with Q1 at 0.10 V, found with ideal sources in a scratch run of the mixer. "Made" is from `bias_startup` at each corner. At slow_cold VB_SW would have to sit 3 mV under VDD, so the replica's PMOS drops into triode and the stacks run at 77 and 86 % of their current. The plan's headroom table puts VB_CG and VB_SW at slow_cold near 1.40 and 1.47 V, which is about 0.15 V low for these devices (Vgs of Q2 is 0.75 V there, not 0.70 V). Every row still passes at slow_cold,in the first cut.

The folded core takes Q1 off the switch stack (see Linearity). With its own drain load Q1 keeps 0.46 to 0.73 V over the corners at 2.45 GHz and 0.40 V at the least (slow_hot, 0.4 GHz), from the chain runs of `signoff run signoff/copmix.toml` (extracted core). The tails keep 0.81 V or more and the switches 0.21 V or more at -40 dBm (switch Vds read at their drains, before the IF series resistors). At rest the slow_cold operating point (lna_ac run folder, extracted core) puts Q1's drain at 1.32 V, IN at 0.76 V, the switch sources at 0.80 V and the IF outputs at 1.39 V, and the branch current at tt is about 0.35 mA, 40 % over the bias copy's 0.25 mA, because the copy still holds Q1c at the 0.1 V it had on the switch stack. The rows that this headroom protects (conversion gain, IF cleanliness, IF balance and the two-tone IIP3) hold at slow_cold and at the crossings (doc/crossings.md).

At fast_cold with the 1.2 Vpp LO, the quad gates peak at 2.07 V above VSS, which is across the gate-bias resistors' poly to substrate, and the LO buffer's outputs reach 2.00 V (schematic run of lo_drive). The switches themselves see at most 0.88 V gate to source and DA at most 1.95 V. Poly over field oxide stands far more than 2 V, but the plan's rule that no two terminals of a device see more than 1.98 V is not met across the resistors' body terminal at that LO level. It comes from the LO path, which the linearity repair did not change, and stands in the pending list.

## Noise at tt

`lna_noise` at tt: NF 3.20 dB at 0.4 GHz, 2.93 dB at 0.9 GHz, 2.87 dB at 2.45 GHz. At slow_hot the worst is 3.80 dB at 0.4 GHz. Shares of F - 1 at 2.45 GHz, from the .noise runs of `lna_noise` at tt and slow_hot (the bench prints shares of the output noise, converted here):

| Contributor | tt | slow_hot |
|---|---|---|
| M_LNA | 0.39 | 0.52 |
| R_f | 0.26 | 0.36 |
| current-reuse pfet | 0.145 | 0.18 |
| L_g series loss | 0.093 | 0.11 |
| micromixer | 0.035 | 0.06 |
| gate bias resistors | 0.008 | 0.011 |
| LO buffer and bias | 0.002 or less | 0.002 or less |

F - 1 is 0.94 at tt and 1.25 at slow_hot. Gate resistance is not in the model. With one contact per 4 um finger it would add about 6 ohm and about 0.5 dB. The worst noise figure sits at 0.4 GHz, where flicker noise of M_LNA is 12 % of its share.

## Power at tt

`chain` at 2.45 GHz on the first cut: 19.6 mW with the LO running. With the folded, extracted core, `make block-power` (`signoff sim benches/records.toml block_power --corner tt --samples 0`, each block's VDD through its own 0 V source, LO running, -40 dBm at 2.45 GHz) reads 20.81 mW in all: the LNA 7.24 mA (13.03 mW), the mixer core 1.40 mA (2.51 mW, the branches, drain loads, tails and IF loads), the LO buffer 2.55 mA (4.59 mW) and the bias 0.381 mA (0.69 mW). The total equals `chain`'s power_mw at tt.

## Run times

With the folded, extracted core, .ci/run on a clean clone took 3 min 29 s to 4 min 25 s on 8 cores and 19 to 25 CPU-minutes (three runs). With the bench `model` (4.0 to 4.3 minutes of one core a corner), the cascade noise bench and the model fault, which reruns the model at every corner, it took 12 min 16 s on 8 cores (one run, with three benches of other work running beside it for part of the time).

The chain transient at 2.45 GHz takes 12 to 16 s of one core (three timings) (`time ngspice -b run.sp` in the signoff run folder of `chain` at tt, 2.45 GHz), against a budget of 90 s. A whole `signoff run signoff/copmix.toml` took about 1 minute on 8 cores and 6.2 CPU-minutes.

## Linearity

The first cut's two-tone IIP3 on the transistors was -17.4 dBm at tt with the extracted core (-18.0 slow_cold, -17.1 slow_hot, -19.1 fast_cold), from `signoff run signoff/copmix.toml`, row `iip3_transistors`. Two tones at 2.450 and 2.455 GHz, -30 dBm available each, `two_tone` bench.

### Where the third-order term comes from

Single tone from -50 to -30 dBm at tt on the extracted core, read at 2.45 GHz for the RF nodes and at 20 MHz for the IF (scratch copies of the signoff run folder of `chain` with extra saved nodes):

| Quantity | Gain change | Phase change |
|---|---|---|
| drain current of Q1 | +0.21 dB | +0.48 deg |
| drain current of Q4 | +0.06 dB | +1.53 deg |
| difference of the two | +0.16 dB | +1.13 deg |
| current into switch pair A, B | +0.27, +0.13 dB | +0.91, +2.14 deg |
| voltage at SA, SB | -0.15, -0.35 dB | +1.01, +1.46 deg |
| voltage at IN | -0.05 dB | +0.15 deg |
| differential IF | +0.09 dB | +3.44 deg |

Third-order lines in the two-tone at tt, against the tones, with the phase of the IM3 vector (0 deg is expansion, 90 deg pure AM to PM):

| Quantity | -30 dBm a tone | IIP3 | -36 dBm a tone | IIP3 |
|---|---|---|---|---|
| Q1 current | -33.4 dBc at 20 deg | -13.3 dBm | -43.4 dBc | -14.3 dBm |
| Q4 current | -32.5 dBc at 70 deg | -13.8 dBm | -42.6 dBc | -14.7 dBm |
| Q1 minus Q4 | -32.8 dBc at 43 deg | -13.6 dBm | -42.9 dBc | -14.5 dBm |
| voltage at IN (LNA output) | -45.1 dBc | -7.5 dBm | -56.1 dBc | -8.0 dBm |
| differential IF | -25.2 dBc at 80 deg | -17.4 dBm | -36.0 dBc | -18.0 dBm |

Most of the third-order term arises between the branch currents and the IF, and it is almost pure quadrature. The switch pairs commutate the class AB stage's current, which at -30 dBm a tone swings from 0.03 to 1.0 mA in Q1 and carries an envelope at the 5 MHz beat of about 49 uA. The quad's conversion phase follows its DC current at 0.087 deg a microampere with flat gain (34 deg at 0.10 mA, 51.5 deg at 0.29 mA, 60.7 deg at 0.40 mA, fed with ideal currents), because the hand-over between the switches lags the gate crossing by about 50 ps at 0.1 mA and 25 ps at 0.4 mA. The envelope therefore phase-modulates the IF. Slope times half the envelope predicts -28.9 dBc, and a quad fed by the measured tones plus the envelope alone gives -29.3 dBc. The trial that decided it copied the branch currents into SA and SB from held drains. As they were, the IF read -18.1 dBm, and with the envelope high-passed out at 100 MHz it read -14.3 dBm. Q1 near triode and the mirror branch's phase are second-order (with SA and SB held by ideal sources the branch difference reads -13.3 dBm, against -13.6 dBm in the circuit).

### Attempts

Each attempt was measured by two-tone on the extracted core unless it says scratch. Figures are IIP3 at tt, slow_cold, slow_hot and fast_cold.

| Attempt | IIP3 (dBm) | Other figures | Outcome |
|---|---|---|---|
| 1. Q1 to Q4 twice as wide, R_IF halved, C_IF 46 um | -16.4, -16.8, -, -18.2 | CG 21.5 dB, if_sfdr 30.3 dB and Q1 Vds 0.073 V at slow_cold; NF 4.06 dB at slow_hot | gain went faster than IIP3 came, IF cleanliness at its limit |
| 2. three times as wide | -15.2, -14.8, -, -17.0 | if_sfdr 29.4 dB at slow_cold, S11 -8.3 dB | fails if_clean |
| 3. 165 fF MIMs on SA and SB and the LO buffer tail from 2.5 to 3.5 mA | -15.5, -16.1, -17.2, -17.0 | lo_drive 4.03 dB at slow_hot, power 21.4 mW | the larger LO swing puts the switches in triode at slow_hot, fails lo_drive |
| 4. 165 fF MIMs on SA and SB alone | -16.0, -16.6, -15.9, -17.3 | CG worst 22.0 dB, if_sfdr worst 33.3 dB | kept, short of -14 |
| 5. 101 ohm from the LNA output to the mixer input, outside the feedback loop, R_f 405 ohm, 257 ohm IF series resistors | -13.8, -14.9, -13.3, -14.6 | NF 4.82 dB at slow_hot | met -15 but not -14 |
| 6. attempts 4 and 5 together | -12.2, -13.4, -11.7, -13.0 | NF 4.82 dB at slow_hot and 5.16 dB at the crossing ff, 85 C, 1.62 V, low R | meets -14, fails the noise figure at the crossing |
| 7. as 6 with 50 ohm (two 101 ohm in parallel), R_f 370 ohm | -15.5, -16.5, -15.1, -16.6 | NF 4.21 dB at slow_hot, 4.42 dB at the crossing | short of -14 |
| 8. folded core (below) with tails of 8 fingers, no gain cut, schematic | -11.1, -11.5, -12.8, -13.0 | lo_drive 3.90 dB at slow_hot | the tails copy Q2's larger current, the IF loads drop more and the switches enter triode at the 1.2 Vpp LO |
| 9. as 8 with a diode-connected VB_CG copy and no Rds drop in the VB_SW copy, scratch | -12.6 at tt, -15.2 at fast_cold | lo_drive 0.01 dB | less branch current raises the mixer's input resistance and the LNA's own third-order term |
| 10. as 8 with tails of 4 fingers, schematic | -12.7 at tt, -14.6 at fast_cold | lo_drive 0.07 dB | short at fast_cold |
| 11. as 8 with tails of 6 fingers, extracted (kept) | -11.7, -12.5, -10.6, -13.3 | every row met | kept |

Scratch trials on copies of the extracted netlist at tt (IF IIP3): 150 to 500 fF on SA and SB, -16.0 to -16.3 dBm; 1 and 2 pF, -16.6 and -16.8 dBm with the IF line down to a third; DC sinks of 0.1 to 0.3 mA on SA and SB, -17.4 to -18.8 dBm; LO 1.5 to 3 times, -16.2 to -16.6 dBm; switches twice as wide, -16.9 dBm; both, -15.7 dBm; NMOS varactors on SA and SB, -15.6 to -16.0 dBm; a series resistor inside the LNA's loop, 135 ohm, met -14 at tt but took S11 to -7.5 dB at fast_cold, because the feedback then samples after the resistor and raises the input resistance to 85 - j48 ohm; an LNA current 14 % higher, NF 0.1 dB lower but 0.8 dB more gain into the mixer, so no net gain.

A cut of the RF current into the mixer returns nearly a dB of IIP3 for each dB of cut, because the mixer's third-order term grows as the cube of that current, and it costs about 0.15 dB of noise figure for each dB. The -14 dBm target needs about 4 dB of cut at the worst corner, which takes the noise figure over its limit at the fast, hot, low-supply, low-R crossing. So the cure went to the cause.

### The folded core

Q1 and Q4 now drive their own 1.2 kohm drain loads (DA and DB) and reach the switch pairs through coupling MIMs, first 5 pF (13 ohm at 2.45 GHz) and now 0.81 pF (see Memory at the beat). Each switch pair runs on a class A tail, a 6-finger copy of Q2 whose gate sits at IN's DC level through a low-pass, first 50 kohm and 3.2 pF, now four 51 kohm segments and 6.3 pF. The switches then commutate a current that the envelope does not move, and the 165 fF MIMs on SA and SB stay. Q1's drain no longer sits on the switches' common source, so it keeps about 0.5 V at slow_cold (0.06 V before), and the 0.1 V that the stack was short there is found. The gain cut into the mixer was taken out again and R_f is back at 330 ohm. Power at tt rose from 19.57 to 20.81 mW, for the tails.

Figures of the first folded core (5 pF coupling MIMs, 1 MHz tail bias), `signoff run signoff/copmix.toml` with the extracted core:

| Corner | IIP3 (dBm) | IM3 low, high (dBc) | LNA output alone (dBm) | CG at 2.45 GHz (dB) | least Vds of Q1 at 2.45 / 0.4 GHz (V) |
|---|---|---|---|---|---|
| tt | -11.74 | -42.2, -36.5 | -5.4 | 22.24 | 0.640 / 0.558 |
| slow_cold | -12.51 | -40.2, -35.0 | -6.8 | 20.91 | 0.516 / 0.458 |
| slow_hot | -10.63 | -44.4, -38.7 | -3.5 | 21.18 | 0.462 / 0.414 |
| fast_cold | -13.31 | -40.5, -33.4 | -7.7 | 26.33 | 0.736 / 0.620 |

The two third-order lines of that core differed by 5 to 7 dB, and the intercept is taken from the larger. The tails' gate low-pass (about 1 MHz, 160 ns) is not the cause alone. In the two-tone at tt the tail gate moves by about 1.4 mV peak to peak at the beat and drifts 2.5 mV over the first 350 ns, because the LO shifts IN's mean a little from the rest state. With the gate held by an ideal source at its rest level (a scratch copy of the signoff run folder), the intercept moves from -11.7 to -11.2 dBm and the lines still differ by 5.6 dB. The difference was traced later to two paths together (Memory at the beat). The 20 MHz IF also leaks into the tails through that low-pass, and most of the IF imbalance comes that way: 0.27 dB at worst, 0.001 dB with the tail gate held (a scratch run on the schematic core).

Two-tone at tt (extracted core), `signoff sim signoff/copmix.toml two_tone --corner tt --samples 0 [--at vs=0.01]`:

| Tone level | IF IM3 low, high | IF IIP3 | IM3 at the LNA output | LNA output IIP3 |
|---|---|---|---|---|
| -36 dBm | -51.4, -47.3 dBc | -12.4 dBm | -60.4 dBc | -5.8 dBm |
| -30 dBm | -42.2, -36.5 dBc | -11.7 dBm | -49.1 dBc | -5.4 dBm |

Single tone at tt and 2.45 GHz, extracted core, `signoff sim signoff/copmix.toml chain --corner tt --samples 0 --at vs=0.002,0.006325,0.02,0.03557,0.06325,0.1125,0.2` (the same run covers 0.4, 0.9 and 3 GHz):

| Available power (dBm) | -50 | -40 | -30 | -25 | -20 | -15 | -10 |
|---|---|---|---|---|---|---|---|
| Conversion gain (dB) | 22.24 | 22.24 | 22.24 | 22.22 | 22.01 | 19.79 | 8.90 |
| IF phase (deg) | 50.68 | 50.73 | 51.17 | 52.11 | 54.32 | 60.81 | 76.86 |
| Least Vds of Q1 (V) | 0.649 | 0.640 | 0.595 | 0.519 | 0.332 | -0.026 | -0.123 |

From -40 to -30 dBm the IF phase now moves 0.44 degrees (3.0 before) and the gain moves under 0.01 dB. The input 1 dB compression point is near -16 dBm, where Q1 runs out of drain voltage on the large LNA swing.

The LNA noise figure with M_LNA's estimated gate resistance (3 ohm, about 4.5 % of the output noise) is 3.94 dB at worst (slow_hot, 0.4 GHz) and 4.05 dB at the worst crossing, from `signoff run` and doc/crossings.md. S11 is -8.85 dB at worst (fast_cold), less margin than the first cut's -10.2 dB, because the larger branch current lowers the mixer's input resistance.

Figures of the present core (0.81 pF coupling MIMs, 120 kHz tail bias), `signoff run signoff/copmix.toml` with the extracted core. IIP3 and the lines are the transistor two-tone inside the bench `model`.

| Corner | IIP3 (dBm) | IM3 low, high (dBc) | CG at 2.45 GHz (dB) | least Vds of Q1 at 2.45 / 0.4 GHz (V) | least Vds of the switches, tails (V) |
|---|---|---|---|---|---|
| tt | -10.01 | -40.8, -40.0 | 22.25 | 0.637 / 0.551 | 0.270, 0.810 |
| slow_cold | -11.11 | -38.4, -37.8 | 20.86 | 0.513 / 0.451 | 0.268, 0.823 |
| slow_hot | -9.31 | -42.1, -41.4 | 21.15 | 0.459 / 0.403 | 0.208, 0.811 |
| fast_cold | -11.67 | -38.1, -36.7 | 26.31 | 0.731 / 0.613 | 0.247, 0.807 |

The slower tail bias also keeps the 20 MHz IF out of the tails, so the IF imbalance fell from 0.27 to 0.054 dB at worst (fast_cold) and the mismatch run's mean plus three sigma from 0.53 to 0.26 dB. The IF line stands 40.0 dB over the largest other line at 2.45 GHz (slow_cold) and 22.7 to 26.6 dB at 0.4 GHz, where the f_RF + f_LO line is close. No row judges IF cleanliness at 0.4 GHz, and the first folded core read the same there.

### Memory at the beat

A memoryless cubic fitted to a single tone predicts both third-order lines of a two-tone at the same level, and equal. With the 5 pF coupling MIMs and the 1 MHz tail-bias low-pass the lines differed by 5 to 7 dB and the larger one sat 5 dB over that prediction at tt, so the model could not agree with the transistors. Two paths let the 5 MHz envelope of the class AB input stage back into the switch pairs with a phase shift:

- The coupling MIM against the 1.2 kohm drain load is a high-pass near 23 MHz, so about a fifth of Q1's envelope current reached the switch pair, 78 deg ahead.
- IN's DC level follows the envelope, because Q2 is a diode on a class AB current, and the tail-bias low-pass passed about a fifth of it to the tail gates, 79 deg behind.

Each path alone left the other in place, which is why holding the tail gate with the 5 pF MIMs fitted moved the lines little. Trials on copies of the tt run folder of the two-tone bench of the last `signoff run signoff/copmix.toml` on the first folded core (the bench `two_tone`, since folded into `model`), so extracted core, -30 dBm a tone, run by hand with ngspice after the device sizes were edited in the extracted netlist (IIP3 from `python3 -m copmix.post two_tone` of that time):

| Change | IM3 low, high (dBc) | IIP3 (dBm) | IF tone (mV) |
|---|---|---|---|
| as drawn, C_c 50x50 | -42.2, -36.5 | -11.7 | 127.3 |
| C_c 100x100 | -35.0, -32.2 | -13.9 | 129.4 |
| C_c 35x35 | -42.1, -38.1 | -10.9 | 126.1 |
| C_c 25x25 | -41.6, -38.9 | -10.5 | 124.2 |
| C_c 20x20 | -41.3, -39.2 | -10.4 | 122.4 |
| C_c 15x15 | -41.1, -39.4 | -10.3 | 119.3 |
| C_c 50x50, C_CG 60x60 | -42.0, -36.7 | -11.7 | 128.0 |
| C_c 20x20, tail gate held by 10 nF | -41.3, -40.4 | -9.8 | |
| C_c 20x20, switch gate-bias resistors a tenth | -41.2, -39.1 | -10.5 | |
| C_c 20x20, VB_LNA, VB_CG, VB_SW and VB_TAIL held by 10 nF each | -41.6, -39.1 | -10.5 | |
| C_c 20x20, R_bt and C_bt each twice (RC four times) | -41.1, -39.9 | -10.1 | |
| C_c 20x20, R_bt three times, C_bt 70x70 (RC nine times) | -41.2, -40.2 | -9.9 | 122.8 |
| C_c 20x20, four R_bt segments, C_bt 56x56 (kept) | -41.2, -40.1 | -9.9 | |

The single tone at -50 and -30 dBm, on copies of the `chain` run folders at 2.45 GHz of the same signoff run with the same edits (and the two-tone copies of each corner), gives the prediction of a memoryless cubic, computed by hand from the IF line's gain and phase. The gap to the larger two-tone line is what the model's intercept row would see (extracted core, scratch runs):

| Corner | Core | Single tone, -50 to -30 dBm | Memoryless prediction | Two-tone, larger line | Gap |
|---|---|---|---|---|---|
| tt | C_c 50x50, 1 MHz tail bias | +0.002 dB, +0.484 deg | -41.5 dBc, -9.3 dBm | -36.5 dBc, -11.7 dBm | 2.5 dB |
| tt | C_c 20x20, 1 MHz tail bias | +0.004 dB, +0.478 deg | -41.6 dBc, -9.2 dBm | -39.2 dBc, -10.4 dBm | 1.2 dB |
| tt | kept | +0.016 dB, +0.561 deg | -40.0 dBc, -10.0 dBm | -40.1 dBc, -10.0 dBm | 0.0 dB |
| slow_cold | C_c 20x20, 1 MHz tail bias | +0.030 dB, +0.693 deg | -38.0 dBc, -11.0 dBm | -37.1 dBc, -11.5 dBm | 0.5 dB |
| slow_cold | C_c 20x20, RC nine times | +0.048 dB, +0.769 deg | -36.7 dBc, -11.6 dBm | -37.8 dBc, -11.1 dBm | 0.6 dB |
| slow_hot | C_c 20x20, 1 MHz tail bias | -0.015 dB, +0.369 deg | -43.5 dBc, -8.2 dBm | -41.1 dBc, -9.5 dBm | 1.2 dB |
| slow_hot | C_c 20x20, RC nine times | -0.008 dB, +0.446 deg | -42.1 dBc, -8.9 dBm | -41.8 dBc, -9.1 dBm | 0.2 dB |
| fast_cold | C_c 20x20, 1 MHz tail bias | -0.023 dB, +0.686 deg | -38.2 dBc, -10.9 dBm | -35.1 dBc, -12.5 dBm | 1.6 dB |
| fast_cold | kept | -0.019 dB, +0.891 deg | -36.1 dBc, -12.0 dBm | -36.0 dBc, -12.0 dBm | 0.0 dB |

The kept core has 20x20 coupling MIMs (0.81 pF, corner near 160 MHz) and a tail bias of four 51 kohm segments in series with 6.3 pF (near 120 kHz). Note that the tail-bias time constant (1.3 us) is long against the benches' 350 ns, so in every transient the tail gates stay at their operating-point level, as the single tone and the two-tone both see it. The smaller coupling MIMs cost 1.2 dB of gain at 0.4 GHz at slow_cold (24.4 dB) and under 0.1 dB at 2.45 GHz, where the smaller extracted overlap on SA and SB (118 fF, 334 fF before) makes up for them. The core grew from 24053 to 25880 um².

## The model

model/copmix.va (module `copmix_model`, compiled by `make model` with OpenVAF into build/model/copmix.osdi) holds the LNA as an input resistance, a voltage gain into the mixer and a white input-referred noise source, the third-order term y = x + c3i x³ + c3q x² (dx/dt)/ω at the mixer input, the LO buffer as a tanh limiter, the quad as tanh commutation and the IF as R_IF in parallel with C_IF on each side. The bench `model` (`python3 -m copmix.model`) finds every parameter at its corner from block runs of the transistors, in this order:

- the operating point, the LNA's AC gain, input impedance and .noise at 2.45 GHz with the LO at rest, and the IF impedance sweep (R_IF, C_IF);
- a DC sweep of one switch pair with its tail at the chain's rest point (v_switch), and four short LO transients from 0.2 to 1.6 Vpp with the RF at rest, which set the buffer's tanh (lo_limit, lo_gain);
- a single tone of the whole chain at -50, -44, -36, -30 and -24 dBm. The mixer gain is the IF line over the LNA output line at -50 dBm, and the cubic is a least-squares fit of the complex IF gain, relative to -50 dBm, against the amplitude squared. The window ends at -24 dBm, because two tones of -30 dBm peak like one of -24 dBm, and -24 dBm is 8 dB under the input 1 dB compression point;
- the transistor two-tone (the deck text of benches/two_tone.sp, -30 dBm a tone) and a transistor run at -40 dBm that the fit does not use.

Then it simulates the model's two-tone with the same window and intercept code, and its conversion gain at -40 dBm. Note that cg_error_db compares the LNA's small-signal gain and match with the LO at rest, composed with the mixer gain from the -50 dBm run, against the -40 dBm run. It shows that the model composes its blocks as the chain does, and is not an independent prediction of the mixer's gain. One corner takes 4.0 to 4.3 minutes of one core.

`signoff sim signoff/copmix.toml model --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 4` (extracted core):

| Corner | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Gap (dB) | Transistor IM3 low, high (dBc) | Model IM3 low, high (dBc) | c3i, c3q (1/V²) | CG model, transistors (dB) |
|---|---|---|---|---|---|---|---|
| tt | -9.84 | -10.01 | 0.17 | -40.8, -40.0 | -40.3, -41.0 | 0.34, 26.0 | 22.240, 22.248 |
| slow_cold | -11.05 | -11.11 | 0.06 | -38.4, -37.8 | -37.9, -38.3 | 3.26, 39.3 | 20.845, 20.855 |
| slow_hot | -9.04 | -9.31 | 0.27 | -42.1, -41.4 | -41.9, -42.4 | -1.91, 23.2 | 21.135, 21.145 |
| fast_cold | -11.41 | -11.67 | 0.26 | -38.1, -36.7 | -37.2, -37.9 | -4.14, 34.8 | 26.298, 26.307 |

The quadrature part is 10 to 70 times the in-phase part, as the single tone showed. The model's two lines differ by 0.5 to 0.8 dB only through the IF pole, which sits under the upper line at 30 MHz. The model's LNA noise figure from its own .noise equals the block run's (3.01 dB at tt).

### Attempts at the first folded core

With the 5 pF coupling MIMs and the 1 MHz tail bias, `signoff sim signoff/copmix.toml model --corner C --samples 0 -j 1` at each corner (extracted core) read a gap of 2.72, 2.17, 2.27 and 2.99 dB at tt, slow_cold, slow_hot and fast_cold, the model 2.2 to 3.0 dB optimistic. The fit window and method were not moved. Three attempts were made on that core, at tt, each a model variant run with ngspice in a scratch copy of the tt run folder of that bench (the scratch files were not kept):

| Attempt | Model IIP3 (dBm) | Gap (dB) |
|---|---|---|
| 1. a memoryless fifth-order term fitted to the same window | -8.92 | 2.82 |
| 2. the cubic plus a high-pass envelope term, hp(2x²) (cmi x + cmq (dx/dt)/ω) with a 12 ns time constant, identified from a transistor two-tone 10 MHz apart | -11.26 | 0.48 |
| 3. as 2, identified from two-tones 2.5 and 10 MHz apart | -11.36 | 0.38 |

The envelope term of attempts 2 and 3 showed the cause (a term at the beat behind a high-pass, about 55 deg at 5 MHz, that one tone cannot see), but it needed extra transistor two-tones in the bench and was not kept. The cause was removed in the circuit instead (Memory at the beat, under Linearity), and the plain cubic now agrees.

### Records

`make records` runs the model at tt outside CI and writes doc/model_records.md (generated by python/copmix/records.py): IIP3 against RF frequency from 0.4 to 2.5 GHz, each frequency with its own block runs, fit and transistor two-tone, IIP3 against tone spacing from 1 to 20 MHz, and conversion gain against LO drive from 0.2 to 1.6 Vpp.

From 0.9 to 2.5 GHz the model's intercept lies 0.16 to 0.45 dB over the transistors'. At 0.4 GHz it lies 2.28 dB over (-5.33 against -7.61 dBm), and the transistors' lines differ by 4.7 dB there (-49.5 and -44.8 dBc), so some memory at the beat remains at the lowest frequency, where the third-order term is smallest. No row holds IIP3 away from 2.45 GHz, and the model's intercept at 0.4 GHz must be read with that gap. Conversion gain against LO drive agrees within 0.1 dB from 0.4 to 1.6 Vpp and is 0.39 dB high at 0.2 Vpp, where the buffer's tanh no longer limits.

## Cascade noise figure

The bench `cascade_noise` (`python3 -m copmix.cascade`, about 33 s at tt) adds the mixer to the LNA by the Friis formula at 2.45 GHz, F = F_LNA + (F_mix - 1)/G_A. The LNA's output impedance and available gain come from the LNA alone with 50 ohm at its input, because Friis needs what the LNA presents to the mixer. Its noise figure is taken with the mixer as its load and counts the LNA's and the bias block's noise only. The mixer's noise figure, for a source equal to the LNA's output impedance, is a .noise estimate, because ngspice has no periodic noise analysis:

- the input stage, tails and bias, from .noise at 2.45 GHz across SA to SB (the tails inject at SA and SB, so DA to DB would miss them);
- the switches, IF loads, gate-bias resistors and LO buffer, from .noise at the 20 MHz IF with the LO at rest, referred to the mixer input through the conversion gain from IN to the IF of a short transient (10.7 dB at tt). With both switches of a pair half on, this is an upper bound;
- the switches' share of that IF noise is then weighted by the time average, over one LO period, of the pair's small-signal transconductance G = gm1 gm2/(gm1 + gm2), over G at rest, as in the cyclostationary analysis of switching pairs ("Noise in Current-Commutating CMOS Mixers", IEEE JSSC, June 1999). G against the differential gate voltage comes from a DC sweep of one pair with its tail (the tail current times the slope of the current share), and the gate drive from the LO-buffer transient (0.60 V peak differential at tt). The weight is 0.123 at tt. A check with ngspice's gm of each switch gave 0.1231 against 0.1226. Taken from the slope of the difference current instead, the weight read 0.163, because the tail's output conductance stays in that slope once one switch is off;
- the channel noise is white and the switching quasi-static, the IF loads, gate resistors and LO buffer are not weighted, the image band carries the same noise as the signal band (double sideband), and noise folded from the LO's odd harmonics and the switches' flicker noise are left out.

`signoff run signoff/copmix.toml`, row cascade_noise_figure, extracted core:

| Figure | Value |
|---|---|
| LNA noise figure | 2.91 dB |
| LNA available gain | 10.86 dB |
| LNA output impedance | 31.1 - j18.6 ohm |
| mixer noise factor | 1 + 17.6 (input stage, tails, bias) + 11.1 (switches, weighted) + 5.1 (rest of the IF part) |
| mixer noise figure (estimate) | 15.4 dB, 20.6 dB with the switches at rest |
| cascade, double sideband | 6.74 dB, 10.50 dB with the switches at rest |
| cascade, single sideband (printed as a note) | 9.75 dB |

The stretch row cascade_noise_figure (5.5 dB) is not met. The LNA with the input stage, tails and bias alone gives 5.31 dB, the same on the whole chain across SA and SB as by Friis (the bench fails if the two differ by more than 0.2 dB), so the switches and the rest of the IF part would have to add under about 1.9 to the mixer's noise factor, against 16.2 now. With the mixer as it is, the row needs about 21 (13.3 dB) of LNA available gain, 2.4 dB more than now, which on the trend of the linearity attempts would cost about as much IIP3, or else a quieter input stage. No design attempt was made on this stretch row.

## LNA S-parameters

`make sparams` (`signoff sim benches/records.toml sparams --corner tt --samples 0`) writes build/sparams/lna_two_port.s2p (the LNA alone between 50 ohm ports, 0.1 to 10 GHz) and copmix_input.s1p (the input with the mixer as the LNA's load), read with scikit-rf. S11 with the mixer is -10.25, -13.84, -13.28 and -13.28 dB at 0.4, 0.9, 2.45 and 2.5 GHz, the same as `lna_ac` at tt. The LNA alone at 2.45 GHz has S11 -11.4 dB, S21 10.4 dB, S12 -19.4 dB and S22 -9.9 dB. The Rollett factor K is 1.23 at 0.4 GHz, 1.32 at 2.45 GHz and 1.76 at 10 GHz, and |Delta| stays under 0.69. Below 0.17 GHz K falls under 1 (0.61 at 0.1 GHz, |Delta| 0.07), so the LNA alone is only conditionally stable there, under the band. The loop benches, with the 50 ohm source and with the input open, show 69 deg or more of phase margin at every corner and crossing.

## The drawn mixer core

layout/copmix_mixer.py draws copmix_mixer with klayout.db (`make gds`, `make png` for doc/copmix_mixer_layout.png, which is generated and committed with its generator layout/plot_layout.py). Q2 and Q3 form an ABBA common centroid with a dummy at each end, the tails T_A and T_B an ABBA pair above it in the substrate, Q1 and Q4 sit mirror-symmetric in their own isolated p-wells, and each switch pair is interdigitated in its own well. R_IF, C_IF, the LO capacitors, the gate-bias resistors, the drain loads and the coupling MIMs are mirror pairs about the axis. The deep n-well rings are tied to VDD and only VSS taps the substrate. The four tail-bias segments stand side by side, joined by met1 straps alternately at top and bottom. `signoff run signoff/copmix_mixer.toml` gives zero DRC errors in the KLayout and Magic decks, an LVS match (32 devices, 9 ports), 25880 um² and core_conversion_gain of 22.25, 20.86, 21.15 and 26.31 dB at tt, slow_cold, slow_hot and fast_cold (limit 14). The first folded core had 29 devices and 24053 um².

The schematic core lost its wire loads and plain capacitors once drawn. What the capacitance-only extraction carries, summed from build/signoff/copmix_mixer/netlists/copmix_mixer.spice (fF):

| Node | Total | Main parts |
|---|---|---|
| SA, SB | 118 (334 with 5 pF coupling MIMs) | to DA or DB 39, to VSS 37, to VDD 17.5 |
| DA, DB | 62 (248) | to SA or SB 39, to IN or MB 16, to VSS 4 |
| IN | 66 | to VSS 25, to VDD 17, to DA 16 |
| VBT | 297 (165) | to VSS 291 |
| IF drains (before R_s) | 114 | to VSS 85 |

- The p-well to deep n-well junction is there, as Magic's overlap term of 0.12 fF/um², on the nodes that tie the wells (IN for Q1, MB for Q4, SA and SB for the switch pairs). Each well has about 100 um² over deep n-well, about 12 fF, and with the wiring the capacitance to VDD is 16 to 18 fF a node. The first cut's schematic had 35 to 40 fF there, taken from the kit diode at 1 V reverse. The extracted figures are therefore lower than the schematic's.
- The MIM bottom plates are there. The 5 pF coupling MIMs put about 40 fF of bottom plate on SA and SB (most of their 71 fF to VSS then), and the LO capacitors put 10.5 fF on LOP and LON.
- Magic also adds met4 over met3 at 0.084 fF/um² over every MIM, about 4.4 % of each, which was the 221 fF from DA to SA with the 5 pF coupling MIMs (39 fF now), is most of VBT's load and is the 45 fF from each LO input to its gate. The MIM model should already hold that overlap, so these figures are somewhat pessimistic. It is in the kit's extraction deck and we left it.
- The extracted core costs about 1.9 dB of conversion gain against the schematic at tt and raises the LO line at the IF from -58.7 to -42.5 dBc, so the IF line stands 42.5 dB over the largest spur at tt (40.2 dB at slow_cold, limit 30).

## Checks made once

- S11 with the LO running: the chain transient at tt and 2.45 GHz (before C_IF was raised to 1.7 pF, which does not touch the input), with the RF source voltage and current saved and read by FFT, gives Z_in = 46.6 - j19.3 ohm and S11 = -14.0 dB. `lna_ac` with the LO at rest gives -14.3 dB at 2.45 GHz, so the rest state that the AC and noise benches see is a fair stand-in.
- The planned R_f fault (w and l exchanged, 801 ohm) was run on a scratch copy of the LNA. It trips S11 at every corner: -6.2, -7.3, -6.6 and -5.6 dB at tt, slow_cold, slow_hot and fast_cold. It is now the `[[fault]]` entry rf_swapped.
- The five crossings (ss -40 C 1.62 V high R; ff 85 C 1.62 V low and high R; tt low and high R) were run for `bias_startup` alone, in a scratch folder with the signoff deck and the kit's corner files swapped, after the start-up fix below. The bias starts at each, with iref from 34.9 to 69.0 uA and settling at most 94.3 us. The later crossing runs of every block's bench are in doc/crossings.md.

## Planted faults

Each fault was run on a patched copy before its entry named a row.

| Fault | Patch | Trial | Entry |
|---|---|---|---|
| R_f with w and l exchanged (801 ohm) | tests/faults/rf_swapped.patch | S11 -6.2, -7.3, -6.6, -5.6 dB (scratch copy of the LNA) | `spec:s11` in signoff/copmix.toml |
| one unit of the Q2/Q3 centroid wired to the other drain | tests/faults/centroid_wiring.patch | LVS mismatch (Xin/XQ2 w=60 against 80) | `lvs` in signoff/copmix_mixer.toml |
| R_IF entered 50 % high (l=5.85), schematic and layout | not kept | `signoff sim signoff/copmix.toml model` at the four corners on a patched clone: iip3 -12.78 dBm, model_agreement 0.009 dB, iip3_gap 0.38 dB at worst, no row tripped | none, because it trips no row of the model |
| the four tail-bias segments entered 5.2 um long in place of 52, schematic and layout | tests/faults/tail_bias_short.patch | the same run: iip3_gap 1.03 to 1.71 dB (worst at fast_cold), iip3 -10.39 dBm and iip3_transistors -12.10 dBm at worst, both still met | `spec:iip3_gap` in signoff/copmix.toml |

R_IF was the slip that the plan named. With the higher load the IF swing and the quad's phase slope grow together, so the model follows the transistors and the intercept falls only to -12.8 dBm. The tail-bias slip puts the corner of the tail-bias low-pass near 1.2 MHz, so the envelope at the beat reaches the tails again and the single-tone fit misses the two-tone by more than 1 dB.

## Design failures

- The first folded core's third-order lines differed by 5 to 7 dB, and the model's memoryless cubic read 2.2 to 3.0 dB optimistic against them. The 5 pF coupling MIMs and the 1 MHz tail-bias low-pass both passed the class AB stage's 5 MHz envelope into the switch pairs with a phase shift. 0.81 pF coupling MIMs and a 120 kHz tail bias remove it (Memory at the beat).
- The first cut's two-tone IIP3 was -17.4 dBm at tt, because the switch pairs commutated the class AB stage's current and its envelope moved their conversion phase. The folded core with class A tails under the switches repairs it (see Linearity).
- A larger LO buffer tail (3.5 mA) lowered the quad's phase slope but put the switches in triode at the 1.2 Vpp LO at slow_hot, and lo_drive read 4.03 dB. The tail stays at 2.5 mA.
- A 101 ohm cut between the LNA and the mixer met -14 dBm but took the noise figure to 5.16 dB at the crossing ff, 85 C, 1.62 V, low R. Inside the LNA's loop a cut took S11 to -7.5 dB at fast_cold instead. It was removed once the folded core carried the linearity.
- Tails of eight fingers copied Q2's larger current once Q1 left triode, and the IF loads dropped enough to put the switches in triode at slow_hot (lo_drive 3.90 dB). They are six fingers now.

- The start-up pull-up was a pfet 0.42 um by 20 um. At ss its model bin has a negative Pclm, which BSIM4 rejects as fatal, but signoff runs ngspice with `ng_nomodcheck` and the device simulated without a word. We found it by running a bench by hand. The pull-up is now 10 um long, which passes the check at every corner, and `make modcheck` (part of `make test`) reruns the whole chain's AC bench at each corner with the model check on.
- With the shorter pull-up, its 1.9 uA was more than the sense device (1 um by 0.5 um) could sink at fast_cold. The kick node sat at 0.72 V, the kick device leaked 2.2 uA into pgate and iref rose 12 %. The sense device is now 4 um wide, and the kick node rests under 15 mV at every corner.

- The IF pole first sat at 84 MHz, because the switch drains pull the IF load from 1.2 kohm down to about 930 ohm a side. C_IF went from 1 pF to 1.7 pF, which puts it at 62 MHz and takes the f_RF + f_LO line from 34.3 to 36.7 dB under the IF line at tt.

- The kit's p-well to deep n-well diode (`diode_pw2dn`) stalls the transient at the first step ("timestep too small"). We model each isolated p-well junction as a fixed capacitor taken from the kit diode at 1 V reverse (35 to 40 fF).
- MIM bottom plates at 10 % of the value put 2 pF across the LNA input and S11 near -4 dB at 2.5 GHz. The kit's own extraction rules give met3 to substrate near 0.8 % of the MIM value, so every MIM now carries 2 %, on its bottom-plate node.
- Two MIMs had their bottom-plate capacitance on the top-plate node (the LO coupling capacitors and the LNA's C_c). The kit's cap_mim_m3_1 has the top plate first, and each instance now puts its bottom plate on the driven side.
- L_g of 1 nH left the input capacitive (-j17 ohm) at 2.45 GHz, because the gate node holds about 0.9 pF of gates, Miller capacitance and bottom plates. L_g is now 2 nH, which still only cancels that reactance rather than resonating the gate.
- M_LNA at 280 um drew 6.6 mA, because its Vds (0.77 V) sits below the replica's. It is now 296 um for 7.2 mA.
- Drain and source perimeters left out the gate edge, while the kit sets permod = 1. Every device now gives the full perimeter.
- The bias start-up device first joined pgate to ngate, and at slow_cold both settled near 0.58 V with almost no current. A kick device now pulls pgate to VSS while ngate is low.
- The mixer branch was starved at slow_cold (191 uA) with narrow PMOS mirror fingers. Wider PMOS devices raised it to 218 uA.
- With the LO buffer tail mirrored from the beta multiplier, the tail rose 1.4 times at slow_hot, the quad gates saw 1.82 Vpp at a 1.2 Vpp LO, and the gain fell 3.2 dB. The tail bias is now fed from VDD through a resistor, which holds the tail at 2.3 to 2.7 mA.
- The LO buffer first fell short of 1.2 Vpp at the quad gates. A cross-coupled load made it worse. A longer pair (0.18 um) with its body tied to the tail, and the smaller quad bottom plates, brought tt to 1.20 Vpp.
- In the noise bench, `meas` does not read noise plots, and a save list without `onoise_total` shifts the plot numbering. The noise figure is computed in the AC plot, and both noise vectors are saved.
- A resistor's `temp=` did not set its noise temperature. The source resistor is `noisy=0`, and the 290 K source term is added from the transfer of an AC run.
