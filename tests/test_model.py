import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from copmix import compression, cubic, model, spectrum, twotone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FRF, FLO = 2.45e9, 2.43e9
TO_MIXER = 2.0                          # source EMF to the referral point


def set_gains(c3i, c3q, levels_dbm=model.FIT_LEVELS_DBM, g0=12 * np.exp(0.7j)):
    vs = np.array([model.emf(p) for p in levels_dbm])
    return vs, g0 * (1 + cubic.relative_change(c3i, c3q, TO_MIXER * vs))


# FIT

def test_fit_recovers_the_set_terms():
    vs, gains = set_gains(-0.3, 2.0)
    g0, k, residual = cubic.fit(vs, gains)
    assert g0 == pytest.approx(12 * np.exp(0.7j), rel=1e-9)
    assert cubic.coefficients(k, TO_MIXER) == pytest.approx((-0.3, 2.0), rel=1e-6)
    assert residual < 1e-9


def test_fit_ignores_small_misfits():
    vs, gains = set_gains(-0.3, 2.0)
    gains = gains * (1 + 1e-5 * np.array([1, -1j, -1, 1j, 1]))
    _, k, residual = cubic.fit(vs, gains)
    assert cubic.coefficients(k, TO_MIXER) == pytest.approx((-0.3, 2.0), rel=0.02)
    assert 1e-6 < residual < 2e-5


def if_waveforms(gains, vs, dt=5e-12):
    """Differential IF of each level over the chain window, with the gain's phase on the line."""
    t = np.arange(round(260e-9 / dt) + 1) * dt
    return t, [abs(g) * v / 2 * np.cos(2 * np.pi * (FRF - FLO) * t + np.angle(g)) for g, v in zip(gains, vs)]


@pytest.mark.parametrize("c3q", [2.0, -2.0])
def test_phase_lead_is_a_positive_quadrature_term(c3q):
    # through the phasor code that reads the simulations, so a phase taken with the wrong sign shows here
    vs, gains = set_gains(0.0, c3q)
    t, waves = if_waveforms(gains, vs)
    measured = [spectrum.phasor(t, x, FRF - FLO, 150e-9, 250e-9) / (v / 2) for x, v in zip(waves, vs)]
    _, k, _ = cubic.fit(vs, measured)
    c3i, fitted = cubic.coefficients(k, TO_MIXER)
    assert fitted == pytest.approx(c3q, rel=1e-4)
    assert abs(c3i) < 1e-4 * abs(c3q)


def test_phasor_agrees_with_the_chain_phase():
    t, (x,) = if_waveforms([0.5 * np.exp(1.2j)], [1.0])
    w, dt = spectrum.window(t, 150e-9, 250e-9)
    k = spectrum.tone_bin(FRF - FLO, (w.stop - w.start) * dt)
    line = spectrum.phasor(t, x, FRF - FLO, 150e-9, 250e-9)
    assert abs(line) == pytest.approx(0.25, rel=1e-6)
    assert math.degrees(np.angle(line)) == pytest.approx(spectrum.line_phase_deg(x[w], k, t[w.start], FRF - FLO), abs=1e-6)


def test_fit_needs_three_distinct_levels():
    vs, gains = set_gains(-0.3, 2.0)
    with pytest.raises(ValueError, match="3 levels"):
        cubic.fit(vs[:2], gains[:2])
    with pytest.raises(ValueError, match="distinct"):
        cubic.fit([vs[0], vs[0], vs[1]], gains[:3])


# INTERCEPT OF A KNOWN CUBIC

def cubic_two_tone(c3i, c3q, vs=0.02, dt=5e-12):
    """Two tones through y = x + c3i x^3 + c3q x^2 (dx/dt) / omega at x = TO_MIXER * EMF, then an ideal mixer."""
    f1, f2 = FRF, FRF + 5e6
    t = np.arange(round(360e-9 / dt) + 1) * dt
    a = TO_MIXER * vs
    x = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    dx = -a * 2 * np.pi * (f1 * np.sin(2 * np.pi * f1 * t) + f2 * np.sin(2 * np.pi * f2 * t))
    y = x + c3i * x ** 3 + c3q * x ** 2 * dx / (2 * np.pi * FRF)
    d = y * np.cos(2 * np.pi * FLO * t)
    cols = {"ifp": 0.9 + d / 2, "ifn": 0.9 - d / 2, "lna": y}
    par = dict(f1=f1, f2=f2, flo=FLO, vs=vs, tstart=150e-9, tstop=350e-9)
    return t, cols, par


@pytest.mark.parametrize("c3i, c3q", [(-20.0, 150.0), (-60.0, 0.0), (0.0, -150.0)])
def test_known_cubic_gives_the_set_intercept(c3i, c3q):
    k = cubic.relative_change(c3i, c3q, TO_MIXER)
    r = twotone.two_tone_figures(*cubic_two_tone(c3i, c3q))
    assert r["iip3_dbm"] == pytest.approx(cubic.intercept_dbm(k, 0.02), abs=0.03)
    assert r["im3_low_dbc"] == pytest.approx(r["im3_high_dbc"], abs=0.1)


# THIRD-ORDER SLOPE

def test_slope_of_a_cubic_is_three():
    low, high = (twotone.two_tone_figures(*cubic_two_tone(-20.0, 150.0, vs=model.emf(p)))
                 for p in (model.SLOPE_FROM_DBM, model.TWO_TONE_DBM))
    assert model.third_order_slope(low, high) == pytest.approx(3.0, abs=0.02)


def two_tone_lines(p_tone_dbm, fund_mv, im3_dbc):
    return {"p_tone_dbm": p_tone_dbm, "if_fund_mv": fund_mv, "im3_low_dbc": im3_dbc, "im3_high_dbc": im3_dbc - 2}


@pytest.mark.parametrize("rise_dbc, slope", [(8.0, 2.0), (12.0, 2.5), (16.0, 3.0)])
def test_slope_follows_the_larger_line(rise_dbc, slope):
    # the fundamental rises 1 dB per dB over 8 dB, and the third-order line rise_dbc more
    low = two_tone_lines(-50.0, 10.0, -70.0)
    high = two_tone_lines(-42.0, 10.0 * 10 ** (8 / 20), -70.0 + rise_dbc)
    assert model.third_order_slope(low, high) == pytest.approx(slope, abs=1e-9)
    high["im3_high_dbc"] = high["im3_low_dbc"] + 4
    assert model.third_order_slope(low, high) == pytest.approx(slope + 0.5, abs=1e-9)


def test_slope_needs_the_lower_level_first():
    low, high = two_tone_lines(-48.0, 10.0, -60.0), two_tone_lines(-42.0, 20.0, -48.0)
    with pytest.raises(ValueError, match="lower level first"):
        model.third_order_slope(high, low)


# VERILOG-A MODEL

# The 50 ohm input halves the EMF, so the mixer input is TO_MIXER times the EMF.
MODEL = dict(r_in=50.0, lna_gain=TO_MIXER * 2, lna_noise=0.0, c3i=-5.0, c3q=37.5, f_fit=FRF,
             r_lo=50.0, lo_limit=1.0, lo_gain=5.0, v_switch=0.1, gm_mix=1e-3, r_if=100.0, c_if=0.0)


@pytest.fixture
def model_run(tmp_path, monkeypatch):
    if not (ROOT / model.OSDI).is_file():
        pytest.fail(f"{model.OSDI} is missing: make model builds it")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.chdir(ROOT)
    return tmp_path


def test_model_two_tone_gives_the_set_intercept(model_run):
    # 500 ohm IF loads lift the third-order lines at the bench's level over the transient's voltage tolerance,
    # and with the 1 pF load their pole stays far above the lines
    parameters = dict(MODEL, r_if=500.0)
    k = cubic.relative_change(parameters["c3i"], parameters["c3q"], TO_MIXER)
    r = model.two_tone_run(model_run, "two_tone", model.model_dut(parameters), {"frf": FRF, "frf2": FRF + 5e6}, "test")
    assert r["p_tone_dbm"] == pytest.approx(model.TWO_TONE_DBM, abs=1e-3)
    assert r["iip3_dbm"] == pytest.approx(cubic.intercept_dbm(k, model.emf(model.TWO_TONE_DBM)), abs=0.05)
    assert r["im3_low_dbc"] == pytest.approx(r["im3_high_dbc"], abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_model_phase_follows_the_quadrature_term(model_run, sign):
    parameters = dict(MODEL, c3i=0.0, c3q=sign * MODEL["c3q"])
    lines = []
    for p in (-50.0, -30.0):
        if_line, _, vs = model.chain_run(model_run, f"level_{model.level_name(p)}", model.model_dut(parameters),
                                         {"frf": FRF, "vs": model.emf(p)}, "test")
        lines.append(if_line / vs)
    change = np.angle(lines[1] / lines[0])
    expected = np.angle(1 + cubic.relative_change(0.0, parameters["c3q"], 2 * model.emf(-30.0)))
    assert change == pytest.approx(expected, rel=0.02)
    assert np.sign(change) == sign


# FAILED SIMULATIONS

def bench(tmp_path, mode):
    # the bench reads the quad's gate nets from the netlist before its first run
    (tmp_path / "header.spice").write_text("* stand-in\n")
    (tmp_path / "cells.spice").write_text((CASES / "mixer_flat.spice").read_text())
    env = dict(os.environ, FAKE_NGSPICE=mode, SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               PATH=f"{CASES / 'fake_ngspice'}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "-m", "copmix.model"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("mode, message", [
    ("exit", "ngspice exited with 1"),
    ("error", "Error: unknown subckt"),
    ("silent", "wrote no"),
    ("truncated", "last line is cut short"),
])
def test_failed_simulation_stops_the_bench(tmp_path, mode, message):
    p = bench(tmp_path, mode)
    assert p.returncode != 0
    assert message in p.stderr
    # the LO buffer's runs come first, since the mixer core's runs wait on them
    assert "lo_0" in p.stderr
    assert not any(FIGURE.match(line) for line in p.stdout.splitlines()), p.stdout


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, "-m", "copmix.model"], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode != 0
    assert "SIGNOFF_DIR" in p.stderr


# MIXER CORE RUNS

def write_mixer_runs(folder, gm=3.7e-3, r_if=970.0, capacitance=3.1e-12, steered=(5.5e-3, -5.3e-3), dt=5e-12):
    """Run files of the mixer core alone with a set IF transconductance, IF admittance and steered currents."""
    from test_post import write_table
    frf, flo, fif = 2.45e9, 2.43e9, 20e6
    (folder / "mixer_rest.par").write_text("vb_sw 1.46\nin_dc 0.69\nif_dc 1.46\nvbt 1.05\n")
    v_in = 0.98 + 0.05j
    for stem, g in zip(("mixer_up", "mixer_down"), steered):
        current = g * v_in
        write_table(folder / f"{stem}.txt", {"frequency": [frf], "in_re": [v_in.real], "in_im": [v_in.imag],
                                             "p_re": [current.real / 2], "p_im": [current.imag / 2],
                                             "n_re": [-current.real / 2], "n_im": [-current.imag / 2]})
    t = np.arange(round(250e-9 / dt) + 1) * dt
    tone = 0.01 * np.cos(2 * np.pi * frf * t + 0.4)
    current = gm * 0.01 * np.cos(2 * np.pi * fif * t - 1.1)
    lo = 2e-4 * np.cos(2 * np.pi * 2 * flo * t)
    write_table(folder / "mixer_gm.txt", {"time": t, "vin": 0.69 + tone, "drain_p": 1e-4 + lo + current / 2,
                                          "drain_n": 1e-4 + lo - current / 2})
    (folder / "mixer_gm.par").write_text(f"frf {frf}\nflo {flo}\n")
    impedance = 1 / (1 / r_if + 2j * np.pi * fif * capacitance)
    voltage = impedance * -2j * 10e-6          # a 10 uA sine into each drain, opposite
    difference = abs(voltage) * np.cos(2 * np.pi * fif * t + np.angle(voltage))
    write_table(folder / "mixer_if.txt", {"time": t, "ifp": 1.4 + difference / 2, "ifn": 1.4 - difference / 2})
    (folder / "mixer_if.par").write_text(f"fif {fif}\ntest 1e-05\n")


def test_mixer_core_figures(tmp_path):
    write_mixer_runs(tmp_path)
    figures = model.mixer_figures(tmp_path)
    assert figures["gm"] == pytest.approx(3.7e-3, rel=1e-4)
    assert figures["gm_steered"] == pytest.approx(5.4e-3, rel=1e-6)
    assert figures["r_if"] == pytest.approx(970.0, rel=1e-3)
    assert figures["if_capacitance"] == pytest.approx(3.1e-12, rel=1e-3)
    assert figures["vb_sw"] == 1.46


@pytest.mark.parametrize("r_if, capacitance", [(1200.0, 2.0e-12), (800.0, 4.0e-12)])
def test_mixer_core_admittance_in_both_orders(tmp_path, r_if, capacitance):
    write_mixer_runs(tmp_path, r_if=r_if, capacitance=capacitance)
    figures = model.mixer_figures(tmp_path)
    assert figures["r_if"] == pytest.approx(r_if, rel=1e-3)
    assert figures["if_capacitance"] == pytest.approx(capacitance, rel=1e-3)


def test_mixer_core_steered_one_way_only_commutates_nothing(tmp_path):
    write_mixer_runs(tmp_path, steered=(5e-3, 5e-3))
    assert model.mixer_figures(tmp_path)["gm_steered"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("missing", ["mixer_rest.par", "mixer_down.txt", "mixer_gm.par", "mixer_if.txt"])
def test_mixer_core_with_a_missing_run_fails(tmp_path, missing):
    write_mixer_runs(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises((ValueError, OSError)):
        model.mixer_figures(tmp_path)


def test_mixer_core_with_a_cut_table_fails(tmp_path):
    write_mixer_runs(tmp_path)
    path = tmp_path / "mixer_gm.txt"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(ValueError, match="cut short|fields"):
        model.mixer_figures(tmp_path)


def test_commutation_fundamental():
    lo = {"pin_share": 0.5, "lo_limit": 0.8, "lo_gain": 4.0}
    # a hard-switched quad gives the square wave's 4/pi, a soft one the slope of the tanh
    assert model.commutation_fundamental(lo, 0.2, 1e-4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert model.commutation_fundamental(dict(lo, lo_limit=100.0), 0.01, 10.0) == pytest.approx(4.0 * 0.01 / 10.0,
                                                                                              rel=1e-3)


def test_gate_peak_follows_the_lo_fit():
    lo = {"pin_share": 0.5, "lo_limit": 0.8, "lo_gain": 4.0}
    assert model.gate_peak(lo, 0.2) == pytest.approx(0.8 * math.tanh(4.0 * 0.2 / 0.8))
    assert model.gate_peak(dict(lo, lo_limit=100.0), 0.01) == pytest.approx(4.0 * 0.01, rel=1e-6)


# CUBIC AND LIMIT TOGETHER

@pytest.mark.parametrize("scale", [1.0, 10.0])
def test_fit_terms_recover_the_set_cubic_and_limit(scale):
    c3i, c3q, v_limit, order = -0.5, 26.0, 0.35, 4.0
    levels = np.array([model.emf(p) for p in model.SWEEP_LEVELS_DBM])
    gains = scale * 12 * np.exp(0.7j) * np.array([compression.describing_gain(TO_MIXER * v, c3i, c3q, v_limit, order)
                                                  for v in levels])
    c3, k, residual, limit = model.fit_terms(levels, gains, TO_MIXER, len(model.FIT_LEVELS_DBM))
    assert c3 == pytest.approx((c3i, c3q), rel=0.02, abs=0.05)
    assert limit[0] == pytest.approx(v_limit, rel=0.01)
    assert limit[1] == pytest.approx(order, rel=0.05)
    assert residual < 1e-5


@pytest.mark.parametrize("bend", [-2e4, 2e4])
def test_fit_terms_take_the_small_signal_term_under_a_bend(bend):
    # a fifth-order bend in the window, both ways, leaves the cubic at its small-signal value
    c3i, c3q = -0.5, 26.0
    levels = np.array([model.emf(p) for p in model.FIT_LEVELS_DBM])
    k = cubic.relative_change(c3i, c3q, TO_MIXER)
    gains = 12 * (1 + k * levels ** 2 + bend * levels ** 4)
    c3, fitted, residual, limit = model.fit_terms(levels, gains, TO_MIXER, len(levels))
    assert limit is None
    assert fitted == pytest.approx(k, rel=1e-6)
    assert c3 == pytest.approx((c3i, c3q), rel=1e-6)


def test_fit_terms_set_no_limit_on_a_sweep_that_does_not_compress():
    # a sweep that expands slightly to -10 dBm sets no limit, and the cubic is still fitted
    levels = np.array([model.emf(p) for p in model.SWEEP_LEVELS_DBM])
    gains = 12 * np.array([compression.describing_gain(TO_MIXER * v, 0.0, 2.0) for v in levels])
    c3, k, residual, limit = model.fit_terms(levels, gains, TO_MIXER, len(model.FIT_LEVELS_DBM))
    assert limit is None
    assert c3 == pytest.approx((0.0, 2.0), abs=0.05)


def test_model_compresses_at_the_set_limit(model_run):
    # the Verilog-A limiter against the describing gain that the fit uses, through the chain's phasor code
    parameters = dict(MODEL, c3i=0.0, c3q=0.0, v_limit=0.3, limit_order=4.0)
    levels = (-50.0, -20.0, -16.0, -12.0, -8.0)
    simulated, expected = [], []
    for p in levels:
        if_line, _, vs = model.chain_run(model_run, f"limit_{model.level_name(p)}", model.model_dut(parameters),
                                         {"frf": FRF, "vs": model.emf(p)}, "test")
        simulated.append(20 * math.log10(abs(if_line) / vs))
        expected.append(20 * math.log10(abs(compression.describing_gain(TO_MIXER * model.emf(p), v_limit=0.3,
                                                                        order=4.0))))
    change = np.array(simulated) - simulated[0]
    assert change == pytest.approx(expected, abs=0.02)
    assert change[-1] < -1.5
