"""Third-order intercept from the two-tone bench transient.

Two tones f1 < f2 of equal available power enter the chain.  At the IF the
fundamental lines sit at |f1 - flo| and |f2 - flo| and the third-order lines
at |2 f1 - f2 - flo| and |2 f2 - f1 - flo|; at the RF node (LNA output) they
sit at f1, f2, 2 f1 - f2 and 2 f2 - f1.  The intercept, referred to the
available power of one tone, is P_in + (P_fund - P_im3)/2 with P_fund the
mean in dB of the two fundamental lines and P_im3 the larger third-order
line.  Every problem raises ValueError with a message.
"""

import math

import numpy as np

from copmix import spectrum

TWO_TONE_COLUMNS = ("time", "ifp", "ifn", "lna")
TWO_TONE_PARAMS = ("f1", "f2", "flo", "vs", "tstart", "tstop")
R_SOURCE = 50.0


def available_dbm(vs):
    """Available power in dBm of a tone of peak EMF vs (V) behind 50 ohm."""
    if not vs > 0:
        raise ValueError(f"tone amplitude vs={vs:g} must be positive")
    return 10 * math.log10(vs ** 2 / (8 * R_SOURCE) / 1e-3)


def intercept(a, bins, p_in_dbm, what):
    """Intercept figures from line amplitudes a at bins (fund1, fund2, im3 low, im3 high)."""
    k1, k2, klow, khigh = bins
    fund = 0.5 * (spectrum.db20(a[k1], 1.0, f"{what} tone 1") + spectrum.db20(a[k2], 1.0, f"{what} tone 2"))
    low = spectrum.db20(a[klow], 1.0, f"{what} lower third-order line") - fund
    high = spectrum.db20(a[khigh], 1.0, f"{what} upper third-order line") - fund
    return p_in_dbm - max(low, high) / 2, low, high


def two_tone_figures(t, cols, par):
    """Figures of the two-tone bench.

    t: time (s), uniform grid.  cols: ifp, ifn (V) and lna (V, the LNA output).
    par: f1, f2, flo (Hz), vs (V peak EMF of each tone), tstart, tstop (s).
    Returns in print order: iip3_dbm (from the differential IF), im3_low_dbc,
    im3_high_dbc (IF third-order lines against the mean fundamental),
    iip3_lna_dbm (from the LNA output), p_tone_dbm and if_fund_mv.
    """
    t = spectrum.check_columns(t, cols, TWO_TONE_COLUMNS[1:])
    f1, f2, flo = par["f1"], par["f2"], par["flo"]
    if not 0 < f1 < f2:
        raise ValueError(f"tones f1={f1:g} Hz and f2={f2:g} Hz must satisfy 0 < f1 < f2")
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    if not min(f1, lower) > flo:
        raise ValueError(f"LO {flo:g} Hz must lie below every tone and third-order line (low-side LO)")
    w, dt = spectrum.window(t, par["tstart"], par["tstop"])
    n = w.stop - w.start
    T = n * dt
    if_bins = [spectrum.tone_bin(f - flo, T, name)
               for f, name in ((f1, "IF tone 1"), (f2, "IF tone 2"),
                               (lower, "lower IF third-order line"), (upper, "upper IF third-order line"))]
    rf_bins = [spectrum.tone_bin(f, T, name)
               for f, name in ((f1, "f1"), (f2, "f2"), (lower, "2 f1 - f2"), (upper, "2 f2 - f1"))]
    if rf_bins[-1] >= n / 2:
        raise ValueError(f"step {dt:.6g} s is too coarse for the {upper:.6g} Hz line")
    p_in = available_dbm(par["vs"])

    a_if = spectrum.line_amplitudes(np.asarray(cols["ifp"], float)[w] - np.asarray(cols["ifn"], float)[w])
    iip3, low, high = intercept(a_if, if_bins, p_in, "IF")
    a_lna = spectrum.line_amplitudes(np.asarray(cols["lna"], float)[w])
    iip3_lna, _, _ = intercept(a_lna, rf_bins, p_in, "LNA output")
    return {
        "iip3_dbm": iip3,
        "im3_low_dbc": low,
        "im3_high_dbc": high,
        "iip3_lna_dbm": iip3_lna,
        "p_tone_dbm": p_in,
        "if_fund_mv": 1000 * math.sqrt(a_if[if_bins[0]] * a_if[if_bins[1]]),
    }
