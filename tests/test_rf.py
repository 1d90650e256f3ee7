import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from copmix import rf, wrdata

CASES = Path(__file__).resolve().parent / "cases"
KT0 = 4 * rf.BOLTZMANN * rf.T0


def db(x):
    return 10 * math.log10(x)


# FRIIS

def test_friis_known_numbers():
    # 3.01 dB, then 10.41 dB behind 10 dB of available gain: F = 2 + 10/10 = 3
    f = rf.friis(2.0, 11.0, 10.0)
    assert f == pytest.approx(3.0, rel=1e-12)
    assert db(f) == pytest.approx(4.771, abs=1e-3)


def test_friis_doubled_gain_halves_the_second_term():
    assert rf.friis(2.0, 11.0, 20.0) == pytest.approx(2.5, rel=1e-12)
    assert rf.friis(2.0, 11.0, 5.0) == pytest.approx(4.0, rel=1e-12)


def test_friis_noiseless_second_stage():
    assert rf.friis(1.6, 1.0, 3.0) == pytest.approx(1.6, rel=1e-12)


@pytest.mark.parametrize("args", [(0.9, 2.0, 10.0), (2.0, 0.5, 10.0), (2.0, 3.0, 0.0), (2.0, 3.0, -1.0)])
def test_friis_bad_input(args):
    with pytest.raises(ValueError):
        rf.friis(*args)


def test_noise_factor_and_source_psd():
    src = rf.source_psd(50, 2.0)
    assert src == pytest.approx(KT0 * 50 * 4, rel=1e-12)
    assert rf.noise_factor(src, src) == pytest.approx(2.0)
    assert rf.noise_factor(0.0, src) == 1.0
    with pytest.raises(ValueError):
        rf.noise_factor(-1e-20, src)
    with pytest.raises(ValueError):
        rf.noise_factor(src, 0.0)
    with pytest.raises(ValueError):
        rf.source_psd(0, 1.0)


# AVAILABLE GAIN

def series_resistor(r, z0=50.0):
    """S-parameters of a series resistor r between z0 ports."""
    s11 = r / (r + 2 * z0)
    s21 = 2 * z0 / (r + 2 * z0)
    return np.array([[s11, s21], [s21, s11]], complex)


def available_gain_from_s(s, z0=50.0):
    """G_A for a z0 source: |S21|^2 / (1 - |S22|^2)."""
    return abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)


def test_available_gain_of_a_series_resistor():
    # 50 ohm in series: the open output shows the whole EMF behind 100 ohm, so half the power
    ga = rf.available_gain(1.0, complex(100, 0), 50)
    assert ga == pytest.approx(0.5, rel=1e-12)
    assert ga == pytest.approx(available_gain_from_s(series_resistor(50)), rel=1e-12)


def test_available_gain_of_an_amplifier_with_reactive_output():
    # an EMF of 4 E behind 200 - 80j ohm: |4|^2 * 50 / 200 = 4, whatever the reactance
    assert rf.available_gain(complex(0, -4), complex(200, -80), 50) == pytest.approx(4.0, rel=1e-12)
    assert rf.available_gain(4.0, complex(200, 300), 50) == pytest.approx(4.0, rel=1e-12)
    assert rf.available_gain(8.0, complex(200, 0), 50) == pytest.approx(16.0, rel=1e-12)


def test_available_gain_needs_a_positive_output_resistance():
    with pytest.raises(ValueError, match="positive real part"):
        rf.available_gain(2.0, complex(-5, 10), 50)
    with pytest.raises(ValueError):
        rf.available_gain(2.0, complex(0, 10), 50)


# ROLLETT FACTOR

PAD = np.array([[0, 1 / math.sqrt(2)], [1 / math.sqrt(2), 0]], complex)           # matched 3 dB pad
AMPLIFIER = np.array([[0.9, 0.1], [5.0, 0.9]], complex)                           # high gain, poor match


def test_k_of_an_unconditionally_stable_pad():
    k, delta = rf.rollett(PAD)
    assert k[0] == pytest.approx(1.25, rel=1e-12)
    assert delta[0] == pytest.approx(0.5, rel=1e-12)
    net = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=PAD[None], z0=50)
    assert net.stability[0] == pytest.approx(k[0], rel=1e-12)


def test_k_of_a_potentially_unstable_amplifier():
    # Delta = 0.81 - 0.5 = 0.31, K = (1 - 0.81 - 0.81 + 0.0961) / (2 * 0.5) = -0.5239
    k, delta = rf.rollett(AMPLIFIER)
    assert k[0] == pytest.approx(-0.5239, rel=1e-9)
    assert delta[0] == pytest.approx(0.31, rel=1e-9)
    net = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=AMPLIFIER[None], z0=50)
    assert net.stability[0] == pytest.approx(k[0], rel=1e-12)


def test_k_of_a_series_resistor_is_one():
    # a lone series element sits on the boundary: s11 = 1/3, s21 = 2/3 give K = (7/9 + 1/9) / (8/9)
    for r in (50, 10, 400):
        k, delta = rf.rollett(series_resistor(r))
        assert k[0] == pytest.approx(1.0, rel=1e-12)
        assert delta[0] < 1


def test_k_needs_reverse_and_forward_transmission():
    with pytest.raises(ValueError, match="S12 S21"):
        rf.rollett(np.array([[0.5, 0], [3, 0.2]], complex))


def test_s_from_ports_of_known_networks():
    for s in (PAD, AMPLIFIER, series_resistor(75)):
        v11, v21, v12, v22 = (1 + s[0, 0]) / 2, s[1, 0] / 2, s[0, 1] / 2, (1 + s[1, 1]) / 2
        got = rf.s_from_ports([v11], [v21], [v12], [v22])
        assert np.allclose(got[0], s, atol=1e-12)
    got = rf.s_from_ports([1.0], [1.0], [0.5], [1.5], emf=2.0)
    assert np.allclose(got[0], [[0, 0.5], [1, 0.5]], atol=1e-12)


# NOISE CONTRIBUTIONS

def contributions(psd):
    """Columns of one point of an ngspice noise plot: each device's total, its parts and the spectrum."""
    cols = {"frequency": 2.45e9, "inoise_spectrum": 1e-9}
    for name, x in psd.items():
        cols[name] = math.sqrt(x)
        if name.startswith("onoise.m."):
            cols[name + ".id"] = math.sqrt(0.7 * x)
            cols[name + ".1overf"] = math.sqrt(0.3 * x)
        else:
            cols[name + "_thermal"] = math.sqrt(x)
            cols[name + "_1overf"] = 0.0
    cols["onoise_spectrum"] = math.sqrt(sum(psd.values()))
    return cols


PSD = {
    "onoise.m.xdut.xlna.xmlna.msky130_fd_pr__nfet_01v8": 4e-18,
    "onoise_r.xdut.xlna.xrf.rbody": 2e-18,
    "onoise.m.xdut.xmixer.x1.msky130_fd_pr__nfet_01v8": 0.5e-18,
    "onoise.m.xdut.xmixer.x12.msky130_fd_pr__nfet_01v8": 0.25e-18,
    "onoise_rlop": 0.125e-18,
}


def test_device_totals_leave_the_parts_out():
    totals = rf.device_totals(contributions(PSD))
    assert totals == pytest.approx(PSD, rel=1e-12)


def test_device_totals_must_add_up_to_the_spectrum():
    cols = contributions(PSD)
    cols["onoise_spectrum"] *= 1.01
    with pytest.raises(ValueError, match="add up"):
        rf.device_totals(cols)
    cols = contributions(PSD)
    del cols["onoise_spectrum"]
    with pytest.raises(ValueError, match="onoise_spectrum"):
        rf.device_totals(cols)
    with pytest.raises(ValueError, match="no device"):
        rf.device_totals({"frequency": 1e9, "onoise_spectrum": 1e-9})


def test_split_by_instance_path():
    sums = rf.split(rf.device_totals(contributions(PSD)), {
        "lna": lambda p: p.startswith("xdut.xlna."),
        "x1": lambda p: p.startswith("xdut.xmixer.x1."),
        "rest": lambda p: True,
    })
    assert sums == pytest.approx({"lna": 6e-18, "x1": 0.5e-18, "rest": 0.375e-18}, rel=1e-12)
    with pytest.raises(ValueError, match="none of"):
        rf.split(rf.device_totals(contributions(PSD)), {"lna": lambda p: p.startswith("xdut.xlna.")})


def test_device_path():
    assert rf.device_path("onoise.m.xdut.xlna.xm1.msky130_fd_pr__nfet_01v8") == "xdut.xlna.xm1.msky130_fd_pr__nfet_01v8"
    assert rf.device_path("onoise_r.xdut.xlna.rg_lna") == "xdut.xlna.rg_lna"
    assert rf.device_path("onoise_rlop") == "rlop"


def test_noise_figure_of_a_series_resistor_written_by_ngspice(tmp_path):
    # 50 ohm in series after a noiseless 50 ohm source at 290 K: F = 2, and the
    # 1 Mohm load adds 2e-4
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "noise_synth.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_synth.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    ac = wrdata.read_table(tmp_path / "synth_ac.txt")
    h = complex(ac["h_re"][0], ac["h_im"][0])
    cols = wrdata.read_table(tmp_path / "synth_noise.txt", repeated_scale=True)
    totals = rf.device_totals({k: x[0] for k, x in cols.items()})
    assert sorted(totals) == ["onoise_r.xload.rbody", "onoise_rser"]
    f = rf.noise_factor(sum(totals.values()), rf.source_psd(50, h))
    assert f == pytest.approx(2.0002, abs=2e-5)
    assert db(f) == pytest.approx(3.0107, abs=1e-3)
