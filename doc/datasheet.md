# Copmix datasheet

Copmix is a wideband receiver front end on SKY130 for a wireless microcontroller. One single-ended RF input covers 0.4 to 2.5 GHz, so the sub-GHz ISM bands and the 2.4 GHz band share one pin. A shunt-feedback LNA drives a micromixer. Its common-gate and current-mirror input stage splits the RF current into two opposite halves. Each half develops a voltage on its own drain load and is AC-coupled into one pair of the NMOS switching quad, and each pair runs on its own class A tail, so the switches never commutate the input stage's class AB current. A CML buffer turns a 400 mVpp differential LO into full gate drive, and a beta-multiplier bias sets every transconductance by one resistor. The IF is differential, 20 MHz nominal, with RC loads on chip.

The mixer core (input stage, quad, tails, IF loads, LO coupling and gate bias) is drawn. The LNA, LO buffer and bias are schematic netlists with junction areas and estimated wire loads, and the inductors are lumped models with a Q of 8 outside the core.

## Block diagram

```
RF_IN --C_in--L_g--+-- M_LNA + current-reuse pfet --+-- C_c --> IN
                   +---------- C_f -- R_f ----------+

IN --> Q1 (common gate) --> DA (R_D to VDD) --C_c--> SA --> switch pair A --+--> IF_P, IF_N
   +-> Q2 diode, Q3 mirror --> Q4 cascode --> DB (R_D) --C_c--> SB --> pair B --+    R_IF || C_IF, R_s
                         class A tails (copies of Q2) under SA and SB               1 pF load each
LO_P, LO_N --> termination, CML buffer --> C_lo --> quad gates (biased at VB_SW)
beta multiplier + start-up --> VB_LNA, VB_CG, VB_SW, VB_TAIL
```

## Ports

| Port | Direction | Description |
|---|---|---|
| RF_IN | input | RF from a 50 ohm source, AC-coupled on chip |
| LO_P, LO_N | input | LO from 50 ohm a side, 400 mVpp differential at the pins, AC-coupled and terminated on chip |
| IF_P, IF_N | output | differential IF, 20 MHz nominal, each output loaded by 1 pF |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and every block's ground |

## Operating conditions

The supply may range from 1.62 to 1.98 V and the temperature from -40 to 85 C. Every row is held at the four corners below, which place the extremes of process, supply, temperature and the passives where they hurt most.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | low |
| slow_hot | ss | 1.62 V | 85 C | low |
| fast_cold | ff | 1.98 V | -40 C | high |

The IF mismatch row adds 12 fixed-seed mismatch samples at tt and is judged by mean plus three sigma.

The LO sits on the low side (f_LO = f_RF - 20 MHz) and is 400 mVpp differential at the pins unless a row says otherwise. The RF source is 50 ohm with -40 dBm available (6.325 mV peak EMF). Each IF output is loaded by 1 pF to ground and nothing else.

## How the figures are measured

- Conversion gain is the amplitude of the differential IF line at 20 MHz over the RF voltage at a matched input, which is half the source EMF. The whole chain runs as a transient, and the FFT is taken over a window after settling that holds whole periods of RF, LO and IF, so no window function is used.
- IF imbalance is the magnitude of 20 log(IF_P / IF_N) at the IF line. IF cleanliness is the IF line over the largest other line of the differential IF from 10 MHz to 8 GHz, DC left out.
- Supply power is VDD times the mean supply current over the same window, LO running.
- S11 and the LNA noise figure are small-signal runs with the LO at rest, the LNA loaded by the mixer core. The noise figure refers the LNA output noise to a 50 ohm source at 290 K.
- The LNA loop margins come from the loop gain by double injection at the feedback port, with the input driven from 50 ohm and with the input open, each figure the lesser of the two.
- The two-tone IIP3 drives the whole chain with tones at 2.450 and 2.455 GHz of -42 dBm each and takes the larger third-order line. At that level the third-order lines rise 3 dB per dB, and the bench prints their slope from -48 dBm beside the intercept. The project's own row holds the transistors' intercept, and the specification's IIP3 row is judged on the model at the same level.
- The model (model/copmix.va) takes its parameters at each corner from block runs of the transistors: the LNA's small-signal gain, match and noise loaded by the mixer, the LO buffer's transfer to the quad's gates, and the mixer core alone with its gates driven at that amplitude (transconductance into the switch pairs, IF resistance and capacitance), with a switch pair's DC transfer for the commutation. No mixer parameter comes from a whole-chain run, so its conversion gain against a whole-chain transistor run at -40 dBm is a prediction, checked at 400 mVpp and at 200 mVpp LO. The cubic, with an in-phase and a quadrature part, is the small-signal term of a fit in the square and the fourth power of the level to the IF gain and phase of a single tone of the whole chain from -50 to -24 dBm, and a limit after it is fitted to the same sweep at -18 to -10 dBm. Its two-tone uses the same tones, level and intercept code as the transistors', and the project's own row holds the two intercepts within 1 dB.
- The input 1 dB compression point is read from the single tone's gain against available power, interpolated between levels. Each level is a 250 ns run, and at large signals the chain has not settled by then. It is the P1dB of a 250 ns burst. Held for 4 us at tt the tone compresses more: by 5.07 dB at -16 dBm against 2.55 dB in the burst, so the settled P1dB lies under -16 dBm (`make p1db-settled`, extracted core; pending item p1db_settling).
- The cascade noise figure adds the mixer to the LNA by the Friis formula at 2.45 GHz and tt, with the LNA's available gain and the mixer's noise for the LNA's output impedance. The mixer term is a .noise estimate, because ngspice has no periodic noise analysis. The switches' noise, taken at rest, is weighted by the time average of the pair's transconductance over the LO period. That weight is quasi-static and leaves out the capacitance on the common sources at the LO frequency (165 fF, the switch sources and the coupling MIM), so the figure is a lower bound. The same figure with the switches at rest is the upper bound.
- Bias start-up ramps VDD from zero in 100 us. The reference current is read 50 us after the ramp, and the settling time runs from the start of the ramp until the current stays within 2 % of its final value.

<!-- BEGIN GENERATED: `make datasheet` (python3 -m copmix.datasheet) rewrites everything down to the end marker, with the plots, from the last signoff run. Edit the generator, not this part. -->

## Results

Every figure below comes from `signoff run signoff/copmix.toml` (signoff 1.6c, verdict OPEN, report written 2026-12-24 07:48 UTC) unless its caption names another run. The run predates the present files in: cells/copmix_micromixer.spice, cells/copmix_quad.spice.

| Row | Figure | Limit | Worst | Where | Source | Bench | Status |
|---|---|---|---|---|---|---|---|
| `conversion_gain` | Conversion gain, differential IF over RF at the matched input, 20 MHz IF | at least 14 dB | 20.9 dB | slow_cold, 2.45 GHz | extracted core | chain | met |
| `s11` | S11 from 0.4 to 2.5 GHz, LNA loaded by the mixer input stage | at most -8 dB | -9.36 dB | fast_cold | schematic LNA, extracted core as load | lna_ac | met |
| `lna_noise_figure` | LNA noise figure from 0.4 to 2.5 GHz, .noise with a 50 ohm source | at most 5 dB | 3.96 dB | slow_hot | schematic LNA, extracted core as load | lna_noise | met |
| `lo_drive` | Gain change from 1.2 Vpp to 400 mVpp differential LO at the buffer input, 2.45 GHz | at most 1 dB | 0.303 dB | fast_cold | extracted core | lo_drive | met |
| `if_imbalance` | IF+ to IF- amplitude imbalance magnitude at 2.45 GHz, untrimmed | at most 1 dB | 0.00846 dB | fast_cold, 2.45 GHz | extracted core | chain | met |
| `if_imbalance_mismatch` | IF+ to IF- amplitude imbalance at 2.45 GHz, untrimmed, mean plus three sigma of the mismatch run | at most 1 dB | 0.326 dB | tt, 2.45 GHz, mean plus 3 sigma of 12 samples | extracted core | chain | met |
| `iip3` | Receiver IIP3 at 2.45 GHz, tones 5 MHz apart | at least -15 dBm | -13.1 dBm | fast_cold | model | model | met |
| `supply_power` | Supply power with the LO running, typical, 1.8 V, 27 C | at most 22 mW | 21.5 mW | tt, 2.45 GHz | extracted core | chain | met |
| `model_agreement` | Model conversion gain against the transistors with the extracted core, 2.45 GHz | at most 1 dB | 0.304 dB | slow_hot | model | model | met |
| `if_clean_typical` | Whole chain: 20 MHz IF line over the largest other line of the differential IF, typical | at least 30 dB | 64.7 dB | tt, 2.45 GHz | extracted core | chain | met |
| `if_clean` | Whole chain: 20 MHz IF line over the largest other line of the differential IF | at least 30 dB | 61.2 dB | slow_cold, 2.45 GHz | extracted core | chain | met |
| `lna_phase_margin` | LNA feedback loop phase margin, loop gain by double injection | at least 45 deg | 75.2 deg | slow_cold | schematic LNA, extracted core as load | lna_loop | met |
| `lna_gain_margin` | LNA feedback loop gain margin, loop gain by double injection | at least 10 dB | 38.4 dB | slow_cold | schematic LNA, extracted core as load | lna_loop | met |
| `bias_startup_current` | Bias reference current 50 us after a 100 us supply ramp | at least 20 uA | 36.7 uA | fast_cold | schematic bias, extracted core in the chain | bias_startup | met |
| `bias_startup_time` | Time from the start of the 100 us supply ramp until the reference current stays within 2 % of its final value | at most 120 us | 94.6 us | slow_cold | schematic bias, extracted core in the chain | bias_startup | met |
| `cascade_noise_figure` | Cascade noise figure by the Friis formula at 2.45 GHz, mixer term a .noise estimate | at most 5.5 dB | 6.20 dB | tt | schematic LNA, extracted core, mixer term a .noise estimate | cascade_noise | not met (stretch): The stretch row cascade_noise_figure reads 6.20 dB at tt on the present extracted core (9.55 dB with the switches at rest) against 5.5 dB, clean-clone .ci/run of commit 7269b84. The figure weights the switch noise quasi-statically, so it is a lower bound, and the at-rest figure is the upper bound (design notes, Noise). |
| `conversion_gain_3ghz` | Conversion gain at 3 GHz RF, 20 MHz IF | at least 14 dB | 19.0 dB | slow_cold, 3 GHz | extracted core | chain | met (stretch) |
| `iip3_transistors` (own) | Receiver IIP3 at 2.45 GHz from a two-tone on the transistors, tones 2.450 and 2.455 GHz at -42 dBm each, where the third-order lines rise 3 dB per dB; the bench prints their slope from -48 dBm as im3_slope_transistor | at least -15 dBm | -13.2 dBm | fast_cold | extracted core | model | met |
| `iip3_gap` (own) | The model's two-tone intercept against the transistors' at the same corner, 2.45 GHz, both at -42 dBm a tone | at most 1 dB | 0.106 dB | slow_hot | model against the extracted core | model | met |
| `model_weak_lo_agreement` (own) | Model conversion gain against the transistors with a 200 mVpp LO, where the commutation is soft, 2.45 GHz | at most 1 dB | 0.283 dB | slow_hot | model | model | met |
| `p1db_gap` (own) | The model's input 1 dB compression point against the transistors' at the same corner, 2.45 GHz; the limit is fitted to that sweep, so this checks the fit and predicts nothing | at most 1 dB | 0.0436 dB | tt | model against the extracted core | model | met |
| `if_clean_band` (own) | Whole chain: 20 MHz IF line over the largest other line at the bottom of the band, 0.4 and 0.9 GHz RF | at least 30 dB | 30.5 dB | slow_cold, 400 MHz | extracted core | chain | met |
| `bias_copy_ratio` (own) | Mixer common-gate branch current over the bias copy's current times the copy ratio, LO at rest | 0.85 to 1.15 | 1.05 | fast_cold | extracted core | bias_copy | met |

- Sources: the mixer core is the Magic-extracted layout in every transistor run, and the LNA, LO buffer and bias are schematic. A schematic LNA or bias row is simulated with the mixer core as its load. A model row comes from the Verilog-A model.
- Rows marked (own) are the project's own, on top of the specification's.
- A stretch row is printed and gates nothing.

Worst value of each measured row at each corner:

| Row | Unit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| `conversion_gain` | dB | 23.8 | 20.9 | 22.9 | 24.9 |
| `s11` | dB | -9.77 | -10.1 | -9.70 | -9.36 |
| `lna_noise_figure` | dB | 3.36 | 3.02 | 3.96 | 2.73 |
| `lo_drive` | dB | 0.0136 | 0.00170 | 0.216 | 0.303 |
| `if_imbalance` | dB | 0.00452 | 0.00737 | 0.00547 | 0.00846 |
| `if_imbalance_mismatch` | dB | 0.326 |  |  |  |
| `iip3` | dBm | -10.5 | -12.0 | -10.3 | -13.1 |
| `supply_power` | mW | 21.5 |  |  |  |
| `model_agreement` | dB | 0.195 | 0.155 | 0.304 | 0.0210 |
| `if_clean_typical` | dB | 64.7 |  |  |  |
| `if_clean` | dB | 64.7 | 61.2 | 61.6 | 64.8 |
| `lna_phase_margin` | deg | 86.4 | 75.2 | 81.4 | 93.8 |
| `lna_gain_margin` | dB | 39.2 | 38.4 | 38.6 | 39.6 |
| `bias_startup_current` | uA | 50.9 | 51.1 | 70.8 | 36.7 |
| `bias_startup_time` | us | 92.9 | 94.6 | 92.8 | 94.0 |
| `cascade_noise_figure` | dB | 6.20 |  |  |  |
| `conversion_gain_3ghz` | dB | 22.0 | 19.0 | 21.1 | 23.2 |
| `iip3_transistors` | dBm | -10.6 | -11.9 | -10.4 | -13.2 |
| `iip3_gap` | dB | 0.0723 | 0.0789 | 0.106 | 0.0551 |
| `model_weak_lo_agreement` | dB | 0.0565 | 0.0257 | 0.283 | 0.230 |
| `p1db_gap` | dB | 0.0436 | 0.00476 | 0.0174 | 0.0141 |
| `if_clean_band` | dB | 34.0 | 30.5 | 31.5 | 35.8 |
| `bias_copy_ratio` |  | 1.00 | 0.955 | 0.969 | 1.05 |

## Power by block

At tt (1.8 V, 27 C) with the LO running at 2.43 GHz and a -40 dBm tone at 2.45 GHz, mean over the chain's window. Run: `signoff sim benches/records.toml block_power --corner tt --samples 0`, mixer core from the extracted layout, LNA, LO buffer and bias schematic.

| Block | Current (mA) | Power (mW) |
|---|---|---|
| LNA | 7.24 | 13.0 |
| Mixer core (input stage, quad, tails, IF loads) | 1.59 | 2.85 |
| LO buffer | 2.55 | 4.59 |
| Bias, replicas and start-up | 0.557 | 1.00 |
| Total | 11.9 | 21.5 |

## Compression and the model's range

Input 1 dB compression point at 2.45 GHz, available power, from the single-tone sweep of the `model` bench at each corner (-50.0 to -10.0 dBm). The model's limit is fitted to the transistors' sweep at the same corner. Run: `signoff run signoff/copmix.toml`, model and mixer core from the extracted layout, LNA, LO buffer and bias schematic.

| Corner | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |
|---|---|---|---|
| tt | -19.10 | -19.06 | +0.04 |
| slow_cold | -18.86 | -18.86 | -0.00 |
| slow_hot | -21.49 | -21.47 | +0.02 |
| fast_cold | -22.27 | -22.26 | +0.01 |

The model's intercept holds to 1 dB of the transistors' from 0.4 to 2.5 GHz (the measured frequencies of this table). From the model records (IIP3 against RF frequency, at tt).

## Curves

![Conversion gain against RF frequency](datasheet_conversion_gain.png)

Conversion gain against RF frequency at each corner, -40 dBm available, 20 MHz IF (`chain` bench, rows `conversion_gain` and the stretch row `conversion_gain_3ghz`). Run: `signoff run signoff/copmix.toml`, mixer core from the extracted layout, LNA, LO buffer and bias schematic. The dashed line is the specification's limit over its band, the dotted one the stretch row at 3 GHz.

![S11 and LNA noise figure](datasheet_lna.png)

S11 and LNA noise figure from 0.4 to 2.5 GHz at each corner, LO at rest (`lna_ac` and `lna_noise` benches), schematic LNA loaded by the mixer core from the extracted layout. Run: `signoff run signoff/copmix.toml`. The dashed lines are the specification's limits.

![Differential IF spectrum](datasheet_if_spectrum.png)

Differential IF (IF_P - IF_N) at tt, 2.45 GHz RF, -40 dBm available, from 150 to 250 ns with no window function, up to 8 GHz. The IF line is -26.2 dBV and stands 64.7 dB over the largest other line. Run: `signoff run signoff/copmix.toml`, `chain` bench, mixer core from the extracted layout, LNA, LO buffer and bias schematic.

![Single-tone compression, model and transistors](datasheet_compression.png)

Single-tone conversion gain and IF phase at 2.45 GHz and tt against available RF power, the model beside the transistors (`model` bench), through the input 1 dB compression point (crosses and dotted lines: -19.10 dBm on the transistors, -19.06 dBm on the model). Run: `signoff run signoff/copmix.toml`, model and mixer core from the extracted layout, LNA, LO buffer and bias schematic.

![Two-tone lines, model and transistors](datasheet_two_tone.png)

Two-tone IF and third-order lines at tt, tones 2.450 and 2.455 GHz, the model beside the transistors (`model` bench). Run: `signoff run signoff/copmix.toml`, model and mixer core from the extracted layout, LNA, LO buffer and bias schematic.

## Open items

The pending list at generation, which CI prints:

| Item | Reason |
|---|---|
| `cascade_noise` | The stretch row cascade_noise_figure reads 6.20 dB at tt on the present extracted core (9.55 dB with the switches at rest) against 5.5 dB, clean-clone .ci/run of commit 7269b84. The figure weights the switch noise quasi-statically, so it is a lower bound, and the at-rest figure is the upper bound (design notes, Noise). |
| `power_low_r` | Supply power is 21.5 mW at tt and 23.5 mW at slow_hot (extracted core, signoff sim of the bench chain at commit 4c8d401). At the crossings it reads 25.8 mW at tt with low R and 23.5 mW at ff, 85 C, 1.62 V, low R, because the bias currents scale as 1/R_B^2 (doc/crossings.md). The limit is stated at typical only, where it holds. |
| `well_junction_extraction` | tool: Magic's sky130A extraction has no p-well to deep n-well diode and extracts that junction as 0.12 fF/um2 of area overlap with no sidewall, about a third of the kit diode's capacitance at 1 V reverse. The extracted core's figures are therefore optimistic. make well-standin reruns the chain at every corner with the difference added on IN, MB, SA and SB and stands in (design notes, Well junctions). |
| `model_lo_sensitivity` | A twofold error in v_switch or lo_gain moves the model's gain error by more than 1 dB only with a 200 mVpp LO, and there not at fast_cold (0.70 dB in the trial on the previous core). model_agreement at 400 mVpp sees the LO half of the model only weakly, and the own row model_weak_lo_agreement at 200 mVpp misses such an error at fast_cold. |
| `copmix:faults:tail_bias_short` | The planted tail-bias fault leaves the model's intercept gap at 0.21, 0.50, 0.26 and 0.07 dB at tt, slow_cold, slow_hot and fast_cold (0.07, 0.08, 0.11 and 0.06 dB without it, clean-clone .ci/run of commit 7269b84), so spec:iip3_gap does not catch it; the transistors' two-tone intercept moves by 0.24 dB or less. It changes compression instead: with it the model's P1dB misses the transistors' by 2.03 dB at fast_cold (design notes, Planted faults). |
| `p1db_settling` | The input P1dB that the bench model prints for the transistors and the model is that of a 250 ns run (-19.1 dBm at tt), and the chain has not settled by then at large signals. With the tone held for 4 us (make p1db-settled, tt, extracted core, commit 4c8d401) the gain falls 5.07 and 10.6 dB at -16 and -14 dBm, against 2.55 and 4.48 dB in the 250 ns runs, and Q1's least Vds falls to 0.004 V at -16 dBm. The settled P1dB at tt is therefore under -16 dBm. The slow node has not been found, the model's limit is fitted to the 250 ns runs, and the two-tone was not rerun with a long hold. |

<!-- END GENERATED -->

## Layout

![Mixer core layout](copmix_mixer_layout.png)

The mixer core as drawn by layout/copmix_mixer.py, pictured by `make png`. Q2 and Q3 form a common centroid, Q1 and Q4 sit mirror-symmetric in their own isolated p-wells, each switch pair is interdigitated inside its own well, and the IF loads, LO capacitors and gate-bias resistors are mirror pairs about the core's axis. The deep n-well ring is tied to VDD, and only VSS taps the substrate.
