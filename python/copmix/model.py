"""The model bench: block runs at one corner, the fit, and the Verilog-A model against the transistors.

Run by signoff as a command bench, in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Figures go
to stdout as "name = number", and each ngspice run leaves its deck, log and tables in the run folder.
"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from copmix import cubic, ngspice, spectrum, twotone

BOLTZMANN = 1.380649e-23
T0 = 290.0
R_SOURCE = 50.0
C_LOAD = 1e-12                  # the benches' load on each IF output
F_RF = 2.45e9                   # RF frequency unless signoff sets frf
F_IF = 20e6
SPACING = 5e6
CHECK_DBM = -40.0
OSDI = Path("build/model/copmix.osdi")

# FIT WINDOW
# From -50 to -24 dBm available. Two tones of -30 dBm each reach the envelope peak of one -24 dBm tone, so the
# window holds every amplitude that the two-tone visits, and it ends 8 dB under the 1 dB compression point
# near -16 dBm at tt, where a cubic's gain change is a sixth of the 1 dB. -40 dBm is left out, because the
# conversion-gain check runs there.
FIT_LEVELS_DBM = (-50.0, -44.0, -36.0, -30.0, -24.0)

MODEL_TWO_TONE_DBM = tuple(float(p) for p in range(-50, -18, 2))

# LO BUFFER RUNS
# Peak EMF a side behind 50 ohm, 0.2 to 1.6 Vpp differential at the pins. The 5 pF input coupling settles
# within a nanosecond, so the fundamentals are taken from 20 ns on.
LO_LEVELS = (0.1, 0.2, 0.4, 0.8)
LO_WINDOW = (20e-9, 40e-9)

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
.save v(lo_p) v(lo_n) v(xdut.lo_bp) v(xdut.lo_bn)
.control
set num_threads=1
tran 5p {tstop:g} 0 $&tmax
linearize
let pins = v(lo_p) - v(lo_n)
let buffer = v(xdut.lo_bp) - v(xdut.lo_bn)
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
Iifp 0 if_p dc 0 ac 0
Iifn 0 if_n dc 0 ac 0
.param frf=2.45e9
.csparam frf={frf}
"""

# The LO rests at 0 V behind 50 ohm, so both switches of each pair carry half the current.
BLOCK_CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let vb_sw = v(xdut.vb_sw)
let in_dc = v(xdut.lna_out)
let if_dc = v(if_p)
echo "vb_sw $&vb_sw" > blocks.par
echo "in_dc $&in_dc" >> blocks.par
echo "if_dc $&if_dc" >> blocks.par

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

* IF IMPEDANCE
* balanced test current into the IF outputs with the RF source silent
setplot ac1
alter @vrf[acmag] = 0
alter @iifp[acmag] = 1
alter @iifn[acmag] = -1
ac dec 50 1e6 1e9
let z_re = real(v(if_p) - v(if_n))/2
let z_im = imag(v(if_p) - v(if_n))/2
wrdata if_impedance.txt z_re z_im
.endc
"""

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
Vbt vbt 0 {in_dc:.6g}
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
    """LNA gain, input and noise at frf, the IF impedance and the rest point, LO at rest."""
    body = ngspice.wrapper_text() + BLOCK_SOURCES + BLOCK_CONTROL
    ngspice.run(folder, "blocks", ngspice.deck("Copmix blocks at rest", body, {"frf": frf}),
                ("blocks.par", "lna_ac.txt", "lna_noise.txt", "if_impedance.txt"))
    rest = ngspice.parameters(folder, "blocks", ("vb_sw", "in_dc", "if_dc"))

    ac = ngspice.table(folder, "lna_ac", ("rf_re", "rf_im", "lna_re", "lna_im"))
    v_in = complex(ac["rf_re"][0], ac["rf_im"][0])
    v_lna = complex(ac["lna_re"][0], ac["lna_im"][0])
    if not 0 < abs(v_in) < 1:
        raise ValueError(f"{folder}/lna_ac.txt: input voltage {abs(v_in):.6g} of a 1 V source is not between 0 and 1")
    z_in = R_SOURCE * v_in / (1 - v_in)
    gain = abs(v_lna / v_in)

    onoise = float(ngspice.table(folder, "lna_noise", ("onoise",))["onoise"][0])
    source_psd = 4 * BOLTZMANN * T0 * R_SOURCE * abs(v_lna) ** 2

    z = ngspice.table(folder, "if_impedance", ("frequency", "z_re", "z_im"))
    r_if, pole = if_pole(z["frequency"], np.abs(z["z_re"] + 1j * z["z_im"]))
    c_if = 1 / (2 * math.pi * r_if * pole) - C_LOAD
    if not c_if > 0:
        raise ValueError(f"{folder}/if_impedance.txt: the pole at {pole:.6g} Hz needs less than the 1 pF load")

    return {
        # The resistance that takes the same input voltage from a 50 ohm source as the LNA's input impedance
        "r_in": R_SOURCE * abs(v_in) / (1 - abs(v_in)),
        "lna_gain": gain,
        "lna_noise": onoise / gain,
        "z_in_re": z_in.real,
        "z_in_im": z_in.imag,
        "lna_nf_db": 10 * math.log10(1 + onoise ** 2 / source_psd),
        "r_if": r_if,
        "c_if": c_if,
        "if_pole": pole,
        **rest,
    }


def if_pole(frequency, magnitude):
    """(low-frequency impedance, frequency where it falls to 1/sqrt(2)) of an IF impedance sweep."""
    ratio = magnitude / magnitude[0]
    below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the IF impedance never falls 3 dB inside the sweep")
    i = below[0]
    x0, x1 = math.log10(frequency[i - 1]), math.log10(frequency[i])
    a = (ratio[i - 1] - 1 / math.sqrt(2)) / (ratio[i - 1] - ratio[i])
    return float(magnitude[0]), 10 ** (x0 + a * (x1 - x0))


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


def lo_buffer(folder, frf):
    """r_lo, lo_limit and lo_gain from the LO buffer loaded by the quad at the LO frequency, RF at rest."""
    pins, buffer = [], []
    for n, vlo in enumerate(LO_LEVELS):
        stem = f"lo_{n}"
        body = ngspice.chain_text(ngspice.wrapper_text()) + LO_CONTROL.format(stem=stem, tstop=LO_WINDOW[1])
        ngspice.run(folder, stem, ngspice.deck(f"Copmix LO buffer at {vlo:g} V a side",
                                               body, {"frf": frf, "vs": 0, "vlo": vlo}),
                    (f"{stem}.txt", f"{stem}.par"))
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
            "lo_misfit_db": float(20 / math.log(10) * np.max(np.abs(fit.fun)))}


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


def model_parameters(blocks, lo, v_switch, c3, frf, gm_mix):
    return {
        "r_in": blocks["r_in"], "lna_gain": blocks["lna_gain"], "lna_noise": blocks["lna_noise"],
        "c3i": c3[0], "c3q": c3[1], "f_fit": frf,
        "r_lo": lo["r_lo"], "lo_limit": lo["lo_limit"], "lo_gain": lo["lo_gain"], "v_switch": v_switch,
        "gm_mix": gm_mix, "r_if": blocks["r_if"], "c_if": blocks["c_if"],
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


# THE BENCH

class Bench:
    """One corner's run. figures fills in the order of printing, and only with numbers that were computed."""

    def __init__(self, folder, frf):
        self.folder = Path(folder)
        self.frf = frf
        self.figures = {}

    def transistor_overrides(self, **more):
        return {"frf": self.frf, **more}

    def two_tone_overrides(self, **more):
        return {"frf": self.frf, "frf2": self.frf + SPACING, **more}

    def run(self, spacings=(), lo_drives=()):
        f = self.figures
        transistor_folder, model_folder = self.folder / "transistor", self.folder / "model"

        # TRANSISTOR TWO-TONE
        measured = two_tone_run(transistor_folder, "two_tone", ngspice.wrapper_text(), self.two_tone_overrides(),
                          "Copmix two tones on the transistors")
        f["iip3_transistor_dbm"] = measured["iip3_dbm"]
        f["im3_low_transistor_dbc"] = measured["im3_low_dbc"]
        f["im3_high_transistor_dbc"] = measured["im3_high_dbc"]
        f["p_tone_dbm"] = measured["p_tone_dbm"]

        # BLOCKS
        blocks = block_runs(transistor_folder, self.frf)
        f["r_in_ohm"] = blocks["r_in"]
        f["z_in_re_ohm"] = blocks["z_in_re"]
        f["z_in_im_ohm"] = blocks["z_in_im"]
        f["lna_gain"] = blocks["lna_gain"]
        f["lna_noise_nv"] = blocks["lna_noise"] * 1e9
        f["lna_nf_db"] = blocks["lna_nf_db"]
        f["r_if_ohm"] = blocks["r_if"]
        f["c_if_pf"] = blocks["c_if"] * 1e12
        f["if_pole_mhz"] = blocks["if_pole"] / 1e6
        v_switch = switch_pair(transistor_folder, {k: blocks[k] for k in ("vb_sw", "in_dc", "if_dc")})
        f["v_switch_v"] = v_switch
        lo = lo_buffer(transistor_folder, self.frf)
        f["r_lo_ohm"] = lo["r_lo"]
        f["lo_limit_v"] = lo["lo_limit"]
        f["lo_gain"] = lo["lo_gain"]
        f["lo_fit_error_db"] = lo["lo_misfit_db"]

        # COMPRESSION ON THE TRANSISTORS
        wrapper = ngspice.wrapper_text()
        levels, gains = [], []
        for n, p in enumerate(FIT_LEVELS_DBM):
            if_line, lna_line, vs = chain_run(transistor_folder, f"compression_{n}", wrapper,
                                              self.transistor_overrides(vs=emf(p)), f"Copmix chain at {p:g} dBm")
            levels.append(vs)
            gains.append(if_line / (vs / 2))
            if n == 0:
                mixer_gain = abs(if_line / lna_line)
        f["mixer_gain_db"] = 20 * math.log10(mixer_gain)

        # FIT
        _, k, residual = cubic.fit(levels, gains)
        to_mixer = blocks["r_in"] / (R_SOURCE + blocks["r_in"]) * blocks["lna_gain"]
        c3 = cubic.coefficients(k, to_mixer)
        f["c3i"] = c3[0]
        f["c3q"] = c3[1]
        tone = emf(measured["p_tone_dbm"])
        f["fit_gain_change_db"] = 20 * math.log10(abs(1 + k * tone ** 2))
        f["fit_phase_change_deg"] = math.degrees(np.angle(1 + k * tone ** 2))
        f["fit_residual_ppm"] = residual * 1e6
        f["iip3_fit_dbm"] = cubic.intercept_dbm(k, tone)

        # MIXER GAIN OF THE MODEL
        trial = 1e-3
        parameters = model_parameters(blocks, lo, v_switch, c3, self.frf, trial)
        if_line, lna_line, _ = chain_run(model_folder, "calibration", model_dut(parameters),
                                         self.transistor_overrides(vs=emf(FIT_LEVELS_DBM[0])),
                                         "Copmix model, mixer gain at 1 mS")
        parameters["gm_mix"] = trial * mixer_gain / abs(if_line / lna_line)
        f["gm_mix_ms"] = parameters["gm_mix"] * 1e3
        dut = model_dut(parameters)
        (self.folder / "model.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))

        # CONVERSION GAIN CHECK
        # a transistor run that the fit did not use, against the model at the same level
        check = {}
        for source, text, folder in (("transistor", wrapper, transistor_folder), ("model", dut, model_folder)):
            if_line, _, vs = chain_run(folder, "cg_check", text, self.transistor_overrides(vs=emf(CHECK_DBM)),
                                       f"Copmix chain at {CHECK_DBM:g} dBm")
            check[source] = 20 * math.log10(abs(if_line) / (vs / 2))
        f["cg_transistor_db"] = check["transistor"]
        f["cg_model_db"] = check["model"]
        f["cg_error_db"] = abs(check["model"] - check["transistor"])

        # MODEL TWO-TONE
        predicted = two_tone_run(model_folder, "two_tone", dut, self.two_tone_overrides(), "Copmix two tones on the model")
        f["iip3_dbm"] = predicted["iip3_dbm"]
        f["im3_low_dbc"] = predicted["im3_low_dbc"]
        f["im3_high_dbc"] = predicted["im3_high_dbc"]
        f["iip3_error_db"] = abs(predicted["iip3_dbm"] - measured["iip3_dbm"])

        # MODEL NOISE
        f["model_lna_nf_db"] = model_noise(model_folder, parameters, self.frf)

        # DATASHEET TABLES
        model_gains = []
        for n, p in enumerate(FIT_LEVELS_DBM):
            if_line, _, vs = chain_run(model_folder, f"compression_{n}", dut, self.transistor_overrides(vs=emf(p)),
                                       f"Copmix model at {p:g} dBm")
            model_gains.append(if_line / (vs / 2))
        write_compression(self.folder / "compression.csv", FIT_LEVELS_DBM, gains, model_gains)

        rows = [("transistor", measured)]
        for p in MODEL_TWO_TONE_DBM:
            rows.append(("model", two_tone_run(model_folder, f"two_tone_{level_name(p)}", dut,
                                               self.two_tone_overrides(vs=emf(p)), f"Copmix two tones at {p:g} dBm")))
        write_two_tone(self.folder / "two_tone.csv", rows)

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
                                   {"frf": self.frf, "frf2": self.frf + spacing, "fif": fif, "tstop": 150e-9 + window},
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
