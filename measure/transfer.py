#!/usr/bin/env python3
"""Post script of the dc bench: transfer accuracy of the multiplier core.

Reads transfer.dat (ngspice wrdata with wr_singlescale, wr_vecnames and
appendwrite: blocks, each a header line of column names then rows of
numbers) and prints one figure a line, `name = number`:

  nl_pct, nl_x_pct, nl_y_pct  peak |residual| of vod from each curve's own
                              best straight line against its swept input,
                              over |swept| <= 0.8, in % FS
  offset_pct                  vod at X = Y = 0, in % FS
  scale                       least-squares k in vod = k * 0.2 V * X * Y
  da_pct, dr_pct, cx_pct      Gilbert's error split of each X curve against
                              the core's own input ratio xc, in % FS
  vce_max_v, drop_min_v       largest vce_* and smallest drop_* over all rows

The split follows B. Gilbert, "A Precise Four-Quadrant Multiplier with
Subnanosecond Response", IEEE JSSC 1968: section III, emitter-area mismatch,
an error D_A ~ x(1-x)(1-gamma), parabolic in X; section IV, ohmic
resistances, D_R = (q/kT)(y phi_E - phi_B) Delta(X) with
Delta(X) = X(X^2-1)/4, peaking at +-0.096 at X = +-0.577, zero at 0 and +-1.
Each X curve is fitted as vod = c0 + c1*xc + c2*xc^2 + c3*Delta(xc); the area
error is c2*xc^2, the ohmic error c3*Delta(xc), each measured as its largest
deviation from its own best straight line in xc. The input converter's error
is the residue of xc against the applied X after a straight line, times c1.

Any input it cannot measure (missing file, garbled line, unequal headers,
missing column, wrong grid, non-positive X-pair current) ends the script with
a one-line message on stderr, exit status 1, and nothing on stdout.
"""
import argparse
import os
import sys

import numpy as np

FS_V = 0.4                       # full scale: 400 mV differential peak to peak
Z1_V = 0.2                       # output at Z = +-1
HELD = np.linspace(-0.8, 0.8, 7)  # held values of the other input: -0.8 .. 0.8 in 0.26667 steps
HELD_TOL = 1e-4                  # a held value matches its grid value to this
FIT_MAX = 0.8 + 1e-9             # points with |swept| up to this enter the fits
ZERO_TOL = 1e-6                  # a swept value this close to 0 is the point at 0
MIN_FIT_POINTS = 9
REQUIRED = ("kind", "xin", "yin", "vod", "ix1", "ix2")


class Fail(ValueError):
    """An input the script cannot measure."""


def pct(v):
    """Differential output in volts to % FS."""
    return 100.0 * v / FS_V


def number(token):
    """The finite float a token spells, or None."""
    try:
        v = float(token)
    except ValueError:
        return None
    return v if np.isfinite(v) else None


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
    """Required columns by name, and the vce_ and drop_ columns as 2-D arrays."""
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


def curves(col, kind):
    """Fit points of the seven curves of one kind (0: X swept, 1: Y swept).

    Returns a list, in order of the held value, of index arrays into the rows,
    each sorted by the swept input and holding only |swept| <= 0.8.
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
        idx = idx[np.abs(swept[idx]) <= FIT_MAX]
        idx = idx[np.argsort(swept[idx], kind="stable")]
        s = swept[idx]
        if idx.size < MIN_FIT_POINTS:
            raise Fail(f"{label} sweep at {h:+.4f}: {idx.size} points within +-0.8, need {MIN_FIT_POINTS}")
        if np.min(np.abs(s)) > ZERO_TOL:
            raise Fail(f"{label} sweep at {h:+.4f}: no point at 0")
        if s[0] > -0.8 + HELD_TOL or s[-1] < 0.8 - HELD_TOL:
            raise Fail(f"{label} sweep at {h:+.4f}: does not span -0.8 .. 0.8")
        out.append(idx)
    return out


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
    if np.any((k != 0) & (k != 1) & (k != 2)):
        raise Fail("kind other than 0, 1 or 2")
    xcurves, ycurves = curves(col, 0), curves(col, 1)
    xin, yin, vod = col["xin"], col["yin"], col["vod"]

    nl_x = max(np.max(np.abs(line_residual(xin[i], vod[i]))) for i in xcurves)
    nl_y = max(np.max(np.abs(line_residual(yin[i], vod[i]))) for i in ycurves)

    zero = xcurves[3]  # held Y = 0
    offset = vod[zero[np.argmin(np.abs(xin[zero]))]]

    every = np.concatenate(xcurves + ycurves)
    p = Z1_V * xin[every] * yin[every]
    if np.sum(p * p) == 0:
        raise Fail("no fit point with X*Y nonzero: scale undefined")
    scale = np.sum(vod[every] * p) / np.sum(p * p)

    area = ohmic = conv = 0.0
    for i in xcurves:
        tail = col["ix1"][i] + col["ix2"][i]
        if np.any(tail <= 0):
            raise Fail("X pair current ix1 + ix2 zero or negative at a fit point")
        xc = (col["ix1"][i] - col["ix2"][i]) / tail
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
        ("drop_min_v", np.min(drop)),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            raise Fail(f"{name} is not a finite number")
    return figures


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error and exit status 1."""

    def error(self, message):
        raise Fail(message)


def main(argv=None):
    parser = Parser(description="Transfer accuracy figures from the dc bench.")
    parser.add_argument("--file", help="data file (default: $SIGNOFF_DIR/transfer.dat)")
    try:
        args = parser.parse_args(argv)
        if args.file:
            path = args.file
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], "transfer.dat")
        else:
            raise Fail("SIGNOFF_DIR is not set and no --file given")
        figures = measure(path)
    except Fail as e:
        print(f"transfer.py: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
