"""Noise figures, available gain and two-port stability: numbers in, numbers out.

Every problem raises ValueError with a message.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0                 # noise figure reference temperature (K)


def db10(x, what):
    if not (x > 0 and math.isfinite(x)):
        raise ValueError(f"{what} is {x:.6g}, which has no dB value")
    return 10 * math.log10(x)


def source_psd(rs, h):
    """Noise PSD (V^2/Hz) that a resistance rs at T0 puts on a node with voltage gain h from its EMF."""
    if not rs > 0:
        raise ValueError(f"source resistance {rs:g} ohm must be positive")
    return 4 * BOLTZMANN * T0 * rs * abs(h) ** 2


def noise_factor(added, source):
    """1 + added/source, from output PSDs; ValueError unless source > 0 and added >= 0."""
    if not (source > 0 and math.isfinite(source)):
        raise ValueError(f"output noise of the source {source:.6g} V^2/Hz must be positive")
    if not (added >= 0 and math.isfinite(added)):
        raise ValueError(f"added output noise {added:.6g} V^2/Hz must not be negative")
    return 1 + added / source


def available_gain(h_open, zout, rs=50.0):
    """Available power gain of a two-port from its open-circuit voltage gain.

    h_open is the output voltage with the output open over the source EMF, zout
    the output impedance with the source resistance rs at the input.  The
    available powers are |E|^2/(4 rs) in and |h_open E|^2/(4 Re zout) out."""
    if not rs > 0:
        raise ValueError(f"source resistance {rs:g} ohm must be positive")
    if not zout.real > 0:
        raise ValueError(f"output impedance {zout:.6g} ohm has no positive real part, "
                         "so the available gain is not defined")
    return abs(h_open) ** 2 * rs / zout.real


def friis(f1, f2, g1):
    """Noise factor of two stages in cascade: f1 + (f2 - 1)/g1 (factors and available gain, not dB)."""
    if not (f1 >= 1 and f2 >= 1):
        raise ValueError(f"noise factors {f1:.6g} and {f2:.6g} must be at least 1")
    if not g1 > 0:
        raise ValueError(f"available gain {g1:.6g} of the first stage must be positive")
    return f1 + (f2 - 1) / g1


# NOISE CONTRIBUTIONS

def device_totals(columns):
    """{device vector: PSD in V^2/Hz} from one point of an ngspice noise plot.

    columns maps the plot's vector names to densities in V/sqrt(Hz).  ngspice
    writes each device's total and then its parts under the total's name with
    a suffix after '.' or '_' (id, 1overf, thermal), so a vector whose name
    extends another's that way is a part and is left out.  The totals must add
    up to onoise_spectrum, which catches a part taken for a device."""
    if "onoise_spectrum" not in columns:
        raise ValueError("no onoise_spectrum in the noise plot")
    names = sorted(k for k in columns if k.startswith("onoise") and k not in ("onoise_spectrum", "onoise_total"))
    totals = {}
    for name in names:
        if any(name.startswith(parent) and name[len(parent)] in "._" for parent in totals):
            continue
        totals[name] = float(columns[name]) ** 2
    if not totals:
        raise ValueError("the noise plot holds no device contributions (was pts_per_summary given?)")
    spectrum = float(columns["onoise_spectrum"]) ** 2
    whole = sum(totals.values())
    if not abs(whole - spectrum) <= 1e-3 * spectrum:
        raise ValueError(f"device contributions add up to {whole:.6g} V^2/Hz, "
                         f"but onoise_spectrum is {spectrum:.6g} V^2/Hz")
    return totals


def device_path(vector):
    """Instance path of a noise vector: 'onoise.m.xdut.xlna.xm1.msky130...' gives 'xdut.xlna.xm1.msky130...'."""
    rest = vector[len("onoise") + 1:]
    kind, _, path = rest.partition(".")
    if len(kind) != 1 or not path:
        return rest
    return path


def split(totals, groups):
    """Sum totals by group: groups maps a name to a test on the device path; the first that holds wins.

    Returns {group: PSD}; a device that no group takes is an error."""
    sums = {name: 0.0 for name in groups}
    for vector, psd in totals.items():
        path = device_path(vector)
        for name, test in groups.items():
            if test(path):
                sums[name] += psd
                break
        else:
            raise ValueError(f"noise of {vector} falls in none of {', '.join(groups)}")
    return sums


# TWO-PORT STABILITY

def rollett(s):
    """(K, |Delta|) of two-port S-parameters s, an array of shape (n, 2, 2) or (2, 2)."""
    s = np.asarray(s, complex)
    s = s.reshape(-1, 2, 2)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    loop = 2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero at some frequency, so K is not defined there")
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / loop
    return k, np.abs(delta)


def s_from_ports(v1_drive1, v2_drive1, v1_drive2, v2_drive2, emf=1.0):
    """Two-port S-parameters in the reference impedance of the port resistors.

    Port k is an EMF behind its reference resistor.  v<i>_drive<j> is the
    voltage at port i with port j driven by emf and the other source at zero,
    so S_jj = 2 v_j/emf - 1 and S_ij = 2 v_i/emf."""
    v = [np.asarray(x, complex) / emf for x in (v1_drive1, v2_drive1, v1_drive2, v2_drive2)]
    s = np.empty((v[0].size, 2, 2), complex)
    s[:, 0, 0] = 2 * v[0] - 1
    s[:, 1, 0] = 2 * v[1]
    s[:, 0, 1] = 2 * v[2]
    s[:, 1, 1] = 2 * v[3] - 1
    return s


# SWITCH PAIR NOISE

def switch_noise_weight(sweep, share, drive, tail=None):
    """Time average of a switch pair's transconductance G over its gate drive, over G at rest.

    sweep and share are a DC sweep of the pair in either order: the differential gate voltage against the
    share (i1 - i2)/(i1 + i2) of the tail current, which is tail (constant if not given).  drive is the
    differential gate voltage at uniform steps over whole LO periods.  The white channel noise that a
    commutating pair puts on its output follows G(t) = gm1 gm2/(gm1 + gm2), so its time-averaged PSD is
    the PSD at rest (both switches half on, drive 0) times this weight.

    G is taken as tail/2 times the derivative of the share.  The derivative of i1 - i2 would also carry the
    tail's output conductance once one switch is off, which makes no switch noise."""
    v, x = np.asarray(sweep, float), np.asarray(drive, float)
    r = np.asarray(share, float)
    t = np.ones_like(v) if tail is None else np.asarray(tail, float)
    if v.ndim != 1 or v.shape != r.shape or v.shape != t.shape or v.size < 5:
        raise ValueError(f"the switch pair sweep needs at least five points of voltage and current, has {v.size}")
    if x.ndim != 1 or x.size < 2:
        raise ValueError("the gate drive needs at least two points")
    if not all(np.all(np.isfinite(a)) for a in (v, r, t, x)):
        raise ValueError("the switch pair sweep or the gate drive has NaN or infinite values")

    order = np.argsort(v)
    v, r, t = v[order], r[order], t[order]
    if np.any(np.diff(v) <= 0):
        raise ValueError("the switch pair sweep repeats a gate voltage")
    if not v[0] < 0 < v[-1]:
        raise ValueError(f"the switch pair sweep from {v[0]:.4g} to {v[-1]:.4g} V does not hold the rest point 0 V")
    if not np.all(t > 0):
        raise ValueError("the switch pair's tail current is not positive over the sweep")
    low, high = float(x.min()), float(x.max())
    if low < v[0] or high > v[-1]:
        raise ValueError(f"the gate drive runs from {low:.4g} to {high:.4g} V, beyond the switch pair sweep "
                         f"from {v[0]:.4g} to {v[-1]:.4g} V")

    g = t * np.gradient(r, v)
    at_rest = float(np.interp(0.0, v, g))
    if not abs(at_rest) > 0:
        raise ValueError("the switch pair has no transconductance at rest")
    weight = float(np.mean(np.interp(x, v, g))) / at_rest
    if not weight > 0:
        raise ValueError(f"switch noise weight {weight:.6g} is not positive")
    return weight
