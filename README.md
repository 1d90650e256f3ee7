# Copmix

Copmix is a 0.4 to 2.5 GHz receiver front end on SKY130 for a wireless microcontroller. One single-ended RF input serves the sub-GHz ISM bands and the 2.4 GHz band. A shunt-feedback LNA drives a micromixer, whose common-gate and current-mirror input stage splits the RF current into two opposite halves. Each half drives its own drain load and is AC-coupled into one pair of an NMOS switching quad, and each pair runs on its own class A tail, so the switches never commutate the input stage's class AB current. A CML buffer turns a 400 mVpp differential LO into full gate drive, and a beta-multiplier bias sets every transconductance by one resistor. The IF is differential, 20 MHz nominal, with RC loads on chip.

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
| VSS | ground | |

The LO sits on the low side (f_LO = f_RF - 20 MHz). Conversion gain is the differential IF amplitude over the RF voltage at a matched input, which is half the open-circuit source voltage (3.162 mV peak at -40 dBm available).

## Results

From `signoff run signoff/copmix.toml` in the clean-clone `.ci/run` of commit 7269b84 (`make test`, 26 min 49 s on 8 cores), worst case over tt, slow_cold, slow_hot and fast_cold unless the row says otherwise. The mixer core is the Magic-extracted layout in every transistor run, and the LNA, LO buffer and bias are schematic, so the LNA rows come from the schematic LNA loaded by the extracted core, and the power row from the schematic LNA, LO buffer and bias with the extracted core.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Conversion gain at 0.4, 0.9, 2.45 GHz | at least 14 dB | 20.9 dB | slow_cold, 2.45 GHz | extracted core |
| S11, 0.4 to 2.5 GHz | at most -8 dB | -9.36 dB | fast_cold | schematic LNA |
| LNA noise figure, 0.4 to 2.5 GHz | at most 5 dB | 3.96 dB | slow_hot | schematic LNA |
| Gain change from 1.2 Vpp to 400 mVpp LO | at most 1 dB | 0.30 dB | fast_cold | extracted core |
| IF imbalance at 2.45 GHz | at most 1 dB | 0.008 dB | fast_cold | extracted core |
| IF imbalance, mean plus 3 sigma of 12 mismatch samples | at most 1 dB | 0.33 dB | tt | extracted core |
| Receiver IIP3 at 2.45 GHz, tones 5 MHz apart, -42 dBm a tone | at least -15 dBm | -13.1 dBm | fast_cold | model |
| Supply power, tt, 1.8 V, 27 C | at most 22 mW | 21.5 mW | tt | schematic LNA, LO buffer and bias with the extracted core |
| Model conversion gain against the transistors | at most 1 dB | 0.30 dB | slow_hot | model against extracted core |
| IF line over the largest other line, tt | at least 30 dB | 64.7 dB | tt | extracted core |
| IF line over the largest other line | at least 30 dB | 61.2 dB | slow_cold | extracted core |
| LNA loop phase margin | at least 45 deg | 75.2 deg | slow_cold | schematic LNA |
| LNA loop gain margin | at least 10 dB | 38.4 dB | slow_cold | schematic LNA; at slow_hot the phase does not reach -180 deg up to 30 GHz, and its 38.6 dB is a bound, the loop gain at 30 GHz |
| Bias reference current after the supply ramp | at least 20 uA | 36.7 uA | fast_cold | schematic bias |
| Bias settling from the ramp start | at most 120 us | 94.6 us | slow_cold | schematic bias |
| Two-tone IIP3 on the transistors, 2.450 and 2.455 GHz at -42 dBm a tone (own row) | at least -15 dBm | -13.2 dBm | fast_cold | extracted core |
| Model intercept against the transistors' at -42 dBm a tone (own row) | at most 1 dB | 0.11 dB | slow_hot | model against extracted core |
| Model gain against the transistors at a 200 mVpp LO (own row) | at most 1 dB | 0.28 dB | slow_hot | model against extracted core |
| Model P1dB against the transistors' (own row) | at most 1 dB | 0.04 dB | tt | model against extracted core |
| IF line over the largest other line at 0.4 and 0.9 GHz (own row) | at least 30 dB | 30.5 dB | slow_cold, 0.4 GHz | extracted core |
| Mixer branch current over the bias copy's (own row) | 0.85 to 1.15 | 0.955 to 1.046 | slow_cold, fast_cold | extracted core |
| Conversion gain at 3 GHz (stretch) | at least 14 dB | 19.0 dB | slow_cold | extracted core |
| Cascade noise figure at tt (stretch) | at most 5.5 dB | 6.20 dB, not met | tt | extracted core, mixer term a .noise estimate and a lower bound |

The two-tone intercepts are read at -42 dBm a tone, where the third-order lines rise 3 dB per dB (2.93 to 3.01 dB per dB from -48 dBm over the corners). At the crossings and at -40 C with each process at both ends of the supply the transistors read -13.54 dBm and the model -14.14 dBm at worst, both at ss, 1.62 V, high R (doc/crossings.md). The datasheet (doc/datasheet.md) holds the same table generated from that run, with every corner, the power by block, the compression points and the main curves. The input P1dB on the transistors is -19.1 dBm at tt, -18.9 at slow_cold, -21.5 at slow_hot and -22.3 at fast_cold, for a 250 ns burst. Held for 4 us at tt the gain falls 5.07 dB at -16 dBm, so the settled P1dB is lower (design notes, Compression). The drawn core passes `signoff run signoff/copmix_mixer.toml` (kind analog) with zero DRC errors in the KLayout and Magic decks, an LVS match and the layout fault caught. copmix ends SIGNOFF OPEN, because the planted tail-bias fault is not caught on the present core and stands in the pending list. Each block's bench also ran at the five crossings of process, supply, temperature and passives (doc/crossings.md). Everything that is not built or not met stands in `signoff/pending`, which CI prints.

![Mixer core layout](doc/copmix_mixer_layout.png)

The layout picture is generated by `make png` (layout/plot_layout.py) from the GDS that `make gds` draws.

## Tools

The project needs these on the machine:

- `signoff`, the project's sign-off command, which judges every bench, the layout and the faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- OpenVAF, which compiles the Verilog-A model (model/copmix.va) for ngspice.
- Magic, netgen and KLayout, which signoff runs for the core's DRC, LVS and extraction. The layout script uses the `klayout` Python module.
- Python 3.10 or newer with `venv`. The measurement code uses numpy, scipy, scikit-rf and matplotlib (pinned in `requirements.txt`).

## Use

Two commands do all the set-up on a fresh machine:

```
make chain    # the whole chain at tt: 0.4, 0.9, 2.45 and 3 GHz RF, printing its figures
make test     # the unit tests, the core's GDS, then signoff run on every configuration in signoff/
```

`make chain` builds the Python environment in .venv and the core's GDS, then runs the chain bench on the extracted core at four RF frequencies. It takes about a minute on a few cores, prints each run's figures and leaves the run folders (deck, log, waveform table) under build/signoff/copmix.sim.chain/spec/chain/.

The post scripts of the benches import the project's Python package, which lives in .venv. The make targets put .venv/bin on PATH themselves. To run `signoff run` or `signoff sim` by hand, do the same first:

```
make setup gds model
export PATH=$PWD/.venv/bin:$PATH
signoff sim signoff/copmix.toml lna_ac --corner tt
```

`make gds` draws build/gds/copmix_mixer.gds and `make png` the layout picture. `make model` compiles the model. `make compression` runs the single-tone sweep at tt, `make crossings` runs each block's bench at the five crossings outside CI, and `make cold-ends` the bench model at -40 C with each process at both ends of the supply (`make crossings-tables` prints the tables of doc/crossings.md for both). Records too long for CI run outside it: `make records` (the model's IIP3 against RF frequency and tone spacing, and its gain against LO drive, into doc/model_records.md), `make sparams` (the LNA's S-parameters as Touchstone files under build/sparams, with the Rollett factor from 0.1 to 10 GHz), `make block-power` (each block's supply current at tt) `make well-standin` (the chain at every corner with the p-well junction capacitance that the extraction leaves out added back) and `make p1db-settled` (the chain at tt with one tone held for 4 us before the window, for the settled compression). `make datasheet` then writes the generated part of doc/datasheet.md and its plots from the last `signoff run signoff/copmix.toml`.

`make test` is the test command that CI runs. It prints signoff/pending first. Every configuration turns ngspice's model parameter check on in its `[spice]` init, so a device in a model bin that BSIM4 rejects stops its run. The pending list holds the project's own items (keys without a colon), which signoff prints but does not judge, and any row of a configuration that is not met yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, `copmix.spice` is the top level |
| benches/ | ngspice decks, one for each transistor row, and the crossing corners |
| layout/ | the mixer core's layout script and the picture maker |
| model/ | the Verilog-A model |
| python/copmix/ | measurement code, the command benches (model, cascade noise, S-parameters) and the datasheet generator |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | the datasheet and its plots, design notes, crossing runs, model records, the design review table and the layout picture |
