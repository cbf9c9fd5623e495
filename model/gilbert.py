# ----------------------------------------------------------------------------------------------
# gilbert.py: Gilbert's error terms and PASQ's transfer built from them
# ----------------------------------------------------------------------------------------------
# B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response", IEEE JSSC 1968,
# sections II (eqs. 3-7), III (eqs. 9-18), IV (eqs. 20-25) and VII
# Frames: quad_* and z_gilbert take Gilbert's x; Cell's diodes are inverted, so its x_c (the dp
# diode's share) is his 1 - x: a/(1 - a) = gamma (1 - x_c)/x_c, gamma = IS_P IS_D1/(IS_N IS_D2)
import json
import math

import numpy as np
from scipy.optimize import brentq

K_B = 1.380649e-23
Q_E = 1.602176634e-19
Z1_V = 0.2  # differential output at Z = +-1, volts


def thermal_voltage(temp_c):
    """kT/q at temp_c, in volts."""
    return K_B * (temp_c + 273.15) / Q_E


# ---- section IV: the ohmic term ---------------------------------------------------------

def delta(X):
    """Delta(X) = X (X^2 - 1) / 4 (eq. 25): peaks of +-0.096 at X = -+0.577, zeros at 0, +-1."""
    X = np.asarray(X, dtype=float)
    return X * (X * X - 1.0) / 4.0


def d_r(X, y, phi_e, phi_b, vt):
    """Ohmic distortion of one loop, eq. 23: D_R = (y phi_E - phi_B) / (kT/q) * Delta(X)."""
    return (y * phi_e - phi_b) / vt * delta(X)


# ---- section III: area mismatch ---------------------------------------------------------

def quad_fraction(x, gamma):
    """Eq. 9: a = gamma x / (1 + x (gamma - 1)), the share of a pair in its first device."""
    x = np.asarray(x, dtype=float)
    return gamma * x / (1.0 + x * (gamma - 1.0))


def d_a(x, gamma):
    """Area error a - x of eq. 9 (eqs. 10-11; the paper's sign is for the other device)."""
    x = np.asarray(x, dtype=float)
    return x * (1.0 - x) * (gamma - 1.0) / (1.0 + x * (gamma - 1.0))


def z_gilbert(X, Y, gamma1=1.0, gamma2=1.0):
    """Z = y (2 a1 - 1) - (1 - y)(2 a2 - 1) of the area-mismatched quad (eqs. 3-5, 9)."""
    x = (1.0 + np.asarray(X, dtype=float)) / 2.0
    y = (1.0 + np.asarray(Y, dtype=float)) / 2.0
    a1, a2 = quad_fraction(x, gamma1), quad_fraction(x, gamma2)
    return y * (2.0 * a1 - 1.0) - (1.0 - y) * (2.0 * a2 - 1.0)


def common_point(gamma1, gamma2):
    """Eq. 18's common point P(X, Z), Z in the paper's sign: z_gilbert(P_X, Y) = -P_Z."""
    g = math.sqrt(gamma1 * gamma2)
    return (1.0 - g) / (1.0 + g), (gamma2 - g) / (gamma2 + g)


# ---- the loop equation with ohmic terms (eq. 20, each device its own resistance) --------

def loop_share(xc, i_b, i_pair, gamma, nvt, r_d1, r_d2, r_p, r_n):
    """Share a of a quad pair in its dp-based device, PASQ's frame, with ohmic resistances."""
    # eq. 20, x = 1 - x_c, resistances emitter-referred (r_e + r_b / (beta + 1)) by device:
    #   nVT ln(a/(1-a)) + r_p a i - r_n (1-a) i
    #       = nVT ln((1-x_c)/x_c) + nVT ln(gamma) + r_d2 (1-x_c) i_b - r_d1 x_c i_b
    rhs = nvt * (math.log((1.0 - xc) / xc) + math.log(gamma)) + (r_d2 * (1.0 - xc) - r_d1 * xc) * i_b
    if i_pair <= 0.0:
        return 1.0 / (1.0 + math.exp(-rhs / nvt))

    def f(a):
        return nvt * math.log(a / (1.0 - a)) + (r_p * a - r_n * (1.0 - a)) * i_pair - rhs

    lo, hi = 1e-15, 1.0 - 1e-15
    return brentq(f, lo, hi, xtol=1e-15, rtol=1e-13, maxiter=200)


# ---- the converters: emitter-degenerated pairs -------------------------------------------

def converter_volts(u, p0, p1, p2):
    """V = p0 + p1 2 atanh(u) + p2 u of a degenerated pair, u = (I1 - I2)/(I1 + I2)."""
    # p1 = n kT/q; p2 = I_T (R + r_e + R_s / (beta + 1)): R a side, R_s in the base
    return p0 + p1 * 2.0 * np.arctanh(u) + p2 * u


def converter_split(v, p0, p1, p2):
    """u for an input voltage v: the inverse of converter_volts (monotonic in u)."""
    def f(u):
        return converter_volts(u, p0, p1, p2) - v
    lim = 1.0 - 1e-15
    return brentq(f, -lim, lim, xtol=1e-16, rtol=1e-14, maxiter=300)


# ---- the whole cell ----------------------------------------------------------------------

PARAMS = {
    # name: what it is (units); every one must be in the parameter file, finite
    "temp_c": "temperature (C)",
    "vdd": "supply (V)",
    "vxfs": "X input full scale (V)",
    "vyfs": "Y input full scale (V)",
    "nvt": "n kT/q of a unit (V), from the unit's Gummel run",
    "beta": "beta of a unit at 100 uA",
    "r_unit": "emitter-referred ohmic resistance of a unit, r_e + r_b/(beta+1) (Ohm)",
    "is_unit": "saturation current of a unit (A)",
    "x_p0": "X converter offset (V)", "x_p1": "X converter nkT/q (V)", "x_p2": "X converter I_T R (V)",
    "y_p0": "Y converter offset (V)", "y_p1": "Y converter nkT/q (V)", "y_p2": "Y converter I_T R (V)",
    "i_tx": "X tail (A)", "i_ty": "each Y tail (A)", "i_to": "each follower keep-alive (A)",
    "i_blx": "bleed of dp and dn at their operating voltage (A)",
    "i_bly": "bleed of qa and qb at their operating voltage (A)",
    "gamma1": "area ratio of pair A's loop, measured", "gamma2": "area ratio of pair B's loop, measured",
    "n_d1": "units of the dp diode", "n_d2": "units of the dn diode",
    "n_q1": "units of q1", "n_q2": "units of q2", "n_q3": "units of q3", "n_q4": "units of q4",
    "n_f": "units of a follower",
    "r_cm": "R_CM (Ohm)", "r_l": "R_L a side (Ohm)", "r_o": "R_O a side (Ohm)", "r_load": "output load (Ohm)",
}


def read_json(path, what, hint=""):
    """The JSON in one file; a missing or garbled file is a ValueError naming what it is."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ValueError(f"cannot read {what} {path}: {e.strerror}{hint}")
    try:
        return json.loads(text)
    except json.JSONDecodeError as e:
        raise ValueError(f"garbled {what} {path}: {e}")


def load_params(path):
    """The parameter file the block runs wrote (JSON); refuses a missing, garbled or short one."""
    p = read_json(path, "parameter file")
    if not isinstance(p, dict):
        raise ValueError(f"garbled parameter file {path}: not a table of parameters")
    for name in PARAMS:
        v = p.get(name)
        if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v):
            raise ValueError(f"parameter file {path}: {name} ({PARAMS[name]}) missing or not a number")
    return p


LOOP = ("q1", "q2", "q3", "q4", "d1", "d2")  # the devices of the translinear loops


def load_wiring(path, beta):
    """Emitter-referred wiring resistance of each loop device, from the core's wiring file."""
    w = read_json(path, "wiring file", " (make gds writes it)")
    dev = w.get("devices") if isinstance(w, dict) else None
    if not isinstance(dev, dict):
        raise ValueError(f"garbled wiring file {path}: no table of devices")
    out = {}
    for k in LOOP:
        d = dev.get(k)
        vals = [d.get(n) if isinstance(d, dict) else None for n in ("re_ohm", "rb_ohm")]
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                   and v >= 0 for v in vals):
            raise ValueError(f"wiring file {path}: {k} has no finite non-negative re_ohm and rb_ohm")
        re, rb = vals
        # a quad base carries its base current; a diode's base and collector, its whole current
        out[k] = re + (rb / (beta + 1.0) if k[0] == "q" else rb)
    return out


class Cell:
    """PASQ's DC transfer from its parameters; wiring adds to each loop device's r_unit / n."""

    def __init__(self, p, wiring=None):
        self.p = p
        alpha = p["beta"] / (p["beta"] + 1.0)
        self.alpha = alpha
        ru = p["r_unit"]
        self.r = {k: ru / p["n_" + k] for k in ("d1", "d2", "q1", "q2", "q3", "q4", "f")}
        for k, v in (wiring or {}).items():
            self.r[k] += v

    def currents(self, vx, vy):
        """Collector currents into cp and cn at the differential inputs vx, vy (volts)."""
        p, a = self.p, self.alpha
        ux = converter_split(vx, p["x_p0"], p["x_p1"], p["x_p2"])
        uy = converter_split(vy, p["y_p0"], p["y_p1"], p["y_p2"])
        ie1, ie2 = p["i_tx"] * (1 + ux) / 2, p["i_tx"] * (1 - ux) / 2
        # base currents of the quad (dp: q1, q4; dn: q2, q3) load the diodes: three passes
        i_qa = a * p["i_ty"] * (1 + uy) + p["i_bly"]
        i_qb = a * p["i_ty"] * (1 - uy) + p["i_bly"]
        ia = ib = 0.5
        for _ in range(3):
            base_p = (ia * i_qa + ib * i_qb) / (p["beta"] + 1)
            base_n = ((1 - ia) * i_qa + (1 - ib) * i_qb) / (p["beta"] + 1)
            i_d1 = a * ie1 + p["i_blx"] + base_p
            i_d2 = a * ie2 + p["i_blx"] + base_n
            i_b = i_d1 + i_d2
            xc = i_d1 / i_b
            r = self.r
            ia = loop_share(xc, i_b, i_qa, p["gamma1"], p["nvt"], r["d1"], r["d2"], r["q1"], r["q2"])
            ib = loop_share(xc, i_b, i_qb, p["gamma2"], p["nvt"], r["d1"], r["d2"], r["q4"], r["q3"])
        # pair A (qa): q1 dp to cp, q2 dn to cn; pair B (qb): q4 dp to cn, q3 dn to cp
        i_cp = a * (ia * i_qa + (1 - ib) * i_qb)
        i_cn = a * ((1 - ia) * i_qa + ib * i_qb)
        return i_cp, i_cn

    def follower(self, vc):
        """Output pin voltage of a follower whose base is at vc (into R_O and the load)."""
        p = self.p
        is_f = p["is_unit"] * p["n_f"]

        def f(vout):
            i_load = vout / p["r_load"]
            ie = p["i_to"] + i_load
            vbe = p["nvt"] * math.log(self.alpha * ie / is_f) + self.r["f"] * ie
            return vc - vbe - p["r_o"] * i_load - vout
        return brentq(f, 1e-3, vc, xtol=1e-12)

    def vod(self, vx, vy):
        """Differential output V(outp) - V(outn) in volts (outp follows cp)."""
        p = self.p
        i_cp, i_cn = self.currents(vx, vy)
        # follower base currents load cp and cn too
        vc = [p["vdd"] - p["r_cm"] * (i_cp + i_cn) - p["r_l"] * i for i in (i_cp, i_cn)]
        for _ in range(2):
            vo = [self.follower(v) for v in vc]
            ibf = [(p["i_to"] + v / p["r_load"]) / (p["beta"] + 1) for v in vo]
            tot = i_cp + i_cn + ibf[0] + ibf[1]
            vc = [p["vdd"] - p["r_cm"] * tot - p["r_l"] * (i_cp + ibf[0]),
                  p["vdd"] - p["r_cm"] * tot - p["r_l"] * (i_cn + ibf[1])]
        vo = [self.follower(v) for v in vc]
        return vo[0] - vo[1]

    def z(self, X, Y):
        """Z = vod / 0.2 V at normalized inputs X, Y."""
        return self.vod(X * self.p["vxfs"], Y * self.p["vyfs"]) / Z1_V


# ---- section VII: the poles and the bandwidth they give ---------------------------------

def pole_response(f_hz, poles_hz, zeros_hz=()):
    """|H(j 2 pi f)| of real poles and zeros, 1 at DC."""
    s = 1j * np.asarray(f_hz, dtype=float)
    h = np.ones_like(s)
    for fz in zeros_hz:
        h = h * (1 + s / fz)
    for fp in poles_hz:
        h = h / (1 + s / fp)
    return np.abs(h)


def first_crossing(h, f_lo=1e7, f_hi=2e11):
    """First frequency at which |h(f)| falls 3 dB below |h(f_lo)|: a fine log grid, then brentq."""
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 4000)
    g = np.asarray(h(f)) / np.asarray(h([f_lo]))[0]
    below = np.flatnonzero(g < 1 / math.sqrt(2))
    if below.size == 0:
        raise ValueError("no -3 dB crossing below %.3g Hz" % f_hi)
    i = below[0]
    ref = np.asarray(h([f_lo]))[0]
    return brentq(lambda x: np.asarray(h([x]))[0] / ref - 1 / math.sqrt(2), f[i - 1], f[i])


def bandwidth(poles_hz, zeros_hz=()):
    """-3 dB frequency of real poles and zeros."""
    return first_crossing(lambda f: pole_response(f, poles_hz, zeros_hz))
