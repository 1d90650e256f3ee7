import math

import numpy as np
import pytest
from scipy.optimize import brentq

from copmix import loop

F = np.logspace(2, 12, 1001)          # 100 points a decade
S = 2j * np.pi * F
W = lambda f: 2 * np.pi * f
atand = lambda x: math.degrees(math.atan(x))


def test_wrap_deg():
    assert loop.wrap_deg([-180, 180, 190, -190, 540, 0, -360]).tolist() == [180, 180, -170, 170, 180, 0, 0]


def test_two_pole_closed_form_pm_and_gm_bound():
    a, p1, p2 = 1000.0, W(1e4), W(1e7)
    # |T| = 1: x = w^2 solves x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a^2 = 0
    qa, qb, qc = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a * a
    wc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - atand(wc / p1) - atand(wc / p2)
    t = a / ((1 + S / p1) * (1 + S / p2))
    r, notes = loop.margins(F, t)
    assert r["phase_margin_deg"] == pytest.approx(pm, abs=0.01)
    assert 40 < pm < 60
    assert r["pm_freq_hz"] == pytest.approx(wc / (2 * np.pi), rel=1e-3)
    assert r["unity_crossings"] == 1
    assert r["gain_margin_bound"] == 1
    assert r["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(t[-1])), abs=1e-9)
    assert any("bound" in n for n in notes)


def test_one_pole_gm_bound():
    a, p = 100.0, W(1e5)
    t = a / (1 + S / p)
    r, notes = loop.margins(F, t)
    assert r["phase_margin_deg"] == pytest.approx(180 - atand(math.sqrt(a * a - 1)), abs=0.01)
    assert r["gain_margin_bound"] == 1
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(abs(1 + S[-1] / p) / a), abs=1e-9)


def test_three_pole_known_gain_margin():
    # T = 4/(1 + s/p)^3: phase -180 at w = sqrt(3) p, where |T| = 4/8, so GM = 6.02 dB
    a, p = 4.0, W(1e6)
    r, notes = loop.margins(F, a / (1 + S / p) ** 3)
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert r["gain_margin_bound"] == 0
    x = math.sqrt(a ** (2 / 3) - 1)
    assert r["phase_margin_deg"] == pytest.approx(180 - 3 * atand(x), abs=0.01)
    assert r["pm_freq_hz"] == pytest.approx(x * 1e6, rel=1e-3)
    assert not any("bound" in n for n in notes)


def test_unstable_three_pole():
    # GM = 20 log10(8/16) < 0.  The phase at the unity crossing is past -180 deg; the
    # wrapped-phase margin 180 - |phase| stays positive, and a note says so.
    a, p = 16.0, W(1e6)
    r, notes = loop.margins(F, a / (1 + S / p) ** 3)
    assert r["gain_margin_db"] == pytest.approx(-20 * math.log10(2), abs=0.01)
    lag = 3 * atand(math.sqrt(a ** (2 / 3) - 1))
    assert lag > 180
    assert r["phase_margin_deg"] == pytest.approx(180 - (360 - lag), abs=0.01)
    assert any("unstable" in n for n in notes)


@pytest.mark.parametrize("sign, a", [(1, 0.05), (-1, 1e-10)])
def test_least_gain_margin_over_two_phase_crossings(sign, a):
    # phase -+(3 atan(w/p) - 2 atan(w/z)) passes 180 deg and comes back: two crossings;
    # the first sets the GM for sign 1, the second for sign -1
    p, z = W(1e3), W(1e6)
    tf = lambda w: a * ((1 + 1j * w / z) ** 2 / (1 + 1j * w / p) ** 3) ** sign
    ph = lambda lw: 3 * math.atan(10 ** lw / p) - 2 * math.atan(10 ** lw / z) - math.pi
    lw_max = math.log10(math.sqrt(p * z))
    gms = [-20 * math.log10(abs(tf(10 ** brentq(ph, lo, hi))))
           for lo, hi in ((math.log10(p), lw_max), (lw_max, math.log10(z) + 2))]
    r, _ = loop.margins(F, tf(2 * np.pi * F))
    assert r["gain_margin_bound"] == 0
    assert sign * (gms[1] - gms[0]) > 10
    assert r["gain_margin_db"] == pytest.approx(min(gms), abs=0.01)


def band_pass(n, m, k=10.0, fl=1e5, fh=1e9):
    """k (s/wl)^n / ((1+s/wl)^n (1+s/wh)^m): |T| crosses 1 going up and coming down."""
    wl, wh = W(fl), W(fh)
    tf = lambda w: k * (1j * w / wl) ** n / ((1 + 1j * w / wl) ** n * (1 + 1j * w / wh) ** m)
    lg = lambda lw: math.log10(abs(tf(10 ** lw)))
    mid = math.log10(math.sqrt(wl * wh))
    crossings = []
    for lo, hi in ((math.log10(wl) - 3, mid), (mid, math.log10(wh) + 3)):
        w = 10 ** brentq(lg, lo, hi)
        crossings.append((w / (2 * np.pi), 180 - abs(math.degrees(np.angle(tf(w))))))
    return tf(2 * np.pi * F), crossings


@pytest.mark.parametrize("n, m, sets", [(2, 1, 0), (1, 2, 1)])
def test_two_unity_crossings_either_one_sets_pm(n, m, sets):
    t, crossings = band_pass(n, m)
    r, _ = loop.margins(F, t)
    f_pm, pm = crossings[sets]
    assert r["unity_crossings"] == 2
    assert pm < crossings[1 - sets][1] - 30
    assert r["phase_margin_deg"] == pytest.approx(pm, abs=0.01)
    assert r["pm_freq_hz"] == pytest.approx(f_pm, rel=1e-3)


def test_below_unity_everywhere_is_stable():
    r, notes = loop.margins(F, 0.5 / (1 + S / W(1e6)))
    assert r["phase_margin_deg"] == 180
    assert r["unity_crossings"] == 0
    assert "pm_freq_hz" not in r
    assert any("180" in n for n in notes)


def test_above_unity_everywhere_is_an_error():
    with pytest.raises(ValueError, match="every frequency"):
        loop.margins(F, 1e12 / (1 + S / W(1e3)))


def test_bad_input():
    with pytest.raises(ValueError):
        loop.margins(F[::-1], 1 / (1 + S))
    with pytest.raises(ValueError):
        loop.margins(F, np.where(F > 1e6, np.nan, 1.0))


# SOURCE STATES
# Small phase margin, no phase crossing, so a large gain-margin bound
LOW_PM = 1e4 / ((1 + S / W(1e3)) * (1 + S / W(1e6)))
# 1.5/(1 + s/p)^3: PM 92.6 deg, GM 20 log10(8/1.5) = 14.5 dB at a real crossing
LOW_GM = 1.5 / (1 + S / W(1e6)) ** 3


@pytest.mark.parametrize("first, second", [(LOW_PM, LOW_GM), (LOW_GM, LOW_PM)])
def test_least_margins_take_each_figure_from_its_worse_state(first, second):
    states = {"50ohm": (F, first), "open": (F, second)}
    own = {k: loop.margins(F, t)[0] for k, (f, t) in states.items()}
    pm_state = "50ohm" if first is LOW_PM else "open"
    gm_state = "open" if first is LOW_PM else "50ohm"
    r, notes = loop.least_margins(states)
    assert r["phase_margin_deg"] == own[pm_state]["phase_margin_deg"]
    assert r["pm_freq_hz"] == own[pm_state]["pm_freq_hz"]
    assert r["gain_margin_db"] == own[gm_state]["gain_margin_db"]
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 1.5), abs=0.01)
    assert r["gain_margin_bound"] == 0
    assert r["phase_margin_deg"] < 30
    for k in states:
        assert r[f"phase_margin_{k}_deg"] == own[k]["phase_margin_deg"]
        assert r[f"gain_margin_{k}_db"] == own[k]["gain_margin_db"]
        assert r[f"gain_margin_bound_{k}"] == own[k]["gain_margin_bound"]
    assert f"phase_margin_deg is that of state {pm_state}" in notes[0]
    assert f"gain_margin_db that of state {gm_state}" in notes[0]


@pytest.mark.parametrize("order", [1, -1])
def test_least_phase_margin_with_one_state_under_unity(order):
    # The 50 ohm source can keep |T| under 1, so its PM reads 180; the other state sets it.
    pair = [("50ohm", 0.5 / (1 + S / W(1e6))), ("open", 4 / (1 + S / W(1e6)) ** 3)][::order]
    r, notes = loop.least_margins({k: (F, t) for k, t in pair})
    assert r["phase_margin_deg"] == pytest.approx(180 - 3 * atand(math.sqrt(4 ** (2 / 3) - 1)), abs=0.01)
    assert r["pm_freq_hz"] == pytest.approx(math.sqrt(4 ** (2 / 3) - 1) * 1e6, rel=1e-3)
    assert r["phase_margin_50ohm_deg"] == 180 and "pm_freq_50ohm_hz" not in r
    assert r["unity_crossings_50ohm"] == 0 and r["unity_crossings_open"] == 1
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_least_margins_with_no_crossing_in_either_state():
    r, _ = loop.least_margins({"50ohm": (F, 0.5 / (1 + S / W(1e6))), "open": (F, 0.8 / (1 + S / W(1e6)))})
    assert r["phase_margin_deg"] == 180
    assert "pm_freq_hz" not in r
    assert r["gain_margin_bound"] == 1
    assert r["gain_margin_db"] == pytest.approx(-20 * math.log10(0.8 / abs(1 + S[-1] / W(1e6))), abs=1e-9)


def test_least_margins_bad_states():
    t = 4 / (1 + S / W(1e6)) ** 3
    with pytest.raises(ValueError, match="two"):
        loop.least_margins({"50ohm": (F, t)})
    with pytest.raises(ValueError, match="state open"):
        loop.least_margins({"50ohm": (F, t), "open": (F[:500], t[:500])})
    with pytest.raises(ValueError, match="state open"):
        loop.least_margins({"50ohm": (F, t), "open": (F * 1.01, t)})
    with pytest.raises(ValueError, match="state open"):
        loop.least_margins({"50ohm": (F, t), "open": (F, 1e12 / (1 + S / W(1e3)))})
