#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# transfer.py: dc bench's transfer accuracy and Gilbert's error split
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

from post import Fail, Parser, number, report

FS_V = 0.4                       # full scale: 400 mV differential peak to peak
Z1_V = 0.2                       # output at Z = +-1
HELD = np.linspace(-0.8, 0.8, 7)  # held values of the other input: -0.8 .. 0.8 in 0.26667 steps
HELD_TOL = 1e-4                  # a held value matches its grid value to this
FIT_MAX = 0.8                    # |swept| window of the nl fits
FS_FIT_MAX = 1.0                 # |swept| window of the nl_fs fits
FIT_TOL = 1e-6                   # a point this close outside a window's edge is in it
ZERO_TOL = 1e-6                  # a swept value this close to 0 is the point at 0
MIN_FIT_POINTS = 9
# vrx1, vrx2: drops on the two halves of R_X, V(e1) - V(ex) and V(e2) - V(ex), in volts
REQUIRED = ("kind", "iref", "xin", "yin", "vod", "vrx1", "vrx2")
# kind 3: the reference source's low settings (A); kind 4: the pin open
LOW_REFS = (0.0, 5e-6, 14e-6, 50e-6)
REF_TOL = 1e-9
NOMINAL_REF = 100e-6
WALKED = -1                      # kind of a point walked through between curves


def pct(v):
    """Differential output in volts to % FS."""
    return 100.0 * v / FS_V


def read_blocks(path):
    """(column names, rows) of a wrdata file whose headers all equal the first."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise Fail(f"cannot read {path}: {e.strerror}")
    header = None
    rows = []
    for n, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if header is None:
            header = tokens
            if len(set(header)) != len(header):
                raise Fail(f"{path}:{n}: repeated column name in header")
            continue
        if tokens == header:
            continue
        values = [number(t) for t in tokens]
        if all(v is None for v in values):
            raise Fail(f"{path}:{n}: header differs from the first header")
        if None in values or len(values) != len(header):
            raise Fail(f"{path}:{n}: garbled row, need {len(header)} finite numbers: {line.strip()[:60]}")
        rows.append(values)
    if header is None:
        raise Fail(f"{path}: empty file")
    if not rows:
        raise Fail(f"{path}: no data rows")
    return header, np.array(rows)


def columns(header, data):
    """Required columns by name; the vce_ and drop_ columns as 2-D arrays."""
    names = header[1:]  # the first column is the sweep scale, not used
    col = {}
    for name in REQUIRED:
        if name not in names:
            raise Fail(f"missing column {name}")
        col[name] = data[:, 1 + names.index(name)]
    vce = [1 + i for i, name in enumerate(names) if name.startswith("vce_")]
    drop = [1 + i for i, name in enumerate(names) if name.startswith("drop_")]
    if not vce:
        raise Fail("no vce_ column")
    if not drop:
        raise Fail("no drop_ column")
    return col, data[:, vce], data[:, drop]


def curves(col, kind, limit=FIT_MAX):
    """Row indices of the seven curves of one kind (0: X, 1: Y swept), |swept| <= limit."""
    swept, held = (col["xin"], col["yin"]) if kind == 0 else (col["yin"], col["xin"])
    label = "X" if kind == 0 else "Y"
    rows = np.flatnonzero(col["kind"] == kind)
    slot = np.full(rows.size, -1)
    for i, h in enumerate(HELD):
        slot[np.abs(held[rows] - h) <= HELD_TOL] = i
    if rows.size == 0:
        raise Fail(f"no {label} sweep rows (kind {kind})")
    if np.any(slot < 0):
        bad = " ".join(f"{v:.6g}" for v in sorted(set(held[rows][slot < 0]))[:8])
        raise Fail(f"{label} sweeps: held values off the grid -0.8 .. 0.8 in 7 steps: {bad}")
    out = []
    for i, h in enumerate(HELD):
        idx = rows[slot == i]
        if idx.size == 0:
            raise Fail(f"{label} sweeps: no curve held at {h:+.4f}")
        idx = idx[np.abs(swept[idx]) <= limit + FIT_TOL]
        idx = idx[np.argsort(swept[idx], kind="stable")]
        s = swept[idx]
        if idx.size < MIN_FIT_POINTS:
            raise Fail(f"{label} sweep at {h:+.4f}: {idx.size} points within +-{limit:g}, need {MIN_FIT_POINTS}")
        if np.min(np.abs(s)) > ZERO_TOL:
            raise Fail(f"{label} sweep at {h:+.4f}: no point at 0")
        if s[0] > -limit + FIT_TOL or s[-1] < limit - FIT_TOL:
            raise Fail(f"{label} sweep at {h:+.4f}: does not span -{limit:g} .. {limit:g}")
        out.append(idx)
    return out


def peak_nl(curves_, swept, vod):
    """Largest |residual| from its own best straight line over a list of curves, in volts."""
    return max(np.max(np.abs(line_residual(swept[i], vod[i]))) for i in curves_)


def full_scale_output(col):
    """Least vod * sign(X Y) over the kind-2 points (X, Y) = (+-1, +-1), in volts."""
    k, xin, yin, vod = col["kind"], col["xin"], col["yin"], col["vod"]
    worst = np.inf
    for sx in (-1, 1):
        for sy in (-1, 1):
            at = (k == 2) & (np.abs(xin - sx) <= HELD_TOL) & (np.abs(yin - sy) <= HELD_TOL)
            if not np.any(at):
                raise Fail(f"no kind-2 point at (X, Y) = ({sx:+d}, {sy:+d}) for fs_mv")
            worst = min(worst, np.min(vod[at] * sx * sy))
    return worst


def line_residual(x, y):
    """Residual of y from its least-squares straight line in x."""
    a = np.column_stack([np.ones_like(x), x])
    coef = np.linalg.lstsq(a, y, rcond=None)[0]
    return y - a @ coef


# B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response", IEEE JSSC 1968:
# section III, area mismatch, D_A parabolic in X; section IV, ohmic resistances,
# D_R ~ Delta(X) = X (X^2 - 1) / 4, peaks +-0.096 at X = -+0.577, zeros at 0 and +-1
def split(xin, xc, vod):
    """(area, ohmic, converter) errors of one X curve, in volts."""
    delta = xc * (xc ** 2 - 1) / 4
    # vod = c0 + c1 xc + c2 xc^2 + c3 Delta(xc)
    a = np.column_stack([np.ones_like(xc), xc, xc ** 2, delta])
    coef, _, rank, _ = np.linalg.lstsq(a, vod, rcond=None)
    if rank < 4:
        raise Fail("X sweep: input ratio xc too few distinct values for the split")
    _, c1, c2, c3 = coef
    area = np.max(np.abs(line_residual(xc, c2 * xc ** 2)))
    ohmic = np.max(np.abs(line_residual(xc, c3 * delta)))
    conv = np.max(np.abs(c1 * line_residual(xin, xc)))  # xc's residue against X, times c1
    return area, ohmic, conv


def measure(path):
    """All figures of the dc bench from one transfer.dat, as an ordered list of (name, value)."""
    header, data = read_blocks(path)
    col, vce, drop = columns(header, data)
    # kind -1: a point walked through between curves, not measured
    kept = col["kind"] != WALKED
    if not np.any(kept):
        raise Fail("no measured row, only walked points")
    col = {name: v[kept] for name, v in col.items()}
    vce, drop = vce[kept], drop[kept]
    k = col["kind"]
    if np.any(~np.isin(k, (0, 1, 2, 3, 4))):
        raise Fail("kind other than 0 to 4")
    for ref in LOW_REFS:
        if not np.any((k == 3) & (np.abs(col["iref"] - ref) <= REF_TOL)):
            raise Fail(f"no kind-3 row with the reference source at {1e6 * ref:g} uA")
    if not np.any(k == 4):
        raise Fail("no kind-4 row (the reference pin open)")
    nominal = k <= 2
    if np.any(np.abs(col["iref"][nominal] - NOMINAL_REF) > REF_TOL):
        raise Fail("a row of kind 0, 1 or 2 not at the nominal reference, 100 uA")
    low = ~nominal
    xcurves, ycurves = curves(col, 0), curves(col, 1)
    xin, yin, vod = col["xin"], col["yin"], col["vod"]

    nl_x = peak_nl(xcurves, xin, vod)
    nl_y = peak_nl(ycurves, yin, vod)
    nl_fs = max(peak_nl(curves(col, 0, FS_FIT_MAX), xin, vod),
                peak_nl(curves(col, 1, FS_FIT_MAX), yin, vod))
    fs = full_scale_output(col)

    zero = xcurves[3]  # held Y = 0
    offset = vod[zero[np.argmin(np.abs(xin[zero]))]]

    every = np.concatenate(xcurves + ycurves)
    p = Z1_V * xin[every] * yin[every]
    if np.sum(p * p) == 0:
        raise Fail("no fit point with X*Y nonzero: scale undefined")
    scale = np.sum(vod[every] * p) / np.sum(p * p)

    area = ohmic = conv = 0.0
    # x_c = (Ic1 - Ic2)/(Ic1 + Ic2) from the R_X drops, not devices (extraction renumbers them);
    # R_X cancels. Schematic, tt: within 1e-4 of the collectors' x_c, dr 0.040 vs 0.038 % FS
    for i in xcurves:
        total = col["vrx1"][i] + col["vrx2"][i]  # (R_X / 2) (Ie1 + Ie2)
        if np.any(total <= 0):
            raise Fail("R_X drops vrx1 + vrx2 zero or negative at a fit point")
        xc = (col["vrx1"][i] - col["vrx2"][i]) / total
        a, r, c = split(xin[i], xc, vod[i])
        area, ohmic, conv = max(area, a), max(ohmic, r), max(conv, c)

    figures = [
        ("nl_pct", pct(max(nl_x, nl_y))),
        ("nl_x_pct", pct(nl_x)),
        ("nl_y_pct", pct(nl_y)),
        ("offset_pct", pct(offset)),
        ("scale", scale),
        ("da_pct", pct(area)),
        ("dr_pct", pct(ohmic)),
        ("cx_pct", pct(conv)),
        ("vce_max_v", np.max(vce)),
        ("drop_min_v", np.min(drop[nominal])),
        # design review, "Review of the first circuit", R2
        ("nl_fs_pct", pct(nl_fs)),
        ("fs_mv", 1e3 * fs),
        # design review, "Review of the drawn core", C2
        ("vce_lowref_v", np.max(vce[low])),
    ]
    return figures


def main(argv=None):
    parser = Parser(description="Transfer accuracy figures from the dc bench.")
    parser.add_argument("--file", help="data file (default: $SIGNOFF_DIR/transfer.dat)")

    def run():
        args = parser.parse_args(argv)
        if args.file:
            path = args.file
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "transfer.dat")
        else:
            raise Fail("SIGNOFF_DIR is not set and no --file given")
        return measure(path)

    return report("transfer.py", run)


if __name__ == "__main__":
    sys.exit(main())
