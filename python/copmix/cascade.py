"""Cascade noise figure of the LNA and the mixer at 2.45 GHz by the Friis formula.

ngspice has no periodic noise analysis, so the mixer's noise figure is an
estimate from .noise with the LO at rest, in two parts:

- Commutated part.  The input stage (Q1 to Q4 and their drain loads), the
  tails and their bias resistor and the bias block put their noise on the RF
  current that the switch pairs commutate.  It is taken at 2.45 GHz across the
  pairs' common sources (SA to SB), where the signal current and these noise
  currents meet the same node impedance, so their ratio does not depend on how
  far the switches are on.  It is assumed that the noise at the image (2.41 GHz)
  equals the noise at 2.45 GHz and converts with the same gain.  Noise that
  the LO's odd harmonics fold down from 7.3 GHz and above is left out.
- IF part.  The switches, the IF loads, the IF series resistors, the gate bias
  resistors and the LO buffer are taken at the 20 MHz IF across IF_P to IF_N,
  and referred to the mixer input through the conversion gain from a short
  transient (the IF line over the 2.45 GHz line at IN).  At rest both switches
  of a pair are half on, the state of largest noise gain that they pass through
  at each LO crossing, so this part is an upper bound for white noise.

The at-rest figure is kept as that bound.  The main figure weights the
switches' share of the IF part by the time average of the pair's
transconductance G(t) = gm1 gm2/(gm1 + gm2) over one LO period, over G at rest,
after the cyclostationary analysis of switching-pair noise (Noise in
Current-Commutating CMOS Mixers, IEEE JSSC, June 1999).  G against the
differential gate voltage comes from a DC sweep of one switch pair with its
tail at the mixer's rest point, as the tail current times the slope of its
share.  The gate voltage over time comes from the same transient as the
conversion gain, in which the LO buffer drives the quad at the chain bench's
LO level.  This assumes white channel noise and quasi-static switching at
2.43 GHz.  The IF loads and series resistors, the gate resistors and the LO
buffer keep their at-rest noise, unweighted.

The weighted figure is a lower bound.  At 2.43 GHz each common source also
carries its 165 fF MIM, the switches' sources and the coupling MIM into the
drain load, a few hundred ohms, so the tail node is not the high impedance that
the quasi-static weight assumes.  The on switch's noise then reaches the IF
while the other is off, and the LO's harmonics fold more of it down (Noise in
RF-CMOS Mixers: A Simple Physical Model, IEEE JSSC, January 2000).  The true
figure lies between the weighted and the at-rest figure.

Both parts are double-sideband: the source noise at the signal and at the
image frequency reaches the IF.  For a wanted signal on one sideband with no
image filter ahead of the mixer, the receiver's noise figure is 3.01 dB higher.

The mixer is driven from the LNA's output impedance at 2.45 GHz, taken on the
LNA alone with the 50 ohm source at its input.  Friis needs the impedance that
the LNA presents to the mixer, and the LNA's available gain, which are both
properties of the LNA and its source; the mixer's input in parallel would give
neither.  The LNA's noise figure is load independent, so it is taken with the
mixer as its load, and only the noise of the LNA and of the bias block counts.

The LNA and the commutated part are also taken together on the whole chain
across SA-SB.  Friis must give the same figure from the parts, within 0.2 dB,
which checks the output impedance, the available gain and the split of the
noise by device.
"""

import math
import sys
from pathlib import Path

from copmix import netlist, ngspice, rf, spectrum, wrdata
from copmix.figures import command

FRF = 2.45e9
FIF = 20e6
FLO = FRF - FIF
RS = 50.0
TSTART, TSTOP = 150e-9, 250e-9
VS_TONE = 6.325e-3          # -40 dBm available from 50 ohm
VLO = 0.2                   # 400 mVpp differential at the LO pins, as the chain bench
HOLD = 1e9                  # DC path for the LNA output, which is AC coupled
CHECK_DB = 0.2              # Friis against the whole chain, commutated part
SWEEP_V = 1.5               # switch pair sweep, differential gate voltage either side of rest
SWEEP_STEP = 5e-3

NOTE = ("mixer noise figure is a .noise estimate (no periodic noise analysis): the input stage, tails and "
        "bias at 2.45 GHz across SA-SB, plus the quad, IF loads and LO buffer at 20 MHz with the LO at rest, "
        "referred to IN by the transient conversion gain; double-sideband. nf_db and nf_mixer_db weight the "
        "switches' noise by the time average of the pair's G(t) over the LO period against G at rest "
        "(white channel noise, quasi-static switching at 2.43 GHz; the IF loads', gate resistors' and LO "
        "buffer's noise not weighted), a lower bound because the capacitance on SA and SB at the LO frequency is "
        "left out of the weight. nf_at_rest_db and nf_mixer_at_rest_db leave it at rest, an upper bound")

# Nets of the mixer deck on the ports of copmix_mixer
MIXER_PORTS = {"in": "in", "lop": "lo_bp", "lon": "lo_bn", "ifp": "if_p", "ifn": "if_n", "vbcg": "vb_cg",
               "vbsw": "vb_sw", "vdd": "vdd", "vss": "0"}


# DECKS

def lna_loaded(pre):
    return pre + f"""
* SOURCES
* The source resistor is noiseless; its 290 K noise is added from the gain.
Vdd vdd 0 {{vdd}}
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in {RS:g} noisy=0
{ngspice.LO_AT_REST}
* DEVICE UNDER TEST
{ngspice.RECEIVER}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 {FRF:g} {FRF:g}
let h_re = real(v(xdut.lna_out))
let h_im = imag(v(xdut.lna_out))
let sa_re = real(v(xdut.xmixer.sa) - v(xdut.xmixer.sb))
let sa_im = imag(v(xdut.xmixer.sa) - v(xdut.xmixer.sb))
wrdata lna_loaded_ac.txt h_re h_im sa_re sa_im

* LNA NOISE
* A noise run at one frequency leaves its spectrum as the current plot.
noise v(xdut.lna_out) vrf lin 1 {FRF:g} {FRF:g} 1
wrdata lna_loaded_noise.txt all

* WHOLE CHAIN AT THE SWITCH PAIRS
noise v(xdut.xmixer.sa, xdut.xmixer.sb) vrf lin 1 {FRF:g} {FRF:g} 1
wrdata chain_sa_noise.txt all
.endc
.end
"""


def lna_alone(pre):
    return pre + f"""
* SOURCES
Vdd vdd 0 {{vdd}}
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in {RS:g} noisy=0
Iout 0 lna_out dc 0 ac 0

* DEVICE UNDER TEST
* OUT and FB tied, as in the receiver. The output is AC coupled, so a noiseless
* resistor holds its DC level.
Xlna rf_in lna_out lna_out vb_lna vdd 0 copmix_lna
Xbias vb_lna vb_cg vb_sw vb_tail vdd 0 copmix_bias
Rhold lna_out 0 {HOLD:g} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(lna_out) vrf lin 1 {FRF:g} {FRF:g}
wrdata lna_alone_noise.txt onoise_spectrum

* OPEN-CIRCUIT GAIN
ac lin 1 {FRF:g} {FRF:g}
let voc_re = real(v(lna_out))
let voc_im = imag(v(lna_out))
wrdata lna_alone_voc.txt voc_re voc_im

* OUTPUT IMPEDANCE
alter @vrf[acmag]=0
alter @iout[acmag]=1
ac lin 1 {FRF:g} {FRF:g}
let zout_re = real(v(lna_out))
let zout_im = imag(v(lna_out))
wrdata lna_alone_zout.txt zout_re zout_im
.endc
.end
"""


def source_impedance(zout, f=FRF):
    """Lines of a source with impedance zout at f: a noiseless resistor and a series reactance.

    A capacitive reactance also blocks DC. An inductive one is followed by 1 uF,
    which stands in for the LNA's coupling capacitor that holds IN's DC level."""
    w = 2 * math.pi * f
    lines = [f"Rs src s_r {zout.real:.6g} noisy=0"]
    if zout.imag < -1e-3:
        lines.append(f"Cs s_r in {-1 / (w * zout.imag):.6g}")
    elif zout.imag > 1e-3:
        lines.append(f"Ls s_r s_x {zout.imag / w:.6g}")
        lines.append("Cblock s_x in 1u")
    else:
        lines.append("Cblock s_r in 1u")
    return "\n".join(lines)


def mixer(pre, zout, gates):
    gate_p, gate_n = (deck_node(net) for net in gates)
    return pre + f"""
* SOURCES
* The source stands for the LNA's output at 2.45 GHz. The LO sources are the bench's,
* so their resistors are noiseless. At DC the LO rests at 0 V, so op, ac and noise see
* both switches of each pair half on.
Vdd vdd 0 {{vdd}}
Vs src 0 dc 0 ac 1 sin(0 {VS_TONE:g} {FRF:g})
{source_impedance(zout)}
Vlop lo_psrc 0 dc 0 sin(0 {VLO:g} {FLO:g})
Vlon lo_nsrc 0 dc 0 sin(0 {-VLO:g} {FLO:g})
Rlop lo_psrc lo_p 50 noisy=0
Rlon lo_nsrc lo_n 50 noisy=0

* DEVICE UNDER TEST
Xbias vb_lna vb_cg vb_sw vb_tail vdd 0 copmix_bias
Xlobuf lo_p lo_n lo_bp lo_bn vb_tail vdd 0 copmix_lobuf
Xmixer in lo_bp lo_bn if_p if_n vb_cg vb_sw vdd 0 copmix_mixer
Cifp if_p 0 1p
Cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* REST POINT
op
let gate_bias = v(vb_sw)
let input_dc = v(in)
let output_dc = v(if_p)
echo "vb_sw $&gate_bias" > mixer.par
echo "in_dc $&input_dc" >> mixer.par
echo "if_dc $&output_dc" >> mixer.par
let tail_gate = v(xmixer.vbt)
echo "vbt $&tail_gate" >> mixer.par

ac lin 1 {FRF:g} {FRF:g}
let in_re = real(v(in))
let in_im = imag(v(in))
let sa_re = real(v(xmixer.sa) - v(xmixer.sb))
let sa_im = imag(v(xmixer.sa) - v(xmixer.sb))
wrdata mixer_ac.txt in_re in_im sa_re sa_im

* COMMUTATED PART
noise v(xmixer.sa, xmixer.sb) vs lin 1 {FRF:g} {FRF:g} 1
wrdata mixer_rf_noise.txt all

* IF PART
noise v(if_p, if_n) vs lin 1 {FIF:g} {FIF:g} 1
wrdata mixer_if_noise.txt all

* CONVERSION GAIN AND GATE DRIVE
save v(in) v(if_p) v(if_n) v({gate_p}) v({gate_n})
tran 5p {TSTOP * 1e9:g}n 0 {1 / (80 * FRF):.6g}
linearize
let vin = v(in)
let ifp = v(if_p)
let ifn = v(if_n)
let lo_gate = v({gate_p}) - v({gate_n})
wrdata mixer_tran.txt vin ifp ifn lo_gate
.endc
.end
"""


def deck_node(net):
    """Node of the mixer deck for a net of copmix_mixer as netlist.leaves names it."""
    return MIXER_PORTS.get(net, f"xmixer.{net}")


def switch_pair(rest):
    """Deck body of the DC sweep of one switch pair with its tail; rest holds vb_sw, in_dc and if_dc."""
    # copmix.model loads scipy, which a read-only run never needs, so it is imported only here
    from copmix import model
    return model.switch_pair_text(rest, -SWEEP_V, SWEEP_V, SWEEP_STEP, "switch_sweep")


# MIXER DEVICES

def switch_devices(leaves):
    """[(path, nets)] of the switches: MOSFETs with drain and source on SA or SB and on drain_p or drain_n.

    An extraction names its devices by number, so they are told apart by their nets."""
    switches = []
    for path, nets, _ in leaves:
        ends = {nets[0], nets[2]} if len(nets) == 4 else set()
        if ends & {"sa", "sb"} and ends & {"drain_p", "drain_n"}:
            switches.append((path, nets))
    if len(switches) < 4:
        raise ValueError(f"copmix_mixer has {len(switches)} devices from SA or SB to drain_p or drain_n, "
                         "not the four switches or more")
    return switches


def mixer_groups(text):
    """(commutated, if_side, switches): leaf paths of copmix_mixer in each part of the estimate.

    The IF side is every device on a switch drain, an IF output, an LO input,
    VB_SW or a switch gate, and holds the switches; the rest of the mixer is the
    commutated part."""
    leaves = netlist.leaves(netlist.subcircuits(text), "copmix_mixer")
    switches = switch_devices(leaves)
    if_nets = {"drain_p", "drain_n", "ifp", "ifn", "lop", "lon", "vbsw"} | {nets[1] for _, nets in switches}
    commutated, if_side = set(), set()
    for path, nets, _ in leaves:
        (if_side if set(nets) & if_nets else commutated).add(path)
    return commutated, if_side, {path for path, _ in switches}


def pair_gates(text):
    """(gate on drain_p, gate on drain_n) of the switch pair on SA, as nets of copmix_mixer."""
    switches = switch_devices(netlist.leaves(netlist.subcircuits(text), "copmix_mixer"))
    gates = []
    for drain in ("drain_p", "drain_n"):
        nets = {n[1] for _, n in switches if {n[0], n[2]} == {"sa", drain}}
        if len(nets) != 1:
            raise ValueError(f"the switches from SA to {drain} have {len(nets)} gate nets "
                             f"({', '.join(sorted(nets)) or 'none'}), not one")
        gates.append(nets.pop())
    if gates[0] == gates[1]:
        raise ValueError(f"both switches on SA have their gates on {gates[0]}")
    return tuple(gates)


def under(paths, prefix):
    """Test: is a device path inside one of paths (taken under prefix)?"""
    def test(path):
        if not path.startswith(prefix):
            return False
        rest = path[len(prefix):]
        return any(rest == p or rest.startswith(p + ".") for p in paths)
    return test


# FIGURES

def one_point(path, names, repeated_scale=False):
    cols = wrdata.read_table(path, repeated_scale)
    wrdata.need(cols, names, path)
    for name in names:
        if cols[name].size != 1:
            raise ValueError(f"{path}: {name} has {cols[name].size} points, expected one")
    return {name: float(cols[name][0]) for name in names}, cols


def complex_point(path, re, im):
    values, _ = one_point(path, (re, im))
    return complex(values[re], values[im])


def noise_point(path):
    cols = wrdata.read_table(path, repeated_scale=True)
    for name, x in cols.items():
        if x.size != 1:
            raise ValueError(f"{path}: {name} has {x.size} points, expected one")
    try:
        return rf.device_totals({k: x[0] for k, x in cols.items()})
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


def conversion_gain(path):
    """|IF line at FIF| over |IN line at FRF| from the transient table."""
    cols = wrdata.read_table(path)
    names = ("time", "vin", "ifp", "ifn")
    wrdata.need(cols, names, path)
    try:
        t = spectrum.check_columns(cols["time"], cols, names[1:])
        if FRF * spectrum.time_step(t) >= 0.5:
            raise ValueError(f"step {spectrum.time_step(t):.6g} s is too coarse for {FRF:g} Hz")
        a_if = abs(spectrum.phasor(t, cols["ifp"] - cols["ifn"], FIF, TSTART, TSTOP))
        a_in = abs(spectrum.phasor(t, cols["vin"], FRF, TSTART, TSTOP))
        if not (a_if > 0 and a_in > 0):
            raise ValueError(f"IF line {a_if:.6g} V or IN line {a_in:.6g} V is not positive")
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None
    return a_if / a_in


def lna_figures(folder):
    folder = Path(folder)
    vals, _ = one_point(folder / "lna_loaded_ac.txt", ("h_re", "h_im", "sa_re", "sa_im"))
    h, h_sa = complex(vals["h_re"], vals["h_im"]), complex(vals["sa_re"], vals["sa_im"])
    parts = rf.split(noise_point(folder / "lna_loaded_noise.txt"), {
        "lna": lambda p: p.startswith(("xdut.xlna.", "xdut.xbias.")),
        "rest": lambda p: True,
    })
    voc = complex_point(folder / "lna_alone_voc.txt", "voc_re", "voc_im")
    zout = complex_point(folder / "lna_alone_zout.txt", "zout_re", "zout_im")
    alone, _ = one_point(folder / "lna_alone_noise.txt", ("onoise_spectrum",))
    return {
        "f_lna": rf.noise_factor(parts["lna"], rf.source_psd(RS, h)),
        "f_lna_alone": rf.noise_factor(alone["onoise_spectrum"] ** 2, rf.source_psd(RS, voc)),
        "mixer_share_at_lna": parts["rest"] / (parts["lna"] + parts["rest"]),
        "ga": rf.available_gain(voc, zout, RS),
        "zout": zout,
        "h_sa": h_sa,
    }


def direct_check(folder, groups):
    """Noise factor of the LNA and the commutated part on the whole chain, across SA-SB.

    Friis gives the same figure from f_lna, g_a and the mixer's commutated
    part alone, so the two must agree."""
    path = Path(folder) / "chain_sa_noise.txt"
    totals = noise_point(path)
    try:
        return rf.split(totals, {
            "lna": lambda p: p.startswith(("xdut.xlna.", "xdut.xbias.")),
            "commutated": under(groups[0], "xdut.xmixer."),
            "rest": lambda p: True,
        })
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


def mixer_figures(folder, groups):
    """Noise factor of the mixer from its run files; groups as mixer_groups gives them."""
    folder = Path(folder)
    commutated, if_side, switches = groups
    vals, _ = one_point(folder / "mixer_ac.txt", ("in_re", "in_im", "sa_re", "sa_im"))
    h_in, h_sa = complex(vals["in_re"], vals["in_im"]), complex(vals["sa_re"], vals["sa_im"])
    tests = {
        "switches": under(switches, "xmixer."),
        "commutated": lambda p: under(commutated, "xmixer.")(p) or p.startswith("xbias."),
        "if": lambda p: under(if_side, "xmixer.")(p) or p.startswith("xlobuf."),
        "bench": lambda p: "." not in p,
    }
    sums = {}
    for part, name in (("rf", "mixer_rf_noise.txt"), ("if", "mixer_if_noise.txt")):
        path = folder / name
        totals = noise_point(path)
        try:
            sums[part] = rf.split(totals, tests)
        except ValueError as e:
            raise ValueError(f"{path}: {e}") from None
        whole = sum(sums[part].values())
        if sums[part]["bench"] > 1e-9 * whole:
            raise ValueError(f"{path}: the bench's noiseless resistors make noise")
    gain = conversion_gain(folder / "mixer_tran.txt")
    return {"h_in": h_in, "h_sa": h_sa, "rf": sums["rf"], "if": sums["if"], "gain": gain}


def switch_weight(folder):
    """(weight, peak, fundamental) of the switch noise: rf.switch_noise_weight from the sweep and the
    transient's gate drive, and the drive's peak and LO line in volts."""
    folder = Path(folder)
    path = folder / "switch_sweep.txt"
    sweep = wrdata.read_table(path)
    wrdata.need(sweep, ("vgate", "share", "tail"), path)
    low, high = float(sweep["vgate"].min()), float(sweep["vgate"].max())
    slack = SWEEP_STEP / 2
    if low > -SWEEP_V + slack or high < SWEEP_V - slack:
        raise ValueError(f"{path}: the sweep runs from {low:.4g} to {high:.4g} V, not from {-SWEEP_V:g} to "
                         f"{SWEEP_V:g} V (truncated run?)")

    tran = folder / "mixer_tran.txt"
    cols = wrdata.read_table(tran)
    wrdata.need(cols, ("time", "lo_gate"), tran)
    try:
        t = spectrum.check_columns(cols["time"], cols, ("lo_gate",))
        w, dt = spectrum.window(t, TSTART, TSTOP)
        drive = cols["lo_gate"][w]
        fundamental = spectrum.line_amplitudes(drive)[spectrum.tone_bin(FLO, (w.stop - w.start) * dt, "flo")]
    except ValueError as e:
        raise ValueError(f"{tran}: {e}") from None
    try:
        weight = rf.switch_noise_weight(sweep["vgate"], sweep["share"], drive, sweep["tail"])
    except ValueError as e:
        raise ValueError(f"{path} with the gate drive of {tran}: {e}") from None
    return weight, max(-float(drive.min()), float(drive.max())), float(fundamental)


def mixer_factor(m, rs, weight=1.0):
    """Parts of the mixer estimate, each as added to the noise factor, and the factor.

    The switches' IF noise is scaled by weight; the rest of the IF part is not.
    The source noise reaches the IF from both sidebands, hence the 2 beside the
    conversion gain."""
    added_rf = m["rf"]["commutated"] / rf.source_psd(rs, m["h_sa"])
    if_unit = 2 * m["gain"] ** 2 * rf.source_psd(rs, m["h_in"])
    switches = m["if"]["switches"] / if_unit
    rest = m["if"]["if"] / if_unit
    return {
        "f": 1 + added_rf + weight * switches + rest,
        "commutated": added_rf,
        "switches": weight * switches,
        "switches_at_rest": switches,
        "if_rest": rest,
    }


def figures(lna, mix_f, mix_f_at_rest, weight):
    f = rf.friis(lna["f_lna"], mix_f, lna["ga"])
    f_at_rest = rf.friis(lna["f_lna"], mix_f_at_rest, lna["ga"])
    return {
        "nf_db": rf.db10(f, "cascade noise factor"),
        "nf_at_rest_db": rf.db10(f_at_rest, "cascade noise factor at rest"),
        "nf_lna_db": rf.db10(lna["f_lna"], "LNA noise factor"),
        "nf_mixer_db": rf.db10(mix_f, "mixer noise factor"),
        "nf_mixer_at_rest_db": rf.db10(mix_f_at_rest, "mixer noise factor at rest"),
        "switch_noise_weight": weight,
        "ga_lna_db": rf.db10(lna["ga"], "LNA available gain"),
        "zout_re_ohm": lna["zout"].real,
        "zout_im_ohm": lna["zout"].imag,
    }


# COMMAND

def measure(read_only=False):
    """(figures, notes) of the bench in its run folder; with read_only the decks are not run again."""
    folder = Path(wrdata.run_file("."))
    text = ngspice.environment_file("SIGNOFF_NETLIST").read_text()
    groups, gates = mixer_groups(text), pair_gates(text)
    if not read_only:
        ngspice.run(folder, "lna_loaded", lna_loaded(
            ngspice.preamble("Cascade noise, LNA loaded by the mixer core, LO at rest")))
        ngspice.run(folder, "lna_alone", lna_alone(ngspice.preamble("Cascade noise, LNA alone", top=False)))
    lna = lna_figures(folder)
    if not read_only:
        ngspice.run(folder, "mixer", mixer(
            ngspice.preamble("Cascade noise, mixer driven from the LNA's output impedance", top=False),
            lna["zout"], gates), ("mixer.par", "mixer_tran.txt"))
        rest = ngspice.parameters(folder, "mixer", ("vb_sw", "in_dc", "if_dc", "vbt"))
        ngspice.run(folder, "switch_pair", ngspice.deck("Cascade noise, switch pair DC transfer",
                                                        switch_pair(rest), netlist=False),
                    ("switch_sweep.txt",))
    mix = mixer_figures(folder, groups)
    weight, drive_peak, drive_line = switch_weight(folder)
    parts = mixer_factor(mix, lna["zout"].real, weight)
    at_rest = mixer_factor(mix, lna["zout"].real)
    figs = figures(lna, parts["f"], at_rest["f"], weight)
    added_rf = parts["commutated"]
    chain = direct_check(folder, groups)
    direct = rf.noise_factor(chain["lna"] + chain["commutated"], rf.source_psd(RS, lna["h_sa"]))
    by_friis = rf.friis(lna["f_lna"], 1 + added_rf, lna["ga"])
    if abs(rf.db10(direct, "direct noise factor") - rf.db10(by_friis, "Friis noise factor")) > CHECK_DB:
        raise ValueError(f"LNA and commutated part: {10 * math.log10(direct):.4g} dB on the whole chain, "
                         f"{10 * math.log10(by_friis):.4g} dB by Friis from the parts; they must agree "
                         f"within {CHECK_DB} dB")

    notes = [
        NOTE,
        f"mixer source impedance {lna['zout'].real:.4g}{lna['zout'].imag:+.4g}j ohm, the LNA alone at 2.45 GHz",
        f"mixer noise factor 1 + {added_rf:.4g} (commutated) + {parts['switches'] + parts['if_rest']:.4g} "
        f"(IF part: switches {parts['switches']:.4g}, {at_rest['switches']:.4g} at rest, "
        f"IF resistors, gate resistors and LO buffer {parts['if_rest']:.4g}), "
        f"conversion gain IN to IF {20 * math.log10(mix['gain']):.4g} dB",
        f"switch noise weight {weight:.4g}, the time average of the pair's G over G at rest, with "
        f"{drive_peak:.4g} V peak ({drive_line:.4g} V at the LO) differential at the quad gates",
        f"LNA noise figure {10 * math.log10(lna['f_lna_alone']):.4g} dB alone, "
        f"{figs['nf_lna_db']:.4g} dB loaded (the mixer's own {100 * lna['mixer_share_at_lna']:.3g} % "
        "of the noise at the LNA output left out)",
        f"LNA and commutated part {10 * math.log10(direct):.4g} dB on the whole chain across SA-SB, "
        f"{10 * math.log10(by_friis):.4g} dB by Friis",
        f"single-sideband cascade {figs['nf_db'] + 10 * math.log10(2):.4g} dB, "
        f"{figs['nf_at_rest_db'] + 10 * math.log10(2):.4g} dB at rest",
    ]
    return figs, notes


def main(argv=None):
    return command("copmix.cascade", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
