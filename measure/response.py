#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# response.py: ac bench's X response, port impedance and node poles
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

from post import Fail, folder_main, header_blocks

F_REF = 10e6                    # reference frequency of every relative figure
F_FLAT = 8e9                    # flat_db window: F_REF .. F_FLAT
F_ZIN = 100e9                   # impedance window: F_REF .. F_ZIN
F_TOL = 1e-6                    # relative tolerance on the grid's ends
Y_TOL = 1e-6                    # a block's y matches its Y value to this
DROP_DB = -20 * math.log10(math.sqrt(2))   # -3.0103 dB, a factor 1/sqrt 2
Y_LARGE = (1.0, -1.0)
Y_SMALL = (0.27, -0.27)
FILES = {  # name: (columns after frequency, Y values, top frequency needed)
    "xgain.dat": (("y", "g_re", "g_im", "zdm_re", "zdm_im"), Y_LARGE + Y_SMALL, F_ZIN),
    "xcm.dat": (("y", "zcm_re", "zcm_im"), Y_LARGE + Y_SMALL, F_ZIN),
    "dnode.dat": (("y", "zd_re", "zd_im"), Y_LARGE, None),
    "cnode.dat": (("y", "zc_re", "zc_im"), Y_LARGE, None),
}


def read_sweeps(path, names, yvalues, f_top):
    """{Y value: {column: array}} of one wrdata file, a block for each of yvalues."""
    want = ["frequency"] + list(names)
    blocks = header_blocks(path, lambda t: None if t == want else f"header is not '{' '.join(want)}'",
                           len(names) + 1)
    out = {}
    for rows in blocks:
        if len(rows) < 2:
            raise Fail(f"{path}: a block with fewer than 2 rows")
        data = np.array(rows)
        col = {"f": data[:, 0]}
        col.update({name: data[:, 1 + i] for i, name in enumerate(names)})
        y = col["y"]
        if np.ptp(y) > Y_TOL:
            raise Fail(f"{path}: a block whose y is not constant")
        match = [v for v in yvalues if abs(y[0] - v) <= Y_TOL]
        if not match:
            raise Fail(f"{path}: a block at Y = {y[0]:g}, not one of {', '.join(f'{v:+g}' for v in yvalues)}")
        if match[0] in out:
            raise Fail(f"{path}: two blocks at Y = {match[0]:+g}")
        f = col["f"]
        if np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise Fail(f"{path}: Y = {match[0]:+g}: frequency not positive and increasing")
        if f[0] > F_REF * (1 + F_TOL):
            raise Fail(f"{path}: Y = {match[0]:+g}: sweep starts at {f[0]:.4g} Hz, above 10 MHz")
        need = F_FLAT if f_top is None else f_top
        if f[-1] < need * (1 - F_TOL):
            raise Fail(f"{path}: Y = {match[0]:+g}: sweep stops at {f[-1]:.4g} Hz, short of {need:.4g} Hz")
        out[match[0]] = col
    for v in yvalues:
        if v not in out:
            raise Fail(f"{path}: no block at Y = {v:+g}")
    return out


def db(mag):
    return 20 * np.log10(mag)


# crossings: linear in log f against dB; points below 10 MHz do not count
def from_ref(f, mag, what):
    """(log10 f, dB relative to 10 MHz) from 10 MHz up, the 10 MHz point interpolated if needed."""
    lf = np.log10(f)
    ref = math.log10(F_REF)
    if np.any(mag <= 0):
        raise Fail(f"{what}: a magnitude of zero in the sweep")
    level = db(mag)
    above = lf > ref + math.log10(1 + F_TOL)
    level0 = np.interp(ref, lf, level) if lf[0] < ref else level[0]
    x = np.concatenate([[ref], lf[above]])
    return x, np.concatenate([[level0], level[above]]) - level0


def first_fall(f, mag, what):
    """The first frequency at which mag falls 3 dB below its 10 MHz value, interpolated."""
    x, rel = from_ref(f, mag, what)
    below = np.flatnonzero(rel <= DROP_DB)
    if below.size == 0:
        raise Fail(f"{what}: never falls 3 dB below its 10 MHz value up to {f[-1]:.4g} Hz")
    i = below[0]  # >= 1, since rel[0] = 0
    t = (DROP_DB - rel[i - 1]) / (rel[i] - rel[i - 1])
    return 10 ** (x[i - 1] + t * (x[i] - x[i - 1]))


def peak(f, mag, what):
    """Highest level above the 10 MHz value over the sweep, in dB; 0 where it only falls."""
    _, rel = from_ref(f, mag, what)
    return max(0.0, float(np.max(rel)))


def flatness(f, mag, what):
    """Largest |level - level at 10 MHz| over 10 MHz .. 8 GHz, in dB, 8 GHz interpolated."""
    x, rel = from_ref(f, mag, what)
    top = math.log10(F_FLAT)
    inside = rel[x <= top + math.log10(1 + F_TOL)]
    return float(max(np.max(np.abs(inside)), abs(np.interp(top, x, rel))))


def least_re(col, name):
    """Least real part of column name_re over 10 MHz .. 100 GHz."""
    f = col["f"]
    inside = (f >= F_REF * (1 - F_TOL)) & (f <= F_ZIN * (1 + F_TOL))
    return float(np.min(col[name + "_re"][inside]))


def gain_mag(col, yv):
    """|g| of one block; fails where the gain at 10 MHz is under 1e-9."""
    mag = np.hypot(col["g_re"], col["g_im"])
    if np.interp(math.log10(F_REF), np.log10(col["f"]), mag) < 1e-9:
        raise Fail(f"xgain.dat: Y = {yv:+g}: no gain at 10 MHz")
    return mag


def measure(directory):
    """All figures of the ac bench from the four files in directory, as (name, value) pairs."""
    s = {name: read_sweeps(os.path.join(directory, name), *spec) for name, spec in FILES.items()}
    gain = s["xgain.dat"]
    mags = {yv: gain_mag(gain[yv], yv) for yv in gain}

    def what(v):
        return f"xgain.dat: Y = {v:+g}: gain"

    def bw_and_peak(yvalues):
        bw = min(first_fall(gain[v]["f"], mags[v], what(v)) for v in yvalues)
        pk = max(peak(gain[v]["f"], mags[v], what(v)) for v in yvalues)
        return bw, pk

    bw, pk = bw_and_peak(Y_LARGE)
    bw_small, pk_small = bw_and_peak(Y_SMALL)
    flat = max(flatness(gain[v]["f"], mags[v], what(v)) for v in Y_LARGE)
    zdm = min(least_re(gain[v], "zdm") for v in gain)
    zcm = min(least_re(col, "zcm") for col in s["xcm.dat"].values())
    pole = {}
    for name, z in (("dnode.dat", "zd"), ("cnode.dat", "zc")):
        pole[name] = min(first_fall(col["f"], np.hypot(col[z + "_re"], col[z + "_im"]),
                                    f"{name}: Y = {v:+g}: |Z|")
                         for v, col in s[name].items())
    # flat, zin and the small-Y pair: design review, "Review of the first circuit", R1, R3, R5
    figures = [
        ("bw_ghz", bw / 1e9),
        ("peak_db", pk),
        ("flat_db", flat),
        ("bw_small_ghz", bw_small / 1e9),
        ("peak_small_db", pk_small),
        ("zin_dm_ohm", zdm),
        ("zin_cm_ohm", zcm),
        ("dnode_ghz", pole["dnode.dat"] / 1e9),
        ("cnode_ghz", pole["cnode.dat"] / 1e9),
    ]
    return figures


def main(argv=None):
    return folder_main("response.py", "X response, X port impedance and node poles from the ac bench.", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
