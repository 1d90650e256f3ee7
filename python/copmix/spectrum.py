"""Tone measurements on the chain bench transient: numpy arrays in, numbers out.

The measurement window tstart <= t < tstop holds whole periods of RF, LO and
IF, so the spectrum is a plain FFT with no window function: the peak amplitude
of the tone at f is 2|X[k]|/N at bin k = f*T, T = N*dt.  Every problem raises
ValueError with a message.
"""

import math

import numpy as np

GRID_RTOL = 1e-6          # uniform time grid, relative to the step
STAMP_RTOL = 1e-8         # rounding of time stamps written with 9 significant digits
BIN_RTOL = 1e-3           # slack of the SFDR range edges, relative
BIN_TOL = 0.01            # a tone must sit this close to an integer bin, in bins
SFDR_FMIN, SFDR_FMAX = 10e6, 8e9

CHAIN_COLUMNS = ("time", "ifp", "ifn", "idd", "vds_q1", "vds_q4",
                 "vds_s1", "vds_s2", "vds_s3", "vds_s4", "vds_ta", "vds_tb")
CHAIN_PARAMS = ("frf", "flo", "vs", "vdd", "tstart", "tstop")


def time_step(t):
    """Step of a uniform time grid t (s); ValueError if the grid is not uniform.

    Each step may differ from the mean step by 1e-6 of it plus the rounding of
    the printed time stamps (1e-8 of the largest time: wrdata's 9 digits)."""
    t = np.asarray(t, float)
    if t.ndim != 1 or len(t) < 2:
        raise ValueError("need at least two time points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time has NaN or infinite values")
    dt = (t[-1] - t[0]) / (len(t) - 1)
    d = np.diff(t)
    if dt <= 0 or np.max(np.abs(d - dt)) > GRID_RTOL * dt + STAMP_RTOL * np.max(np.abs(t)):
        raise ValueError(f"time grid is not uniform: steps from {d.min():.6g} to {d.max():.6g} s "
                         "(linearize before wrdata)")
    return dt


def window(t, tstart, tstop):
    """(slice of the samples with tstart <= t < tstop, step dt).

    Half a step of slack absorbs the rounding of the time stamps.  ValueError
    if the data do not cover the whole window."""
    dt = time_step(t)
    if not tstop > tstart:
        raise ValueError(f"window tstart={tstart:g} s, tstop={tstop:g} s is empty")
    if t[0] > tstart + dt / 2 or t[-1] < tstop - 1.5 * dt:
        raise ValueError(f"data run from {t[0]:.6g} to {t[-1]:.6g} s and do not cover the window "
                         f"{tstart:.6g} to {tstop:.6g} s (truncated run?)")
    i0 = int(np.searchsorted(t, tstart - dt / 2))
    i1 = int(np.searchsorted(t, tstop - dt / 2))
    return slice(i0, i1), dt


def tone_bin(f, T, name="tone"):
    """FFT bin of frequency f (Hz) in a window of length T (s); ValueError unless
    the window holds a whole number of periods, within BIN_TOL of a bin."""
    k = f * T
    kr = round(k)
    if kr < 1 or abs(k - kr) > BIN_TOL:
        raise ValueError(f"the {T * 1e9:.6g} ns window holds {k:.4f} periods of {name} "
                         f"({f:.6g} Hz), not a whole number: fix tstart/tstop")
    return kr


def line_amplitudes(x):
    """Peak amplitude of each rfft bin of x: 2|X[k]|/N (bins 1 .. N/2-1)."""
    x = np.asarray(x, float)
    return 2 * np.abs(np.fft.rfft(x)) / len(x)


def line_phasor(x, k, t0, f):
    """Complex amplitude X of the line at bin k and frequency f of x sampled from time t0,
    referred to t = 0: x = Re(X exp(j 2 pi f t))."""
    x = np.asarray(x, float)
    return complex(2 * np.fft.rfft(x)[k] / len(x) * np.exp(-2j * np.pi * f * t0))


def line_phase_deg(x, k, t0, f):
    """Phase in degrees, wrapped to (-180, 180], of the line at bin k and frequency f
    of x sampled from time t0, referred to t = 0: x = A cos(2 pi f t + phase)."""
    return float(-((180 - np.degrees(np.angle(line_phasor(x, k, t0, f)))) % 360 - 180))


def phasor(t, x, f, tstart, tstop):
    """line_phasor of the line at f over a window of whole periods from tstart to tstop."""
    w, dt = window(t, tstart, tstop)
    k = tone_bin(f, (w.stop - w.start) * dt, f"the {f:.6g} Hz line")
    return line_phasor(np.asarray(x, float)[w], k, t[w.start], f)


def db20(a, b, what):
    """20 log10(a/b); ValueError unless both are positive and finite."""
    if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"{what}: amplitude {a:.6g} over {b:.6g} has no dB value")
    return 20 * math.log10(a / b)


def conversion_gain_db(a_if, vs):
    """Conversion gain in dB, the project's definition: 20 log10(a_if / (vs/2)).

    a_if is the peak amplitude of the differential IF (ifp - ifn) at fif, vs the
    open-circuit (EMF) peak amplitude of the 50 ohm RF source; vs/2 is the RF
    voltage at a matched input."""
    if not vs > 0:
        raise ValueError(f"source amplitude vs={vs:g} must be positive")
    return db20(a_if, vs / 2, "conversion gain")


def check_columns(t, cols, names):
    """Time as an array, once every named column is finite and as long as it."""
    t = np.asarray(t, float)
    for name in names:
        x = np.asarray(cols[name], float)
        if x.shape != t.shape:
            raise ValueError(f"column {name} has {x.size} points, time has {t.size}")
        if not np.all(np.isfinite(x)):
            raise ValueError(f"column {name} has NaN or infinite values")
    return t


def chain_figures(t, cols, par):
    """Figures of the chain bench.

    t: time (s), uniform grid.  cols: arrays on t named ifp, ifn (V), idd
    (positive supply current, A), vds_q1, vds_q4, vds_s1..vds_s4, vds_ta, vds_tb (V).  par:
    frf, flo (Hz), vs (V peak EMF), vdd (V), tstart, tstop (s).  Returns a dict
    in print order: cg_db (see conversion_gain_db), if_imbalance_db
    |20 log10(A_ifp/A_ifn)| at fif, if_sfdr_db (IF line over the largest other
    bin from 10 MHz to 8 GHz), power_mw, lo_line_dbc and sum_line_dbc (the flo
    and frf+flo lines of ifp - ifn relative to the IF line), vds_min_q1,
    vds_min_q4, vds_min_sw, vds_min_tail (least over the window), if_amp_mv and
    if_phase_deg (see line_phase_deg; the RF and LO sources both start at zero
    phase, so it is the mixer's phase against the sources).
    """
    t = check_columns(t, cols, CHAIN_COLUMNS[1:])
    frf, flo = par["frf"], par["flo"]
    fif = abs(frf - flo)
    w, dt = window(t, par["tstart"], par["tstop"])
    n = w.stop - w.start
    T = n * dt
    kif = tone_bin(fif, T, "fif")
    klo = tone_bin(flo, T, "flo")
    tone_bin(frf, T, "frf")
    ksum = tone_bin(frf + flo, T, "frf+flo")
    kmin = max(1, math.ceil(SFDR_FMIN * T * (1 - BIN_RTOL)))
    kmax = math.floor(SFDR_FMAX * T * (1 + BIN_RTOL))
    if max(kmax, ksum) >= n / 2:
        raise ValueError(f"step {dt:.6g} s is too coarse: Nyquist {0.5 / dt:.6g} Hz is below "
                         f"{max(SFDR_FMAX, frf + flo):.6g} Hz")

    ifp = np.asarray(cols["ifp"], float)[w]
    ifn = np.asarray(cols["ifn"], float)[w]
    a = line_amplitudes(ifp - ifn)
    a_if = a[kif]
    bins = np.arange(kmin, kmax + 1)
    spur = float(np.max(a[bins[bins != kif]]))

    idd = float(np.mean(np.asarray(cols["idd"], float)[w]))
    if not idd > 0:
        raise ValueError(f"mean supply current {idd:.6g} A over the window is not positive "
                         "(idd must be the current drawn from vdd)")
    vds = {k: np.asarray(cols[k], float)[w] for k in CHAIN_COLUMNS[4:]}
    return {
        "cg_db": conversion_gain_db(a_if, par["vs"]),
        "if_imbalance_db": abs(db20(line_amplitudes(ifp)[kif], line_amplitudes(ifn)[kif],
                                    "IF+ over IF-")),
        "if_sfdr_db": db20(a_if, spur, "IF line over largest other line"),
        "power_mw": par["vdd"] * idd * 1000,
        "lo_line_dbc": db20(a[klo], a_if, "LO line"),
        "sum_line_dbc": db20(a[ksum], a_if, "frf+flo line"),
        "vds_min_q1": float(np.min(vds["vds_q1"])),
        "vds_min_q4": float(np.min(vds["vds_q4"])),
        "vds_min_sw": float(min(np.min(vds[k]) for k in ("vds_s1", "vds_s2", "vds_s3", "vds_s4"))),
        "vds_min_tail": float(min(np.min(vds["vds_ta"]), np.min(vds["vds_tb"]))),
        "if_amp_mv": a_if * 1000,
        "if_phase_deg": line_phase_deg(ifp - ifn, kif, t[w.start], fif),
    }
