import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from copmix import sparams
from test_post import FIGURE, write_table

ROOT = Path(__file__).resolve().parents[1]
F = np.linspace(sparams.FSTART, sparams.FSTOP, sparams.POINTS)
PAD = np.array([[0, 1 / math.sqrt(2)], [1 / math.sqrt(2), 0]], complex)       # K = 1.25, |Delta| = 0.5
AMPLIFIER = np.array([[0.9, 0.1], [5.0, 0.9]], complex)                       # K = -0.5239, |Delta| = 0.31


def write_ports(d, s, s11_input):
    """Port voltages of the two sweeps and of the loaded input, for S-parameters s (n, 2, 2)."""
    def cols(v1, v2=None):
        out = {"frequency": F, "v1_re": v1.real, "v1_im": v1.imag}
        if v2 is not None:
            out.update(v2_re=v2.real, v2_im=v2.imag)
        return out
    write_table(d / "port1_driven.txt", cols((1 + s[:, 0, 0]) / 2, s[:, 1, 0] / 2))
    write_table(d / "port2_driven.txt", cols(s[:, 0, 1] / 2, (1 + s[:, 1, 1]) / 2))
    write_table(d / "input.txt", cols((1 + s11_input) / 2))


def pad_everywhere():
    return np.repeat(PAD[None], F.size, axis=0)


def command(d, *args):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(d)
    return subprocess.run([sys.executable, "-m", "copmix.sparams", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(p):
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert lines and all(FIGURE.match(s) for s in lines), p.stdout
    return {m[1]: float(m[2]) for m in map(FIGURE.match, lines)}


def test_stable_pad_and_known_input(tmp_path):
    s11_input = np.full(F.size, 0.1 + 0j)                  # -20 dB
    s11_input[sparams.at(F, 2.45e9)] = -0.05j              # -26.02 dB
    write_ports(tmp_path, pad_everywhere(), s11_input)
    p = command(tmp_path, "--read-only")
    r = figures(p)
    assert r["s11_400mhz_db"] == pytest.approx(-20.0, abs=1e-6)
    assert r["s11_2450mhz_db"] == pytest.approx(-26.0206, abs=1e-4)
    assert r["s11_2500mhz_db"] == pytest.approx(-20.0, abs=1e-6)
    assert r["k_min"] == pytest.approx(1.25, rel=1e-6)
    assert r["delta_at_k_min"] == pytest.approx(0.5, rel=1e-6)
    assert r["unconditionally_stable"] == 1
    assert "potentially unstable" not in p.stderr

    two_port = skrf.Network(str(tmp_path / "lna_two_port.s2p"))
    assert np.allclose(two_port.s, pad_everywhere(), atol=1e-9)
    assert np.allclose(two_port.f, F)
    one_port = skrf.Network(str(tmp_path / "copmix_input.s1p"))
    assert np.allclose(one_port.s[:, 0, 0], s11_input, atol=1e-9)


@pytest.mark.parametrize("where", [0.1e9, 0.4e9, 10e9])
def test_least_k_and_where(tmp_path, where):
    s = pad_everywhere()
    s[sparams.at(F, where)] = AMPLIFIER
    write_ports(tmp_path, s, np.full(F.size, 0.1 + 0j))
    p = command(tmp_path, "--read-only")
    r = figures(p)
    assert r["k_min"] == pytest.approx(-0.5239, rel=1e-6)
    assert r["k_min_freq_ghz"] == pytest.approx(where / 1e9, rel=1e-9)
    assert r["delta_at_k_min"] == pytest.approx(0.31, rel=1e-6)
    assert r["delta_max"] == pytest.approx(0.5, rel=1e-6)
    assert r["unconditionally_stable"] == 0
    assert f"from {where / 1e9:g} to {where / 1e9:g} GHz" in p.stderr


@pytest.mark.parametrize("first, second", [(0.9, 1.1), (1.1, 0.9)])
def test_least_k_in_either_order(first, second):
    # two spots with K under 1: the lesser is taken wherever it lies
    def amplifier(s21):
        return np.array([[0.5, 0.1], [s21, 0.5]], complex)
    s = pad_everywhere()
    lo, hi = sparams.at(F, 1e9), sparams.at(F, 3e9)
    s[lo], s[hi] = amplifier(first * 20), amplifier(second * 20)
    lna = skrf.Network(frequency=skrf.Frequency.from_f(F, unit="Hz"), s=s, z0=50)
    receiver = skrf.Network(frequency=lna.frequency, s=np.full((F.size, 1, 1), 0.1 + 0j), z0=50)
    figs, _, _ = sparams.figures(lna, receiver)
    # S21 of 18 gives K = 2.9025/3.6, and 22 gives 4.3025/4.4
    worse, k_worse = (lo, 2.9025 / 3.6) if first < second else (hi, 2.9025 / 3.6)
    assert figs["k_min"] == pytest.approx(k_worse, rel=1e-9)
    assert figs["k_min_freq_ghz"] == pytest.approx(F[worse] / 1e9)


def test_ranges():
    f = np.arange(8.0)
    assert sparams.ranges(f, np.array([1, 1, 0, 0, 1, 0, 1, 1], bool)) == [(0, 1), (4, 4), (6, 7)]
    assert sparams.ranges(f, np.zeros(8, bool)) == []


def test_spot_off_the_grid():
    with pytest.raises(ValueError, match="not on the frequency grid"):
        sparams.at(np.array([1e9, 1.01e9]), 1.005e9)


DAMAGE = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "truncated": lambda path: path.write_text("".join(path.read_text().splitlines(keepends=True)[:400])),
    "cut_last_line": lambda path: path.write_text(path.read_text()[:-7]),
    "garbled": lambda path: path.write_text(path.read_text().replace("\n ", "\n x", 1)),
}


@pytest.mark.parametrize("damage", DAMAGE)
@pytest.mark.parametrize("name", ["port1_driven.txt", "port2_driven.txt", "input.txt"])
def test_damaged_sweep_fails(tmp_path, name, damage):
    write_ports(tmp_path, pad_everywhere(), np.full(F.size, 0.1 + 0j))
    DAMAGE[damage](tmp_path / name)
    p = command(tmp_path, "--read-only")
    assert p.returncode != 0
    assert name in p.stderr
    assert " = " not in p.stdout
    assert not (tmp_path / "lna_two_port.s2p").exists()


def test_sweeps_on_different_grids_fail(tmp_path):
    write_ports(tmp_path, pad_everywhere(), np.full(F.size, 0.1 + 0j))
    path = tmp_path / "input.txt"
    write_table(path, {"frequency": F * 1.001, "v1_re": np.full(F.size, 0.55), "v1_im": np.zeros(F.size)})
    p = command(tmp_path, "--read-only")
    assert p.returncode != 0 and "different frequency grids" in p.stderr


def test_simulation_needs_signoff(tmp_path):
    p = command(tmp_path)
    assert p.returncode != 0 and "SIGNOFF_HEADER" in p.stderr
