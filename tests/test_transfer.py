# ----------------------------------------------------------------------------------------------
# test_transfer.py: tests of the dc figures on synthetic files
# ----------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from figures import run_script, script_fails, script_figures

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "transfer.py"
COLS = ["v-sweep", "kind", "iref", "xin", "yin", "vod", "vrx1", "vrx2",
        "vce_qa", "vce_qb", "vce_qx", "itail", "drop_p", "drop_n"]
HELD = np.linspace(-0.8, 0.8, 7)
SWEPT = np.round(np.linspace(-1.25, 1.25, 51), 12)  # 0.05 steps; 33 points within +-0.8
FIT = SWEPT[np.abs(SWEPT) <= 0.8 + 1e-9]
FIT_FS = SWEPT[np.abs(SWEPT) <= 1.0 + 1e-9]         # 41 points within +-1
I_TAIL = 1e-3
V_RX = 0.614                                        # vrx1 + vrx2: 2 mA through 307 Ohm a half
CORNERS = (-1.25, -1.0, 1.0, 1.25)                  # the kind-2 grid of X and Y
I_REF = 100e-6                                      # the nominal reference, kinds 0, 1, 2
LOW_REFS = ((3, 0.0), (3, 5e-6), (3, 14e-6), (3, 50e-6), (4, 0.0))  # (kind, reference source)
LOW_GRID = (-1.25, 0.0, 1.25)                       # X and Y of the kind 3 and 4 points


def ideal_fs(x, y):
    return 0.2 * x * y


def blocks(vod, xc=lambda i, x: x, held_x=HELD, held_y=HELD, swept=SWEPT, fs=ideal_fs, vrx=V_RX):
    """Blocks of the 14 curves, the kind-2 points and the kinds 3 and 4, in COLS order."""
    # vod(kind, i, x, y, xc): curve i's output; xc(i, x): the X pair's ratio, written as the
    # R_X drops vrx (1 +- xc) / 2; fs(x, y): the output at the kind-2 points
    out = []
    for kind, held in ((0, held_y), (1, held_x)):
        for i, h in enumerate(held):
            rows = []
            for s in swept:
                x, y = (s, h) if kind == 0 else (h, s)
                r = xc(i, x) if kind == 0 else x
                rows.append([s, kind, I_REF, x, y, vod(kind, i, x, y, r),
                             vrx * (1 + r) / 2, vrx * (1 - r) / 2,
                             1.0, 1.1, 0.9, I_TAIL, 0.5, 0.45])
            out.append(np.array(rows))
    extra = [[0, 2, I_REF, x, y, fs(x, y), vrx / 2, vrx / 2, 1.0, 1.1, 0.9, I_TAIL, 0.5, 0.45]
             for y in CORNERS for x in CORNERS]
    out.append(np.array(extra, dtype=float))
    # with the reference low or open the drop is small and the Vce a little higher
    low = [[0, k, ref, x, y, 0.0, 0.0, 0.0, 1.2, 1.15, 0.9, 0.0, 0.05, 0.05]
           for k, ref in LOW_REFS for y in LOW_GRID for x in LOW_GRID]
    out.append(np.array(low, dtype=float))
    return out


def write(path, blks, cols=COLS):
    """Write blocks the way ngspice wrdata does with wr_vecnames and appendwrite."""
    with open(path, "w") as f:
        for b in blks:
            f.write("".join(f" {c:<15s}" for c in cols) + "\n")
            for row in b:
                f.write("".join(f"{v: .8e} " for v in row) + "\n")
    return path


def run(path=None, env=None):
    return run_script(SCRIPT, ["--file", str(path)] if path else [], env)


def figures(path):
    return script_figures(SCRIPT, ["--file", str(path)])


def fails(path, env=None):
    return script_fails(SCRIPT, ["--file", str(path)] if path else [], env)


def peak_from_line(x, y):
    """Largest |y - best straight line in x|, with numpy's polyfit."""
    return np.max(np.abs(y - np.polyval(np.polyfit(x, y, 1), x)))


def pct(v):
    return 100 * v / 0.4


# ---- figures on surfaces with known answers -------------------------------------

def test_nl_offset_scale(tmp_path):
    k, off, cx, cy = 0.9, -0.006, 0.01, 0.004

    def vod(kind, i, x, y, r):
        return 0.2 * k * x * y + off + (cx * x ** 2 if kind == 0 else cy * y ** 2)

    got = figures(write(tmp_path / "t.dat", blocks(vod)))
    assert list(got) == ["nl_pct", "nl_x_pct", "nl_y_pct", "offset_pct", "scale",
                         "da_pct", "dr_pct", "cx_pct", "vce_max_v", "drop_min_v",
                         "nl_fs_pct", "fs_mv", "vce_lowref_v"]
    # a parabola c s^2 over 33 points in -0.8 .. 0.8 leaves 0.64 - mean(s^2) at the ends
    end = 0.64 - np.mean(FIT ** 2)
    assert got["nl_x_pct"] == pytest.approx(pct(cx * end), rel=1e-5)
    assert got["nl_y_pct"] == pytest.approx(pct(cy * end), rel=1e-5)
    assert got["nl_pct"] == pytest.approx(pct(cx * end), rel=1e-5)
    assert got["offset_pct"] == pytest.approx(pct(off), rel=1e-6)  # -1.5 % FS, signed
    assert got["scale"] == pytest.approx(k, rel=1e-6)
    assert got["vce_max_v"] == pytest.approx(1.2)       # a kind-3 point's
    assert got["drop_min_v"] == pytest.approx(0.45)     # the nominal reference's rows only
    assert got["vce_lowref_v"] == pytest.approx(1.2)


def test_ideal_surface_is_clean(tmp_path):
    got = figures(write(tmp_path / "t.dat", blocks(lambda kind, i, x, y, r: 0.2 * x * y)))
    for name in ("nl_pct", "nl_x_pct", "nl_y_pct", "offset_pct", "da_pct", "dr_pct", "cx_pct",
                 "nl_fs_pct"):
        assert abs(got[name]) < 1e-5, name
    assert got["scale"] == pytest.approx(1.0, rel=1e-7)
    assert got["fs_mv"] == pytest.approx(200.0, rel=1e-9)


def gilbert_surface(a, r, g):
    """Output with converter xc = X - g X^3, area term a(1-xc^2)/4, ohmic term r Y Delta(xc)."""
    def xc(i, x):
        return x - g * x ** 3

    def vod(kind, i, x, y, c):
        c = x - g * x ** 3
        return 0.2 * (y * c + a * (1 - c ** 2) / 4 + r * y * c * (c ** 2 - 1) / 4)
    return blocks(vod, xc)


def known_split(a, r, g):
    """da, dr, cx in % FS, each term fitted alone on the fit points of each X curve."""
    c = FIT - g * FIT ** 3
    da = pct(peak_from_line(c, 0.2 * a * (1 - c ** 2) / 4))
    dr = max(pct(peak_from_line(c, 0.2 * r * y * c * (c ** 2 - 1) / 4)) for y in HELD)
    cx = max(pct(np.max(np.abs(0.2 * y * (c - np.polyval(np.polyfit(FIT, c, 1), FIT))))) for y in HELD)
    return da, dr, cx


def test_gilbert_split_recovers_each_term(tmp_path):
    a, r, g = 0.08, 0.3, 0.05
    got = figures(write(tmp_path / "t.dat", gilbert_surface(a, r, g)))
    da, dr, cx = known_split(a, r, g)
    assert min(da, dr, cx) > 0.05  # each term large enough to matter
    assert got["da_pct"] == pytest.approx(da, rel=0.1)
    assert got["dr_pct"] == pytest.approx(dr, rel=0.1)
    assert got["cx_pct"] == pytest.approx(cx, rel=0.1)


@pytest.mark.parametrize("a, r, g, alone", [
    (0.08, 0.0, 0.0, "da_pct"), (0.0, 0.3, 0.0, "dr_pct"), (0.0, 0.0, 0.05, "cx_pct")])
def test_gilbert_split_keeps_terms_apart(tmp_path, a, r, g, alone):
    got = figures(write(tmp_path / "t.dat", gilbert_surface(a, r, g)))
    known = dict(zip(("da_pct", "dr_pct", "cx_pct"), known_split(a, r, g)))
    for name, value in known.items():
        if name == alone:
            assert got[name] == pytest.approx(value, rel=0.1)
        else:
            assert abs(got[name]) < 1e-3 * known[alone], name


@pytest.mark.parametrize("vrx", [0.3, 1.2])
def test_split_is_independent_of_the_rx_drop(tmp_path, vrx):
    # x_c is a ratio of the two drops: R_X's value (its corner, its temperature) cancels,
    # so drops 2x lower or 2x higher than V_RX give the same split
    a, r, g = 0.08, 0.3, 0.05

    def xc(i, x):
        return x - g * x ** 3

    def vod(kind, i, x, y, c):
        return 0.2 * (y * c + a * (1 - c ** 2) / 4 + r * y * c * (c ** 2 - 1) / 4)

    got = figures(write(tmp_path / "t.dat", blocks(vod, xc, vrx=vrx)))
    for name, value in zip(("da_pct", "dr_pct", "cx_pct"), known_split(a, r, g)):
        assert got[name] == pytest.approx(value, rel=0.1), name


def test_ohmic_term_peaks_where_gilbert_says():
    x = np.linspace(-1, 1, 200001)
    delta = x * (x ** 2 - 1) / 4
    assert np.max(delta) == pytest.approx(0.0962, abs=1e-4)
    assert x[np.argmax(delta)] == pytest.approx(-1 / np.sqrt(3), abs=1e-4)


# ---- nl_fs_pct, fs_mv ------------------------------------------------------------

def bend(s, knee):
    """Zero for |s| <= knee, then (|s| - knee)^2 with the sign of s: a soft clip past the knee."""
    return np.sign(s) * np.clip(np.abs(s) - knee, 0, None) ** 2


def test_nl_fs_window_is_one_fs(tmp_path):
    # X curves bend past 0.8 FS: nl (window 0.8) sees nothing, nl_fs sees the bend to 1.0,
    # and a bend past 1.0 alone is seen by neither
    c = 0.05

    def vod(kind, i, x, y, r):
        return 0.2 * x * y - (c * bend(x, 0.8) if kind == 0 else 0)

    got = figures(write(tmp_path / "t.dat", blocks(vod)))
    assert got["nl_pct"] < 1e-6
    assert got["nl_fs_pct"] == pytest.approx(pct(peak_from_line(FIT_FS, c * bend(FIT_FS, 0.8))), rel=1e-5)
    assert got["nl_fs_pct"] > 0.3  # the bend leaves 0.37 % FS

    def beyond(kind, i, x, y, r):
        return 0.2 * x * y - (c * bend(x, 1.0) if kind == 0 else 0)

    got = figures(write(tmp_path / "u.dat", blocks(beyond)))
    assert got["nl_fs_pct"] < 1e-6


def test_nl_fs_parabola_known_answer(tmp_path):
    # c s^2 over 41 points in -1 .. 1 leaves c (1 - mean(s^2)) at the ends
    cx, cy = 0.004, 0.01

    def vod(kind, i, x, y, r):
        return 0.2 * x * y + (cx * x ** 2 if kind == 0 else cy * y ** 2)

    got = figures(write(tmp_path / "t.dat", blocks(vod)))
    assert got["nl_fs_pct"] == pytest.approx(pct(cy * (1 - np.mean(FIT_FS ** 2))), rel=1e-5)
    assert got["nl_pct"] == pytest.approx(pct(cy * (0.64 - np.mean(FIT ** 2))), rel=1e-5)


@pytest.mark.parametrize("order", [[1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1], [2, 5, 1, 7, 3, 6, 4]])
@pytest.mark.parametrize("swept_kind", [0, 1])
def test_nl_fs_takes_the_worst_curve(tmp_path, order, swept_kind):
    c = 0.01 * np.array(order, dtype=float)

    def vod(kind, i, x, y, r):
        s = x if kind == 0 else y
        return 0.2 * x * y - (c[i] * bend(s, 0.8) if kind == swept_kind else 0)

    got = figures(write(tmp_path / "t.dat", blocks(vod)))
    assert got["nl_fs_pct"] == pytest.approx(pct(peak_from_line(FIT_FS, c.max() * bend(FIT_FS, 0.8))), rel=1e-5)


@pytest.mark.parametrize("swept", [
    np.round(np.linspace(-0.95, 0.95, 39), 12),         # reaches +-0.95 only
    np.round(np.linspace(-1.25, 0.95, 45), 12),         # short of +1
    np.round(np.linspace(-0.95, 1.25, 45), 12),         # short of -1
])
def test_nl_fs_sweep_short_of_one_fs_fails(tmp_path, swept):
    assert "does not span -1 .. 1" in fails(write(tmp_path / "t.dat", blocks(ideal, swept=swept)))


@pytest.mark.parametrize("kind, curve", [(0, 0), (0, 6), (1, 3)])
def test_one_curve_short_of_one_fs_fails(tmp_path, kind, curve):
    b = blocks(ideal)
    blk = b[7 * kind + curve]
    swept = blk[:, COLS.index("xin" if kind == 0 else "yin")]
    b[7 * kind + curve] = blk[swept < 0.99]  # drops +1 and beyond
    assert "does not span -1 .. 1" in fails(write(tmp_path / "t.dat", b))


def test_sweep_to_one_fs_is_enough(tmp_path):
    got = figures(write(tmp_path / "t.dat", blocks(ideal, swept=np.round(np.linspace(-1, 1, 41), 12))))
    assert got["nl_fs_pct"] < 1e-6


FS_POINTS = [(1, 1), (-1, 1), (1, -1), (-1, -1)]


@pytest.mark.parametrize("low", range(4))
def test_fs_mv_takes_the_least_of_the_four(tmp_path, low):
    # |vod| of 190, 185, 180 mV at three points, 170 mV at the point `low`, each with the
    # sign of X*Y; the points at 1.25 FS are lower still and must not count
    mags = dict(zip(FS_POINTS, np.roll([0.190, 0.185, 0.180, 0.170], low - 3)))

    def fs(x, y):
        return mags[(x, y)] * np.sign(x * y) if (x, y) in mags else 0.1 * np.sign(x * y)

    got = figures(write(tmp_path / "t.dat", blocks(ideal, fs=fs)))
    assert got["fs_mv"] == pytest.approx(170.0, rel=1e-9)


@pytest.mark.parametrize("wrong", FS_POINTS)
def test_fs_mv_sees_a_wrong_sign(tmp_path, wrong):
    def fs(x, y):
        return -0.2 * x * y if (x, y) == wrong else 0.2 * x * y

    got = figures(write(tmp_path / "t.dat", blocks(ideal, fs=fs)))
    assert got["fs_mv"] == pytest.approx(-200.0, rel=1e-9)


@pytest.mark.parametrize("missing", FS_POINTS)
def test_fs_mv_missing_point_fails(tmp_path, missing):
    b = blocks(ideal)
    x, y = b[-2][:, COLS.index("xin")], b[-2][:, COLS.index("yin")]
    b[-2] = b[-2][~((x == missing[0]) & (y == missing[1]))]
    assert "fs_mv" in fails(write(tmp_path / "t.dat", b))


@pytest.mark.parametrize("off, counts", [(5e-5, True), (2e-4, False)])
def test_fs_mv_point_matches_to_1e_4(tmp_path, off, counts):
    b = blocks(ideal)
    x, y = b[-2][:, COLS.index("xin")], b[-2][:, COLS.index("yin")]
    b[-2][(x == 1) & (y == 1), COLS.index("yin")] = 1 + off
    path = write(tmp_path / "t.dat", b)
    if counts:
        assert figures(path)["fs_mv"] == pytest.approx(200.0, rel=1e-9)
    else:
        assert "fs_mv" in fails(path)


# ---- every worst pick, with unequal values in several orders ---------------------

ORDERS = [
    [1, 2, 3, 4, 5, 6, 7],   # worst last
    [7, 6, 5, 4, 3, 2, 1],   # worst first
    [2, 5, 1, 7, 3, 6, 4],   # worst in the middle
]


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("swept_kind", [0, 1])
def test_nl_takes_the_worst_curve(tmp_path, order, swept_kind):
    c = 0.002 * np.array(order, dtype=float)
    other = 0.001

    def vod(kind, i, x, y, r):
        s = x if kind == 0 else y
        return 0.2 * x * y + (c[i] if kind == swept_kind else other) * s ** 2

    got = figures(write(tmp_path / "t.dat", blocks(vod)))
    worst = max(pct(peak_from_line(FIT, ci * FIT ** 2)) for ci in c)
    low = pct(peak_from_line(FIT, other * FIT ** 2))
    mine, theirs = ("nl_x_pct", "nl_y_pct") if swept_kind == 0 else ("nl_y_pct", "nl_x_pct")
    assert got[mine] == pytest.approx(worst, rel=1e-5)
    assert got[theirs] == pytest.approx(low, rel=1e-5)
    assert got["nl_pct"] == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("term", ["da_pct", "dr_pct", "cx_pct"])
def test_split_takes_the_worst_curve(tmp_path, order, term):
    p = np.array(order, dtype=float) / 7
    a = 0.1 * p if term == "da_pct" else np.zeros(7)
    r = 0.4 * p if term == "dr_pct" else np.zeros(7)
    g = 0.08 * p if term == "cx_pct" else np.zeros(7)

    def xc(i, x):
        return x - g[i] * x ** 3

    def vod(kind, i, x, y, c):
        if kind == 1:
            return 0.2 * x * y
        return 0.2 * (0.5 * c + a[i] * (1 - c ** 2) / 4 + r[i] * c * (c ** 2 - 1) / 4)

    got = figures(write(tmp_path / "t.dat", blocks(vod, xc)))
    each = []
    for i in range(7):
        c = FIT - g[i] * FIT ** 3
        each.append({
            "da_pct": pct(peak_from_line(c, 0.2 * a[i] * (1 - c ** 2) / 4)),
            "dr_pct": pct(peak_from_line(c, 0.2 * r[i] * c * (c ** 2 - 1) / 4)),
            "cx_pct": pct(np.max(np.abs(0.1 * (c - np.polyval(np.polyfit(FIT, c, 1), FIT))))),
        }[term])
    assert got[term] == pytest.approx(max(each), rel=0.02)
    assert sorted(each)[-2] < 0.9 * max(each)  # the worst stands apart from the runner-up


SPOTS = [  # (block, row, vce column, drop column): first, last, middle, kind-2, beyond 0.8
    (0, 0, "vce_qa", "drop_p"),
    (13, 50, "vce_qx", "drop_n"),
    (5, 20, "vce_qb", "drop_n"),
    (14, 3, "vce_qx", "drop_p"),
    (9, 50, "vce_qa", "drop_n"),
]


@pytest.mark.parametrize("blk, row, vce, drop", SPOTS)
def test_vce_max_and_drop_min_take_the_extreme(tmp_path, blk, row, vce, drop):
    b = blocks(lambda kind, i, x, y, r: 0.2 * x * y)
    b[blk][row, COLS.index(vce)] = 1.45
    b[blk][row, COLS.index(drop)] = 0.21
    got = figures(write(tmp_path / "t.dat", b))
    assert got["vce_max_v"] == pytest.approx(1.45)
    assert got["drop_min_v"] == pytest.approx(0.21)


@pytest.mark.parametrize("values", [(1.2, 1.3, 1.25), (1.3, 1.2, 1.25), (1.25, 1.2, 1.3)])
def test_vce_max_and_drop_min_over_columns(tmp_path, values):
    b = blocks(lambda kind, i, x, y, r: 0.2 * x * y)
    for blk in b:
        for col, v in zip(("vce_qa", "vce_qb", "vce_qx"), values):
            blk[:, COLS.index(col)] = v
        blk[:, COLS.index("drop_p")] = values[0] - 0.8
        blk[:, COLS.index("drop_n")] = values[1] - 0.8
    got = figures(write(tmp_path / "t.dat", b))
    assert got["vce_max_v"] == pytest.approx(1.3)
    assert got["drop_min_v"] == pytest.approx(min(values[:2]) - 0.8)


# ---- reading: names, order, environment -------------------------------------------

def test_columns_are_found_by_name(tmp_path):
    order = [0] + list(range(len(COLS) - 1, 0, -1))  # keep the scale first, reverse the rest
    b = [blk[:, order] for blk in blocks(lambda kind, i, x, y, r: 0.2 * x * y + 0.004)]
    got = figures(write(tmp_path / "t.dat", b, [COLS[j] for j in order]))
    assert got["offset_pct"] == pytest.approx(1.0, rel=1e-6)


def test_reads_signoff_dir(tmp_path):
    write(tmp_path / "transfer.dat", blocks(lambda kind, i, x, y, r: 0.2 * x * y - 0.002))
    p = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert "offset_pct = -0.5\n" in p.stdout


def test_held_values_match_to_1e_4(tmp_path):
    figures(write(tmp_path / "t.dat", blocks(lambda kind, i, x, y, r: 0.2 * x * y, held_y=HELD + 5e-5)))
    fails(write(tmp_path / "u.dat", blocks(lambda kind, i, x, y, r: 0.2 * x * y, held_y=HELD + 2e-4)))


# ---- inputs that must fail --------------------------------------------------------

def ideal(kind, i, x, y, r):
    return 0.2 * x * y


@pytest.mark.parametrize("held", [
    np.linspace(-0.8, 0.8, 7)[:-1],                     # six values
    np.linspace(-0.8, 0.8, 8),                          # eight values, equal steps, no 0
    np.append(HELD, 0.4),                               # eight values, 0 included
    np.where(np.abs(HELD) < 1e-9, 0.1, HELD),           # seven values without 0
    np.array([-0.8, -0.5, -0.25, 0, 0.25, 0.5, 0.8]),   # unequal steps
])
@pytest.mark.parametrize("kind", [0, 1])
def test_wrong_grid_fails(tmp_path, held, kind):
    args = {"held_y": held} if kind == 0 else {"held_x": held}
    fails(write(tmp_path / "t.dat", blocks(ideal, **args)))


@pytest.mark.parametrize("swept", [
    np.linspace(-1.25, 1.25, 11),                       # 7 points within +-0.8
    np.linspace(-1.2, 1.2, 40),                         # no point at 0
    np.linspace(-0.6, 1.25, 38),                        # does not reach -0.8
])
def test_wrong_sweep_fails(tmp_path, swept):
    fails(write(tmp_path / "t.dat", blocks(ideal, swept=swept)))


def test_missing_and_empty_file_fail(tmp_path):
    fails(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("")
    fails(tmp_path / "empty.dat")
    (tmp_path / "header.dat").write_text(" ".join(COLS) + "\n")
    fails(tmp_path / "header.dat")
    fails(None, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})


@pytest.mark.parametrize("damage", [
    lambda t: t[:4] + ["1.2e-0x"] + t[5:],             # non-numeric token
    lambda t: t[:-1],                                  # one number short
    lambda t: t + ["1.0"],                             # one number too many
    lambda t: t[:4] + ["nan"] + t[5:],                 # not a finite number
])
def test_garbled_line_fails(tmp_path, damage):
    path = write(tmp_path / "t.dat", blocks(ideal))
    lines = path.read_text().splitlines()
    lines[400] = " ".join(damage(lines[400].split()))
    path.write_text("\n".join(lines) + "\n")
    fails(path)


def test_mismatched_headers_fail(tmp_path):
    path = write(tmp_path / "t.dat", blocks(ideal))
    lines = path.read_text().splitlines()
    heads = [n for n, line in enumerate(lines) if "kind" in line]
    assert len(heads) == 16
    lines[heads[9]] = lines[heads[9]].replace("drop_n", "drop_m")
    path.write_text("\n".join(lines) + "\n")
    fails(path)


@pytest.mark.parametrize("name", ["kind", "iref", "xin", "yin", "vod", "vrx1", "vrx2"])
def test_missing_column_fails(tmp_path, name):
    fails(write(tmp_path / "t.dat", blocks(ideal), [c if c != name else "other" for c in COLS]))


@pytest.mark.parametrize("prefix", ["vce_", "drop_"])
def test_no_vce_or_drop_column_fails(tmp_path, prefix):
    cols = [c.replace(prefix, "x" + prefix) for c in COLS]
    fails(write(tmp_path / "t.dat", blocks(ideal), cols))


@pytest.mark.parametrize("drop1, drop2", [(0.0, 0.0), (-0.3, -0.3), (0.2, -0.5), (-0.5, 0.2)])
def test_nonpositive_rx_drop_fails(tmp_path, drop1, drop2):
    # vrx1 + vrx2 zero or negative at a fit point (X = 0.5 on the X curve held at -0.27)
    b = blocks(ideal)
    row = np.flatnonzero(SWEPT == 0.5)[0]
    b[2][row, COLS.index("vrx1")] = drop1
    b[2][row, COLS.index("vrx2")] = drop2
    assert "vrx1 + vrx2" in fails(write(tmp_path / "t.dat", b))


def test_unknown_kind_fails(tmp_path):
    b = blocks(ideal)
    b[-1][0, COLS.index("kind")] = 5
    fails(write(tmp_path / "t.dat", b))


# ---- the reference low or open (kinds 3 and 4) --------------------------------------

@pytest.mark.parametrize("spot", [0, 13, 26, 44])   # source 0, 5 uA and 14 uA, the open pin
def test_vce_max_sees_the_reference_low_or_open(tmp_path, spot):
    b = blocks(ideal)
    b[-1][spot, COLS.index("vce_qb")] = 1.52
    got = figures(write(tmp_path / "t.dat", b))
    assert got["vce_max_v"] == pytest.approx(1.52)
    assert got["vce_lowref_v"] == pytest.approx(1.52)


@pytest.mark.parametrize("nominal, low", [(1.3, 1.25), (1.25, 1.3)])
def test_vce_lowref_is_the_low_reference_alone(tmp_path, nominal, low):
    b = blocks(ideal)
    for blk in b[:-1]:
        blk[:, COLS.index("vce_qa")] = nominal
    b[-1][:, COLS.index("vce_qa")] = low
    got = figures(write(tmp_path / "t.dat", b))
    assert got["vce_max_v"] == pytest.approx(max(nominal, low))
    assert got["vce_lowref_v"] == pytest.approx(low)


def test_drop_min_leaves_out_the_reference_low(tmp_path):
    b = blocks(ideal)
    b[-1][:, COLS.index("drop_p")] = 0.001
    assert figures(write(tmp_path / "t.dat", b))["drop_min_v"] == pytest.approx(0.45)


@pytest.mark.parametrize("missing", LOW_REFS)
def test_missing_reference_setting_fails(tmp_path, missing):
    b = blocks(ideal)
    k, ref = missing
    at = (b[-1][:, COLS.index("kind")] == k) & (b[-1][:, COLS.index("iref")] == ref)
    b[-1] = b[-1][~at]
    fails(write(tmp_path / "t.dat", b))


def test_nominal_row_off_the_nominal_reference_fails(tmp_path):
    b = blocks(ideal)
    b[3][5, COLS.index("iref")] = 50e-6
    fails(write(tmp_path / "t.dat", b))


def test_bad_argument_fails(tmp_path):
    p = subprocess.run([sys.executable, str(SCRIPT), "--bogus"], capture_output=True, text=True)
    assert p.returncode != 0 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1


# ---- points walked through between curves (kind -1) ----------------------------------

def walked(n, vce=9.0):
    """n walked rows with values that would move every figure if they were read."""
    return np.array([[0, -1, 0.0, 0.3, -0.2, 5.0, 0.9, -0.2, vce, vce, vce, 0.0, 0.0, 0.0]] * n)


@pytest.mark.parametrize("where", ["first", "between", "last", "inside"])
def test_walked_rows_are_not_measured(tmp_path, where):
    def vod(kind, i, x, y, r):
        return 0.2 * x * y + 0.004 * x ** 3 + 0.001 * (kind + 1) * y ** 2
    blks = blocks(vod)
    clean = figures(write(tmp_path / "clean.dat", blks))
    if where == "first":
        blks = [walked(5)] + blks
    elif where == "between":
        blks = sum(([b, walked(3)] for b in blks), [])
    elif where == "last":
        blks = blks + [walked(7)]
    else:
        blks = [np.vstack([b[:4], walked(2), b[4:]]) for b in blks]
    assert figures(write(tmp_path / "walk.dat", blks)) == clean


def test_only_walked_rows_fail(tmp_path):
    fails(write(tmp_path / "t.dat", [walked(20)]))


@pytest.mark.parametrize("kind", [-2, 5])
def test_unknown_kind_fails(tmp_path, kind):
    bad = walked(2)
    bad[:, 1] = kind
    fails(write(tmp_path / "t.dat", blocks(ideal) + [bad]))
