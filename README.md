# Copmix

Copmix is a 0.4 to 2.5 GHz receiver front end on SKY130 for a wireless microcontroller. One single-ended RF input serves the sub-GHz ISM bands and the 2.4 GHz band. A shunt-feedback LNA drives a micromixer, whose common-gate and current-mirror input stage splits the RF current into two opposite halves for an NMOS switching quad. A CML buffer turns a 400 mVpp differential LO into full gate drive, and a beta-multiplier bias sets every transconductance by one resistor. The IF is differential, 20 MHz nominal, with RC loads on chip.

```
RF_IN --C_in--L_g--+-- M_LNA + current-reuse pfet --+-- C_c -- micromixer --(SA, SB)-- quad --> IF_P, IF_N
                   +---------- C_f -- R_f ----------+          Q1 CG, Q2/Q3 mirror,        R_IF || C_IF
                                                                Q4 cascode                  1 pF load each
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
| VSS | ground | |

The LO sits on the low side (f_LO = f_RF - 20 MHz). Conversion gain is the differential IF amplitude over the RF voltage at a matched input, which is half the open-circuit source voltage (3.162 mV peak at -40 dBm available).

## Results

From `signoff run signoff/copmix.toml` on the schematic netlists (every block is still schematic, with junction areas and estimated wire loads). Worst case over tt, slow_cold, slow_hot and fast_cold unless the row says otherwise.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Conversion gain at 0.4, 0.9, 2.45 GHz | at least 14 dB | 23.9 dB | slow_cold, 2.45 GHz | schematic |
| S11, 0.4 to 2.5 GHz | at most -8 dB | -10.1 dB | slow_hot | schematic |
| LNA noise figure, 0.4 to 2.5 GHz | at most 5 dB | 3.80 dB | slow_hot | schematic |
| Gain change from 1.2 Vpp to 400 mVpp LO | at most 1 dB | 0.60 dB | fast_cold | schematic |
| IF imbalance at 2.45 GHz | at most 1 dB | 0.010 dB | fast_cold | schematic |
| IF imbalance, mean plus 3 sigma of 12 mismatch samples | at most 1 dB | 0.28 dB | tt | schematic |
| Supply power, tt, 1.8 V, 27 C | at most 22 mW | 19.6 mW | tt | schematic |
| IF line over the largest other line, tt | at least 30 dB | 36.7 dB | tt | schematic |
| IF line over the largest other line | at least 30 dB | 34.7 dB | slow_cold | schematic |
| LNA loop phase margin | at least 45 deg | 124 deg | slow_cold | schematic |
| LNA loop gain margin | at least 10 dB | 38.3 dB (bound at 30 GHz) | slow_cold | schematic |
| Bias reference current after the supply ramp | at least 20 uA | 36.7 uA | fast_cold | schematic |
| Bias settling from the ramp start | at most 120 us | 94.6 us | slow_cold | schematic |
| Receiver IIP3 at 2.45 GHz | at least -15 dBm | not measured (model not built) | | |
| Model against transistors | at most 1 dB | not measured (model not built) | | |
| Conversion gain at 3 GHz (stretch) | at least 14 dB | 22.5 dB | slow_cold | schematic |
| Cascade noise figure (stretch) | at most 5.5 dB | not measured | | |

The mixer core is not drawn yet, so no figure above comes from an extracted layout. Everything that is not built or not met stands in `signoff/pending`, which CI prints.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3.10 or newer with `venv`. The measurement code uses numpy, scipy, scikit-rf and matplotlib (pinned in `requirements.txt`).

## Use

Two commands do all the set-up on a fresh machine:

```
make chain    # the whole chain at tt: 0.4, 0.9, 2.45 and 3 GHz RF, printing its figures
make test     # the unit tests, then signoff run on every configuration in signoff/
```

`make test` is the test command that CI runs. After `signoff run` it reruns the chain's AC bench at each corner with ngspice's model parameter check on (`make modcheck`), because signoff turns that check off. It ends with the verdict of `signoff run`, which is SIGNOFF OPEN while the pending list holds items.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, `copmix.spice` is the top level |
| benches/ | ngspice decks, one for each transistor row |
| python/copmix/ | measurement code called by the benches' post scripts |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, inputs in `tests/cases/` |
| doc/ | design notes and the design review table |
