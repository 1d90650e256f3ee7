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

Least Vds over the window at -40 dBm, from `chain` at 2.45 GHz: Q1 0.189 V, Q4 0.193 V, switches 0.386 V at tt. With the LO at rest the bias gives Q1 a Vds of 0.117 V at tt.

| Corner | VB_CG needed / made | VB_SW needed / made | Q1 Vds at rest | Branch current |
|---|---|---|---|---|
| tt | 1.395 / 1.390 V | 1.445 / 1.460 V | 0.117 V | 249.5 uA |
| slow_cold | 1.546 / 1.538 V | 1.617 / 1.558 V | 0.060 V | 218 uA |
| slow_hot | 1.424 / 1.416 V | 1.496 / 1.499 V | 0.110 V | 338 uA |
| fast_cold | 1.401 / 1.399 V | 1.428 / 1.433 V | 0.106 V | 183 uA |

"Needed" is the level that gives five times the reference current with Q1 at 0.10 V, found with ideal sources in a scratch run of the mixer. "Made" is from `bias_startup` at each corner. At slow_cold VB_SW would have to sit 3 mV under VDD, so the replica's PMOS drops into triode and the stacks run at 77 and 86 % of their current. The plan's headroom table puts VB_CG and VB_SW at slow_cold near 1.40 and 1.47 V, which is about 0.15 V low for these devices (Vgs of Q2 is 0.75 V there, not 0.70 V). Every row still passes at slow_cold, and the case stays on the pending list until the corners are closed.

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

`chain` at 2.45 GHz: 19.6 mW with the LO running. `bias_startup` at rest: 10.66 mA. Of that, the LNA takes 7.24 mA, the LO buffer 2.5 mA, the mixer 0.5 mA and the bias, replicas and start-up 0.38 mA, read from device currents in scratch transients at tt.

## Run times

The chain transient at 2.45 GHz takes 12 to 16 s of one core (three timings) (`time ngspice -b run.sp` in the signoff run folder of `chain` at tt, 2.45 GHz), against a budget of 90 s. A whole `signoff run signoff/copmix.toml` took about 1 minute on 8 cores and 6.2 CPU-minutes.

## Checks made once

- S11 with the LO running: the chain transient at tt and 2.45 GHz (before C_IF was raised to 1.7 pF, which does not touch the input), with the RF source voltage and current saved and read by FFT, gives Z_in = 46.6 - j19.3 ohm and S11 = -14.0 dB. `lna_ac` with the LO at rest gives -14.3 dB at 2.45 GHz, so the rest state that the AC and noise benches see is a fair stand-in.
- The planned R_f fault (w and l exchanged, 801 ohm) was run on a scratch copy of the LNA. It trips S11 at every corner: -6.2, -7.3, -6.6 and -5.6 dB at tt, slow_cold, slow_hot and fast_cold. It is not a `[[fault]]` entry yet.
- The five crossings (ss -40 C 1.62 V high R; ff 85 C 1.62 V low and high R; tt low and high R) were run for `bias_startup` alone, in a scratch folder with the signoff deck and the kit's corner files swapped, after the start-up fix below. The bias starts at each, with iref from 34.9 to 69.0 uA and settling at most 94.3 us. No other bench has run at the crossings.

## Design failures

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
