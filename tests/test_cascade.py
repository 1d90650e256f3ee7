import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from copmix import cascade, netlist, rf, wrdata
from test_post import FIGURE, write_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KT0 = 4 * rf.BOLTZMANN * rf.T0

# MIXER DEVICES

FLAT_COMMUTATED = {f"x{n}" for n in range(1, 12)} | {"x24", "c2", "c3"}
FLAT_IF = {f"x{n}" for n in range(12, 24)} | {"c0", "c1"}
NESTED_COMMUTATED = ({f"xin.xq{n}" for n in range(1, 5)} | {"xin.xrda", "xin.xrdb", "xcca", "xccb", "xta", "xtb",
                                                            "xrbt"})
NESTED_IF = ({f"xquad.xm{n}" for n in range(1, 5)} | {"xquad.xclop", "xquad.xclon", "xquad.xrgp", "xquad.xrgn",
                                                       "xquad.xrifp", "xquad.xrifn", "xrsp", "xrsn"})


def test_extracted_core_parts():
    # the coupling capacitance from VBT to SA must not pull the tails to the IF side
    text = (CASES / "mixer_flat.spice").read_text()
    commutated, if_side, switches = cascade.mixer_groups(text)
    assert commutated == FLAT_COMMUTATED
    assert if_side == FLAT_IF
    assert switches == {"x12", "x13", "x14", "x15"}
    assert cascade.pair_gates(text) == ("xquad_gp", "xquad_gn")
    assert [cascade.deck_node(n) for n in cascade.pair_gates(text)] == ["xmixer.xquad_gp", "xmixer.xquad_gn"]


def test_schematic_core_parts():
    text = (CASES / "mixer_nested.spice").read_text()
    commutated, if_side, switches = cascade.mixer_groups(text)
    assert commutated == NESTED_COMMUTATED
    assert if_side == NESTED_IF
    assert switches == {f"xquad.xm{n}" for n in range(1, 5)}
    assert cascade.pair_gates(text) == ("xquad.gp", "xquad.gn")


@pytest.mark.parametrize("old, new, match", [
    ("X12 drain_p xquad_gp", "X12 drain_p xquad_gn", "both switches"),
    ("X13 sa xquad_gn drain_n", "X13 sa xquad_gn drain_n sa sky130_fd_pr__nfet_01v8 w=10 l=0.15\n"
                                "X30 drain_n other_gate sa", "2 gate nets"),
])
def test_switch_gates_must_be_two_nets(old, new, match):
    text = (CASES / "mixer_flat.spice").read_text()
    assert old in text
    with pytest.raises(ValueError, match=match):
        cascade.pair_gates(text.replace(old, new))


def test_nested_nets_are_named_from_the_top():
    leaves = {path: nets for path, nets, _ in netlist.leaves(
        netlist.subcircuits((CASES / "mixer_nested.spice").read_text()), "copmix_mixer")}
    assert leaves["xquad.xm1"] == ["drain_p", "xquad.gp", "sa", "sa"]
    assert leaves["xin.xq4"] == ["db", "vbcg", "mb", "mb"]
    assert leaves["xrbt"] == ["in", "vbt", "vss"]


def test_a_core_without_its_switches_fails():
    text = (CASES / "mixer_flat.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X12 ", "X13 ")))
    with pytest.raises(ValueError, match="switches"):
        cascade.mixer_groups(text)


@pytest.mark.parametrize("text, match", [
    (".subckt a x\nR1 x 0 1\n", "no .ends"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside"),
    ("+ w=1\n", "continuation"),
    (".subckt a x\nK1 x 0 1\n.ends\n", "unknown kind"),
])
def test_bad_netlists(text, match):
    with pytest.raises(ValueError, match=match):
        netlist.leaves(netlist.subcircuits(text), "a")


def test_missing_cell():
    with pytest.raises(ValueError, match="copmix_mixer"):
        cascade.mixer_groups(".subckt other a\nR1 a 0 1\n.ends\n")


# SWITCH NOISE WEIGHT
# A tanh pair driven by A sin(theta) with slope V: the mean of sech^2(A sin(theta)/V) over theta, which is
# 0.1297272209 for A = 5 V by adaptive quadrature and tends to 2V/(pi A) for A >> V.

TANH_WEIGHT_5 = 0.1297272209


def tanh_sweep(slope, limit, points=20001):
    v = np.linspace(-limit, limit, points)
    return v, np.tanh(v / slope)


def sine_drive(amplitude, periods=7, points_per_period=997):
    theta = 2 * np.pi * np.arange(periods * points_per_period) / points_per_period
    return amplitude * np.sin(theta)


def test_weight_of_a_tanh_pair():
    v, i = tanh_sweep(0.1, 0.6)
    assert rf.switch_noise_weight(v, i, sine_drive(0.5)) == pytest.approx(TANH_WEIGHT_5, rel=1e-4)


def test_weight_of_a_hard_driven_pair_tends_to_two_slopes_over_pi_amplitudes():
    v, i = tanh_sweep(0.02, 1.1, points=200001)
    assert rf.switch_noise_weight(v, i, sine_drive(1.0)) == pytest.approx(2 * 0.02 / (math.pi * 1.0), rel=1e-3)


def test_weight_at_rest_is_one():
    v, i = tanh_sweep(0.1, 0.6)
    assert rf.switch_noise_weight(v, i, np.zeros(100)) == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("sign", [1, -1])
def test_weight_takes_the_sweep_in_either_order_and_sign(reverse, sign):
    v, i = tanh_sweep(0.1, 0.6)
    if reverse:
        v, i = v[::-1], i[::-1]
    assert rf.switch_noise_weight(v, sign * i, sine_drive(0.5)) == pytest.approx(TANH_WEIGHT_5, rel=1e-4)


def test_tail_current_that_grows_off_rest_scales_g():
    # with the tail current 1 + v^2, G and so the weight follow it: the mean of (1 + A^2 sin^2) sech^2
    v, share = tanh_sweep(0.1, 0.6)
    drive = sine_drive(0.5)
    expected = np.mean((1 + drive ** 2) / np.cosh(drive / 0.1) ** 2)
    assert rf.switch_noise_weight(v, share, drive, 1 + v ** 2) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(ValueError, match="tail current"):
        rf.switch_noise_weight(v, share, drive, v)


@pytest.mark.parametrize("offset", [0.2, -0.2])
def test_drive_beyond_the_sweep_fails_on_either_side(offset):
    v, i = tanh_sweep(0.1, 0.6)
    with pytest.raises(ValueError, match="beyond the switch pair sweep"):
        rf.switch_noise_weight(v, i, sine_drive(0.5) + offset)


@pytest.mark.parametrize("v, i, match", [
    (np.linspace(0.1, 1, 11), np.linspace(0.1, 1, 11), "rest point"),
    (np.array([-1, 0, 0, 1, 2.0]), np.arange(5.0), "repeats"),
    (np.linspace(-1, 1, 3), np.linspace(-1, 1, 3), "five points"),
    (np.linspace(-1, 1, 11), np.zeros(11), "no transconductance"),
])
def test_bad_sweeps(v, i, match):
    with pytest.raises(ValueError, match=match):
        rf.switch_noise_weight(v, i, np.zeros(10))


# RUN FILES WITH KNOWN ANSWERS
# LNA: F = 2 with its gain of 2 from the EMF, 3 from the EMF with the output open, Zout = 25 - 10j ohm,
# so G_A = 9 * 50 / 25 = 18. Mixer from 25 ohm: 3 added by the commutated part at SA-SB, 4 by the IF
# part with a conversion gain of 2 from IN, so F = 8 at rest. Of the IF part, 1 is the switch (x12), which
# the tanh pair (slope 0.1 V) driven with 0.5 V peak weights by TANH_WEIGHT_5, so F = 7 + TANH_WEIGHT_5.
# Cascade: 2 + 7/18 at rest, 2 + (6 + TANH_WEIGHT_5)/18 weighted.

SRC_LNA = KT0 * 50 * 4
SRC_SA = KT0 * 25 * 0.2 ** 2
SRC_IN = KT0 * 25 * 0.5 ** 2
IF_UNIT = 2 * 2 ** 2 * SRC_IN
NFET = "msky130_fd_pr__nfet_01v8"

LNA_NOISE = {
    f"onoise.m.xdut.xlna.xmlna.{NFET}": 0.6 * SRC_LNA,
    "onoise_r.xdut.xbias.xr1.rbody": 0.4 * SRC_LNA,
    f"onoise.m.xdut.xmixer.x1.{NFET}": 0.1 * SRC_LNA,
    "onoise_rlop": 0.01 * SRC_LNA,
}
RF_NOISE = {
    f"onoise.m.xmixer.x1.{NFET}": 2 * SRC_SA,
    f"onoise.m.xmixer.x9.{NFET}": SRC_SA,
    f"onoise.m.xmixer.x12.{NFET}": 5 * SRC_SA,
    f"onoise.m.xlobuf.xm1.{NFET}": 0.5 * SRC_SA,
    f"onoise.m.xbias.xmn1.{NFET}": 0.0,
}
IF_NOISE = {
    "onoise_r.xmixer.x20.x0.rbody": 3 * IF_UNIT,
    f"onoise.m.xmixer.x12.{NFET}": IF_UNIT,
    f"onoise.m.xmixer.x1.{NFET}": 10 * IF_UNIT,
}
F_CASCADE_AT_REST = 2 + 7 / 18
F_MIXER = 7 + TANH_WEIGHT_5
F_CASCADE = 2 + (F_MIXER - 1) / 18

# the whole chain across SA-SB, with a gain of 1 from the EMF: 2 + 3/18, as Friis gives from the parts
SRC_CHAIN = KT0 * 50
CHAIN_NOISE = {
    f"onoise.m.xdut.xlna.xmlna.{NFET}": SRC_CHAIN,
    f"onoise.m.xdut.xmixer.x9.{NFET}": SRC_CHAIN * 3 / 18,
    f"onoise.m.xdut.xmixer.x12.{NFET}": SRC_CHAIN * 5,
}


def write_noise(path, psd, f):
    """One point of a noise plot as 'wrdata FILE all' writes it: the scale twice, then the vectors."""
    cols = {"inoise_spectrum": 1e-9}
    for name, x in psd.items():
        cols[name] = math.sqrt(x)
        cols[name + (".id" if name.startswith("onoise.m.") else "_thermal")] = math.sqrt(x)
    cols["onoise_spectrum"] = math.sqrt(sum(psd.values()))
    names = ["frequency", "frequency"] + list(cols)
    path.write_text(" " + " ".join(names) + "\n" + " ".join(f"{x: .10e}" for x in [f, f, *cols.values()]) + "\n")


def write_point(path, **values):
    write_table(path, {"frequency": np.array([2.45e9]), **{k: np.array([v]) for k, v in values.items()}})


def write_tran(path, a_in=1e-3, a_if=1e-3, a_gate=0.5, gate_offset=0.0, t0=140e-9, t1=250e-9, dt=5e-12):
    t = t0 + np.arange(round((t1 - t0) / dt) + 1) * dt
    c = lambda f: np.cos(2 * np.pi * f * t)
    lo = 0.05 * c(cascade.FLO)
    write_table(path, {"time": t, "vin": 0.6 + a_in * c(cascade.FRF), "ifp": 0.9 + lo + a_if * c(cascade.FIF),
                       "ifn": 0.9 + lo - a_if * c(cascade.FIF), "lo_gate": gate_offset + a_gate * c(cascade.FLO)})


def write_sweep(path, slope=0.1, limit=cascade.SWEEP_V):
    v = np.linspace(-limit, limit, round(2 * limit / cascade.SWEEP_STEP) + 1)
    write_table(path, {"v-sweep": v, "vgate": v, "share": np.tanh(v / slope), "tail": np.full_like(v, 4e-4)})


def write_run(d, chain_noise=CHAIN_NOISE):
    write_point(d / "lna_loaded_ac.txt", h_re=2.0, h_im=0.0, sa_re=-1.0, sa_im=0.0)
    write_noise(d / "lna_loaded_noise.txt", LNA_NOISE, 2.45e9)
    write_noise(d / "chain_sa_noise.txt", chain_noise, 2.45e9)
    write_point(d / "lna_alone_voc.txt", voc_re=0.0, voc_im=3.0)
    write_point(d / "lna_alone_zout.txt", zout_re=25.0, zout_im=-10.0)
    write_point(d / "lna_alone_noise.txt", onoise_spectrum=math.sqrt(1.5 * KT0 * 50 * 9))
    write_point(d / "mixer_ac.txt", in_re=0.3, in_im=-0.4, sa_re=0.0, sa_im=0.2)
    write_noise(d / "mixer_rf_noise.txt", RF_NOISE, 2.45e9)
    write_noise(d / "mixer_if_noise.txt", IF_NOISE, 20e6)
    write_tran(d / "mixer_tran.txt")
    write_sweep(d / "switch_sweep.txt")
    (d / "header.spice").write_text("* corner\n")


def command(d, *args, netlist_file=CASES / "mixer_flat.spice"):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(d), SIGNOFF_HEADER=str(d / "header.spice"), SIGNOFF_NETLIST=str(netlist_file))
    return subprocess.run([sys.executable, "-m", "copmix.cascade", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(p):
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines and all(FIGURE.match(s) for s in lines), p.stdout
    return {m[1]: float(m[2]) for m in map(FIGURE.match, lines)}


def fails(p, match):
    assert p.returncode != 0
    assert match in p.stderr, p.stderr
    assert " = " not in p.stdout


def test_cascade_from_known_run_files(tmp_path):
    write_run(tmp_path)
    p = command(tmp_path, "--read-only")
    r = figures(p)
    assert list(r) == ["nf_db", "nf_at_rest_db", "nf_lna_db", "nf_mixer_db", "nf_mixer_at_rest_db",
                       "switch_noise_weight", "ga_lna_db", "zout_re_ohm", "zout_im_ohm"]
    assert r["nf_db"] == pytest.approx(10 * math.log10(F_CASCADE), abs=1e-4)
    assert r["nf_at_rest_db"] == pytest.approx(10 * math.log10(F_CASCADE_AT_REST), abs=1e-4)
    assert r["nf_lna_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert r["nf_mixer_db"] == pytest.approx(10 * math.log10(F_MIXER), abs=1e-4)
    assert r["nf_mixer_at_rest_db"] == pytest.approx(10 * math.log10(8), abs=1e-4)
    assert r["switch_noise_weight"] == pytest.approx(TANH_WEIGHT_5, rel=1e-3)
    assert r["ga_lna_db"] == pytest.approx(10 * math.log10(18), abs=1e-4)
    assert r["zout_re_ohm"] == 25 and r["zout_im_ohm"] == -10
    assert ".noise estimate" in p.stderr and "double-sideband" in p.stderr
    assert "single-sideband cascade" in p.stderr
    assert "quasi-static switching" in p.stderr and "upper bound" in p.stderr
    assert "0.5 V peak" in p.stderr


def test_cascade_from_the_schematic_core(tmp_path):
    write_run(tmp_path)
    rename = {"x1.": "xin.xq1.", "x9.": "xta.", "x12.": "xquad.xm1.", "x20.x0.": "xquad.xrifp."}

    def schematic(psd):
        out = {}
        for name, x in psd.items():
            for old, new in rename.items():
                name = name.replace(f"xmixer.{old}", f"xmixer.{new}")
            out[name] = x
        return out
    write_noise(tmp_path / "mixer_rf_noise.txt", schematic(RF_NOISE), 2.45e9)
    write_noise(tmp_path / "mixer_if_noise.txt", schematic(IF_NOISE), 20e6)
    write_noise(tmp_path / "chain_sa_noise.txt", schematic(CHAIN_NOISE), 2.45e9)
    r = figures(command(tmp_path, "--read-only", netlist_file=CASES / "mixer_nested.spice"))
    assert r["nf_mixer_db"] == pytest.approx(10 * math.log10(F_MIXER), abs=1e-4)
    assert r["nf_mixer_at_rest_db"] == pytest.approx(10 * math.log10(8), abs=1e-4)


def test_friis_and_the_whole_chain_must_agree(tmp_path):
    write_run(tmp_path, chain_noise={**CHAIN_NOISE, f"onoise.m.xdut.xmixer.x9.{NFET}": SRC_CHAIN * 0.5})
    fails(command(tmp_path, "--read-only"), "must agree")


def test_halved_conversion_gain_quadruples_the_if_part(tmp_path):
    write_run(tmp_path)
    write_tran(tmp_path / "mixer_tran.txt", a_if=0.5e-3)
    r = figures(command(tmp_path, "--read-only"))
    assert r["nf_mixer_db"] == pytest.approx(10 * math.log10(1 + 3 + 4 * (3 + TANH_WEIGHT_5)), abs=1e-4)
    assert r["nf_mixer_at_rest_db"] == pytest.approx(10 * math.log10(1 + 3 + 16), abs=1e-4)


def test_gate_drive_at_rest_gives_the_at_rest_figure(tmp_path):
    write_run(tmp_path)
    write_tran(tmp_path / "mixer_tran.txt", a_gate=0.0)
    r = figures(command(tmp_path, "--read-only"))
    assert r["switch_noise_weight"] == pytest.approx(1, rel=1e-9)
    assert r["nf_db"] == pytest.approx(r["nf_at_rest_db"], abs=1e-9)


def test_harder_gate_drive_lowers_the_switch_noise(tmp_path):
    write_run(tmp_path)
    write_tran(tmp_path / "mixer_tran.txt", a_gate=1.2)
    r = figures(command(tmp_path, "--read-only"))
    assert r["switch_noise_weight"] < TANH_WEIGHT_5
    assert r["nf_mixer_db"] == pytest.approx(10 * math.log10(7 + r["switch_noise_weight"]), abs=1e-4)


@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_gate_drive_beyond_the_sweep_fails(tmp_path, offset):
    # 1.2 V peak and a 0.5 V offset leave the sweep on one side only
    write_run(tmp_path)
    write_tran(tmp_path / "mixer_tran.txt", a_gate=1.2, gate_offset=offset)
    fails(command(tmp_path, "--read-only"), "beyond the switch pair sweep")


def test_doubled_lna_gain_halves_the_mixer_term(tmp_path):
    write_run(tmp_path)
    write_point(tmp_path / "lna_alone_voc.txt", voc_re=3 * math.sqrt(2), voc_im=0.0)
    r = figures(command(tmp_path, "--read-only"))
    assert r["ga_lna_db"] == pytest.approx(10 * math.log10(36), abs=1e-4)
    assert r["nf_db"] == pytest.approx(10 * math.log10(2 + (F_MIXER - 1) / 36), abs=1e-4)
    assert r["nf_at_rest_db"] == pytest.approx(10 * math.log10(2 + 7 / 36), abs=1e-4)


def rows_cut(name):
    def cut(d):
        lines = (d / name).read_text().splitlines(keepends=True)
        (d / name).write_text("".join(lines[:len(lines) // 2]))
    return cut


def last_field(path, value):
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    fields[-1] = value
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


RUN_FILES = ("lna_loaded_ac.txt", "lna_loaded_noise.txt", "chain_sa_noise.txt", "lna_alone_voc.txt", "lna_alone_zout.txt",
             "lna_alone_noise.txt", "mixer_ac.txt", "mixer_rf_noise.txt", "mixer_if_noise.txt", "mixer_tran.txt",
             "switch_sweep.txt")
DAMAGE = {
    "missing": lambda d, name: (d / name).unlink(),
    "empty": lambda d, name: (d / name).write_text(""),
    "header_only": lambda d, name: (d / name).write_text((d / name).read_text().splitlines()[0] + "\n"),
    "cut_last_line": lambda d, name: (d / name).write_text((d / name).read_text()[:-6]),
    "nan": lambda d, name: last_field(d / name, "nan"),
}


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("name", RUN_FILES)
def test_damaged_run_file_fails(tmp_path, name, damage):
    write_run(tmp_path)
    DAMAGE[damage](tmp_path, name)
    fails(command(tmp_path, "--read-only"), name)


def test_truncated_transient_fails(tmp_path):
    write_run(tmp_path)
    rows_cut("mixer_tran.txt")(tmp_path)
    fails(command(tmp_path, "--read-only"), "do not cover")


@pytest.mark.parametrize("keep", [slice(None, 300), slice(300, None)])
def test_truncated_sweep_fails(tmp_path, keep):
    write_run(tmp_path)
    path = tmp_path / "switch_sweep.txt"
    header, *rows = path.read_text().splitlines(keepends=True)
    path.write_text(header + "".join(rows[keep]))
    fails(command(tmp_path, "--read-only"), "switch_sweep.txt: the sweep runs from")


def test_sweep_without_its_current_fails(tmp_path):
    write_run(tmp_path)
    v = np.linspace(-cascade.SWEEP_V, cascade.SWEEP_V, 601)
    write_table(tmp_path / "switch_sweep.txt", {"v-sweep": v, "vgate": v, "share": np.tanh(v / 0.1)})
    fails(command(tmp_path, "--read-only"), "missing tail")


def test_noise_that_does_not_add_up_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "mixer_rf_noise.txt"
    header, row = path.read_text().splitlines()
    fields = row.split()
    fields[-1] = f"{1.1 * float(fields[-1]):.10e}"
    path.write_text(header + "\n" + " ".join(fields) + "\n")
    fails(command(tmp_path, "--read-only"), "add up")


def test_noise_of_an_unknown_block_fails(tmp_path):
    write_run(tmp_path)
    write_noise(tmp_path / "mixer_if_noise.txt", {**IF_NOISE, f"onoise.m.xother.xm1.{NFET}": IF_UNIT}, 20e6)
    fails(command(tmp_path, "--read-only"), "falls in none")


def test_noisy_bench_resistor_fails(tmp_path):
    write_run(tmp_path)
    write_noise(tmp_path / "mixer_rf_noise.txt", {**RF_NOISE, "onoise_rs": SRC_SA}, 2.45e9)
    fails(command(tmp_path, "--read-only"), "noiseless")


def test_negative_output_resistance_fails(tmp_path):
    write_run(tmp_path)
    write_point(tmp_path / "lna_alone_zout.txt", zout_re=-3.0, zout_im=-10.0)
    fails(command(tmp_path, "--read-only"), "positive real part")


def test_environment_must_be_set(tmp_path):
    write_run(tmp_path)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, "-m", "copmix.cascade", "--read-only"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    fails(p, "SIGNOFF_DIR")
    fails(command(tmp_path, "--read-only", netlist_file=tmp_path / "none.spice"), "SIGNOFF_NETLIST")
    fails(command(tmp_path, "--bad"), "usage")


def test_failed_simulation_fails(tmp_path):
    # the corner header is empty, so the LNA deck has no kit devices and ngspice stops
    (tmp_path / "header.spice").write_text("* no models\n")
    p = command(tmp_path, netlist_file=CASES / "mixer_flat.spice")
    fails(p, "lna_loaded.sp")
    assert not (tmp_path / "mixer.sp").exists()


# WRDATA WITH THE SCALE TWICE

def test_repeated_scale(tmp_path):
    path = tmp_path / "noise.txt"
    write_noise(path, {"onoise_r1": 4e-18}, 1e9)
    cols = wrdata.read_table(path, repeated_scale=True)
    assert list(cols)[:2] == ["frequency", "inoise_spectrum"]
    with pytest.raises(ValueError, match="repeated column"):
        wrdata.read_table(path)
    header, row = path.read_text().splitlines()
    path.write_text(header + "\n" + row.replace("1.0000000000e+09", "1.1e+09", 1) + "\n")
    with pytest.raises(ValueError, match="scale columns differ"):
        wrdata.read_table(path, repeated_scale=True)
    path.write_text(header.replace("frequency", "time", 1) + "\n" + row + "\n")
    with pytest.raises(ValueError, match="scale twice"):
        wrdata.read_table(path, repeated_scale=True)
