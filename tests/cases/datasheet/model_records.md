# Model records

## IIP3 against RF frequency

Each frequency has its own block runs.

| RF (GHz) | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Gap (dB) | Transistor IM3 low, high (dBc) | Model CG (dB) | Transistor CG (dB) | Fitted phase change at -30 dBm (deg) |
|---|---|---|---|---|---|---|---|
| 0.4 | -5.33 | -7.61 | +2.28 | -49.5, -44.8 | 26.69 | 26.71 | 0.180 |
| 0.9 | -10.36 | -10.81 | +0.45 | -39.1, -38.4 | 26.35 | 26.38 | 0.591 |
| 2.45 | -9.84 | -10.01 | +0.17 | -40.8, -40.0 | 22.24 | 22.25 | 0.536 |
| 2.5 | -9.84 | -10.00 | +0.16 | -40.8, -40.0 | 22.07 | 22.08 | 0.535 |

Command: `run one`

## IIP3 against tone spacing

| Spacing (MHz) | IF of the lower tone (MHz) | Model IIP3 (dBm) | IM3 low (dBc) | IM3 high (dBc) |
|---|---|---|---|---|
| 1 | 20 | -9.73 | -40.5 | -40.7 |
