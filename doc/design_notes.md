# Design notes

These notes hold the budgets of the present design as they came out, and each design failure met on the way with its cause and fix. Every figure names the run that made it and whether it comes from the schematic, the extracted core or the model. `signoff run` means `signoff run signoff/copmix.toml` of the final commit, in which the mixer core is the Magic-extracted layout and the LNA, LO buffer and bias are schematic.

## Mixer core

The core is a folded micromixer. Q1 (common gate) and Q2/Q3 (mirror, Q4 as Q3's cascode) drive their own 1.2 kohm drain loads, and each drain reaches one pair of the NMOS quad through a 0.81 pF MIM. Each branch carries 0.42 mA at tt (0.30 to 0.52 mA over the corners), so Q1 to Q4 run in moderate inversion (gm/Id 14 to 21 per volt, Vgs near the threshold), where the stage's intercept rises with current density (Linearity). Each pair commutates the current of its own class A tail, so the class AB input stage's envelope at a two-tone beat never moves the pairs' current and with it their conversion phase. 165 fF MIMs on the common sources halve the pair's phase slope against its current. R_IF is 1.2 kohm with C_IF 1.7 pF, and the IF series resistors R_s (1.1 kohm) make a second pole with the 1 pF output load.

### Bias copy

The beta multiplier sets a reference current, and a quarter-scale copy of the common-gate branch turns it into VB_CG. The copy's Q1c has four R_D segments in series as its drain load, so it runs at Q1's drain-source voltage and DIBL lifts both alike. A five-transistor OTA compares the copy's Q2c with a Q2 diode fed by the reference and drives VB_CG. Its inputs sit near 0.7 V, where an NMOS pair keeps its headroom at slow_cold. VB_CG's 1.9 pF MIM in the mixer is the dominant pole, and the loop has about 90 degrees of margin at a 4 to 7 MHz crossover (a hand-run loop-gain deck on the schematic).

The bench `bias_copy` reads the branch current over the copy's current times the copy ratio from the drops across R_D and the copy's four segments, with the LO at rest.

| Corner | Branch over copy | Run |
|---|---|---|
| tt | 1.000 | `signoff sim signoff/copmix.toml bias_copy`, extracted core |
| slow_cold | 0.955 | same |
| slow_hot | 0.969 | same |
| fast_cold | 1.046 | same |

At the five crossings the extracted core read 0.953 to 1.027 (`make crossings`, doc/crossings.md).

VB_CG is 1.561 V at slow_cold (bias_startup), 59 mV under VDD, so the servo's PMOS load runs in triode there and its loop gain is low. The ratio at slow_cold (0.955) shows that it still holds the branch.

### Tails

The tails are 20/2 devices in five 4 um fingers, in strong inversion, so their gm is a quarter to a fifth of a short tail's at the same current and their channel noise about a quarter. A replica inside the core biases them. A one-finger copy of Q2 with its gate at IN (through 20 kohm and 0.2 pF, so the copy does not rectify the RF) sits under a one-finger copy of Q1 on VB_CG, which holds it at Q2's drain voltage. A 6:18 PMOS mirror, with an NMOS follower between the copies' drain and the mirror gate and 1 pF for 70 degrees of loop margin, pushes the current into a one-finger replica of the tail. The replica's gate reaches the tails through four 51 kohm segments and 6.3 pF (about 120 kHz), which keep both the replica chain's noise and IN's envelope at the beat off the tail gates. Each tail carries 0.76 times the input branch current. A larger share would pull the switches' drains through R_IF into triode at slow_hot, where they keep 0.20 V.

Operating point of the extracted core with the LO at rest (copies of the chain decks run with `op`), and the least tail Vds over the chain's window (chain at 0.4 GHz):

| Corner | Branch current | Tail current | Tail gm | Least tail Vds |
|---|---|---|---|---|
| tt | 419 uA | 317 uA | 1.10 mS | 0.78 V |
| slow_cold | 304 uA | 227 uA | 1.16 mS | 0.82 V |
| slow_hot | 523 uA | 389 uA | 0.99 mS | 0.77 V |
| fast_cold | 317 uA | 241 uA | 1.22 mS | 0.87 V |

### Gate resistance

The extraction carries capacitance only, so gate resistance is an estimate, written beside each device in the cells. Poly is about 48 ohm/sq, a finger contacted at both ends has a twelfth of its strip resistance, and each end's poly contact adds about 152 ohm, halved for two ends. Every finger of the core is contacted at both ends.

| Device | Fingers | R_g (ohm) | gm (mS) | gm R_g | Corner of gm |
|---|---|---|---|---|---|
| Q1, Q4 | 20 x 4/0.15 | 9.1 | 7.38 | 0.067 | slow_hot |
| Q2, Q3 | 20 x 4/0.15 | 9.1 | 7.32 | 0.067 | slow_hot |
| switches | 10 x 4/0.15 | 18.3 | 5.0 (whole tail in one switch) | 0.092 | slow_hot |
| tails | 5 x 4/2 | 16.8 | 1.22 | 0.021 | fast_cold |
| Q2 and Q1 copies | 1 x 4/0.15 | 183 | 0.37 | 0.068 | slow_hot |
| follower | 1 x 4/0.15 | 183 | 0.38 | 0.070 | fast_cold |
| tail replica | 1 x 4/2 | 84 | 0.25 | 0.021 | fast_cold |
| PMOS mirror | 6 and 18 x 4/1 | 15.3, 5.1 | 0.23, 0.71 | 0.004 | slow_hot |

gm is from the extracted core's operating point with the LO at rest (the table above). The switch's gm with the whole tail (389 uA) comes from a single-device run at slow_hot.

### IF filtering across the band

At 0.4 GHz RF the f_RF + f_LO line sits at 0.78 GHz, close to the IF poles. With R_s at 257 ohm (a second pole near 620 MHz) it stood only 22.7 to 26.6 dB under the IF line. R_s is now 1.1 kohm at tt (w 2.85, l 8.5), a pole near 140 MHz with the 1 pF load.

| R_s length | Least IF line over the largest other line at 0.4 GHz | Change of the 20 MHz gain at 2.45 GHz (tt, slow_cold, slow_hot, fast_cold) |
|---|---|---|
| 8 um | 29.82 dB | |
| 8.5 um (kept) | 30.14 dB (slow_cold) | -0.18, -0.13, -0.14, -0.21 dB |
| 9 um | 30.51 dB | -0.19, -0.14, -0.15, -0.23 dB |

Schematic core, chain at 0.4 and 2.45 GHz, against the same circuit with 257 ohm. One resistor cannot give both more margin at 0.4 GHz and less loss at 20 MHz, because res_high_po spreads by about 15 % over the corners. The kept length misses the 0.2 dB aim at fast_cold (high R) by 0.01 dB. The row if_clean_band holds at least 30 dB at 0.4 and 0.9 GHz at every corner.

On the extracted core (`signoff sim signoff/copmix.toml chain --corner tt,slow_cold,slow_hot,fast_cold --at frf=4e8,9e8,2.45e9,3e9`) the least figure at 0.4 GHz is 30.48 dB at slow_cold, and 34.0, 31.5 and 35.8 dB at tt, slow_hot and fast_cold. At 0.9 GHz it is 43.2 dB or more.

## Linearity

The linearity repair is the folded core. The first cut's switch pairs commutated the class AB input stage's current, whose envelope at the 5 MHz beat moved the quad's conversion phase at about 0.087 deg/uA, and the two-tone IIP3 read -17.4 dBm at tt. Eleven attempts on the first cut (wider input devices, capacitance on the common sources, more LO, a gain cut between the LNA and the mixer) either fell short of -14 dBm or cost the noise figure at a crossing. With the class A tails under the pairs the envelope no longer reaches them.

Memory at the beat was the last part. With 5 pF coupling MIMs (a high-pass near 23 MHz with R_D) and a 1 MHz tail-bias low-pass, the envelope still reached the pairs with a phase shift, the two third-order lines differed by 5 to 7 dB and a memoryless cubic read 2.2 to 3.0 dB optimistic. 0.81 pF coupling MIMs (about 160 MHz) and the 120 kHz tail-bias low-pass remove it.

The input stage sets the intercept now. It runs in moderate inversion, where the devices' third-order term is large and shrinks as the current density rises, and the LNA's low output impedance drives IN nearly as a voltage, so the stage's exponential law reaches the branch currents. The constant-gm reference is least at -40 C with high R, so the intercept is least cold. XMp_cg's 18 units set 1.64 times the current density that the input match alone needs. In copies of the extracted-core chain more density raised the intercept at ss, -40 C, 1.62 V, high R up to about 1.7 times, while fast_cold peaked near 1.5 times and fell beyond, so 1.64 balances the two. The tail replica's 6:18 mirror holds the tails near their former current (previous section).

The transistor two-tone runs inside the bench `model` (row iip3_transistors) with tones at 2.450 and 2.455 GHz of -42 dBm each, where the third-order lines rise 3 dB per dB. Near -30 dBm a tone they bend over and the extrapolated intercept reads optimistic, so the bench also prints the slope of the larger line from -48 dBm. In the clean-clone .ci/run of commit 7269b84 the transistors read -10.62, -11.94, -10.43 and -13.17 dBm at tt, slow_cold, slow_hot and fast_cold, with slopes of 2.93 to 3.01, and the model within 0.11 dB of them. With the tones held for 4 us before the window (a copy of the fast_cold two-tone deck of that run, tstart 4 us, tstop 4.2 us) the transistors read -13.19 dBm against -13.17 dBm in the 350 ns run, so the intercept is settled. At the crossings and at -40 C with each process at both ends of the supply the least is -13.54 dBm on the transistors and -14.14 dBm on the model, both at ss, -40 C, 1.62 V, high R (`make crossings`, `make cold-ends`, doc/crossings.md).

## Headroom and operating point

Least Vds over the window at -40 dBm on the extracted core (chain, all corners and frequencies): Q1 0.24 V (slow_hot, 0.4 GHz), switches 0.20 V (slow_hot, 0.9 GHz), tails 0.77 V (slow_hot, 0.4 GHz). Q1's drain load drops 0.49 V at tt and 0.54 V at slow_hot (bias_copy). At fast_cold with the 1.2 Vpp LO the quad gates reach 1.935 V in steady state and 1.98 V in the first 0.2 ns, the LO buffer outputs 1.920 V and the switches' Vgs 0.85 V at most (scratch copy of the lo_drive run folder at fast_cold, extracted core, with the gate nodes saved). No MOSFET sees more than 1.98 V across two terminals.

## Noise

`lna_noise` on the final design (extracted core as the LNA's load): 3.36, 3.02, 3.96 and 2.73 dB at worst at tt, slow_cold, slow_hot and fast_cold, all at 0.4 GHz. M_LNA is about 40 % of the output noise, R_f and the source the rest. M_LNA's gate resistance is an estimated 3 ohm element in the schematic (4 um fingers contacted at both ends).

The bench `cascade_noise` adds the mixer to the LNA by Friis at 2.45 GHz. The mixer's noise figure is a .noise estimate, because ngspice has no periodic noise analysis. The input stage, tails and bias are taken across SA-SB at 2.45 GHz. The switches, IF loads and LO buffer are taken at 20 MHz with the LO at rest and referred to IN by the transient conversion gain, and the switches' share is weighted by the time average of the pair's transconductance over the LO period. That weight is quasi-static. At 2.43 GHz each common source carries its 165 fF MIM, the switch sources and the coupling MIM, so the weighted figure is a lower bound and the at-rest figure an upper bound. The bench's note and the datasheet say so. The switch-pair sweep that sets the weight biases its tail at VBT from the operating point, because the new tails do not sit at IN's level.

In the clean-clone .ci/run of commit 7269b84 `cascade_noise` read 6.20 dB at tt (9.55 dB with the switches at rest). The LNA contributes 2.91 dB with 10.9 dB of available gain, and the mixer 14.5 dB: a noise factor of 1 + 11.2 from the commutated part (input stage, tails and bias) and 15.8 from the IF part (the switches 9.1 weighted and 68.2 at rest, the IF and gate resistors and the LO buffer 6.7), referred through 12.65 dB of conversion gain from IN to the IF. The stretch row (5.5 dB) is not met.

## Power

`chain` at 2.45 GHz on the extracted core: 21.47 mW at tt (limit 22 mW). The LNA is 13.0 mW of it, from the schematic (`make block-power`). At slow_hot it reads 23.5 mW and at the low-R crossings more, because the constant-gm currents scale as 1/R_B². The limit holds at typical, where the specification states it.

## The model

model/copmix.va holds the LNA as an input resistance, a gain and a white input noise source, the cubic y = x + c3i x³ + c3q x² (dx/dt)/ω, a limit for compression, the LO buffer as a tanh limiter, the quad as tanh commutation and the IF as R_IF with C_IF. The bench `model` takes every mixer parameter from runs of the mixer core alone with the bias block at the corner: the transconductance into the switch pairs and the IF admittance from the core with its gates driven at the LO buffer's amplitude, v_switch from a DC sweep of one pair with its tail, and the LO buffer's tanh from four LO transients. The LNA's parameters come from the LNA loaded by the mixer with the LO at rest. The chain's transistor runs serve only the cubic and limit fits (single tone from -50 to -24 dBm for the cubic, on to -10 dBm for the limit) and the comparisons. The cubic is the square term of a fit in the square and the fourth power of the level, because the transistors' gain change bends over the window and a square term alone would average the bend into the small-signal term. The model's two-tone is then read at the transistors' level of -42 dBm a tone, so cg_error_db at -40 dBm is a prediction. The bench also checks the gain at a 200 mVpp LO, where the commutation is soft and an error in v_switch or lo_gain shows. It prints the input P1dB of the transistors and of the model, and the own row p1db_gap holds them within 1 dB. The figures at each corner are in the datasheet from the final run, and the IIP3 against RF frequency with the range over which the model holds to 1 dB is in doc/model_records.md.

Trial of the gain check, run on the model branch before the present tails and R_s were merged (extracted previous core, `signoff sim` of the bench `model` at each corner, then one model parameter changed on each corner's final model and the gain check rerun on a scratch copy):

| cg_error_db | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| 400 mVpp LO, as is | 0.148 | 0.159 | 0.200 | 0.001 |
| 400 mVpp, v_switch doubled | 0.570 | 0.552 | 1.181 | 0.124 |
| 400 mVpp, lo_gain halved | 0.476 | 0.467 | 0.994 | 0.108 |
| 200 mVpp, as is | 0.18 | 0.15 | 0.31 | 0.16 |
| 200 mVpp, v_switch doubled | 1.31 | 1.27 | 2.35 | 0.70 |
| 200 mVpp, lo_gain halved | 1.21 | 1.17 | 2.21 | 0.66 |

At 400 mVpp the quad is hard switched, so a twofold error in the LO half of the model moves the gain by under 1 dB at three corners. The own row model_weak_lo_agreement holds the 200 mVpp check (cg_weak_lo_error_db) within 1 dB. It would catch such an error at three corners, not at fast_cold, and the item stands in the pending list. Three attempts at the gain prediction were made on that core: the steered transconductance and IF resistance (cg_error_db up to 1.59 dB at fast_cold), the same with the IF resistance averaged over 25 steered steps (1.45 dB), and the switching core (0.20 dB at worst, kept). With the quad switching, each LO half period carries the common sources' charge from one drain to the other, which puts the IF resistance about 15 % under the steered value. The model's P1dB was within 0.05 dB of the transistors' at every corner of that run, and the planted tail-bias fault read an intercept gap of 1.34 dB at tt.

## The drawn core

layout/copmix_mixer.py draws the core with klayout.db. Every finger is 4 um and contacted at both ends. Q2 and Q3 form one ABBA row with a dummy at each end. Q1 and Q4 are one 20-finger row each, drawn once and mirrored, in isolated p-wells. Each switch pair is interdigitated in its own well (ABABABABAB in two-finger units, since five units a device cannot form a common centroid in one row), and pair B is the mirror of pair A, so the GP and GN devices are each centred on the axis. The tails are one column of horizontal fingers across the axis, so every finger's centre is on it, with the replica unit at its foot. The tail-bias capacitor is two mirrored halves in the lower corners. The replica block and the interdigitated PMOS mirror sit beside C_SB. tests/test_layout.py builds the GDS and checks the centroids, the mirror images and the balance of the IF-to-LO couplings from the drawn wires.

GP and GN run as mirror trunks 3 um either side of the axis, and both IF trunks go up the axis itself (drain_p on met3, drain_n on met4 above it). The IF buses swap heights between the two pairs and cross over on the axis, and source buses shield them from the gate lines. From Magic's extraction (fF):

| Node | GP | GN | LOP | LON |
|---|---|---|---|---|
| drain_p | 1.786 | 1.797 | 1.185 | 1.185 |
| drain_n | 2.336 | 2.338 | 0.247 | 0.247 |

Before the redraw drain_p coupled 4.34 fF to GP and 1.45 fF to GN, and the LO line at the IF was -42.4 dBc at tt. It is now -73.7 dBc at tt and -68.4 dBc at worst (slow_hot), chain at 2.45 GHz on the extracted core.

`signoff run signoff/copmix_mixer.toml`: SIGNOFF PASS, zero DRC errors in both decks, LVS match, 25784 um², core_conversion_gain 20.6 dB at worst (slow_cold). The extracted core costs about 1.6 dB of gain against the schematic at tt (25.39 against 23.78 dB, chain at 2.45 GHz with and without `--schematic`). Most of it is the wiring and well capacitance on SA and SB (125 fF a node, 38 fF of it to DA or DB through the coupling MIM's overlap).

### Well junctions

Magic has no p-well to deep n-well diode and extracts that junction as 0.12 fF/um² of area overlap with no sidewall. The kit's pw2dn diode at 1 V reverse gives 0.27 fF/um² plus 0.29 fF/um of sidewall. The drawn p-wells are 105.6 um² (42.3 um of edge) for Q1 and Q4 and 123.0 um² (45.0 um) for each switch pair, so about 28 and 32 fF a node are missing at tt. `make well-standin` adds them on IN, MB, SA and SB and reruns the chain at every corner (extracted core otherwise):

| Corner | CG at 2.45 GHz, extracted | with the wells | if_sfdr at 0.4 GHz, with the wells |
|---|---|---|---|
| tt | 23.78 dB | 23.21 dB | 33.9 dB |
| slow_cold | 20.89 dB | 20.07 dB | 30.4 dB |
| slow_hot | 22.91 dB | 22.20 dB | 31.4 dB |
| fast_cold | 24.88 dB | 24.49 dB | 35.7 dB |

Every row that the chain holds (conversion gain, if_clean, if_clean_band, if_imbalance) is still met with the wells added. The pending list keeps the tool gap.

### Compression

The single-tone sweep runs at -50, -44, -36, -30 and -24 dBm for the cubic and at -18, -16, -14 and -10 dBm for the limit. In the clean-clone .ci/run of commit 7269b84 the transistors' 1 dB points lie between -22.3 dBm (fast_cold) and -18.9 dBm (slow_cold), -19.1 dBm at tt, and the model's within 0.05 dB of them. The burst P1dB is set by the tails, since at the knee the pair's RF current reaches about twice the tail's mean. The input stage now delivers about 1.5 times the RF current into the switch pairs while the tails carry about 1.1 times their former current, so the P1dB sits about 4 to 5 dB under that of the previous core (-14.7 dBm at tt, -16.9 dBm at fast_cold). No row of the specification holds the P1dB. Its limit is fitted to that same sweep, so p1db_gap checks that the limit's shape can follow the transistors' knee and predicts nothing; unlike model_agreement and iip3_gap it is not a prediction. A sweep that compresses by less than 1 dB sets no limit: the model keeps its default, the bench prints no P1dB, and the row p1db_gap then has no value and fails.

The P1dB is that of a 250 ns run. Reading the tt run's IF line over windows that start 25 to 100 ns earlier moves the gain by under 0.003 dB up to -24 dBm, but by 0.13 to 0.51 dB at -10 dBm: at large signals the chain has not settled. `make p1db-settled` (run at commit 4c8d401) holds the tone for 4 us, three time constants of the tail-bias low-pass, at tt on the extracted core. The gain at -50 dBm agrees with the 250 ns run within 0.002 dB, but at -16 and -14 dBm it has fallen 5.07 and 10.6 dB (against 2.55 and 4.48 dB in the 250 ns runs of the bench model), and Q1's least Vds is 0.004 V at -16 dBm and below zero at -14 dBm. So the settled P1dB at tt lies under -16 dBm, and the model's limit, fitted to the 250 ns runs, shares the error. The slow node was not found, and the two-tone was not rerun with a long hold (pending item p1db_settling). The planted tail-bias fault, whose low-pass is ten times faster, no longer compresses by 1 dB up to -10 dBm at tt and slow_hot within 250 ns, which shows that the tail bias takes part in the slow change.

## Planted faults

| Fault | Patch | Entry |
|---|---|---|
| R_f with w and l exchanged (801 ohm) | tests/faults/rf_swapped.patch | `spec:s11` |
| the four tail-bias segments 5.2 um long in place of 52, schematic and layout | tests/faults/tail_bias_short.patch | `spec:iip3_gap` |
| one unit of the Q2/Q3 centroid drained into MB | tests/faults/centroid_wiring.patch | `lvs` (copmix_mixer) |

The tail-bias fault is not caught on the present design. In the clean-clone .ci/run of commit 7269b84 the faulted copy read iip3_gap 0.21, 0.50, 0.26 and 0.07 dB at tt, slow_cold, slow_hot and fast_cold (0.07, 0.08, 0.11 and 0.06 dB without the fault), and the transistors' two-tone intercept moved by 0.24 dB or less. The fault was aimed at the model's intercept when the tails had 3.7 to 5.4 times more gm. It moves compression instead: with it the model's P1dB misses the transistors' by 2.03 dB at fast_cold. It stays in, as the pending item copmix:faults:tail_bias_short, so copmix ends SIGNOFF OPEN.

## Design failures

- At 0.26 mA a branch the input stage's two-tone intercept fell under -15 dBm at -40 C (-17.6 dBm at ss, 1.62 V, high R, read at -42 dBm a tone), because the stage runs in moderate inversion and the reference is least cold. The branches now run at 1.64 times that density with the tails held.
- The switch pairs first commutated the class AB stage's current, and its envelope moved their conversion phase (IIP3 -17.4 dBm at tt). The folded core with class A tails fixed it.
- 5 pF coupling MIMs and a 1 MHz tail-bias low-pass let the envelope back in with a phase shift, and the model read 2.2 to 3.0 dB optimistic. 0.81 pF MIMs and a 120 kHz low-pass fixed it.
- The bias copy held Q1c at 0.1 V, and DIBL ran the branch 1.21 to 2.07 times the copy. The copy now runs on a scaled drain load with a servo on VB_CG.
- The 60/0.15 tails carried 8.6 of the mixer's F - 1. Long-channel tails could not be biased from IN's level, so they got their own replica. At L = 1 the kit's noise model cut their noise only 2.1 times, so they are L = 2.
- A tail copy driven straight from IN rectified the RF and took iip3_gap to 1.1 to 1.5 dB. 20 kohm and 0.2 pF at its gate fixed it.
- The replica loop had -11 degrees of margin without the 1 pF on the copies' drain.
- Gate fingers of 10 um contacted at one end gave gm R_g up to 0.81. All core fingers are now 4 um and contacted at both ends.
- With the IF buses at the same heights in both switch pairs, each IF node still leaned to one LO phase (1.99 against 1.52 fF). The buses now swap heights and cross over on the axis.
- A larger LO buffer tail (3.5 mA) put the switches in triode at slow_hot (lo_drive 4.03 dB). It stays at 2.5 mA.
- The start-up pull-up of 20 um length sat in a pfet bin with a negative Pclm at ss. It is 10 um long, and every configuration now runs ngspice's model parameter check.
- The kit's pw2dn diode stalls the transient, so well junctions are plain capacitors in the schematic and the missing part is added back by the stand-in above.
- MIM bottom plates at 10 % put S11 near -4 dB. They are 2 % now, on the driven side.
- L_g of 1 nH left the input capacitive. It is 2 nH.
- With the LO buffer tail mirrored from the beta multiplier, the quad saw 1.82 Vpp at slow_hot and the gain fell 3.2 dB. The tail bias is fed from VDD through a resistor.

## Run times

On the present extracted core the chain transient at 2.45 GHz takes about 60 s of one core (the serial `signoff sim signoff/copmix.toml model --corner tt` of commit a779181 logged 56 to 63 s a chain run). The bench `model` needs about 18 minutes of core time a corner and runs its independent ngspice runs four at a time: 4 min 53 s at tt alone (commit c87df2b). The bench runs two transistor two-tones a corner (-42 and -48 dBm a tone). The faulted copies repeat it at every corner, so it sets most of CI's time: the clean-clone .ci/run of commit 7269b84 took 26 min 49 s on 8 cores (892 s for the rows and 554 s for the faults of copmix) and printed 195.8 CPU-minutes of user and 1.8 of system time for everything that it ran, over the 100 CPU-minutes budgeted for copmix and copmix_mixer. About 9 minutes of the wall time is the faulted copy of the tail-bias fault, which is not caught.
