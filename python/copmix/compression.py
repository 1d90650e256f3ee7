"""Single-tone compression: the input 1 dB compression point of a swept gain, and the model's limiter.

The model limits the signal at the mixer input with z = y / (1 + (y / v_limit)^(2p))^(1/(2p)) after its
cubic y. The limiter has no third-order term, so for p of 2 or more it leaves the cubic's fit window alone
and sets the compression that the cubic cannot give. Every problem raises ValueError with a message.
"""

import math

import numpy as np
from scipy.optimize import least_squares

PHASES = 512
ORDER_RANGE = (1.0, 30.0)


# 1 DB COMPRESSION POINT

def input_p1db(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db under its value at the lowest level.

    levels_dbm rise strictly. The crossing is interpolated linearly between the two levels around it, and
    expansion ahead of it is allowed, since the reference is the small-signal gain and not the largest."""
    levels = np.asarray(levels_dbm, float)
    gains = np.asarray(gains_db, float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 3:
        raise ValueError("the compression sweep needs three levels or more, one gain a level")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("a level or a gain of the compression sweep is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the levels of the compression sweep must rise strictly")
    if not drop_db > 0:
        raise ValueError(f"the compression step {drop_db:g} dB must be positive")
    change = gains - gains[0]
    below = np.nonzero(change <= -drop_db)[0]
    if len(below) == 0:
        raise ValueError(f"the gain never falls {drop_db:g} dB inside the sweep (least change "
                         f"{change.min():+.3f} dB at up to {levels[-1]:g} dBm)")
    i = below[0]
    a = (-drop_db - change[i - 1]) / (change[i] - change[i - 1])
    return float(levels[i - 1] + a * (levels[i] - levels[i - 1]))


# MODEL LIMITER

def limiter(y, v_limit, order):
    """The model's limiter on an instantaneous voltage y."""
    return y / (1 + (y * y / v_limit ** 2) ** order) ** (0.5 / order)


def describing_gain(amplitude, c3i=0.0, c3q=0.0, v_limit=math.inf, order=3.0):
    """Complex gain of the fundamental of one tone of this amplitude through the cubic and the limiter.

    The cubic is y = x + c3i x^3 + c3q x^2 (dx/dt) / omega, as in the model."""
    if not amplitude > 0:
        raise ValueError(f"the amplitude {amplitude:g} V must be positive")
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    x = amplitude * np.cos(theta)
    y = x + c3i * x ** 3 - c3q * x ** 2 * amplitude * np.sin(theta)
    z = limiter(y, v_limit, order) if math.isfinite(v_limit) else y
    return complex(2 * np.mean(z * np.exp(-1j * theta)) / amplitude)


def fit_limiter(amplitudes, relative_gains, c3i, c3q):
    """(v_limit, order, worst misfit in dB) of the limiter that, after the cubic, gives these gain magnitudes.

    amplitudes are the tone's amplitudes at the mixer input and relative_gains the transistors' complex gains
    over their small-signal gain. The fit is in dB, so the deepest points weigh no more than the rest."""
    amplitudes = np.asarray(amplitudes, float)
    target = 20 * np.log10(np.abs(np.asarray(relative_gains, complex)))
    if amplitudes.ndim != 1 or amplitudes.shape != target.shape or len(amplitudes) < 3:
        raise ValueError("the limiter fit needs three levels or more, one gain a level")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(target))):
        raise ValueError("a level or a gain of the limiter fit is not finite")
    if target.min() > -1:
        raise ValueError(f"the sweep compresses by only {-target.min():.3f} dB, so it sets no limit")

    def misfit(p):
        return [20 * math.log10(abs(describing_gain(a, c3i, c3q, math.exp(p[0]), p[1]))) - t
                for a, t in zip(amplitudes, target)]

    # start where the tone's amplitude has compressed the most
    start = [math.log(amplitudes[np.argmin(target)]), 3.0]
    fit = least_squares(misfit, start, bounds=([math.log(1e-3), ORDER_RANGE[0]], [math.log(1e2), ORDER_RANGE[1]]))
    return math.exp(fit.x[0]), float(fit.x[1]), float(np.max(np.abs(fit.fun)))
