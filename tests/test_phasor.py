# ----------------------------------------------------------------------------------------------
# test_phasor.py: tests of the phasor and the ft and fn figures
# ----------------------------------------------------------------------------------------------
import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "measure" / "phasor.py"
sys.path.insert(0, str(ROOT / "measure"))
import phasor  # noqa: E402

from figures import parse_figures

F = 1e9
T = 1 / F
W = 2 * np.pi * F


def sine(t, amp, phase, f=F):
    return amp * np.sin(2 * np.pi * f * t + phase)


def uniform(periods=5, per_period=200, f=F):
    return np.arange(periods * per_period + 1) / (per_period * f)


# ---- the function ----------------------------------------------------------------

@pytest.mark.parametrize("amp, phase", [(0.3, 0.7), (0.05, -2.0), (1.2, math.pi)])
def test_sine_gives_its_amplitude_and_phase(amp, phase):
    t = uniform()
    c = phasor.phasor(t, sine(t, amp, phase), F, 2 * T, 5 * T)
    assert c == pytest.approx(amp * cmath.exp(1j * (phase - math.pi / 2)), abs=1e-9 * amp)
    assert abs(c) == pytest.approx(amp, rel=1e-9)


def test_cosine_is_real_and_dc_and_harmonics_drop_out():
    t = uniform()
    v = 0.25 + 0.4 * np.cos(W * t) + 0.1 * np.sin(2 * W * t + 0.3) + 0.05 * np.cos(3 * W * t)
    assert phasor.phasor(t, v, F, 1 * T, 4 * T) == pytest.approx(0.4 + 0j, abs=1e-9)


def test_uneven_samples_are_resampled():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 5 * T], rng.uniform(0, 5 * T, 3000)]))
    c = phasor.phasor(t, sine(t, 0.3, 0.7), F, 2 * T, 5 * T)
    assert c == pytest.approx(0.3 * cmath.exp(1j * (0.7 - math.pi / 2)), abs=1e-3)


def test_window_off_the_sample_grid():
    t = uniform(per_period=100)
    c = phasor.phasor(t, sine(t, 0.3, 0.7), F, 1.234 * T, 4.234 * T)
    assert c == pytest.approx(0.3 * cmath.exp(1j * (0.7 - math.pi / 2)), abs=1e-3)


@pytest.mark.parametrize("t0, t1", [(2 * T, 4.5 * T), (2 * T, 5 * T + 0.1 * T), (3 * T, 3 * T)])
def test_bad_window_fails(t0, t1):
    t = uniform()
    with pytest.raises(ValueError):
        phasor.phasor(t, sine(t, 0.3, 0.7), F, t0, t1)


def test_window_within_one_part_per_million_is_whole():
    t = uniform()
    phasor.phasor(t, sine(t, 0.3, 0.7), F, 2 * T, 5 * T * (1 - 1e-7))


# ---- the command line ------------------------------------------------------------

def write(path, t, vx, vod, header="time vx vod"):
    """Write a record the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    with open(path, "w") as f:
        f.write("".join(f" {n:<15s}" for n in header.split()) + "\n")
        for row in zip(t, vx, vod):
            f.write("".join(f"{v: .8e} " for v in row) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(*args):
    p = run(*args)
    assert p.returncode == 0, p.stderr
    return parse_figures(p.stdout)


def fails(*args):
    p = run(*args)
    assert p.returncode != 0
    assert p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1, p.stderr
    return p.stderr


def startup(t):
    """A disturbance over the first 1.5 periods, outside the last-3-period window."""
    return np.where(t < 1.5 * T, 0.05 * np.cos(0.37 * W * t), 0.0)


def write_ft(d, b0, p0, b1, p1):
    t = uniform()
    write(d / "ft_y0.dat", t, sine(t, 0.5, 0.0), sine(t, b0, p0) + startup(t))
    write(d / "ft_y1.dat", t, sine(t, 0.5, 0.0), sine(t, b1, p1) + startup(t))


@pytest.mark.parametrize("p0, p1", [(0.5, -0.3), (2.2, -0.3), (-1.0, 0.4)])
def test_ft(tmp_path, p0, p1):
    b0, b1 = 0.004, 0.16
    write_ft(tmp_path, b0, p0, b1, p1)
    got = figures("ft", "--dir", tmp_path)
    assert list(got) == ["ft_pct", "ft_db"]
    assert got["ft_pct"] == pytest.approx(100 * 0.8 * b0 / b1 * math.cos(p0 - p1), rel=1e-4)
    assert got["ft_db"] == pytest.approx(20 * math.log10(0.8 * b0 / b1), abs=1e-4)  # -38.06 dB


def test_ft_other_frequency(tmp_path):
    t = uniform(f=2e9)
    write(tmp_path / "ft_y0.dat", t, sine(t, 0.5, 0, 2e9), sine(t, 0.002, 0.1, 2e9) + sine(t, 0.01, 0, 4e9))
    write(tmp_path / "ft_y1.dat", t, sine(t, 0.5, 0, 2e9), sine(t, 0.16, 0.1, 2e9))
    got = figures("ft", "--dir", tmp_path, "--freq", 2e9)
    assert got["ft_pct"] == pytest.approx(100 * 0.8 * 0.002 / 0.16, rel=1e-4)


def write_fn(d, yp, yn, ax=0.3, px=0.4):
    """fn files with vx = ax sin(wt + px) and vod = b sin(wt + px + dp) for (b, dp) in yp, yn."""
    t = uniform()
    for name, (b, dp) in (("fn_yp.dat", yp), ("fn_yn.dat", yn)):
        write(d / name, t, sine(t, ax, px), sine(t, b, px + dp) + startup(t))


def inphase(b, dp):
    return b * math.cos(dp)


@pytest.mark.parametrize("yp, yn", [
    ((0.12, 0.3), (0.125, math.pi - 0.1)),     # Y = +0.8 the worse
    ((0.125, 0.1), (0.10, math.pi + 0.4)),     # Y = -0.8 the worse
])
def test_fn(tmp_path, yp, yn):
    write_fn(tmp_path, yp, yn)
    got = figures("fn", "--dir", tmp_path)
    assert list(got) == ["err_pct", "gain_yp", "gain_yn"]
    a_p, a_n = inphase(*yp), inphase(*yn)
    err_p, err_n = 100 * abs(a_p - 0.128) / 0.4, 100 * abs(a_n + 0.128) / 0.4
    assert err_p != pytest.approx(err_n, rel=0.2)
    assert got["err_pct"] == pytest.approx(max(err_p, err_n), rel=1e-4)
    assert got["gain_yp"] == pytest.approx(a_p / 0.128, rel=1e-5)
    assert got["gain_yn"] == pytest.approx(a_n / -0.128, rel=1e-5)


def test_fn_wrong_sign_is_a_large_error(tmp_path):
    write_fn(tmp_path, (0.128, 0.0), (0.128, 0.0))  # Y = -0.8 gives +0.128 V: sign lost
    got = figures("fn", "--dir", tmp_path)
    assert got["err_pct"] == pytest.approx(64.0, rel=1e-5)
    assert got["gain_yp"] == pytest.approx(1.0, rel=1e-5)
    assert got["gain_yn"] == pytest.approx(-1.0, rel=1e-5)


def test_fn_quadrature_output_is_no_gain(tmp_path):
    write_fn(tmp_path, (0.128, math.pi / 2), (0.128, -math.pi / 2), ax=0.7, px=-1.1)
    got = figures("fn", "--dir", tmp_path)
    assert abs(got["gain_yp"]) < 1e-5 and abs(got["gain_yn"]) < 1e-5
    assert got["err_pct"] == pytest.approx(32.0, rel=1e-5)


# ---- inputs that must fail -------------------------------------------------------

@pytest.mark.parametrize("bench, name", [("ft", "ft_y0.dat"), ("ft", "ft_y1.dat"),
                                         ("fn", "fn_yp.dat"), ("fn", "fn_yn.dat")])
def test_missing_file_fails(tmp_path, bench, name):
    write_ft(tmp_path, 0.004, 0.5, 0.16, 0.0)
    write_fn(tmp_path, (0.12, 0.0), (0.12, math.pi))
    figures(bench, "--dir", tmp_path)
    (tmp_path / name).unlink()
    fails(bench, "--dir", tmp_path)


@pytest.mark.parametrize("damage", [
    lambda t: t[:1] + ["4.1e-0x"] + t[2:],             # non-numeric token
    lambda t: t[:-1],                                  # one number short
    lambda t: t + ["0.0"],                             # one number too many
    lambda t: t[:2] + ["inf"],                         # not a finite number
])
def test_garbled_line_fails(tmp_path, damage):
    write_fn(tmp_path, (0.12, 0.0), (0.12, math.pi))
    path = tmp_path / "fn_yn.dat"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(damage(lines[500].split()))
    path.write_text("\n".join(lines) + "\n")
    fails("fn", "--dir", tmp_path)


@pytest.mark.parametrize("header", ["time vod vx", "time vx", "time vx vod vy", "t vx vod"])
def test_wrong_header_fails(tmp_path, header):
    write_ft(tmp_path, 0.004, 0.5, 0.16, 0.0)
    t = uniform()
    cols = header.split()
    data = [t] + [sine(t, 0.1, 0.0)] * (len(cols) - 1)
    with open(tmp_path / "ft_y0.dat", "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*data):
            f.write(" ".join(f"{v: .8e}" for v in row) + "\n")
    fails("ft", "--dir", tmp_path)


def test_short_record_fails(tmp_path):
    t = uniform(periods=3.9, per_period=200)
    t = t[t <= 3.9 * T]
    for name in ("ft_y0.dat", "ft_y1.dat"):
        write(tmp_path / name, t, sine(t, 0.5, 0.0), sine(t, 0.1, 0.0))
    fails("ft", "--dir", tmp_path)


@pytest.mark.parametrize("vx", [lambda t: 0 * t, lambda t: 0.4 + 0 * t])
def test_no_x_drive_fails(tmp_path, vx):
    t = uniform()
    write_fn(tmp_path, (0.12, 0.0), (0.12, math.pi))
    write(tmp_path / "fn_yp.dat", t, vx(t), sine(t, 0.12, 0.0))
    fails("fn", "--dir", tmp_path)


@pytest.mark.parametrize("args", [["ac"], ["ft", "--freq", "-1e9"], ["ft", "--freq", "x"], []])
def test_bad_arguments_fail(tmp_path, args):
    write_ft(tmp_path, 0.004, 0.5, 0.16, 0.0)
    fails(*args, "--dir", tmp_path)
