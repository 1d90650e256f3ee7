"""S-parameters of the LNA from 0.1 to 10 GHz, written as Touchstone files, with its stability factor.

The two-port is the LNA alone between 50 ohm ports at RF_IN and at its output
(OUT and FB tied), because S-parameters and the Rollett factor describe a
two-port between its reference terminations.  With the mixer core hung on the
output, port 2 would see the mixer in parallel with 50 ohm and the network
would no longer be the LNA.  S11 as the specification defines it is the
receiver's input with the LNA loaded by the mixer core, LO at rest, as in the
lna_ac bench; it is a one-port.
"""

import sys
from pathlib import Path

import numpy as np
import skrf

from copmix import ngspice, rf, wrdata
from copmix.figures import command

FSTART, FSTOP, POINTS = 1e8, 1e10, 991          # 10 MHz steps put the spot frequencies on the grid
SPOTS = (0.4e9, 0.9e9, 2.45e9, 2.5e9)
Z0 = 50.0
TWO_PORT = "lna_two_port"
ONE_PORT = "copmix_input"


# DECKS

def two_port(pre):
    return pre + f"""
* PORTS
Vdd vdd 0 {{vdd}}
V1 p1 0 dc 0 ac 1
R1 p1 rf_in {Z0:g}
V2 p2 0 dc 0 ac 0
R2 p2 lna_out {Z0:g}

* DEVICE UNDER TEST
Xlna rf_in lna_out lna_out vb_lna vdd 0 copmix_lna
Xbias vb_lna vb_cg vb_sw vb_tail vdd 0 copmix_bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in) v(lna_out)
ac lin {POINTS} {FSTART:g} {FSTOP:g}
let v1_re = real(v(rf_in))
let v1_im = imag(v(rf_in))
let v2_re = real(v(lna_out))
let v2_im = imag(v(lna_out))
wrdata port1_driven.txt v1_re v1_im v2_re v2_im
alter @v1[acmag]=0
alter @v2[acmag]=1
ac lin {POINTS} {FSTART:g} {FSTOP:g}
let v1_re = real(v(rf_in))
let v1_im = imag(v(rf_in))
let v2_re = real(v(lna_out))
let v2_im = imag(v(lna_out))
wrdata port2_driven.txt v1_re v1_im v2_re v2_im
.endc
.end
"""


def one_port(pre):
    return pre + f"""
* SOURCES
* The LO inputs rest at 0 V behind 50 ohm, so both switches of each pair carry half the current.
Vdd vdd 0 {{vdd}}
V1 p1 0 dc 0 ac 1
R1 p1 rf_in {Z0:g}
{ngspice.LO_AT_REST}
* DEVICE UNDER TEST
{ngspice.RECEIVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_in)
ac lin {POINTS} {FSTART:g} {FSTOP:g}
let v1_re = real(v(rf_in))
let v1_im = imag(v(rf_in))
wrdata input.txt v1_re v1_im
.endc
.end
"""


# FIGURES

def read_ports(path, names):
    cols = wrdata.read_table(path)
    wrdata.need(cols, ("frequency",) + names, path)
    f = cols["frequency"]
    if f.size != POINTS:
        raise ValueError(f"{path}: {f.size} frequencies, expected {POINTS}")
    return f, [cols[names[i]] + 1j * cols[names[i + 1]] for i in range(0, len(names), 2)]


def at(f, target):
    """Index of frequency target on the grid f; ValueError if it is not there."""
    i = int(np.argmin(np.abs(f - target)))
    if abs(f[i] - target) > 1e-6 * target:
        raise ValueError(f"{target:g} Hz is not on the frequency grid (nearest {f[i]:g} Hz)")
    return i


def networks(folder):
    """(two-port Network of the LNA alone, one-port Network of the loaded input)."""
    folder = Path(folder)
    f1, (v11, v21) = read_ports(folder / "port1_driven.txt", ("v1_re", "v1_im", "v2_re", "v2_im"))
    f2, (v12, v22) = read_ports(folder / "port2_driven.txt", ("v1_re", "v1_im", "v2_re", "v2_im"))
    f3, (vin,) = read_ports(folder / "input.txt", ("v1_re", "v1_im"))
    if not (np.allclose(f1, f2, rtol=1e-9) and np.allclose(f1, f3, rtol=1e-9)):
        raise ValueError(f"{folder}: the three sweeps are on different frequency grids")
    frequency = skrf.Frequency.from_f(f1, unit="Hz")
    lna = skrf.Network(frequency=frequency, s=rf.s_from_ports(v11, v21, v12, v22), z0=Z0, name=TWO_PORT)
    receiver = skrf.Network(frequency=frequency, s=(2 * vin - 1).reshape(-1, 1, 1), z0=Z0, name=ONE_PORT)
    return lna, receiver


def figures(lna, receiver):
    f = lna.f
    k, delta = rf.rollett(lna.s)
    worst = int(np.argmin(k))
    figs = {}
    for spot in SPOTS:
        figs[f"s11_{round(spot / 1e6)}mhz_db"] = float(receiver.s_db[at(f, spot), 0, 0])
    figs.update({
        "k_min": float(k[worst]),
        "k_min_freq_ghz": float(f[worst] / 1e9),
        "delta_at_k_min": float(delta[worst]),
        "delta_max": float(np.max(delta)),
        "unconditionally_stable": int(bool(np.all(k > 1) and np.all(delta < 1))),
    })
    return figs, k, delta


def record(lna, k, delta):
    """Lines of a short table of the two-port at a few frequencies."""
    f = lna.f
    lines = ["frequency_ghz  s11_db  s21_db  s12_db  s22_db  k  delta"]
    for spot in (0.1e9, 0.4e9, 0.9e9, 2.45e9, 5e9, 10e9):
        i = at(f, spot)
        s = lna.s_db[i]
        lines.append(f"{spot / 1e9:g}  {s[0, 0]:.2f}  {s[1, 0]:.2f}  {s[0, 1]:.2f}  {s[1, 1]:.2f}  "
                     f"{k[i]:.3g}  {delta[i]:.3g}")
    return lines


def ranges(f, mask):
    """[(first, last)] frequencies of each run of True in mask."""
    out, start = [], None
    for i, flag in enumerate(mask):
        if flag and start is None:
            start = i
        if start is not None and (not flag or i == len(mask) - 1):
            out.append((f[start], f[i if flag else i - 1]))
            start = None
    return out


def measure(read_only=False):
    """(figures, notes) of the record in its run folder, with the Touchstone files written there."""
    folder = Path(wrdata.run_file("."))
    if not read_only:
        ngspice.run(folder, "two_port", two_port(ngspice.preamble("LNA two-port, 50 ohm ports", top=False)))
        ngspice.run(folder, "one_port", one_port(
            ngspice.preamble("Receiver input loaded by the mixer core, LO at rest")))
    lna, receiver = networks(folder)
    figs, k, delta = figures(lna, receiver)
    lna.write_touchstone(str(folder / TWO_PORT))
    receiver.write_touchstone(str(folder / ONE_PORT))
    notes = record(lna, k, delta)
    for first, last in ranges(lna.f, (k <= 1) | (delta >= 1)):
        notes.append(f"potentially unstable (K <= 1 or |Delta| >= 1) from {first / 1e9:g} to {last / 1e9:g} GHz")
    notes.append(f"Touchstone files {TWO_PORT}.s2p and {ONE_PORT}.s1p in {folder}")
    return figs, notes


def main(argv=None):
    return command("copmix.sparams", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
