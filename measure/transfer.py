#!/usr/bin/env python3
"""Post script of the dc bench: transfer accuracy of the multiplier core.

Reads transfer.dat (ngspice wrdata with wr_singlescale, wr_vecnames and
appendwrite: blocks, each a header line of column names then rows of
numbers) and prints one figure a line, `name = number`:

  nl_pct, nl_x_pct, nl_y_pct  peak |residual| of vod from each curve's own
                              best straight line against its swept input,
                              over |swept| <= 0.8, in % FS
  nl_fs_pct                   the same over |swept| <= 1.0, each of the
                              fourteen curves with its own line, in % FS
  fs_mv                       the output at X = Y = +-1: the least of
                              vod * sign(X Y) over the four kind-2 points
                              (X, Y) = (+-1, +-1), in mV (ideal 200)
  offset_pct                  vod at X = Y = 0, in % FS
  scale                       least-squares k in vod = k * 0.2 V * X * Y
  da_pct, dr_pct, cx_pct      Gilbert's error split of each X curve against
                              the core's own input ratio xc, in % FS
  vce_max_v                   largest vce_* over all rows, the reference's
                              low settings and open pin included
  drop_min_v                  smallest drop_* over the rows at the nominal
                              reference (kinds 0, 1, 2)
  vce_lowref_v                largest vce_* over the rows with the reference
                              source at 0, 5, 14 or 50 uA (kind 3) or the
                              pin open (kind 4): the design review "Review of
                              the drawn core", C2

nl_fs_pct and fs_mv answer the design review "Review of the first circuit",
R2; the others are the specification's (section "Figures and how they are
measured"). The least device currents at overdrive (the review's R5) are not
measured here but by benches/alive.sp, on the schematic only.

The split follows B. Gilbert, "A Precise Four-Quadrant Multiplier with
Subnanosecond Response", IEEE JSSC 1968: section III, emitter-area mismatch,
an error D_A ~ x(1-x)(1-gamma), parabolic in X; section IV, ohmic
resistances, D_R = (q/kT)(y phi_E - phi_B) Delta(X) with
Delta(X) = X(X^2-1)/4, peaking at +-0.096 at X = +-0.577, zero at 0 and +-1.
Each X curve is fitted as vod = c0 + c1*xc + c2*xc^2 + c3*Delta(xc); the area
error is c2*xc^2, the ohmic error c3*Delta(xc), each measured as its largest
deviation from its own best straight line in xc. The input converter's error
is the residue of xc against the applied X after a straight line, times c1.

The core's own input ratio is x_c = (Ic1 - Ic2)/(Ic1 + Ic2) of the X pair.
The bench reads it from nets, not devices (the drawn core's extraction
renumbers its devices): each side's emitter current flows through its half
of R_X from e1 (e2) to the centre ex, so with vrx1 = V(e1) - V(ex) and
vrx2 = V(e2) - V(ex),
    x_c = (vrx1 - vrx2) / (vrx1 + vrx2).
The halves' resistance cancels (equal by design; their mismatch touches only
da, dr and cx), and so does alpha as far as both sides share it (beta falls
a little on the side that carries more current). On the schematic at tt the
two readings of x_c differ by under 1e-4 at the fit points, and dr read from
the emitters is 0.040 % FS against 0.038 % FS from the collectors.

Any input it cannot measure (missing file, garbled line, unequal headers,
missing column, wrong grid, a curve short of +-1, a missing (+-1, +-1) point,
non-positive vrx1 + vrx2 at a fit point, a reference setting of kind 3 or
the open pin missing) ends the script with a one-line
message on stderr, exit status 1, and nothing on stdout.
"""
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
# the reference source's low settings (kind 3, in A) that vce_max must see, and the open pin
# (kind 4); the other kinds run at the nominal 100 uA
LOW_REFS = (0.0, 5e-6, 14e-6, 50e-6)
REF_TOL = 1e-9
NOMINAL_REF = 100e-6


def pct(v):
    """Differential output in volts to % FS."""
    return 100.0 * v / FS_V


def read_blocks(path):
    """Read the wrdata file; return (column names, rows as a 2-D array).

    Every header line must equal the first; every other non-blank line must
    hold as many finite numbers as the header has names.
    """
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
    """Fit points of the seven curves of one kind (0: X swept, 1: Y swept).

    Returns a list, in order of the held value, of index arrays into the rows,
    each sorted by the swept input and holding only |swept| <= limit; each
    curve must reach -limit and +limit and hold the point at 0.
    """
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


def split(xin, xc, vod):
    """Gilbert's split of one X curve; returns (area, ohmic, converter) errors in volts.

    vod = c0 + c1*xc + c2*xc^2 + c3*xc*(xc^2-1)/4 by least squares; area is the
    peak deviation of c2*xc^2 from its best line in xc, ohmic likewise for
    c3*xc*(xc^2-1)/4, converter is peak |c1 * r| with r the residue of xc
    against its best line in xin.
    """
    delta = xc * (xc ** 2 - 1) / 4
    a = np.column_stack([np.ones_like(xc), xc, xc ** 2, delta])
    coef, _, rank, _ = np.linalg.lstsq(a, vod, rcond=None)
    if rank < 4:
        raise Fail("X sweep: input ratio xc too few distinct values for the split")
    _, c1, c2, c3 = coef
    area = np.max(np.abs(line_residual(xc, c2 * xc ** 2)))
    ohmic = np.max(np.abs(line_residual(xc, c3 * delta)))
    conv = np.max(np.abs(c1 * line_residual(xin, xc)))
    return area, ohmic, conv


def measure(path):
    """All figures of the dc bench from one transfer.dat, as an ordered list of (name, value)."""
    header, data = read_blocks(path)
    col, vce, drop = columns(header, data)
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
        ("nl_fs_pct", pct(nl_fs)),
        ("fs_mv", 1e3 * fs),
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
