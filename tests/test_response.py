# ----------------------------------------------------------------------------------------------
# test_response.py: tests of the ac figures on synthetic files
# ----------------------------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from figures import parse_figures, run_script, script_fails, script_figures

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "response.py"
Y4 = (1.0, -1.0, 0.27, -0.27)
Y2 = (1.0, -1.0)
NAMES = ["bw_ghz", "peak_db", "flat_db", "bw_small_ghz", "peak_small_db",
         "zin_dm_ohm", "zin_cm_ohm", "dnode_ghz", "cnode_ghz"]


def grid(f0=1e7, f1=1e11, per_decade=50):
    """The ngspice `ac dec` grid: per_decade points a decade from f0, f1 included."""
    n = round(per_decade * math.log10(f1 / f0))
    return f0 * 10 ** (np.arange(n + 1) / per_decade)


def pole(fp):
    return lambda f: 1 / (1 + 1j * f / fp)


def poles(*fps):
    return lambda f: np.prod([1 / (1 + 1j * f / fp) for fp in fps], axis=0)


def const(z):
    return lambda f: np.full(f.shape, complex(z))


def write_file(path, names, blocks):
    """Blocks of (f, [columns]) as wrdata writes them (wr_vecnames, appendwrite)."""
    with open(path, "w") as fh:
        for f, cols in blocks:
            fh.write("".join(f" {c:<22s}" for c in ["frequency"] + names) + "\n")
            for row in np.column_stack([f] + cols):
                fh.write("".join(f" {v:.15e}" for v in row) + " \n")
    return path


def write_all(d, gain=None, zdm=None, zcm=None, dnode=None, cnode=None,
              f_main=None, f_probe=None, y_main=Y4, y_probe=Y2):
    """All four files; each argument maps a Y value to a function of f (complex)."""
    # default: gain a 20 GHz pole, Zdm 2 kOhm, Zcm 1 kOhm, node |Z| 200 Ohm with a pole at
    # 30 GHz (diodes) and 20 GHz (collectors)
    f_main = grid() if f_main is None else f_main
    f_probe = grid(1e7, 3e11) if f_probe is None else f_probe
    gain, zdm, zcm = gain or {}, zdm or {}, zcm or {}
    dnode, cnode = dnode or {}, cnode or {}
    g = [(f_main, [np.full(f_main.shape, y), *split(gain.get(y, pole(20e9))(f_main)),
                   *split(zdm.get(y, const(2000))(f_main))]) for y in y_main]
    write_file(d / "xgain.dat", ["y", "g_re", "g_im", "zdm_re", "zdm_im"], g)
    c = [(f_main, [np.full(f_main.shape, y), *split(zcm.get(y, const(1000))(f_main))]) for y in y_main]
    write_file(d / "xcm.dat", ["y", "zcm_re", "zcm_im"], c)
    for name, col, z, fp in (("dnode.dat", "zd", dnode, 30e9), ("cnode.dat", "zc", cnode, 20e9)):
        b = [(f_probe, [np.full(f_probe.shape, y),
                        *split(200 * z.get(y, pole(fp))(f_probe))]) for y in y_probe]
        write_file(d / name, ["y", col + "_re", col + "_im"], b)
    return d


def split(h):
    return [np.real(h), np.imag(h)]


def run(d=None, env=None):
    return run_script(SCRIPT, ["--dir", str(d)] if d else [], env)


def figures(d):
    return script_figures(SCRIPT, ["--dir", str(d)])


def fails(d, env=None):
    return script_fails(SCRIPT, ["--dir", str(d)] if d else [], env)


def rel_db(h, f):
    """20 log10 |h(f) / h(10 MHz)|."""
    return 20 * np.log10(np.abs(h(f)) / np.abs(h(np.array([1e7]))[0]))


def flat_window(h):
    """Largest |rel_db| over the grid up to 8 GHz and at 8 GHz itself."""
    f = grid()
    return np.max(np.abs(rel_db(h, np.append(f[f <= 8e9], 8e9))))


def crossings(h, f0=1e7, f1=1e11):
    """Every -3.0103 dB crossing of h relative to 10 MHz, by bisection on a dense grid."""
    f = grid(f0, f1, 5000)
    r = rel_db(h, f) + 20 * math.log10(math.sqrt(2))
    out = []
    for i in np.flatnonzero(np.sign(r[:-1]) != np.sign(r[1:])):
        a, b = f[i], f[i + 1]
        for _ in range(60):
            m = math.sqrt(a * b)
            if np.sign(rel_db(h, np.array([m]))[0] + 3.0103) == np.sign(r[i]):
                a = m
            else:
                b = m
        out.append(math.sqrt(a * b))
    return out


# ---- figures with known answers ---------------------------------------------------

def test_single_pole(tmp_path):
    got = figures(write_all(tmp_path, gain={y: pole(10e9) for y in Y4}))
    assert list(got) == NAMES
    assert got["bw_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert got["bw_small_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert got["peak_db"] == 0.0 and got["peak_small_db"] == 0.0
    # |H(8 GHz)| / |H(10 MHz)| of a 10 GHz pole: -10 log10(1.64 / (1 + 1e-6)) = -2.148 dB
    assert got["flat_db"] == pytest.approx(10 * math.log10(1.64 / (1 + 1e-6)), rel=1e-3)
    assert got["zin_dm_ohm"] == pytest.approx(2000) and got["zin_cm_ohm"] == pytest.approx(1000)
    assert got["dnode_ghz"] == pytest.approx(30.0, rel=1e-3)
    assert got["cnode_ghz"] == pytest.approx(20.0, rel=1e-3)


def test_two_equal_poles(tmp_path):
    # (1 + (f/p)^2)^2 = 2 at f = p sqrt(sqrt 2 - 1) = 0.6436 p
    got = figures(write_all(tmp_path, gain={y: poles(10e9, 10e9) for y in Y4}))
    assert got["bw_ghz"] == pytest.approx(10 * math.sqrt(math.sqrt(2) - 1), rel=1e-3)


def test_two_separate_poles(tmp_path):
    h = poles(8e9, 40e9)
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}))
    assert got["bw_ghz"] == pytest.approx(crossings(h)[0] / 1e9, rel=1e-3)
    assert 7.0 < got["bw_ghz"] < 8.0


def resonant_dip():
    """A 5 GHz pole, then a resonance at 20 GHz (Q = 10) that lifts the gain back above -3 dB."""
    def h(f):
        r = 1 / (1 - (f / 20e9) ** 2 + 1j * f / (20e9 * 10))
        return r / (1 + 1j * f / 5e9)
    return h


def test_first_crossing_is_taken(tmp_path):
    h = resonant_dip()
    cross = crossings(h)
    assert len(cross) == 3 and cross[-1] > 3 * cross[0]  # falls, comes back, falls again
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}))
    assert got["bw_ghz"] == pytest.approx(cross[0] / 1e9, rel=2e-3)
    assert got["bw_small_ghz"] == pytest.approx(cross[0] / 1e9, rel=2e-3)
    # the peak is the resonance's, as sampled on the grid
    f = grid()
    assert got["peak_db"] == pytest.approx(np.max(rel_db(h, f)), abs=1e-5)
    assert got["peak_db"] > 5


def test_flat_db_of_a_zero(tmp_path):
    # a zero at 6 GHz, three poles at 30 GHz: rising through 8 GHz, so flat is the rise there,
    # |1 + j 8/6| / |1 + j 8/30|^3 = 1.503, +3.54 dB
    def h(f):
        return (1 + 1j * f / 6e9) / (1 + 1j * f / 30e9) ** 3
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}))
    want = 20 * math.log10(math.hypot(1, 8 / 6) / math.hypot(1, 8 / 30) ** 3)
    assert want == pytest.approx(3.542, abs=1e-3)
    assert got["flat_db"] == pytest.approx(want, rel=1e-3)


def test_flat_db_inside_the_window_and_not_past_it(tmp_path):
    # a 2 dB bump at 4 GHz, flat again at 8 GHz; a 6 dB bump at 20 GHz is out of the window
    def h(f):
        lf = np.log10(f)
        level = 2 * np.exp(-((lf - math.log10(4e9)) / 0.05) ** 2) + 6 * np.exp(-((lf - math.log10(20e9)) / 0.05) ** 2)
        return 10 ** (level / 20) / (1 + 1j * f / 60e9)
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}))
    f = grid()
    assert got["flat_db"] == pytest.approx(flat_window(h), abs=1e-5)
    assert 1.9 < got["flat_db"] < 2.1
    assert got["peak_db"] == pytest.approx(np.max(rel_db(h, f)), abs=1e-5)
    assert got["peak_db"] > 5.5


def test_reference_is_10_mhz_not_the_first_point(tmp_path):
    # a shelf that doubles the gain between 0.5 and 1 MHz; the grid starts at 1 MHz
    def h(f):
        return (1 + 1j * f / 0.5e6) / (1 + 1j * f / 1e6) / (1 + 1j * f / 10e9)
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}, f_main=grid(1e6, 1e11)))
    assert got["bw_ghz"] == pytest.approx(crossings(h)[0] / 1e9, rel=1e-3)
    assert 9.9 < got["bw_ghz"] < 10.2  # against the 1 MHz gain it would be ~17 GHz


def test_points_below_10_mhz_do_not_count(tmp_path):
    # a notch at 2 MHz, below the window, would otherwise be the first -3 dB point
    def h(f):
        return (1 - 0.9 * np.exp(-((np.log10(f) - math.log10(2e6)) / 0.05) ** 2)) / (1 + 1j * f / 10e9)
    got = figures(write_all(tmp_path, gain={y: h for y in Y4}, f_main=grid(1e6, 1e11)))
    assert got["bw_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert got["flat_db"] == pytest.approx(10 * math.log10(1.64), rel=1e-3)


# ---- every worst pick, both orders --------------------------------------------------

@pytest.mark.parametrize("fp, fn", [(10e9, 15e9), (15e9, 10e9)])
def test_bw_takes_the_lower_of_y_plus_and_minus(tmp_path, fp, fn):
    gain = {1.0: pole(fp), -1.0: pole(fn), 0.27: pole(5e9), -0.27: pole(5e9)}
    got = figures(write_all(tmp_path, gain=gain))
    assert got["bw_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert got["bw_small_ghz"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("fp, fn", [(7e9, 12e9), (12e9, 7e9)])
def test_bw_small_takes_the_lower_of_its_two(tmp_path, fp, fn):
    gain = {1.0: pole(20e9), -1.0: pole(20e9), 0.27: pole(fp), -0.27: pole(fn)}
    got = figures(write_all(tmp_path, gain=gain))
    assert got["bw_small_ghz"] == pytest.approx(7.0, rel=1e-3)
    assert got["bw_ghz"] == pytest.approx(20.0, rel=1e-3)


def peaked(q, f0=15e9):
    return lambda f: 1 / (1 - (f / f0) ** 2 + 1j * f / (f0 * q))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_peak_and_flat_take_the_larger(tmp_path, order):
    qs = (1.0, 2.0)
    gain = {1.0: peaked(qs[order[0]]), -1.0: peaked(qs[order[1]]),
            0.27: peaked(3.0), -0.27: peaked(0.5)}  # the small ones must not leak into peak or flat
    got = figures(write_all(tmp_path, gain=gain))
    f = grid()
    big = peaked(2.0)
    assert got["peak_db"] == pytest.approx(np.max(rel_db(big, f)), abs=1e-5)
    assert got["flat_db"] == pytest.approx(flat_window(big), rel=1e-3)
    assert got["peak_small_db"] == pytest.approx(np.max(rel_db(peaked(3.0), f)), abs=1e-5)


@pytest.mark.parametrize("y", Y4)
@pytest.mark.parametrize("mode", ["zdm", "zcm"])
def test_least_re_zin_wherever_it_is(tmp_path, y, mode):
    # Re(Zin) 2 kOhm everywhere but a dip to -690 Ohm at 4.79 GHz (a grid point) at one Y value
    f = grid()

    def dip(fr):
        return 2000 - 2690 * np.exp(-((np.log10(fr) - np.log10(f[134])) / 0.1) ** 2) - 300j
    got = figures(write_all(tmp_path, **{mode: {y: dip}}))
    want = np.min(np.real(dip(f)))
    assert want == pytest.approx(-690, abs=1e-6)
    name, other = ("zin_dm_ohm", "zin_cm_ohm") if mode == "zdm" else ("zin_cm_ohm", "zin_dm_ohm")
    assert got[name] == pytest.approx(want, rel=1e-9)
    assert got[other] == pytest.approx(2000 if mode == "zcm" else 1000)


@pytest.mark.parametrize("f_bad", [1e6, 2e11])
def test_zin_outside_10_mhz_to_100_ghz_does_not_count(tmp_path, f_bad):
    f = grid(1e6, 3e11)

    def z(fr):
        return np.where(np.isclose(fr, f_bad, rtol=1e-9), -5000.0, 1500.0) + 0j
    got = figures(write_all(tmp_path, zdm={1.0: z}, zcm={-0.27: z}, f_main=f))
    assert got["zin_dm_ohm"] == pytest.approx(1500) and got["zin_cm_ohm"] == pytest.approx(1000)


@pytest.mark.parametrize("fp, fn", [(25e9, 35e9), (35e9, 25e9)])
def test_node_poles_take_the_lower(tmp_path, fp, fn):
    got = figures(write_all(tmp_path, dnode={1.0: pole(fp), -1.0: pole(fn)},
                            cnode={1.0: pole(fn / 2), -1.0: pole(fp / 2)}))
    assert got["dnode_ghz"] == pytest.approx(25.0, rel=1e-3)
    assert got["cnode_ghz"] == pytest.approx(12.5, rel=1e-3)


def test_reads_signoff_dir(tmp_path):
    write_all(tmp_path, gain={y: pole(10e9) for y in Y4})
    p = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert parse_figures(p.stdout)["bw_ghz"] == pytest.approx(10.0, rel=1e-3)


# ---- inputs that must fail ----------------------------------------------------------

FILES = ["xgain.dat", "xcm.dat", "dnode.dat", "cnode.dat"]


@pytest.mark.parametrize("name", FILES)
def test_missing_or_empty_file_fails(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    assert name in fails(tmp_path)
    (tmp_path / name).write_text("")
    assert name in fails(tmp_path)


def test_no_directory_fails(tmp_path):
    fails(None, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    fails(tmp_path / "none")


@pytest.mark.parametrize("y", Y4)
def test_missing_y_fails(tmp_path, y):
    write_all(tmp_path, y_main=tuple(v for v in Y4 if v != y))
    assert f"no block at Y = {y:+g}" in fails(tmp_path)


@pytest.mark.parametrize("y", Y2)
def test_missing_y_in_probe_fails(tmp_path, y):
    write_all(tmp_path, y_probe=tuple(v for v in Y2 if v != y))
    assert f"no block at Y = {y:+g}" in fails(tmp_path)


def test_repeated_y_fails(tmp_path):
    write_all(tmp_path, y_main=Y4 + (0.27,))
    assert "two blocks" in fails(tmp_path)


def test_unknown_y_fails(tmp_path):
    write_all(tmp_path, y_main=Y4 + (0.5,))
    assert "not one of" in fails(tmp_path)


def test_y_not_constant_in_a_block_fails(tmp_path):
    write_all(tmp_path)
    lines = (tmp_path / "xcm.dat").read_text().splitlines()
    t = lines[30].split()
    t[1] = "-1.0"
    lines[30] = " ".join(t)
    (tmp_path / "xcm.dat").write_text("\n".join(lines) + "\n")
    assert "not constant" in fails(tmp_path)


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("damage", [
    lambda t: t[:2] + ["2.8e-0x"] + t[3:],            # non-numeric token
    lambda t: t[:-1],                                 # one number short
    lambda t: t + ["1.0"],                            # one number too many
    lambda t: t[:2] + ["nan"] + t[3:],                # not a finite number
])
def test_garbled_line_fails(tmp_path, name, damage):
    write_all(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[100] = " ".join(damage(lines[100].split()))
    path.write_text("\n".join(lines) + "\n")
    assert "garbled" in fails(tmp_path)


@pytest.mark.parametrize("name, old, new", [
    ("xgain.dat", "g_im", "g_xx"), ("xgain.dat", "zdm_re", "zcm_re"), ("xcm.dat", "zcm_re", "zdm_re"),
    ("dnode.dat", "zd_re", "zc_re"), ("cnode.dat", " y ", " x "), ("xgain.dat", "frequency", "time"),
])
def test_wrong_header_fails(tmp_path, name, old, new):
    write_all(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    heads = [i for i, line in enumerate(lines) if "frequency" in line]
    lines[heads[-1]] = lines[heads[-1]].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
    assert "header" in fails(tmp_path)


@pytest.mark.parametrize("f_main, f_probe, message", [
    (grid(2e7, 1e11), None, "above 10 MHz"),
    (None, grid(2e7, 3e11), "above 10 MHz"),
    (grid(1e7, 7e9), None, "short of"),
    (grid(1e7, 5e10), None, "short of"),            # the impedances need 100 GHz
    (None, grid(1e7, 5e9), "short of"),
])
def test_grid_out_of_range_fails(tmp_path, f_main, f_probe, message):
    assert message in fails(write_all(tmp_path, f_main=f_main, f_probe=f_probe))


def test_frequency_not_increasing_fails(tmp_path):
    f = grid()
    f[50], f[51] = f[51], f[50]
    assert "increasing" in fails(write_all(tmp_path, f_main=f))


@pytest.mark.parametrize("y", Y4)
def test_gain_that_never_falls_3db_fails(tmp_path, y):
    # 2.9 dB down at 100 GHz, never 3
    assert "never falls 3 dB" in fails(write_all(tmp_path, gain={y: lambda f: 1 / (1 + 1j * f / 1.02e11)}))


@pytest.mark.parametrize("probe", ["dnode", "cnode"])
def test_node_that_never_falls_3db_fails(tmp_path, probe):
    assert "never falls 3 dB" in fails(write_all(tmp_path, **{probe: {-1.0: const(1)}}))


def test_no_gain_at_10_mhz_fails(tmp_path):
    assert "no gain" in fails(write_all(tmp_path, gain={-0.27: lambda f: 1e-12 * pole(10e9)(f)}))


def test_bad_argument_fails():
    p = subprocess.run([sys.executable, str(SCRIPT), "--bogus"], capture_output=True, text=True)
    assert p.returncode != 0 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1
