"""The model bench: block runs at one corner, the fit, and the Verilog-A model against the transistors.

Run by signoff as a command bench, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Figures go
to stdout as "name = number", and each ngspice run leaves its deck, log and tables in the run folder.
"""

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from copmix import compression, cubic, ngspice, spectrum, twotone

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
C_LOAD = 1e-12                  # the benches' load on each IF output
F_RF = 2.45e9                   # RF frequency unless signoff sets frf
F_IF = 20e6
SPACING = 5e6
CHECK_DBM = -40.0
OSDI = Path("build/model/copmix.osdi")

# Independent ngspice runs of one corner go at most JOBS at a time, each on one thread.
JOBS = 4

# FIT WINDOW
# From -50 to -24 dBm available, where the gain has moved by under 0.5 dB at every corner. The complex gain is fitted
# with terms in the square and the fourth power of the tone's amplitude. The second takes up the bend of the
# larger levels, so the first is the small-signal third-order term that the two-tone at TWO_TONE_DBM sees.
# A square term alone leaves a misfit about a hundred times the transient's own error. -40 dBm is left out,
# because the conversion-gain check runs there.
FIT_LEVELS_DBM = (-50.0, -44.0, -36.0, -30.0, -24.0)
FIT_ORDER = 2

# COMPRESSION LEVELS
# The single-tone sweep goes on to -10 dBm for the limit and the 1 dB compression point, which is
# interpolated between levels. The 2 dB steps were set where the 1 dB points lay on an earlier core (-17 to
# -14.6 dBm). On the present core they lie from -22.3 to -18.9 dBm, so at slow_hot and fast_cold the point is
# interpolated across the 6 dB from -24 to -18 dBm. -12 dBm compresses by more than LIMIT_FIT_DB at every
# corner, so the limit fit would not use it.
COMPRESSION_LEVELS_DBM = (-18.0, -16.0, -14.0, -10.0)
SWEEP_LEVELS_DBM = FIT_LEVELS_DBM + COMPRESSION_LEVELS_DBM

# Past about 3 dB of compression the transistors' output falls as the level rises, which no limit follows, so
# the limit is fitted to the levels that compress less and the 1 dB point lies well inside them.
LIMIT_FIT_DB = 3.0
NO_LIMIT_V = 1e3                # the model's default v_limit, far over any amplitude at the mixer input

MODEL_TWO_TONE_DBM = tuple(float(p) for p in range(-50, -18, 2))

# TWO-TONE LEVELS
# The intercept is read where the third-order lines still rise 3 dB per dB, since near -30 dBm a tone they bend
# over and the extrapolation reads optimistic. The slope of the larger line from SLOPE_FROM_DBM is printed
# beside it.
TWO_TONE_DBM = -42.0
SLOPE_FROM_DBM = -48.0

# LO BUFFER RUNS
# Peak EMF a side behind 50 ohm, 0.2 to 1.6 Vpp differential at the pins. The 5 pF input coupling settles
# within a nanosecond, so the fundamentals are taken from 20 ns on.
LO_LEVELS = (0.1, 0.2, 0.4, 0.8)
LO_WINDOW = (20e-9, 40e-9)
LO_CHAIN = 0.2                  # the chain bench's LO, peak EMF a side

# At the chain's LO the quad is hard switched, and a twofold error in v_switch or lo_gain moves the gain by
# under 1 dB. At half that drive (200 mVpp) the commutation is soft, so the check is repeated there.
LO_WEAK = 0.1

CHAIN_CONTROL = """\
.save v(if_p) v(if_n) v(xdut.lna_out)
.control
set num_threads=1
tran 5p $&tstop 0 $&tmax
linearize
let ifp = v(if_p)
let ifn = v(if_n)
let lna = v(xdut.lna_out)
set wr_singlescale
set wr_vecnames
wrdata {stem}.txt ifp ifn lna
echo "frf $&frf" > {stem}.par
echo "flo $&flo" >> {stem}.par
echo "vs $&vs" >> {stem}.par
echo "tstart $&tstart" >> {stem}.par
echo "tstop $&tstop" >> {stem}.par
.endc
"""

LO_CONTROL = """\
.save v(lo_p) v(lo_n) v(xdut.xmixer.{gate_p}) v(xdut.xmixer.{gate_n})
.control
set num_threads=1
tran 5p {tstop:g} 0 $&tmax
linearize
let pins = v(lo_p) - v(lo_n)
let buffer = v(xdut.xmixer.{gate_p}) - v(xdut.xmixer.{gate_n})
set wr_singlescale
set wr_vecnames
wrdata {stem}.txt pins buffer
echo "flo $&flo" > {stem}.par
.endc
"""

BLOCK_SOURCES = """\
Vdd vdd 0 {vdd}
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50 noisy=0
""" + ngspice.LO_AT_REST + ngspice.RECEIVER + """\
.param frf=2.45e9
.csparam frf={frf}
"""

# The LO rests at 0 V behind 50 ohm, so both switches of each pair carry half the current.
BLOCK_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LNA GAIN AND INPUT
ac lin 1 $&frf $&frf
let rf_re = real(v(rf_in))
let rf_im = imag(v(rf_in))
let lna_re = real(v(xdut.lna_out))
let lna_im = imag(v(xdut.lna_out))
wrdata lna_ac.txt rf_re rf_im lna_re lna_im

* LNA NOISE
noise v(xdut.lna_out) vrf lin 1 $&frf $&frf
let onoise = noise1.onoise_spectrum
wrdata lna_noise.txt onoise
.endc
"""

# MIXER CORE ALONE
# The bias block feeds the core, and the LO buffer's outputs are tied to VDD, where its loads hold them.
# Sources drive the quad's gates about VB_SW. IN is driven through a large capacitor and keeps the DC level
# that the core sets itself, as behind the LNA's coupling capacitor.
MIXER_DUT = """\
Vdd vdd 0 {{vdd}}
Xbias vb_lna vb_cg vb_sw vb_tail vdd 0 copmix_bias
Xmixer in vdd vdd if_p if_n vb_cg vb_sw vdd 0 copmix_mixer
Cifp if_p 0 1p
Cifn if_n 0 1p
Egate gate_cm 0 vb_sw 0 1
.param frf=2.45e9
.param fif=20e6
.param flo={{frf-fif}}
.param tmax={{1/(80*frf)}}
.csparam frf={{frf}}
.csparam fif={{fif}}
.csparam flo={{flo}}
.csparam tmax={{tmax}}
"""

# The switch drains held at AC ground through 1 F, so the sources read the drain currents.
DRAIN_HOLD = """\
Vhp xmixer.drain_p hold_p dc 0
Chp hold_p 0 1
Vhn xmixer.drain_n hold_n dc 0
Chn hold_n 0 1
"""

# The quad steered statically each way, with the switch drains held at AC ground through 1 F so that the
# sources read the drain currents.
MIXER_STEERED = MIXER_DUT + """\
Vin in_src 0 dc 0 ac 1
Cin in_src in 100p
Vgp xmixer.{gate_p} gate_cm dc 0
Vgn xmixer.{gate_n} gate_cm dc 0
""" + DRAIN_HOLD + """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REST POINT
op
let vb_sw = v(vb_sw)
let in_dc = v(in)
let if_dc = v(xmixer.drain_p)
echo "vb_sw $&vb_sw" > mixer_rest.par
echo "in_dc $&in_dc" >> mixer_rest.par
echo "if_dc $&if_dc" >> mixer_rest.par
let tail_gate = v(xmixer.vbt)
echo "vbt $&tail_gate" >> mixer_rest.par
{steered}
.endc
"""

STEERED_RUN = """\
alter @vgp[dc] = {gate_p:.6g}
alter @vgn[dc] = {gate_n:.6g}
ac lin 1 $&frf $&frf
let in_re = real(v(in))
let in_im = imag(v(in))
let p_re = real(i(vhp))
let p_im = imag(i(vhp))
let n_re = real(i(vhn))
let n_im = imag(i(vhn))
wrdata {stem}.txt in_re in_im p_re p_im n_re n_im
"""

# SWITCHING CORE
# The gates are driven by sines of the amplitude that the LO buffer gives there at the chain's LO. With the
# drains held, a small tone at IN gives the IF current. With the drains free, a balanced test current at the
# IF gives the admittance at the IF outputs. Both are taken with the quad switching, because each LO half
# period carries the common sources' charge from one drain to the other, which takes the IF resistance about
# 15 % under the steered quad's and which no static run shows.
SWITCHING_GATES = """\
Vgp xmixer.{gate_p} gate_cm dc 0 sin(0 {half:.6g} {{flo}})
Vgn xmixer.{gate_n} gate_cm dc 0 sin(0 {minus_half:.6g} {{flo}})
"""

MIXER_SWITCHING = MIXER_DUT + SWITCHING_GATES + """\
Vin in_src 0 dc 0 sin(0 {tone:g} {{frf}})
Cin in_src in 100p
""" + DRAIN_HOLD + """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) i(vhp) i(vhn)
tran 5p {tstop:g} 0 $&tmax
linearize
let vin = v(in)
let drain_p = i(vhp)
let drain_n = i(vhn)
wrdata mixer_gm.txt vin drain_p drain_n
echo "frf $&frf" > mixer_gm.par
echo "flo $&flo" >> mixer_gm.par
.endc
"""

MIXER_SWITCHING_IF = MIXER_DUT + SWITCHING_GATES + """\
Cin in 0 100p
Iip 0 xmixer.drain_p dc 0 sin(0 {test:g} {{fif}})
Iin 0 xmixer.drain_n dc 0 sin(0 {minus_test:g} {{fif}})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
tran 5p {tstop:g} 0 $&tmax
linearize
let ifp = v(if_p)
let ifn = v(if_n)
wrdata mixer_if.txt ifp ifn
echo "fif $&fif" > mixer_if.par
echo "test {test:g}" >> mixer_if.par
.endc
"""

# Both small signals: the tone moves IN by 10 mV, and the test current the IF outputs by about 10 mV
MIXER_TONE = 10e-3
TEST_CURRENT = 10e-6
# The core alone settles within 50 ns: a window from 50 to 150 ns gives gm and the IF admittance within
# 0.0006 dB and 0.003 deg of one from 150 to 250 ns at every corner.
MIXER_WINDOW = (50e-9, 150e-9)

NOISE_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 $&frf $&frf
let lna_re = real(v(xdut.lna_out))
let lna_im = imag(v(xdut.lna_out))
wrdata model_ac.txt lna_re lna_im
noise v(xdut.lna_out) vrf lin 1 $&frf $&frf
let onoise = noise1.onoise_spectrum
wrdata model_noise.txt onoise
.endc
"""

SWITCH_PAIR = """\
* SWITCH PAIR
* One pair of the quad with its tail, at the operating point of the chain at rest. The extraction adds
* capacitance only, so the schematic devices give the drawn pair's DC transfer.
Vcm gcm 0 {vb_sw:.6g}
Vdrive drive 0 0
Egp gp gcm drive 0 0.5
Egn gn gcm drive 0 -0.5
Vdp dp 0 {if_dc:.6g}
Vdn dn 0 {if_dc:.6g}
Vbt vbt 0 {vbt:.6g}
Xsw1 dp gp sa sa {switch}
Xsw2 dn gn sa sa {switch}
Xtail sa vbt 0 0 {tail}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrive {low:g} {high:g} {step:g}
let vgate = v(gp) - v(gn)
let share = (i(vdp) - i(vdn))/(i(vdp) + i(vdn))
let tail = -(i(vdp) + i(vdn))
wrdata {stem}.txt vgate share tail
.endc
"""


def emf(p_dbm):
    """Peak EMF behind 50 ohm of a tone of this available power."""
    return math.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (p_dbm / 10))


def line_dbm(amplitude):
    """Power of a line of this peak amplitude into a 1 ohm reference."""
    return 10 * math.log10(amplitude ** 2 / 2 / 1e-3)


# BLOCK RUNS

def block_runs(folder, frf):
    """LNA gain, input and noise at frf, loaded by the mixer with the LO at rest."""
    body = ngspice.wrapper_text() + BLOCK_SOURCES + BLOCK_CONTROL
    ngspice.run(folder, "blocks", ngspice.deck("Copmix LNA loaded by the mixer", body, {"frf": frf}),
                ("lna_ac.txt", "lna_noise.txt"))

    ac = ngspice.table(folder, "lna_ac", ("rf_re", "rf_im", "lna_re", "lna_im"))
    v_in = complex(ac["rf_re"][0], ac["rf_im"][0])
    v_lna = complex(ac["lna_re"][0], ac["lna_im"][0])
    if not 0 < abs(v_in) < 1:
        raise ValueError(f"{folder}/lna_ac.txt: input voltage {abs(v_in):.6g} of a 1 V source is not between 0 and 1")
    z_in = R_SOURCE * v_in / (1 - v_in)
    gain = abs(v_lna / v_in)

    onoise = float(ngspice.table(folder, "lna_noise", ("onoise",))["onoise"][0])
    source_psd = 4 * BOLTZMANN * T0 * R_SOURCE * abs(v_lna) ** 2
    return {
        # The resistance that takes the same input voltage from a 50 ohm source as the LNA's input impedance
        "r_in": R_SOURCE * abs(v_in) / (1 - abs(v_in)),
        "lna_gain": gain,
        "lna_noise": onoise / gain,
        "z_in_re": z_in.real,
        "z_in_im": z_in.imag,
        "lna_nf_db": 10 * math.log10(1 + onoise ** 2 / source_psd),
    }


def quad_gates():
    """(gate net on drain_p, gate net on drain_n) of the switch pair on SA, as nets of copmix_mixer.

    The schematic names them inside Xquad and an extraction flattens them, so they are read from the netlist."""
    from copmix import cascade
    return cascade.pair_gates(ngspice.environment_file("SIGNOFF_NETLIST").read_text())


def steered_current(folder, stem):
    """(IN voltage, drain_p current less drain_n current) of one steered AC run, as complex numbers."""
    cols = ngspice.table(folder, stem, ("in_re", "in_im", "p_re", "p_im", "n_re", "n_im"))
    v_in = complex(cols["in_re"][0], cols["in_im"][0])
    if not abs(v_in) > 0.5:
        raise ValueError(f"{folder}/{stem}.txt: IN carries {abs(v_in):.6g} of the 1 V source, under a half")
    return v_in, complex(cols["p_re"][0], cols["p_im"][0]) - complex(cols["n_re"][0], cols["n_im"][0])


def mixer_core(pool, folder, frf, gates, steer):
    """Rest point, transconductance and IF admittance of the mixer core alone, with the bias block.

    steer is the peak differential voltage at the quad's gates; the three runs go to pool. See mixer_figures."""
    gates = {"gate_p": gates[0], "gate_n": gates[1]}
    steered = "".join(STEERED_RUN.format(stem=stem, gate_p=sign * steer / 2, gate_n=-sign * steer / 2)
                      for stem, sign in (("mixer_up", 1), ("mixer_down", -1)))
    switching = {"half": steer / 2, "minus_half": -steer / 2, "tstop": MIXER_WINDOW[1], **gates}
    runs = [
        ("mixer_steered", ngspice.deck("Copmix mixer core, quad steered",
                                       MIXER_STEERED.format(steered=steered, **gates), {"frf": frf}),
         ("mixer_rest.par", "mixer_up.txt", "mixer_down.txt")),
        ("mixer_gm", ngspice.deck("Copmix mixer core, quad switching, tone at IN",
                                  MIXER_SWITCHING.format(tone=MIXER_TONE, **switching), {"frf": frf}),
         ("mixer_gm.txt", "mixer_gm.par")),
        ("mixer_if", ngspice.deck("Copmix mixer core, quad switching, test current at the IF",
                                  MIXER_SWITCHING_IF.format(test=TEST_CURRENT, minus_test=-TEST_CURRENT, **switching),
                                  {"frf": frf}),
         ("mixer_if.txt", "mixer_if.par")),
    ]
    for job in [pool.submit(ngspice.run, folder, *run) for run in runs]:
        job.result()
    return mixer_figures(folder)


def mixer_figures(folder):
    """Figures of the mixer core's runs in folder.

    gm is the IF line of the drain_p less drain_n current over the tone at IN, with the quad switching,
    and r_if and if_capacitance come from the IF admittance, a balanced test current at the drains over
    the IF outputs' voltage. gm_steered is the steered transconductance, half the difference of the two
    ways, which ignores the common sources' charge that the switching carries over."""
    folder = Path(folder)
    rest = ngspice.parameters(folder, "mixer_rest", ("vb_sw", "in_dc", "if_dc", "vbt"))
    (v_up, i_up), (v_down, i_down) = (steered_current(folder, stem) for stem in ("mixer_up", "mixer_down"))

    cols = ngspice.table(folder, "mixer_gm", ("time", "vin", "drain_p", "drain_n"))
    par = ngspice.parameters(folder, "mixer_gm", ("frf", "flo"))
    try:
        current = spectrum.phasor(cols["time"], cols["drain_p"] - cols["drain_n"], par["frf"] - par["flo"],
                                  *MIXER_WINDOW)
        tone = spectrum.phasor(cols["time"], cols["vin"], par["frf"], *MIXER_WINDOW)
    except ValueError as e:
        raise ValueError(f"{folder}/mixer_gm.txt: {e}") from None
    if not (abs(current) > 0 and abs(tone) > 0):
        raise ValueError(f"{folder}/mixer_gm.txt: the IF current or the tone at IN is zero")

    cols = ngspice.table(folder, "mixer_if", ("time", "ifp", "ifn"))
    par = ngspice.parameters(folder, "mixer_if", ("fif", "test"))
    try:
        voltage = spectrum.phasor(cols["time"], cols["ifp"] - cols["ifn"], par["fif"], *MIXER_WINDOW)
    except ValueError as e:
        raise ValueError(f"{folder}/mixer_if.txt: {e}") from None
    # The test current is a sine, so its phasor lags the cosine by 90 degrees, and each drain carries it.
    admittance = -2j * par["test"] / voltage
    if not admittance.real > 0:
        raise ValueError(f"{folder}/mixer_if.txt: the IF admittance {admittance:.6g} S has no positive conductance")
    capacitance = admittance.imag / (2 * math.pi * par["fif"])
    if not capacitance > C_LOAD:
        raise ValueError(f"{folder}/mixer_if.txt: the IF capacitance {capacitance:.6g} F is under the 1 pF load")
    return {
        "gm": abs(current / tone),
        "gm_steered": abs(i_up / v_up - i_down / v_down) / 2,
        "r_if": 1 / admittance.real,
        "if_capacitance": capacitance,
        **rest,
    }


def commutation_fundamental(lo, vlo, v_switch, samples=256):
    """Fundamental of the model's commutation, tanh(gate / v_switch), at an LO EMF of vlo a side."""
    theta = 2 * math.pi * np.arange(samples) / samples
    pins = 2 * vlo * lo["pin_share"]
    gate = lo["lo_limit"] * np.tanh(lo["lo_gain"] * pins * np.cos(theta) / lo["lo_limit"])
    return float(2 * np.mean(np.tanh(gate / v_switch) * np.cos(theta)))


def device_card(cell, instance):
    """Model and parameters of one device of a cell's schematic."""
    path = ngspice.root() / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            named = [i for i, word in enumerate(words) if "=" in word]
            if not named:
                break
            return " ".join(words[named[0] - 1:])
    raise ValueError(f"{path}: no device {instance} with parameters")


def switch_pair_text(rest, low=-0.6, high=0.6, step=0.005, stem="switch_pair"):
    """Deck body of the DC sweep of one switch pair with its tail; rest holds vb_sw, in_dc and if_dc."""
    return SWITCH_PAIR.format(switch=device_card("copmix_quad", "XM1"), tail=device_card("copmix_mixer", "XTa"),
                              low=low, high=high, step=step, stem=stem, **rest)


def switch_pair(folder, rest):
    """v_switch of a tanh fitted to the current share of one switch pair against its gate drive."""
    body = switch_pair_text(rest)
    ngspice.run(folder, "switch_pair", ngspice.deck("Copmix switch pair DC transfer", body, netlist=False),
                ("switch_pair.txt",))
    cols = ngspice.table(folder, "switch_pair", ("vgate", "share"))
    drive, share = cols["vgate"], cols["share"]
    if not (share[0] < -0.5 and share[-1] > 0.5):
        raise ValueError(f"{folder}/switch_pair.txt: the pair does not switch over the sweep "
                         f"(share {share[0]:.3g} to {share[-1]:.3g})")
    fit = least_squares(lambda v: np.tanh(drive / v[0]) - share, [0.1], bounds=([1e-3], [2.0]))
    return float(fit.x[0])


def sine_amplitude(t, x, f, tstart, tstop):
    """Amplitude of the line at f over a window, by least squares on a sine, a cosine and an offset."""
    keep = (t >= tstart) & (t <= tstop)
    if keep.sum() < 20 or t[-1] < tstop * (1 - 1e-6):
        raise ValueError(f"data end at {t[-1]:.6g} s, before the window {tstart:.6g} to {tstop:.6g} s")
    w = 2 * math.pi * f * t[keep]
    terms = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    (c, s, _), *_ = np.linalg.lstsq(terms, x[keep], rcond=None)
    return math.hypot(c, s)


def lo_fundamental(limit, gain, amplitude):
    """Fundamental of limit * tanh(gain * amplitude * cos / limit)."""
    theta = 2 * math.pi * np.arange(256) / 256
    wave = limit * np.tanh(gain * amplitude * np.cos(theta) / limit)
    return 2 * abs(np.mean(wave * np.cos(theta)))


def lo_buffer(pool, folder, frf, gates):
    """r_lo, lo_limit and lo_gain from the LO pins to the quad's gates at the LO frequency, RF at rest.

    The runs at the LO_LEVELS go to pool."""
    jobs = []
    for n, vlo in enumerate(LO_LEVELS):
        stem = f"lo_{n}"
        body = ngspice.chain_text(ngspice.wrapper_text()) + LO_CONTROL.format(
            stem=stem, tstop=LO_WINDOW[1], gate_p=gates[0], gate_n=gates[1])
        jobs.append(pool.submit(ngspice.run, folder, stem, ngspice.deck(f"Copmix LO buffer at {vlo:g} V a side",
                                                                        body, {"frf": frf, "vs": 0, "vlo": vlo}),
                                (f"{stem}.txt", f"{stem}.par")))
    for job in jobs:
        job.result()
    pins, buffer = [], []
    for n in range(len(LO_LEVELS)):
        stem = f"lo_{n}"
        cols = ngspice.table(folder, stem, ("time", "pins", "buffer"))
        flo = ngspice.parameters(folder, stem, ("flo",))["flo"]
        pins.append(sine_amplitude(cols["time"], cols["pins"], flo, *LO_WINDOW))
        buffer.append(sine_amplitude(cols["time"], cols["buffer"], flo, *LO_WINDOW))
    pins, buffer, emfs = np.array(pins), np.array(buffer), np.array(LO_LEVELS)

    # Each pin sees its 50 ohm source, so a pin takes half the differential amplitude from its own EMF.
    share = float(np.mean(pins / 2 / emfs))
    if not 0 < share < 1:
        raise ValueError(f"{folder}: LO pin amplitude {share:.6g} of the EMF is not between 0 and 1")

    def misfit(p):
        return [math.log(lo_fundamental(p[0], p[1], a) / b) for a, b in zip(pins, buffer)]

    start = [buffer[-1] * math.pi / 4, buffer[0] / pins[0]]
    fit = least_squares(misfit, start, bounds=([1e-3, 1e-2], [10.0, 100.0]))
    return {"r_lo": R_SOURCE * share / (1 - share), "lo_limit": float(fit.x[0]), "lo_gain": float(fit.x[1]),
            "lo_misfit_db": float(20 / math.log(10) * np.max(np.abs(fit.fun))), "pin_share": share}


def gate_peak(lo, vlo):
    """Peak differential voltage at the quad's gates that the LO fit gives for an EMF of vlo a side."""
    pins = 2 * vlo * lo["pin_share"]
    return lo["lo_limit"] * math.tanh(lo["lo_gain"] * pins / lo["lo_limit"])


# CHAIN RUNS

def chain_run(folder, stem, dut, overrides, title):
    """One chain transient; returns (IF phasor, LNA output phasor, source EMF)."""
    body = ngspice.chain_text(dut) + CHAIN_CONTROL.format(stem=stem)
    osdi = model_osdi() if ngspice.is_model(dut) else None
    ngspice.run(folder, stem, ngspice.deck(title, body, overrides, netlist=osdi is None, osdi=osdi),
                (f"{stem}.txt", f"{stem}.par"))
    cols = ngspice.table(folder, stem, ("time", "ifp", "ifn", "lna"))
    par = ngspice.parameters(folder, stem, ("frf", "flo", "vs", "tstart", "tstop"))
    t = cols["time"]
    window = (par["tstart"], par["tstop"])
    try:
        if_line = spectrum.phasor(t, cols["ifp"] - cols["ifn"], par["frf"] - par["flo"], *window)
        lna_line = spectrum.phasor(t, cols["lna"], par["frf"], *window)
    except ValueError as e:
        raise ValueError(f"{folder}/{stem}.txt: {e}") from None
    return if_line, lna_line, par["vs"]


def two_tone_run(folder, stem, dut, overrides, title):
    """benches/two_tone.sp on dut; returns the figures of copmix.twotone."""
    osdi = model_osdi() if ngspice.is_model(dut) else None
    ngspice.run(folder, stem, ngspice.deck(title, ngspice.two_tone_text(dut, stem), overrides,
                                           netlist=osdi is None, osdi=osdi),
                (f"{stem}.txt", f"{stem}.par"))
    return two_tone_result(folder, stem)


def two_tone_result(folder, stem):
    """Figures of copmix.twotone from folder/stem.txt and folder/stem.par."""
    cols = ngspice.table(folder, stem, twotone.TWO_TONE_COLUMNS)
    par = ngspice.parameters(folder, stem, twotone.TWO_TONE_PARAMS)
    try:
        return twotone.two_tone_figures(cols["time"], cols, par)
    except ValueError as e:
        raise ValueError(f"{folder}/{stem}.txt: {e}") from None


def model_osdi():
    path = (ngspice.root() / OSDI).resolve()
    if not path.is_file():
        raise ValueError(f"{path} is missing: build the model first (make model)")
    return path


def model_dut(parameters):
    return ngspice.model_wrapper_text(parameters)


def model_parameters(blocks, mixer, lo, v_switch, c3, limit, frf):
    return {
        "r_in": blocks["r_in"], "lna_gain": blocks["lna_gain"], "lna_noise": blocks["lna_noise"],
        "c3i": c3[0], "c3q": c3[1], "f_fit": frf, "v_limit": limit[0], "limit_order": limit[1],
        "r_lo": lo["r_lo"], "lo_limit": lo["lo_limit"], "lo_gain": lo["lo_gain"], "v_switch": v_switch,
        "gm_mix": mixer["gm_mix"], "r_if": mixer["r_if"], "c_if": mixer["c_if"],
    }


def model_noise(folder, parameters, frf):
    """Noise figure of the model's LNA at frf, from the same source and .noise as the block run."""
    body = model_dut(parameters) + BLOCK_SOURCES + NOISE_CONTROL
    ngspice.run(folder, "model_noise", ngspice.deck("Copmix model noise", body, {"frf": frf}, netlist=False,
                                                    osdi=model_osdi()),
                ("model_ac.txt", "model_noise.txt"))
    ac = ngspice.table(folder, "model_ac", ("lna_re", "lna_im"))
    onoise = float(ngspice.table(folder, "model_noise", ("onoise",))["onoise"][0])
    source_psd = 4 * BOLTZMANN * T0 * R_SOURCE * abs(complex(ac["lna_re"][0], ac["lna_im"][0])) ** 2
    return 10 * math.log10(1 + onoise ** 2 / source_psd)


def fit_terms(levels, gains, to_mixer, window, rounds=3):
    """(c3, k, residual, (v_limit, order, misfit_db)) of the model's cubic and limiter.

    The cubic is fitted to the first window levels and the limiter to the levels that compress less than
    LIMIT_FIT_DB, each to the gain over the small-signal gain that the cubic's fit gives, so the chain's own
    gain never enters a parameter. The limiter's small change inside the window is taken out of the cubic's
    data, and the two fits alternate until the limiter settles. The limit is None where the sweep compresses
    by less than 1 dB."""
    levels, gains = np.asarray(levels, float), np.asarray(gains, complex)
    amplitudes = to_mixer * levels
    limit = (math.inf, 3.0, 0.0)
    for _ in range(rounds):
        alone = np.array([compression.describing_gain(a, v_limit=limit[0], order=limit[1])
                          for a in amplitudes[:window]])
        g0, k, residual = cubic.fit(levels[:window], gains[:window] / alone, FIT_ORDER)
        c3 = cubic.coefficients(k, to_mixer)
        relative = gains / g0
        keep = np.abs(relative) > 10 ** (-LIMIT_FIT_DB / 20)
        if np.abs(relative[keep]).min() > 10 ** (-1 / 20):
            # the sweep sets no limit, and the model keeps its own default, which leaves every level alone
            return c3, k, residual, None
        limit = compression.fit_limiter(amplitudes[keep], relative[keep], *c3)
    return c3, k, residual, limit


# THE BENCH

class Bench:
    """One corner's run. figures fills in the order of printing, and only with numbers that were computed."""

    def __init__(self, folder, frf):
        self.folder = Path(folder)
        self.frf = frf
        self.figures = {}
        self.notes = []

    def transistor_overrides(self, **more):
        return {"frf": self.frf, **more}

    def two_tone_overrides(self, **more):
        return {"frf": self.frf, "frf2": self.frf + SPACING, **more}

    def run(self, spacings=(), lo_drives=()):
        pool = ThreadPoolExecutor(max_workers=JOBS)
        try:
            self.run_on(pool, spacings, lo_drives)
        finally:
            # after a failure, the runs still queued are dropped
            pool.shutdown(wait=True, cancel_futures=True)

    def run_on(self, pool, spacings, lo_drives):
        """The runs, JOBS at a time: first the LO buffer's, then the mixer core's with every transistor run that
        needs no fit, then the model's. Figures are filled in one order, whatever order the runs end in."""
        f = self.figures
        transistor_folder, model_folder = self.folder / "transistor", self.folder / "model"
        wrapper = ngspice.wrapper_text()

        # LO BUFFER LOADED BY THE QUAD
        gates = quad_gates()
        lo = lo_buffer(pool, transistor_folder, self.frf, gates)

        # TRANSISTOR RUNS THAT NEED NO FIT
        # a chain run at CHECK_DBM that the fit does not use, and the same with the weak LO
        two_tone_jobs = [pool.submit(two_tone_run, transistor_folder, stem, wrapper,
                                     self.two_tone_overrides(vs=emf(p)), f"Copmix two tones on the transistors at {p:g} dBm")
                         for stem, p in (("two_tone", TWO_TONE_DBM), ("two_tone_slope", SLOPE_FROM_DBM))]
        blocks_job = pool.submit(block_runs, transistor_folder, self.frf)
        sweep_jobs = [pool.submit(chain_run, transistor_folder, f"compression_{n}", wrapper,
                                  self.transistor_overrides(vs=emf(p)), f"Copmix chain at {p:g} dBm")
                      for n, p in enumerate(SWEEP_LEVELS_DBM)]
        check_jobs = {
            "cg": pool.submit(chain_run, transistor_folder, "cg_check", wrapper,
                              self.transistor_overrides(vs=emf(CHECK_DBM)), f"Copmix chain at {CHECK_DBM:g} dBm"),
            "cg_weak_lo": pool.submit(chain_run, transistor_folder, "cg_weak_lo", wrapper,
                                      self.transistor_overrides(vs=emf(CHECK_DBM), vlo=LO_WEAK),
                                      f"Copmix chain at {CHECK_DBM:g} dBm, LO {4 * LO_WEAK:g} Vpp"),
        }

        # MIXER CORE ALONE
        # The IF current with the quad switching is the model's current times the fundamental of its own
        # commutation, halved by the mixing.
        steer = gate_peak(lo, LO_CHAIN)
        mixer = mixer_core(pool, transistor_folder, self.frf, gates, steer)
        v_switch = switch_pair(transistor_folder, {k: mixer[k] for k in ("vb_sw", "in_dc", "if_dc", "vbt")})
        mixer["gm_mix"] = mixer["gm"] / (commutation_fundamental(lo, LO_CHAIN, v_switch) / 2)
        mixer["c_if"] = mixer["if_capacitance"] - C_LOAD

        # TRANSISTOR TWO-TONE
        measured, lower = (job.result() for job in two_tone_jobs)
        f["iip3_transistor_dbm"] = measured["iip3_dbm"]
        f["im3_low_transistor_dbc"] = measured["im3_low_dbc"]
        f["im3_high_transistor_dbc"] = measured["im3_high_dbc"]
        f["im3_slope_transistor"] = third_order_slope(lower, measured)
        f["p_tone_dbm"] = measured["p_tone_dbm"]

        # LNA LOADED BY THE MIXER
        blocks = blocks_job.result()
        f["r_in_ohm"] = blocks["r_in"]
        f["z_in_re_ohm"] = blocks["z_in_re"]
        f["z_in_im_ohm"] = blocks["z_in_im"]
        f["lna_gain"] = blocks["lna_gain"]
        f["lna_noise_nv"] = blocks["lna_noise"] * 1e9
        f["lna_nf_db"] = blocks["lna_nf_db"]

        f["r_lo_ohm"] = lo["r_lo"]
        f["lo_limit_v"] = lo["lo_limit"]
        f["lo_gain"] = lo["lo_gain"]
        f["lo_fit_error_db"] = lo["lo_misfit_db"]

        f["steer_v"] = steer
        f["v_switch_v"] = v_switch
        f["gm_mix_ms"] = mixer["gm_mix"] * 1e3
        f["gm_steered_ms"] = mixer["gm_steered"] / math.tanh(steer / v_switch) * 1e3
        f["r_if_ohm"] = mixer["r_if"]
        f["c_if_pf"] = mixer["c_if"] * 1e12
        f["if_pole_mhz"] = 1 / (2 * math.pi * mixer["r_if"] * mixer["if_capacitance"]) / 1e6

        # SINGLE TONE ON THE TRANSISTORS
        levels, gains = [], []
        for job in sweep_jobs:
            if_line, _, vs = job.result()
            levels.append(vs)
            gains.append(if_line / (vs / 2))
        levels, gains = np.array(levels), np.array(gains)

        # FIT
        to_mixer = blocks["r_in"] / (R_SOURCE + blocks["r_in"]) * blocks["lna_gain"]
        c3, k, residual, limit = fit_terms(levels, gains, to_mixer, len(FIT_LEVELS_DBM))
        f["c3i"] = c3[0]
        f["c3q"] = c3[1]
        tone = emf(measured["p_tone_dbm"])
        f["fit_gain_change_db"] = 20 * math.log10(abs(1 + k * tone ** 2))
        f["fit_phase_change_deg"] = math.degrees(np.angle(1 + k * tone ** 2))
        f["fit_residual_ppm"] = residual * 1e6
        f["iip3_fit_dbm"] = cubic.intercept_dbm(k, tone)
        if limit is None:
            self.notes.append(f"the transistors' sweep compresses by less than 1 dB up to {SWEEP_LEVELS_DBM[-1]:g} dBm, "
                              f"so the model has no limit (v_limit {NO_LIMIT_V:g} V) and no P1dB is printed")
            limit = (NO_LIMIT_V, 3.0, math.nan)
        else:
            f["v_limit_v"] = limit[0]
            f["limit_order"] = limit[1]
            f["limit_fit_error_db"] = limit[2]

        parameters = model_parameters(blocks, mixer, lo, v_switch, c3, limit, self.frf)
        dut = model_dut(parameters)
        (self.folder / "model.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

        # MODEL RUNS
        model_checks = {
            "cg": pool.submit(chain_run, model_folder, "cg_check", dut, self.transistor_overrides(vs=emf(CHECK_DBM)),
                              f"Copmix chain at {CHECK_DBM:g} dBm"),
            "cg_weak_lo": pool.submit(chain_run, model_folder, "cg_weak_lo", dut,
                                      self.transistor_overrides(vs=emf(CHECK_DBM), vlo=LO_WEAK),
                                      f"Copmix chain at {CHECK_DBM:g} dBm, LO {4 * LO_WEAK:g} Vpp"),
        }
        noise_job = pool.submit(model_noise, model_folder, parameters, self.frf)
        model_sweep_jobs = [pool.submit(chain_run, model_folder, f"compression_{n}", dut,
                                        self.transistor_overrides(vs=emf(p)), f"Copmix model at {p:g} dBm")
                            for n, p in enumerate(SWEEP_LEVELS_DBM)]
        table_jobs = {p: pool.submit(two_tone_run, model_folder, f"two_tone_{level_name(p)}", dut,
                                     self.two_tone_overrides(vs=emf(p)), f"Copmix two tones at {p:g} dBm")
                      for p in MODEL_TWO_TONE_DBM}

        # CONVERSION GAIN CHECK
        # a transistor run that the fit did not use, against the model at the same level
        for name in ("cg", "cg_weak_lo"):
            gain = {}
            for source, jobs in (("transistor", check_jobs), ("model", model_checks)):
                if_line, _, vs = jobs[name].result()
                gain[source] = 20 * math.log10(abs(if_line) / (vs / 2))
            f[f"{name}_transistor_db"] = gain["transistor"]
            f[f"{name}_model_db"] = gain["model"]
            f[f"{name}_error_db"] = abs(gain["model"] - gain["transistor"])

        # MODEL TWO-TONE
        predicted = table_jobs[TWO_TONE_DBM].result()
        f["iip3_dbm"] = predicted["iip3_dbm"]
        f["im3_low_dbc"] = predicted["im3_low_dbc"]
        f["im3_high_dbc"] = predicted["im3_high_dbc"]
        f["im3_slope"] = third_order_slope(table_jobs[SLOPE_FROM_DBM].result(), predicted)
        f["iip3_error_db"] = abs(predicted["iip3_dbm"] - measured["iip3_dbm"])

        # MODEL NOISE
        f["model_lna_nf_db"] = noise_job.result()

        # COMPRESSION
        model_gains = []
        for job in model_sweep_jobs:
            if_line, _, vs = job.result()
            model_gains.append(if_line / (vs / 2))
        write_compression(self.folder / "compression.csv", SWEEP_LEVELS_DBM, gains, model_gains)
        try:
            p1db = [compression.input_p1db(SWEEP_LEVELS_DBM, 20 * np.log10(np.abs(g))) for g in (gains, model_gains)]
        except ValueError as e:
            # the row p1db_gap then has no value, and fails
            self.notes.append(f"no P1dB: {e}")
        else:
            f["p1db_transistor_dbm"], f["p1db_model_dbm"] = p1db
            f["p1db_error_db"] = abs(p1db[1] - p1db[0])

        # DATASHEET TABLES
        write_two_tone(self.folder / "two_tone.csv", [("transistor", lower), ("transistor", measured)] +
                       [("model", job.result()) for job in table_jobs.values()])

        # RECORDS
        if spacings:
            self.spacing_record(model_folder, dut, spacings)
        if lo_drives:
            self.lo_drive_record(transistor_folder, model_folder, dut, lo_drives)

    def spacing_record(self, folder, dut, spacings):
        rows = []
        for spacing in spacings:
            # The lower third-order line sits at F_IF - spacing, so the widest spacing moves the LO down to keep
            # it clear of DC. The window holds whole periods of the spacing.
            fif = F_IF if spacing < F_IF else spacing + 10e6
            window = max(200e-9, 1 / spacing)
            figures = two_tone_run(folder, f"spacing_{level_name(spacing / 1e6)}mhz", dut,
                                   {"frf": self.frf, "frf2": self.frf + spacing, "vs": emf(TWO_TONE_DBM), "fif": fif,
                                    "tstop": 150e-9 + window},
                                   f"Copmix model, tones {spacing / 1e6:g} MHz apart")
            name = f"spacing_{level_name(spacing / 1e6)}mhz"
            self.figures[f"iip3_{name}_dbm"] = figures["iip3_dbm"]
            rows.append((spacing / 1e6, fif / 1e6, figures["iip3_dbm"], figures["im3_low_dbc"], figures["im3_high_dbc"]))
        with open(self.folder / "spacing.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["spacing_mhz", "if_mhz", "iip3_dbm", "im3_low_dbc", "im3_high_dbc"])
            writer.writerows([f"{x:.6g}" for x in row] for row in rows)

    def lo_drive_record(self, transistor_folder, model_folder, dut, lo_drives):
        rows = []
        for vlo in lo_drives:
            name = f"lo_{level_name(2 * vlo)}vpp"
            gains = []
            for text, folder in ((ngspice.wrapper_text(), transistor_folder), (dut, model_folder)):
                if_line, _, vs = chain_run(folder, name, text, self.transistor_overrides(vs=emf(CHECK_DBM), vlo=vlo),
                                           f"Copmix chain, LO {2 * vlo:g} Vpp")
                gains.append(20 * math.log10(abs(if_line) / (vs / 2)))
            self.figures[f"cg_{name}_transistor_db"] = gains[0]
            self.figures[f"cg_{name}_model_db"] = gains[1]
            rows.append((2 * vlo, gains[0], gains[1]))
        with open(self.folder / "lo_drive.csv", "w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["lo_vpp", "transistor_cg_db", "model_cg_db"])
            writer.writerows([f"{x:.6g}" for x in row] for row in rows)


def level_name(x):
    """A number as a name: -30 as m30, 0.4 as 0p4."""
    return f"{x:g}".replace("-", "m").replace(".", "p")


def third_order_slope(low, high):
    """Rise of the larger third-order line in dB per dB of input between two two-tone runs."""
    rise = [line_dbm(figures["if_fund_mv"] / 1e3) + max(figures["im3_low_dbc"], figures["im3_high_dbc"])
            for figures in (low, high)]
    step = high["p_tone_dbm"] - low["p_tone_dbm"]
    if not step > 0:
        raise ValueError(f"the slope needs a lower level first, not {low['p_tone_dbm']:g} then {high['p_tone_dbm']:g} dBm")
    return (rise[1] - rise[0]) / step


def write_compression(path, levels_dbm, transistor, model):
    transistor, model = np.asarray(transistor), np.asarray(model)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["p_in_dbm", "transistor_gain_db", "transistor_phase_deg", "model_gain_db", "model_phase_deg"])
        for p, gt, gm in zip(levels_dbm, transistor, model):
            writer.writerow([f"{p:g}", f"{20 * math.log10(abs(gt)):.6f}", f"{math.degrees(np.angle(gt / transistor[0])):.6f}",
                             f"{20 * math.log10(abs(gm)):.6f}", f"{math.degrees(np.angle(gm / model[0])):.6f}"])


def write_two_tone(path, rows):
    """IF line powers of the differential IF in dBm into a 1 ohm reference, against the available power of
    each tone."""
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["source", "p_in_dbm", "fund_dbm", "im3_low_dbm", "im3_high_dbm", "reference_ohm"])
        for source, figures in rows:
            fund = line_dbm(figures["if_fund_mv"] / 1e3)
            writer.writerow([source, f"{figures['p_tone_dbm']:.4f}", f"{fund:.4f}",
                             f"{fund + figures['im3_low_dbc']:.4f}", f"{fund + figures['im3_high_dbc']:.4f}", "1"])


def numbers(text):
    return [float(word) for word in text.split(",") if word.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m copmix.model")
    parser.add_argument("--spacing", type=numbers, default=[], help="also the model's IIP3 at these tone spacings (Hz)")
    parser.add_argument("--lo-drive", type=numbers, default=[],
                        help="also the conversion gain at these LO EMFs a side (V), model and transistors")
    args = parser.parse_args(argv)
    bench = None
    try:
        frf = float(os.environ.get("SIGNOFF_FRF", F_RF))
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder or not os.path.isdir(folder):
            raise ValueError("SIGNOFF_DIR must name the run folder")
        bench = Bench(folder, frf)
        bench.run(args.spacing, args.lo_drive)
        failed = None
    except (OSError, ValueError) as e:
        failed = e
    figures = bench.figures if bench else {}
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
    if figures:
        (Path(bench.folder) / "figures.txt").write_text("".join(f"{n} {v:.9g}\n" for n, v in figures.items()
                                                                  if math.isfinite(v)))
    for note in bench.notes if bench else []:
        print(f"copmix.model: note: {note}", file=sys.stderr)
    if failed:
        print(f"copmix.model: {failed}", file=sys.stderr)
        return 1
    if not all(math.isfinite(v) for v in figures.values()):
        print("copmix.model: a figure is not finite: " + ", ".join(n for n, v in figures.items() if not math.isfinite(v)),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
