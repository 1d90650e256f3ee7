import math

import numpy as np
import pytest

from copmix import compression, cubic

LEVELS = np.arange(-50.0, -9.0, 2.0)


def knee(levels, p1db, slope=0.3, gain=22.0):
    """Flat gain up to the knee, then falling by slope dB a dB, so it is 1 dB down at p1db."""
    start = p1db - 1 / slope
    return gain - slope * np.clip(levels - start, 0, None)


# 1 DB COMPRESSION POINT

@pytest.mark.parametrize("p1db", [-16.6, -13.3, -19.0])
def test_known_curve_gives_the_set_point(p1db):
    assert compression.input_p1db(LEVELS, knee(LEVELS, p1db)) == pytest.approx(p1db, abs=1e-9)


def test_only_the_change_counts():
    gains = knee(LEVELS, -15.5)
    assert compression.input_p1db(LEVELS, gains - 30) == pytest.approx(-15.5, abs=1e-9)
    # a 2 dB step would read higher
    assert compression.input_p1db(LEVELS, gains, drop_db=2.0) == pytest.approx(-15.5 + 1 / 0.3, abs=1e-9)


def test_expansion_ahead_of_compression_is_measured_from_the_small_signal_gain():
    # up 0.8 dB by -20 dBm, then down 0.5 dB a dB: 1 dB under the small-signal gain at -16.4 dBm,
    # where 1 dB under the peak would be -18.0 dBm
    gains = 22 + np.where(LEVELS <= -20, 0.8 * (LEVELS + 50) / 30, 0.8 - 0.5 * (LEVELS + 20))
    assert compression.input_p1db(LEVELS, gains) == pytest.approx(-16.4, abs=1e-9)


def test_a_gain_that_never_falls_1_db_fails():
    gains = knee(LEVELS, -9.0)
    assert gains[-1] - gains[0] == pytest.approx(-0.7)
    with pytest.raises(ValueError, match="never falls 1 dB"):
        compression.input_p1db(LEVELS, gains)
    with pytest.raises(ValueError, match="never falls"):
        compression.input_p1db(LEVELS, 22 + 0.01 * (LEVELS + 50))


@pytest.mark.parametrize("levels, gains, message", [
    (LEVELS[:2], [22.0, 20.0], "three levels"),
    (LEVELS, knee(LEVELS, -16)[:-1], "three levels"),
    (LEVELS[::-1], knee(LEVELS, -16)[::-1], "rise strictly"),
    (np.r_[LEVELS[:3], LEVELS[2:]], knee(np.r_[LEVELS[:3], LEVELS[2:]], -16), "rise strictly"),
    (LEVELS, np.r_[knee(LEVELS, -16)[:-1], np.nan], "not finite"),
])
def test_garbled_sweeps_fail(levels, gains, message):
    with pytest.raises(ValueError, match=message):
        compression.input_p1db(levels, gains)


# LIMITER

def test_describing_gain_of_the_cubic_alone():
    amplitude = 0.05
    for c3i, c3q in ((-20.0, 0.0), (0.0, 40.0), (5.0, -40.0)):
        expected = 1 + cubic.relative_change(c3i, c3q, amplitude)
        assert compression.describing_gain(amplitude, c3i, c3q) == pytest.approx(expected, abs=1e-12)


def test_a_sharp_limit_clips():
    # far above a sharp limit the fundamental is that of a square wave of the limit's height
    assert compression.describing_gain(10.0, v_limit=0.5, order=30).real == pytest.approx(4 / math.pi * 0.05, rel=0.01)
    # far under it the gain is one, with no third-order change
    gain = compression.describing_gain(0.05, v_limit=0.5, order=3)
    assert gain == pytest.approx(1.0, abs=1e-6)
    assert compression.limiter(np.array([-1.0, 1.0]), 0.5, 30) == pytest.approx([-0.5, 0.5], rel=0.03)


def limited(amplitudes, c3i, c3q, v_limit, order):
    return np.array([compression.describing_gain(a, c3i, c3q, v_limit, order) for a in amplitudes])


@pytest.mark.parametrize("v_limit, order", [(0.3, 4.0), (0.2, 2.0)])
def test_fit_recovers_the_set_limit(v_limit, order):
    amplitudes = 2 * np.sqrt(8 * 50 * 1e-3 * 10 ** (LEVELS / 10))
    gains = limited(amplitudes, -2.0, 30.0, v_limit, order)
    fitted, fitted_order, misfit = compression.fit_limiter(amplitudes, gains, -2.0, 30.0)
    assert fitted == pytest.approx(v_limit, rel=1e-3)
    assert fitted_order == pytest.approx(order, rel=1e-2)
    assert misfit < 1e-3


def test_a_sweep_without_compression_sets_no_limit():
    amplitudes = np.array([0.01, 0.02, 0.04])
    with pytest.raises(ValueError, match="sets no limit"):
        compression.fit_limiter(amplitudes, [1.0, 0.99, 0.98], 0.0, 0.0)
    with pytest.raises(ValueError, match="not finite"):
        compression.fit_limiter(amplitudes, [1.0, np.nan, 0.5], 0.0, 0.0)
