#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# phasor.py: ft and fn figures from the transients' phasors
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

from post import Fail, Parser, report

FS_V = 0.4                 # full scale: 400 mV differential peak to peak
Z1_V = 0.2                 # output at Z = +-1
Y_HELD = 0.8               # |Y| of the ft and fn benches
X_DRIVE = 0.8              # X amplitude of the fn bench, in FS
WINDOW_PERIODS = 3         # the phasor window: the last 3 whole periods
MIN_PERIODS = 4            # the record must be at least this long
MIN_POINTS_PER_PERIOD = 64
ZERO_V = 1e-9              # a phasor below 1 nV counts as no signal
HEADER = ["time", "vx", "vod"]


def phasor(t, v, f, t0, t1):
    """C with v ~ Re(C exp(j 2 pi f t)) over [t0, t1], a whole number of periods."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise Fail("phasor: time and value must be equal 1-D arrays of 2 or more points")
    if np.any(np.diff(t) <= 0):
        raise Fail("phasor: time is not strictly increasing")
    if not (f > 0 and t1 > t0):
        raise Fail("phasor: need f > 0 and t1 > t0")
    span = t[-1] - t[0]
    if t0 < t[0] - 1e-9 * span or t1 > t[-1] + 1e-9 * span:
        raise Fail("phasor: window outside the record")
    periods = (t1 - t0) * f
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * whole:
        raise Fail(f"phasor: window holds {periods:.9g} periods, not a whole number")
    per_period = max(MIN_POINTS_PER_PERIOD, math.ceil((t.size - 1) / (span * f) - 1e-6))
    n = whole * per_period
    grid = t0 + (t1 - t0) * np.arange(n) / n
    samples = np.interp(grid, t, v)  # uniform, >= 64 points a period
    return 2.0 / n * np.sum(samples * np.exp(-2j * np.pi * f * grid))


def read_record(path):
    """Columns time, vx, vod of a wrdata file with the header `time vx vod`."""
    try:
        with open(path) as fh:
            lines = [line for line in fh.read().splitlines() if line.strip()]
    except OSError as e:
        raise Fail(f"cannot read {path}: {e.strerror}")
    if not lines:
        raise Fail(f"{path}: empty file")
    if lines[0].split() != HEADER:
        raise Fail(f"{path}: header is not '{' '.join(HEADER)}': {lines[0].strip()[:60]}")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            values = []
        if len(values) != len(HEADER) or not np.all(np.isfinite(values)):
            raise Fail(f"{path}:{n}: garbled row: {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 2:
        raise Fail(f"{path}: fewer than 2 rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def window_phasors(path, f):
    """Phasors (Vx, Vod) over the last 3 whole periods of the record in path."""
    t, vx, vod = read_record(path)
    if np.any(np.diff(t) <= 0):
        raise Fail(f"{path}: time is not strictly increasing")
    if (t[-1] - t[0]) * f < MIN_PERIODS * (1 - 1e-9):
        raise Fail(f"{path}: record is {(t[-1] - t[0]) * f:.3g} periods, need {MIN_PERIODS}")
    t1 = t[-1]
    t0 = t1 - WINDOW_PERIODS / f
    px, pod = phasor(t, vx, f, t0, t1), phasor(t, vod, f, t0, t1)
    if abs(px) < ZERO_V:
        raise Fail(f"{path}: vx has no component at {f:.6g} Hz")
    return px, pod


def feedthrough(directory, f):
    """ft_pct and ft_db from ft_y0.dat and ft_y1.dat."""
    _, v0 = window_phasors(os.path.join(directory, "ft_y0.dat"), f)
    _, v1 = window_phasors(os.path.join(directory, "ft_y1.dat"), f)
    if abs(v1) < ZERO_V:
        raise Fail("ft_y1.dat: vod has no component: no full-scale reference")
    if abs(v0) == 0:
        raise Fail("ft_y0.dat: vod exactly zero: ft_db undefined")
    return [
        ("ft_pct", 100.0 * Y_HELD * (v0 / v1).real),
        ("ft_db", 20.0 * math.log10(abs(v0) * Y_HELD / abs(v1))),
    ]


def product(directory, f):
    """err_pct, gain_yp and gain_yn from fn_yp.dat and fn_yn.dat."""
    errs, gains = [], []
    for name, sign in (("fn_yp.dat", 1.0), ("fn_yn.dat", -1.0)):
        vx, vod = window_phasors(os.path.join(directory, name), f)
        inphase = (vod * np.conj(vx)).real / abs(vx)
        ideal = X_DRIVE * Y_HELD * Z1_V * sign
        errs.append(100.0 * abs(inphase - ideal) / FS_V)
        gains.append(inphase / ideal)
    return [("err_pct", max(errs)), ("gain_yp", gains[0]), ("gain_yn", gains[1])]


def main(argv=None):
    parser = Parser(description="Feedthrough (ft) and function (fn) figures from transients.")
    parser.add_argument("bench", choices=["ft", "fn"])
    parser.add_argument("--dir", help="directory of the data files (default: $SIGNOFF_DIR)")
    parser.add_argument("--freq", type=float, default=1e9, help="frequency, Hz (default 1e9)")

    def run():
        args = parser.parse_args(argv)
        directory = args.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise Fail("SIGNOFF_DIR is not set and no --dir given")
        if not args.freq > 0 or not math.isfinite(args.freq):
            raise Fail("--freq must be a positive number")
        return (feedthrough if args.bench == "ft" else product)(directory, args.freq)

    return report("phasor.py", run)


if __name__ == "__main__":
    sys.exit(main())
