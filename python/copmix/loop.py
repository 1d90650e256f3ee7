"""Stability margins of a negative-feedback loop from its loop gain T(f).

The closed loop goes as 1/(1+T); instability is at T = -1.  Crossings are
located by linear interpolation in log10(f) of log10|T| and of the unwrapped
phase.  Every problem raises ValueError with a message.
"""

import numpy as np


def wrap_deg(p):
    """Phase in degrees wrapped to (-180, 180]."""
    return -((180 - np.asarray(p, float)) % 360 - 180)


def margins(f, t):
    """Margins of loop gain t (complex array) at frequencies f (Hz, increasing).

    Returns (figures, notes): figures in print order
      phase_margin_deg  least 180 - |wrapped phase of T| over every unity crossing of |T|
                        (180 when |T| < 1 at every frequency)
      pm_freq_hz        frequency of the crossing that sets it (absent with no crossing)
      unity_crossings   number of unity crossings
      gain_margin_db    least -20 log10|T| where the unwrapped phase crosses an odd
                        multiple of 180 deg; with no such crossing, -20 log10|T| at the
                        last frequency
      gain_margin_bound 1 for that last-frequency bound, 0 for a crossing
    and notes, plain lines for stderr.  |T| > 1 at every frequency is an error.
    """
    f = np.asarray(f, float)
    t = np.asarray(t, complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise ValueError("need at least two frequencies, one loop gain per frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("frequency or loop gain has NaN or infinite values")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if np.any(t == 0):
        raise ValueError("loop gain is exactly zero at some frequency")
    lf = np.log10(f)
    lm = np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    figs, notes = {}, []

    above = lm > 0
    i = np.nonzero(above[:-1] != above[1:])[0]
    if len(i) == 0:
        if above[0]:
            raise ValueError(f"|T| > 1 at every frequency from {f[0]:.6g} to {f[-1]:.6g} Hz: "
                             "no unity crossing, extend the sweep")
        figs["phase_margin_deg"] = 180.0
        notes.append("|T| < 1 at every frequency: no unity crossing, "
                     "phase_margin_deg = 180 (unconditionally stable)")
    else:
        a = lm[i] / (lm[i] - lm[i + 1])
        fc = 10 ** (lf[i] + a * (lf[i + 1] - lf[i]))
        pc = ph[i] + a * (ph[i + 1] - ph[i])
        pm = 180 - np.abs(wrap_deg(pc))
        j = int(np.argmin(pm))
        for fx, px in zip(fc, pc):
            if abs(px) > 180:
                notes.append(f"at the unity crossing at {fx:.6g} Hz the unwrapped phase is {px:.1f} deg, "
                             "past 180: the wrapped margin hides it, the loop is likely unstable")
        figs["phase_margin_deg"] = float(pm[j])
        figs["pm_freq_hz"] = float(fc[j])
    figs["unity_crossings"] = len(i)

    m = np.floor((ph - 180) / 360)          # odd multiples of 180 lie between these steps
    i = np.nonzero(m[:-1] != m[1:])[0]
    if len(i) == 0:
        figs["gain_margin_db"] = float(-20 * lm[-1])
        figs["gain_margin_bound"] = 1
        notes.append(f"the phase of T never crosses +-180 deg up to {f[-1]:.6g} Hz: "
                     "gain_margin_db is -20 log10|T| at the last frequency, a bound, not a crossing")
    else:
        level = 180 + 360 * np.maximum(m[i], m[i + 1])
        a = (level - ph[i]) / (ph[i + 1] - ph[i])
        figs["gain_margin_db"] = float(np.min(-20 * (lm[i] + a * (lm[i + 1] - lm[i]))))
        figs["gain_margin_bound"] = 0
    return figs, notes


def least_margins(states):
    """Least margins over several source states of one loop.

    states maps a label (a word, such as "50ohm" or "open") to (f, t), every state on the same
    frequencies.  Returns (figures, notes) like margins(): phase_margin_deg, pm_freq_hz where
    the state that sets it has a crossing, gain_margin_db and gain_margin_bound are those of the
    state with the least margin (the first state on a tie), followed by each state's own
    phase_margin_<label>_deg, pm_freq_<label>_hz, unity_crossings_<label>,
    gain_margin_<label>_db and gain_margin_bound_<label>.
    """
    if len(states) < 2:
        raise ValueError("need at least two source states")
    results = {}
    f0 = None
    for label, (f, t) in states.items():
        f = np.asarray(f, float)
        if f0 is None:
            f0 = f
        elif f.shape != f0.shape or not np.allclose(f, f0, rtol=1e-9, atol=0):
            raise ValueError(f"state {label} has {len(f)} frequencies from {f[0]:.6g} to {f[-1]:.6g} Hz, "
                             f"not the {len(f0)} from {f0[0]:.6g} to {f0[-1]:.6g} Hz of the first state")
        try:
            results[label] = margins(f, t)
        except ValueError as e:
            raise ValueError(f"state {label}: {e}") from None

    pm_state = min(results, key=lambda k: results[k][0]["phase_margin_deg"])
    gm_state = min(results, key=lambda k: results[k][0]["gain_margin_db"])
    pm, gm = results[pm_state][0], results[gm_state][0]
    figs = {"phase_margin_deg": pm["phase_margin_deg"]}
    if "pm_freq_hz" in pm:
        figs["pm_freq_hz"] = pm["pm_freq_hz"]
    figs["gain_margin_db"] = gm["gain_margin_db"]
    figs["gain_margin_bound"] = gm["gain_margin_bound"]
    notes = [f"phase_margin_deg is that of state {pm_state}, gain_margin_db that of state {gm_state}"]

    for label, (r, state_notes) in results.items():
        figs[f"phase_margin_{label}_deg"] = r["phase_margin_deg"]
        if "pm_freq_hz" in r:
            figs[f"pm_freq_{label}_hz"] = r["pm_freq_hz"]
        figs[f"unity_crossings_{label}"] = r["unity_crossings"]
        figs[f"gain_margin_{label}_db"] = r["gain_margin_db"]
        figs[f"gain_margin_bound_{label}"] = r["gain_margin_bound"]
        notes += [f"state {label}: {n}" for n in state_notes]
    return figs, notes
