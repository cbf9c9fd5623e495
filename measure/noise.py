#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# noise.py: noise bench's figures, estimates from .noise
# ----------------------------------------------------------------------------------------------
import math
import os
import re
import sys

import numpy as np

from post import Fail, folder_main, header_blocks, number, text_rows

F_LO = 10e6                 # band: F_LO .. F_HI
F_HI = 8e9
F_SPOT = 1e9                # spot density
F_TOL = 1e-6                # relative tolerance on the grid's ends
Y_TOL = 1e-6
Y_VALUES = {"p1": 1.0, "m1": -1.0, "0": 0.0}
Z1_RMS_V = 0.2 / math.sqrt(2)   # Z = +1 sine, 200 mV peak differential
HEADER = ["frequency", "y", "onoise", "inoise"]
SUM_TOL = 1e-3              # X-referred parts against inoise_total
TOTAL_TOL = 0.02            # own integral over the sweep against onoise_total
SHARE_Y = ("p1", "0")
BLOCKS = ["xsource", "ysource", "loads", "iref", "r_b", "r_x", "x_pair", "r_y", "y_pair",
          "bleeds", "diodes", "quad", "r_cm", "r_l", "r_f", "followers", "r_o", "level_shift",
          "tails", "other"]
FIXTURE = {"rxp": "xsource", "rxn": "xsource", "ryp": "ysource", "ryn": "ysource",
           "rlp": "loads", "rln": "loads", "riref": "iref"}
# pasq_out's and the schematic core's instances, by name prefix (first match)
OUT_NAMES = [("xrcm", "r_cm"), ("xrl", "r_l"), ("xrf", "r_f"), ("xro", "r_o"), ("xf", "followers"),
             ("xls", "level_shift")]
CORE_NAMES = {"xx": [("xrb", "r_b"), ("xrx", "r_x"), ("xq", "x_pair"), ("xbl", "bleeds")],
              "xy": [("xry", "r_y"), ("xq", "y_pair"), ("xbl", "bleeds")],
              "xq": [("xd", "diodes"), ("xq", "quad")]}


# ---- spectra ------------------------------------------------------------------------

def read_spectra(path):
    """noise.dat as {tag: (f, onoise, inoise)}, one block for each of Y = +1, -1, 0."""
    blocks = header_blocks(path, lambda t: None if t == HEADER else f"header is not '{' '.join(HEADER)}'",
                           len(HEADER))
    out = {}
    for rows in blocks:
        if len(rows) < 2:
            raise Fail(f"{path}: a block with fewer than 2 rows")
        data = np.array(rows)
        f, y, on, xn = data.T
        if np.ptp(y) > Y_TOL:
            raise Fail(f"{path}: a block whose y is not constant")
        tag = [t for t, v in Y_VALUES.items() if abs(y[0] - v) <= Y_TOL]
        if not tag:
            raise Fail(f"{path}: a block at Y = {y[0]:g}, not +1, -1 or 0")
        tag = tag[0]
        if tag in out:
            raise Fail(f"{path}: two blocks at Y = {Y_VALUES[tag]:+g}")
        if f[0] <= 0 or np.any(np.diff(f) <= 0):
            raise Fail(f"{path}: Y = {Y_VALUES[tag]:+g}: frequency not positive and increasing")
        if f[0] > F_LO * (1 + F_TOL) or f[-1] < F_HI * (1 - F_TOL):
            raise Fail(f"{path}: Y = {Y_VALUES[tag]:+g}: sweep {f[0]:.4g} .. {f[-1]:.4g} Hz "
                       "does not hold 10 MHz .. 8 GHz")
        if np.any(on < 0) or np.any(xn < 0):
            raise Fail(f"{path}: Y = {Y_VALUES[tag]:+g}: a negative noise density")
        if tag != "0" and (np.any(on == 0) or np.any(xn == 0)):
            raise Fail(f"{path}: Y = {Y_VALUES[tag]:+g}: a noise density of zero")
        out[tag] = (f, on, xn)
    for tag, v in Y_VALUES.items():
        if tag not in out:
            raise Fail(f"{path}: no block at Y = {v:+g}")
    return out


def spot(f, d, f0=F_SPOT):
    """Density d at f0, interpolated in log f against log d (linear where d has a zero)."""
    if np.all(d > 0):
        return float(10 ** np.interp(math.log10(f0), np.log10(f), np.log10(d)))
    return float(np.interp(math.log10(f0), np.log10(f), d))


def integral(f, d, f0=F_LO, f1=F_HI):
    """sqrt of the integral of d^2 over f0 .. f1: trapezoids in f, the ends interpolated."""
    lo, hi = f0 * (1 - F_TOL), f1 * (1 + F_TOL)
    inside = (f > lo) & (f < hi)
    ff = np.unique(np.concatenate([[f0], f[inside], [f1]]))
    p = np.array([spot(f, d, x) for x in ff]) ** 2
    return math.sqrt(float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(ff))))


# ---- contributors -------------------------------------------------------------------

def read_totals(path):
    """A noise2 listing as {name: value}; every line must be `name = number`, each number >= 0."""
    out = {}
    for n, line, _, _ in text_rows(path):
        name, eq, value = line.rpartition("=")
        v = number(value.strip())
        if not eq or not name.strip() or v is None:
            raise Fail(f"{path}:{n}: garbled line, need 'name = number': {line.strip()[:60]}")
        if v < 0:  # the kit's trap: a device with negative noise
            raise Fail(f"{path}:{n}: a negative noise integral: {line.strip()[:60]}")
        out[name.strip()] = v
    for need in ("onoise_total", "inoise_total"):
        if need not in out:
            raise Fail(f"{path}: no {need}")
    return out


def devices(totals, prefix):
    """{source: value} of each device's own total; a part is `<device>_<what>`."""
    parts = {k[len(prefix):]: v for k, v in totals.items() if k.startswith(prefix)}
    return {name: v for name, v in parts.items()
            if not any(c == "_" and name[:i] in parts for i, c in enumerate(name))}


def core_devices(path, cell="pasq_core", required=True):
    """{instance: (model, nets)} of one cell's device lines in cells.spice."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise Fail(f"cannot read {path}: {e.strerror}")
    m = re.search(r"^\.subckt\s+" + cell + r"\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not m:
        if not required:
            return {}
        raise Fail(f"{path}: no subcircuit {cell}")
    out = {}
    for line in m.group(1).splitlines():
        tokens = [t for t in line.split() if "=" not in t]
        if len(tokens) < 3 or not tokens[0].lower().startswith("x"):
            continue
        out[tokens[0].lower()] = (tokens[-1].lower(), [t.lower() for t in tokens[1:-1]])
    return out


def core_block(model, nets):
    """The block of one device of the extracted core, from its model and nets."""
    if model == "rhigh":
        return "bleeds"
    if model == "rppd":
        if {"xp", "xn"} & set(nets):
            return "r_b"
        if "ex" in nets:
            return "r_x"
        if {"ey1", "ey2"} & set(nets):
            return "r_y"
    if model.startswith("npn13g2") and len(nets) >= 3:
        c, b, e = nets[:3]
        if c == b == "vcc":
            return "diodes"
        if c in ("cp", "cn"):
            return "quad"
        if b in ("yp", "yn"):
            return "y_pair"
        if e in ("e1", "e2"):
            return "x_pair"
    if model.startswith("cap_"):
        return "other"
    return None


def out_block(model, nets):
    """The block of one device of pasq_out, from its model and nets (extraction renumbers)."""
    ends = set(nets[:2])
    if model == "rppd":
        if ends == {"vl", "vcc"}:
            return "r_cm"
        if ends == {"vl", "fc"}:
            return "r_f"
        if "vl" in ends and ends & {"cp", "cn"}:
            return "r_l"
    if model == "rsil":
        return "r_o"
    if model.startswith("npn13g2") and len(nets) >= 3:
        c, b, e = nets[:3]
        if c == b == "vcc" and e == "fc":
            return "level_shift"
        if c == "fc" and b in ("cp", "cn"):
            return "followers"
    if model.startswith("cap_"):
        return "other"
    return None


def by_name(name, table):
    for pre, block in table:
        if name.startswith(pre):
            return block
    return None


def block_of(source, core, out=None):
    """The block of one noise source, e.g. 'q.xdut.xcore.x19.qnpn13g2' or 'rxp'."""
    parts = source.split(".")
    if len(parts) == 1:
        return FIXTURE.get(parts[0], "other")
    path = [p.lower() for p in parts[1:-1]]   # instances down to the device's own subcircuit
    if not path or path[0] != "xdut":
        return "other"
    if len(path) == 1:
        return "other"
    if path[1] == "xtails":
        return "tails"
    if path[1] == "xout":
        if len(path) > 2 and out and path[2] in out:
            block = out_block(*out[path[2]])
            if block is None:
                raise Fail(f"{source}: a device of the output stage that fits no block")
            return block
        return (by_name(path[2], OUT_NAMES) if len(path) > 2 else None) or "other"
    if path[1] == "xcore":
        if len(path) == 2:              # a device drawn into pasq_core itself (extraction's)
            return "other"
        if path[2] in CORE_NAMES and len(path) > 3:   # the schematic core
            block = by_name(path[3], CORE_NAMES[path[2]])
        elif path[2] in core:           # the extracted core, flat
            block = core_block(*core[path[2]])
        else:
            block = None
        if block is None:
            raise Fail(f"{source}: a device of the core that fits no block")
        return block
    return "other"


# ngspice 45 writes wrong per-source output integrals for the OSDI devices (rppd, rhigh, psp103
# MOS): the built-in devices' shares are their own, and the OSDI devices share what is left in
# proportion to their X-referred integrals, which add up (design notes)
def shares(totals, core, what, out=None):
    """{block: % of the output noise power} from one noise2 listing."""
    on_all, in_all = totals["onoise_total"], totals["inoise_total"]
    on = devices(totals, "onoise_total_")
    xn = devices(totals, "inoise_total_")
    if set(on) != set(xn):
        raise Fail(f"{what}: the output and X-referred listings name different sources")
    if not xn or in_all <= 0 or on_all <= 0:
        raise Fail(f"{what}: no noise")
    sum_x = math.sqrt(sum(v * v for v in xn.values()))
    if abs(sum_x / in_all - 1) > SUM_TOL:
        raise Fail(f"{what}: the X-referred parts add up to {sum_x:.4g}, inoise_total is {in_all:.4g}")
    osdi = [k for k in xn if k.startswith("n.")]
    builtin = [k for k in xn if not k.startswith("n.")]
    p_builtin = sum(on[k] ** 2 for k in builtin)
    left = on_all ** 2 - p_builtin
    if left < -1e-9 * on_all ** 2:
        raise Fail(f"{what}: built-in sources add up to more than onoise_total")
    p_osdi_x = sum(xn[k] ** 2 for k in osdi)
    power = {b: 0.0 for b in BLOCKS}
    for k in builtin:
        power[block_of(k, core, out)] += on[k] ** 2
    for k in osdi:
        power[block_of(k, core, out)] += max(left, 0.0) * (xn[k] ** 2 / p_osdi_x if p_osdi_x > 0 else 0.0)
    return {b: 100 * p / on_all ** 2 for b, p in power.items()}


# ---- figures ------------------------------------------------------------------------

def measure(directory):
    s = read_spectra(os.path.join(directory, "noise.dat"))
    figures = []
    for tag in Y_VALUES:
        f, on, _ = s[tag]
        figures.append((f"onoise_1g_nv_{tag}", spot(f, on) * 1e9))
    for tag in Y_VALUES:
        f, on, _ = s[tag]
        figures.append((f"onoise_uv_{tag}", integral(f, on) * 1e6))
    for tag in ("p1", "m1"):
        f, _, xn = s[tag]
        figures.append((f"xnoise_1g_nv_{tag}", spot(f, xn) * 1e9))
        figures.append((f"xnoise_uv_{tag}", integral(f, xn) * 1e6))
    # Y = 0 through the full-scale gain |g_p1| = onoise_p1 / inoise_p1
    f1, on1, xn1 = s["p1"]
    f0, on0, _ = s["0"]
    if f0.shape != f1.shape or np.any(np.abs(f0 / f1 - 1) > F_TOL):
        raise Fail("noise.dat: the Y = 0 and Y = +1 sweeps are on different grids")
    x0 = on0 * xn1 / on1
    figures.append(("xnoise_1g_nv_0", spot(f0, x0) * 1e9))
    figures.append(("xnoise_uv_0", integral(f0, x0) * 1e6))
    figures.append(("snr_fs_db_p1", 20 * math.log10(Z1_RMS_V / integral(f1, on1))))
    core = core_devices(os.path.join(directory, "cells.spice"))
    out = core_devices(os.path.join(directory, "cells.spice"), "pasq_out", required=False)
    for tag in SHARE_Y:
        path = os.path.join(directory, f"noise_{tag}.txt")
        totals = read_totals(path)
        f, on, _ = s[tag]
        own = integral(f, on, f[0], f[-1])
        if abs(own / totals["onoise_total"] - 1) > TOTAL_TOL:
            raise Fail(f"{path}: onoise_total {totals['onoise_total']:.4g} V, the spectrum "
                       f"integrates to {own:.4g} V over the same sweep")
        for block, pct in shares(totals, core, path, out).items():
            figures.append((f"share_pct_{block}_{tag}", round(pct, 2)))
    return figures


def main(argv=None):
    return folder_main("noise.py", "Output and X-referred noise of the noise bench (estimates from .noise).", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
