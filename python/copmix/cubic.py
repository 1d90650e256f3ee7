"""Third-order term of the receiver, fitted to the gain and phase of one tone together.

One tone of source amplitude v sees its complex gain change by k v^2. At the model's referral point
x = a v the term y = x + c3i x^3 + c3q x^2 (dx/dt) / omega gives k a^-2 = (3/4) c3i + j (1/4) c3q, and
two tones of amplitude v each give third-order lines |k| v^2 under the small-signal tones. A positive imaginary
part is a phase lead that grows with the level. Every problem raises ValueError with a message.
"""

import math

import numpy as np

from copmix import twotone


def fit(vs, gain, order=1):
    """(g0, k, residual) of gain = g0 (1 + k vs^2 + ...), by linear least squares on the complex gains.

    order is the highest power of vs^2. Terms past the first take up the bend of the larger levels, so k stays
    the small-signal term. residual is the root mean square of the misfit relative to |g0|."""
    vs = np.asarray(vs, float)
    gain = np.asarray(gain, complex)
    if order < 1:
        raise ValueError(f"the fit's order {order} must be 1 or more")
    if vs.ndim != 1 or vs.shape != gain.shape or len(vs) < order + 2:
        raise ValueError(f"the fit needs {order + 2} levels or more, one complex gain a level")
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(gain))):
        raise ValueError("a level or a gain of the fit is not finite")
    if np.any(vs <= 0) or len(np.unique(vs)) != len(vs):
        raise ValueError("the levels of the fit must be positive and distinct")
    terms = np.column_stack([vs ** (2 * n) for n in range(order + 1)]).astype(complex)
    coefficients, *_ = np.linalg.lstsq(terms, gain, rcond=None)
    g0 = coefficients[0]
    if abs(g0) == 0:
        raise ValueError("the fitted small-signal gain is zero")
    residual = float(np.sqrt(np.mean(np.abs(gain - terms @ coefficients) ** 2)) / abs(g0))
    return complex(g0), complex(coefficients[1] / g0), residual


def coefficients(k, a):
    """(c3i, c3q) in 1/V^2 at a referral point whose amplitude is a times the source's."""
    if not a > 0:
        raise ValueError(f"the gain {a:g} from the source to the referral point must be positive")
    referred = k / a ** 2
    return 4 / 3 * referred.real, 4 * referred.imag


def relative_change(c3i, c3q, amplitude):
    """The complex gain change of one tone of this amplitude at the referral point."""
    return (0.75 * c3i + 0.25j * c3q) * amplitude ** 2


def intercept_dbm(k, vs):
    """Two-tone IIP3 that k predicts from two tones of amplitude vs each, referred to the available power of one.

    The third-order lines are |k| vs^2 of the small-signal tones, and each tone's own gain has changed by
    3 k vs^2 (its own term and twice its neighbour's), as the two-tone measures it."""
    line = abs(k) * vs ** 2
    if not line > 0:
        raise ValueError("the fitted third-order term is zero, so it has no intercept")
    return twotone.available_dbm(vs) - 10 * math.log10(line / abs(1 + 3 * k * vs ** 2))
