import math

import numpy as np
import pytest

from copmix import spectrum

FRF, FLO = 2.45e9, 2.43e9
FIF = FRF - FLO
PAR = dict(frf=FRF, flo=FLO, vs=0.1, vdd=1.8, tstart=150e-9, tstop=250e-9)
DB6 = 20 * math.log10(2)


def dbc(x):
    """Amplitude of a line x dB below a 0.5 V IF line."""
    return 0.5 * 10 ** (x / 20)


def chain(a_p=0.25, a_n=0.25, lines=(), idd=10e-3, dt=25e-12, t0=140e-9, t1=260e-9):
    """Chain columns: IF+ = 0.9 + a_p cos(w_if t), IF- = 0.9 - a_n cos(w_if t), plus the
    differential lines (frequency, peak amplitude of ifp - ifn) split evenly."""
    t = t0 + np.arange(round((t1 - t0) / dt) + 1) * dt
    c = lambda f: np.cos(2 * np.pi * f * t)
    d = sum((a * c(f) for f, a in lines), np.zeros_like(t))
    cm = 0.2 * c(FRF)                                   # common mode, cancels in ifp - ifn
    cols = dict(ifp=0.9 + cm + a_p * c(FIF) + d / 2, ifn=0.9 + cm - a_n * c(FIF) - d / 2,
                idd=idd + 2e-3 * np.sin(2 * np.pi * FLO * t),   # whole LO periods: mean idd
                vds_q1=np.full_like(t, 0.5), vds_q4=np.full_like(t, 0.6))
    for k in range(1, 5):
        cols[f"vds_s{k}"] = np.full_like(t, 0.35)
    cols["vds_ta"] = np.full_like(t, 0.7)
    cols["vds_tb"] = np.full_like(t, 0.75)
    return t, cols


def at(t, time):
    return int(np.argmin(abs(t - time)))


def test_known_gain_lines_and_sfdr():
    lines = [(FLO, dbc(-40)), (FRF + FLO, dbc(-50)), (60e6, dbc(-35))]
    t, cols = chain(lines=lines)
    r = spectrum.chain_figures(t, cols, PAR)
    assert r["cg_db"] == pytest.approx(20.0, abs=0.01)          # 0.5 V over vs/2 = 0.05 V
    assert r["if_amp_mv"] == pytest.approx(500.0, rel=1e-4)
    assert r["lo_line_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert r["sum_line_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert r["if_sfdr_db"] == pytest.approx(35.0, abs=0.01)     # the 60 MHz spur is the largest
    assert r["if_imbalance_db"] == pytest.approx(0.0, abs=1e-6)


def test_halved_tone_loses_6db():
    full = spectrum.chain_figures(*chain(), PAR)
    half = spectrum.chain_figures(*chain(a_p=0.125, a_n=0.125), PAR)
    assert half["cg_db"] - full["cg_db"] == pytest.approx(-DB6, abs=0.01)
    assert half["if_amp_mv"] == pytest.approx(250.0, rel=1e-4)


def test_conversion_gain_uses_half_the_emf():
    assert spectrum.conversion_gain_db(0.05, 0.1) == pytest.approx(0.0, abs=1e-12)
    assert spectrum.conversion_gain_db(0.1, 0.1) == pytest.approx(DB6, abs=1e-9)


@pytest.mark.parametrize("a_p, a_n", [(0.3, 0.25), (0.25, 0.3)])
def test_imbalance_is_a_positive_magnitude(a_p, a_n):
    r = spectrum.chain_figures(*chain(a_p=a_p, a_n=a_n), PAR)
    assert r["if_imbalance_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert r["cg_db"] == pytest.approx(20 * math.log10(0.55 / 0.05), abs=0.01)


def test_sfdr_range_edges():
    # 10 MHz and 8 GHz are in the range; DC and 8.05 GHz are not, even when larger
    lines = [(10e6, dbc(-31)), (8e9, dbc(-33)), (8.05e9, dbc(-3)), (0, 0.4)]
    r = spectrum.chain_figures(*chain(lines=lines), PAR)
    assert r["if_sfdr_db"] == pytest.approx(31.0, abs=0.01)
    r = spectrum.chain_figures(*chain(lines=lines[1:]), PAR)
    assert r["if_sfdr_db"] == pytest.approx(33.0, abs=0.01)


def test_power_and_vds_minima_inside_the_window():
    t, cols = chain(idd=12.5e-3)
    cols["vds_q1"][at(t, 200e-9)] = 0.31
    cols["vds_q1"][at(t, 145e-9)] = 0.05          # before tstart: ignored
    cols["vds_q4"][at(t, 249.975e-9)] = 0.42      # last sample of the window
    cols["vds_q4"][at(t, 250e-9)] = 0.01          # t = tstop: ignored
    cols["vds_s3"][at(t, 150e-9)] = 0.22          # first sample of the window
    cols["vds_s1"][at(t, 255e-9)] = 0.02          # after tstop: ignored
    cols["vds_tb"][at(t, 180e-9)] = 0.6           # tail B below tail A
    r = spectrum.chain_figures(t, cols, PAR)
    assert r["power_mw"] == pytest.approx(1.8 * 12.5, rel=1e-6)
    assert r["vds_min_q1"] == pytest.approx(0.31)
    assert r["vds_min_q4"] == pytest.approx(0.42)
    assert r["vds_min_sw"] == pytest.approx(0.22)
    assert r["vds_min_tail"] == pytest.approx(0.6)
    cols["vds_ta"][at(t, 170e-9)] = 0.5           # and then tail A below tail B
    assert spectrum.chain_figures(t, cols, PAR)["vds_min_tail"] == pytest.approx(0.5)


@pytest.mark.parametrize("least", ["vds_s1", "vds_s2", "vds_s3", "vds_s4"])
def test_least_switch_vds_from_any_switch(least):
    t, cols = chain()
    for k, name in enumerate(("vds_s1", "vds_s2", "vds_s3", "vds_s4")):
        cols[name][at(t, 160e-9 + 20e-9 * k)] = 0.3 - 0.01 * k
    cols[least][at(t, 230e-9)] = 0.12
    assert spectrum.chain_figures(t, cols, PAR)["vds_min_sw"] == pytest.approx(0.12)


def test_non_positive_supply_current_is_an_error():
    with pytest.raises(ValueError, match="supply current"):
        spectrum.chain_figures(*chain(idd=-10e-3), PAR)


def test_printed_time_stamps_with_a_non_round_step():
    # step 1/(40 frf) = 10.204 ps, stamps rounded to wrdata's 9 digits
    t, cols = chain(dt=1 / (40 * FRF))
    t = np.array([float(f"{x:.8e}") for x in t])
    r = spectrum.chain_figures(t, cols, PAR)
    assert r["cg_db"] == pytest.approx(20.0, abs=0.01)


def test_window_errors():
    t, cols = chain()
    with pytest.raises(ValueError, match="whole number"):      # 1.75 IF periods
        spectrum.chain_figures(t, cols, dict(PAR, tstop=237.5e-9))
    with pytest.raises(ValueError, match="do not cover"):
        spectrum.chain_figures(*chain(t1=240e-9), PAR)
    with pytest.raises(ValueError, match="do not cover"):
        spectrum.chain_figures(*chain(t0=160e-9), PAR)
    bad = t.copy()
    bad[3000] += 2.5e-12
    with pytest.raises(ValueError, match="not uniform"):
        spectrum.chain_figures(bad, cols, PAR)
    with pytest.raises(ValueError, match="too coarse"):        # Nyquist 5 GHz < 8 GHz
        spectrum.chain_figures(*chain(dt=100e-12), PAR)


@pytest.mark.parametrize("phase", [-120.0, 35.0, 170.0])
def test_if_phase_against_the_sources(phase):
    t, cols = chain()
    shift = np.cos(2 * np.pi * FIF * t + math.radians(phase)) - np.cos(2 * np.pi * FIF * t)
    cols["ifp"] = cols["ifp"] + 0.25 * shift
    cols["ifn"] = cols["ifn"] - 0.25 * shift
    r = spectrum.chain_figures(t, cols, PAR)
    assert r["if_phase_deg"] == pytest.approx(phase, abs=0.01)
    assert r["cg_db"] == pytest.approx(20.0, abs=0.01)


def test_tone_bin():
    assert spectrum.tone_bin(20e6, 100e-9) == 2
    assert spectrum.tone_bin(2.43e9, 100.002e-9) == 243
    with pytest.raises(ValueError):
        spectrum.tone_bin(20e6, 112.5e-9)
    with pytest.raises(ValueError):
        spectrum.tone_bin(20e6, 10e-9)


def test_tone_bin_tolerance_is_absolute():
    # 601.2 periods: a fifth of a bin off, which a tolerance relative to the bin number would pass
    with pytest.raises(ValueError, match="whole number"):
        spectrum.tone_bin(6.012e9, 100e-9)
    with pytest.raises(ValueError, match="whole number"):
        spectrum.tone_bin(7.9985e9, 100e-9)
    assert spectrum.tone_bin(6.0e9, 100.0001e-9) == 600


def test_swapped_if_polarity_keeps_the_gain_and_turns_the_phase():
    t, cols = chain(a_p=0.3, a_n=0.25, lines=[(FLO, dbc(-40))])
    straight = spectrum.chain_figures(t, cols, PAR)
    swapped = spectrum.chain_figures(t, dict(cols, ifp=cols["ifn"], ifn=cols["ifp"]), PAR)
    assert swapped["cg_db"] == pytest.approx(straight["cg_db"], abs=1e-9)
    assert swapped["if_imbalance_db"] == pytest.approx(straight["if_imbalance_db"], abs=1e-9)
    assert swapped["lo_line_dbc"] == pytest.approx(straight["lo_line_dbc"], abs=1e-9)
    turn = (swapped["if_phase_deg"] - straight["if_phase_deg"]) % 360
    assert turn == pytest.approx(180.0, abs=0.01)
