# ----------------------------------------------------------------------------------------------
# test_noise.py: tests of the noise figures on synthetic files
# ----------------------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from figures import parse_figures, run_script, script_fails, script_figures

from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "measure" / "noise.py"
BW = 8e9 - 10e6                     # the band, Hz
F0, F1 = 10e6, 10e9                 # the bench's sweep
TAGS = {"p1": 1.0, "m1": -1.0, "0": 0.0}

# The drawn core as extraction writes it: flat, renumbered, nets named.
CELLS = """* cells
.subckt pasq_core xp xn yp yn ex ey1 ey2 cp cn vcc gnd
X0 e2 ex gnd rppd l=4.06u w=4u b=0
X3 xx_b2 xn gnd rppd l=2.04u w=2u b=0
X4 e1 e2 cap_cmim l=4.55u w=4.55u
X5 cp dp qa gnd npn13g2 nx=1
X6 vcc vcc dn gnd npn13g2 nx=1
X7 qa yp ey1 gnd npn13g2 nx=1
Rfloat0 net_1 0 1e15
.ends pasq_core
.subckt pasq_out cp cn outp outn eo1 eo2 vcc gnd
xrlp1 vl cp gnd rppd w=2u l=4.35u b=0
.ends pasq_out
"""


def grid(f0=F0, f1=F1, per_decade=40):
    """The ngspice `dec` grid: per_decade points a decade from f0, f1 included."""
    n = round(per_decade * math.log10(f1 / f0))
    return f0 * 10 ** (np.arange(n + 1) / per_decade)


def write_spectra(d, onoise=None, gain=None, f=None, tags=TAGS, header="frequency y onoise inoise"):
    """noise.dat from onoise[tag](f) and gain[tag](f); inoise = onoise / gain."""
    # default: flat 10 nV/sqrt(Hz), gain 0.25 at Y = +-1; 4 nV/sqrt(Hz), gain 1e-3 at Y = 0
    f = grid() if f is None else f
    onoise = {"p1": lambda x: np.full(x.shape, 10e-9), "m1": lambda x: np.full(x.shape, 10e-9),
              "0": lambda x: np.full(x.shape, 4e-9), **(onoise or {})}
    gain = {"p1": lambda x: np.full(x.shape, 0.25), "m1": lambda x: np.full(x.shape, 0.25),
            "0": lambda x: np.full(x.shape, 1e-3), **(gain or {})}
    with open(d / "noise.dat", "w") as fh:
        for tag in tags:
            y = TAGS.get(tag, tag)
            on = onoise.get(tag, onoise["p1"])(f)
            fh.write("".join(f" {c:<22s}" for c in header.split()) + "\n")
            for row in np.column_stack([f, np.full(f.shape, y), on, on / gain.get(tag, gain["p1"])(f)]):
                fh.write("".join(f" {v:.15e}" for v in row) + " \n")
    return d


def sweep_total(tag="p1"):
    """ngspice's onoise_total over the whole sweep for the default flat densities."""
    return (10e-9 if tag != "0" else 4e-9) * math.sqrt(F1 - F0)


# Output-noise power fractions of the listing below: built-in xsource 9 %, quad 16 %; the OSDI
# devices share the other 75 % as their X-referred integrals squared, 2 : 1 (R_L : R_B).
def listing(total, osdi_onoise_scale=3.0):
    """A noise2 listing with onoise_total = total, OSDI output entries wrong as ngspice 45's."""
    xs = {"rxp": 0.3 * total / 0.25,
          "q.xdut.xcore.x5.qnpn13g2": 0.4 * total / 0.25,
          "n.xdut.xout.xrlp1.nr1": math.sqrt(0.5) * total / 0.25,
          "n.xdut.xcore.x3.nr1": math.sqrt(0.25) * total / 0.25}
    on = {"rxp": 0.3 * total, "q.xdut.xcore.x5.qnpn13g2": 0.4 * total,
          "n.xdut.xout.xrlp1.nr1": osdi_onoise_scale * total,
          "n.xdut.xcore.x3.nr1": osdi_onoise_scale * total}
    lines = [f"inoise_total = {math.sqrt(sum(v * v for v in xs.values())):.15e}"]
    parts = {"rxp": ["_thermal", "_1overf"], "q.xdut.xcore.x5.qnpn13g2": ["_ic", "_rbi"],
             "n.xdut.xout.xrlp1.nr1": ["_body thermal noise", "_body 1/f noise"],
             "n.xdut.xcore.x3.nr1": ["_body thermal noise", "_end 1 resistance thermal noise"]}
    for kind, values in (("inoise_total_", xs), ("onoise_total_", on)):
        for name, v in values.items():
            lines.append(f"{kind}{name} = {v:.15e}")
            lines += [f"{kind}{name}{p} = {v / math.sqrt(2):.15e}" for p in parts[name]]
    lines.append(f"onoise_total = {total:.15e}")
    return "\n".join(lines) + "\n"


def write_all(d, cells=CELLS, totals=None, **spectra):
    write_spectra(d, **spectra)
    (d / "cells.spice").write_text(cells)
    for tag in ("p1", "m1", "0"):
        text = (totals or {}).get(tag, listing(sweep_total(tag)))
        (d / f"noise_{tag}.txt").write_text(text)
    return d


def figures(d):
    return script_figures(SCRIPT, ["--dir", str(d)])


def fails(d, env=None):
    return script_fails(SCRIPT, ["--dir", str(d)] if d else [], env)


# ---- figures with known answers ---------------------------------------------------

def test_flat_density_integrates_to_density_times_sqrt_bandwidth(tmp_path):
    got = figures(write_all(tmp_path))
    assert got["onoise_uv_p1"] == pytest.approx(10e-9 * math.sqrt(BW) * 1e6, rel=1e-5)
    assert got["onoise_uv_p1"] == pytest.approx(893.87, rel=1e-5)      # 10 nV x sqrt(7.99 GHz)
    assert got["onoise_uv_m1"] == pytest.approx(893.87, rel=1e-5)
    assert got["onoise_uv_0"] == pytest.approx(4e-9 * math.sqrt(BW) * 1e6, rel=1e-5)
    assert got["onoise_1g_nv_p1"] == pytest.approx(10.0, rel=1e-5)
    assert got["onoise_1g_nv_0"] == pytest.approx(4.0, rel=1e-5)
    # X-referred: over the gain 0.25
    assert got["xnoise_1g_nv_p1"] == pytest.approx(40.0, rel=1e-5)
    assert got["xnoise_uv_m1"] == pytest.approx(4 * 893.87, rel=1e-5)
    # Y = 0 through the Y = +1 gain (0.25), not its own feedthrough gain (1e-3)
    assert got["xnoise_1g_nv_0"] == pytest.approx(16.0, rel=1e-5)
    assert got["xnoise_uv_0"] == pytest.approx(4 * 4e-9 * math.sqrt(BW) * 1e6, rel=1e-5)
    # 141.42 mV rms over 894 uV rms
    assert got["snr_fs_db_p1"] == pytest.approx(20 * math.log10(0.2 / math.sqrt(2) / 893.868e-6), abs=1e-3)
    assert got["snr_fs_db_p1"] == pytest.approx(43.98, abs=0.01)


def test_one_over_f_power_integrates_to_its_log(tmp_path):
    # density a / sqrt(f): power a^2 / f integrates to a^2 ln(8 GHz / 10 MHz); the trapezoid on
    # 40 points a decade is 0.12 % high
    a = 1e-4
    dens = {t: (lambda x: a / np.sqrt(x)) for t in ("p1", "m1")}
    tot = a * math.sqrt(math.log(F1 / F0))
    totals = {t: listing(tot) for t in ("p1", "m1")}
    got = figures(write_all(tmp_path, onoise=dens, totals=totals))
    assert got["onoise_uv_p1"] == pytest.approx(a * math.sqrt(math.log(800)) * 1e6, rel=2e-3)
    assert got["onoise_1g_nv_m1"] == pytest.approx(a / math.sqrt(1e9) * 1e9, rel=1e-5)


def test_spot_density_between_grid_points(tmp_path):
    # a grid of 7 points a decade from 9 MHz has no point at 1 GHz; a power law is
    # interpolated exactly
    f = grid(9e6, F1, per_decade=7)
    dens = {t: (lambda x: 1e-8 * (x / 1e9) ** 0.3) for t in TAGS}
    tot = {t: math.sqrt(np.sum(np.diff(f) * ((1e-8 * (f[1:] / 1e9) ** 0.3) ** 2
                                               + (1e-8 * (f[:-1] / 1e9) ** 0.3) ** 2) / 2))
           for t in TAGS}
    got = figures(write_all(tmp_path, onoise=dens, f=f, totals={t: listing(tot[t]) for t in TAGS}))
    assert np.abs(np.log10(f / 1e9)).min() > 0.01
    assert got["onoise_1g_nv_p1"] == pytest.approx(10.0, rel=1e-5)
    assert got["xnoise_1g_nv_p1"] == pytest.approx(40.0, rel=1e-5)


def test_x_referred_follows_the_gain_at_each_frequency(tmp_path):
    # gain falling as one pole at 4 GHz, flat 10 nV output: X-referred power 1 + (f/4G)^2
    pole = {t: (lambda x: 0.25 / np.sqrt(1 + (x / 4e9) ** 2)) for t in ("p1", "m1")}
    got = figures(write_all(tmp_path, gain=pole))
    want = 40e-9 * math.sqrt(BW + (8e9 ** 3 - 10e6 ** 3) / (3 * 16e18))
    assert got["xnoise_uv_p1"] == pytest.approx(want * 1e6, rel=2e-3)
    assert got["xnoise_1g_nv_p1"] == pytest.approx(40 * math.sqrt(1 + 1 / 16), rel=1e-5)
    assert got["xnoise_1g_nv_0"] == pytest.approx(16 * math.sqrt(1 + 1 / 16), rel=1e-5)


def test_shares_by_block(tmp_path):
    got = figures(write_all(tmp_path))
    for tag in ("p1", "0"):
        assert got[f"share_pct_xsource_{tag}"] == pytest.approx(9.0, abs=0.01)
        assert got[f"share_pct_quad_{tag}"] == pytest.approx(16.0, abs=0.01)
        assert got[f"share_pct_r_l_{tag}"] == pytest.approx(50.0, abs=0.01)
        assert got[f"share_pct_r_b_{tag}"] == pytest.approx(25.0, abs=0.01)
        assert got[f"share_pct_diodes_{tag}"] == 0.0
        assert sum(v for k, v in got.items() if k.startswith("share_pct_") and k.endswith("_" + tag)) \
            == pytest.approx(100.0, abs=0.05)
    assert not any(k.endswith("_m1") and k.startswith("share") for k in got)


def test_schematic_core_names(tmp_path):
    # the schematic core keeps its hierarchy: xq.xd* diodes, xx.xrb* R_B
    text = listing(sweep_total()).replace("q.xdut.xcore.x5.qnpn13g2", "q.xdut.xcore.xq.xd1a.qnpn13g2")
    text = text.replace("n.xdut.xcore.x3.nr1", "n.xdut.xcore.xx.xrb1.nr1")
    got = figures(write_all(tmp_path, totals={"p1": text}))
    assert got["share_pct_diodes_p1"] == pytest.approx(16.0, abs=0.01)
    assert got["share_pct_r_b_p1"] == pytest.approx(25.0, abs=0.01)
    assert got["share_pct_quad_p1"] == 0.0


def test_reads_signoff_dir(tmp_path):
    write_all(tmp_path)
    p = run_script(SCRIPT, [], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert parse_figures(p.stdout)["onoise_1g_nv_p1"] == pytest.approx(10.0)


# ---- inputs that must fail ----------------------------------------------------------

@pytest.mark.parametrize("name", ["noise.dat", "noise_p1.txt", "noise_0.txt", "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    assert name in fails(tmp_path)


def test_empty_spectra_fail(tmp_path):
    write_all(tmp_path)
    (tmp_path / "noise.dat").write_text("")
    assert "no header" in fails(tmp_path)


def test_no_directory_fails(tmp_path):
    fails(None, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    fails(tmp_path / "none")


@pytest.mark.parametrize("tag", list(TAGS))
def test_missing_y_fails(tmp_path, tag):
    write_all(tmp_path, tags=[t for t in TAGS if t != tag])
    assert "no block at Y" in fails(tmp_path)


def test_repeated_y_fails(tmp_path):
    assert "two blocks" in fails(write_all(tmp_path, tags=["p1", "m1", "0", "m1"]))


def test_unknown_y_fails(tmp_path):
    assert "not +1, -1 or 0" in fails(write_all(tmp_path, tags=["p1", "m1", "0", 0.5]))


def test_wrong_header_fails(tmp_path):
    assert "header" in fails(write_all(tmp_path, header="frequency y inoise onoise"))


@pytest.mark.parametrize("damage", [
    lambda t: t[:2] + ["5.1e-0x"] + t[3:],
    lambda t: t[:-1],
    lambda t: t + ["1.0"],
    lambda t: t[:2] + ["nan"] + t[3:],
])
def test_garbled_row_fails(tmp_path, damage):
    write_all(tmp_path)
    path = tmp_path / "noise.dat"
    lines = path.read_text().splitlines()
    lines[50] = " ".join(damage(lines[50].split()))
    path.write_text("\n".join(lines) + "\n")
    assert "garbled" in fails(tmp_path)


@pytest.mark.parametrize("f, message", [
    (grid(2e7, F1), "does not hold"),
    (grid(F0, 7.9e9), "does not hold"),
])
def test_sweep_out_of_range_fails(tmp_path, f, message):
    assert message in fails(write_all(tmp_path, f=f))


def test_negative_density_fails(tmp_path):
    dens = {"0": lambda x: np.where(x > 1e9, -1e-9, 4e-9)}
    assert "negative noise density" in fails(write_all(tmp_path, onoise=dens))


def test_zero_density_at_full_scale_fails(tmp_path):
    assert "of zero" in fails(write_all(tmp_path, onoise={"m1": lambda x: np.zeros(x.shape)}))


def test_negative_noise_integral_fails(tmp_path):
    # the kit's trap: a device whose noise is negative
    text = listing(sweep_total()) + "inoise_total_n.xdut.xtails.xm0.nsg13_hv_nmos_idid = -1.0e-06\n"
    assert "negative noise integral" in fails(write_all(tmp_path, totals={"p1": text}))


@pytest.mark.parametrize("line", ["onoise_total_rxp 3.0e-05", "onoise_total_rxp = 3.0e-0x",
                                  "onoise_total_rxp = inf"])
def test_garbled_listing_fails(tmp_path, line):
    text = listing(sweep_total()) + line + "\n"
    assert "garbled" in fails(write_all(tmp_path, totals={"0": text}))


@pytest.mark.parametrize("total", ["onoise_total", "inoise_total"])
def test_listing_without_total_fails(tmp_path, total):
    text = "\n".join(l for l in listing(sweep_total()).splitlines() if not l.startswith(total + " "))
    assert f"no {total}" in fails(write_all(tmp_path, totals={"p1": text}))


def test_parts_that_do_not_add_up_fail(tmp_path):
    text = listing(sweep_total()).replace("inoise_total_rxp = ", "inoise_total_rxp = 1")
    assert "add up" in fails(write_all(tmp_path, totals={"p1": text}))


def test_builtin_parts_over_the_total_fail(tmp_path):
    # the built-in devices' output integrals may not exceed onoise_total
    total = sweep_total()
    text = listing(total).replace(f"onoise_total_rxp = {0.3 * total:.15e}", f"onoise_total_rxp = {2 * total:.15e}")
    assert "more than onoise_total" in fails(write_all(tmp_path, totals={"p1": text}))


def test_total_off_the_spectrum_by_a_factor_2_fails(tmp_path):
    assert "integrates to" in fails(write_all(tmp_path, totals={"p1": listing(2 * sweep_total())}))


def test_core_device_in_no_block_fails(tmp_path):
    cells = CELLS.replace("X5 cp dp qa gnd npn13g2", "X5 n1 n2 n3 gnd npn13g2")
    assert "fits no block" in fails(write_all(tmp_path, cells=cells))


def test_cells_without_the_core_fail(tmp_path):
    assert "pasq_core" in fails(write_all(tmp_path, cells="* nothing\n"))


def test_extracted_output_stage_by_nets(tmp_path):
    # the extraction numbers pasq_out's devices: its R_L strip is X0, classed by its nets
    cells = CELLS.replace("xrlp1 vl cp gnd rppd w=2u l=4.35u b=0", "X0 cp vl gnd rppd l=4.35u w=2u b=0")
    text = listing(sweep_total()).replace("n.xdut.xout.xrlp1.nr1", "n.xdut.xout.x0.nr1")
    got = figures(write_all(tmp_path, cells=cells, totals={"p1": text}))
    assert got["share_pct_r_l_p1"] == pytest.approx(50.0, abs=0.01)
    assert got["share_pct_other_p1"] == 0.0


@pytest.mark.parametrize("line, block", [
    ("X0 vl vcc gnd rppd l=6.3u w=10u b=0", "r_cm"),
    ("X0 vl fc gnd rppd l=7.45u w=2u b=0", "r_f"),
    ("X0 cn vl gnd rppd l=4.35u w=2u b=0", "r_l"),
    ("X0 eo1 outp gnd rsil l=4u w=1u b=0", "r_o"),
    ("X0 fc cn eo2 gnd npn13g2 nx=1", "followers"),
    ("X0 vcc vcc fc gnd npn13g2 nx=1", "level_shift")])
def test_output_stage_blocks(tmp_path, line, block):
    cells = CELLS.replace("xrlp1 vl cp gnd rppd w=2u l=4.35u b=0", line)
    text = listing(sweep_total()).replace("n.xdut.xout.xrlp1.nr1", "n.xdut.xout.x0.nr1")
    got = figures(write_all(tmp_path, cells=cells, totals={"p1": text}))
    assert got[f"share_pct_{block}_p1"] == pytest.approx(50.0, abs=0.01)


def test_output_stage_device_in_no_block_fails(tmp_path):
    cells = CELLS.replace("xrlp1 vl cp gnd rppd w=2u l=4.35u b=0", "X0 n1 n2 gnd rppd l=4u w=2u b=0")
    text = listing(sweep_total()).replace("n.xdut.xout.xrlp1.nr1", "n.xdut.xout.x0.nr1")
    assert "fits no block" in fails(write_all(tmp_path, cells=cells, totals={"p1": text}))
