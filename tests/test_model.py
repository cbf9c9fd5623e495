# ----------------------------------------------------------------------------------------------
# test_model.py: known answers of the model
# ----------------------------------------------------------------------------------------------
# B. Gilbert, "A Precise Four-Quadrant Multiplier with Subnanosecond Response", IEEE JSSC 1968:
# section IV, Delta(X) peaks +-0.096 at X = -+0.577, zeros at 0, +-1; section III,
# gamma1 = gamma2 = 1.47 puts P at X = -0.19, gamma1 = 1/gamma2 = 1.47 leaves |Z(0)| = 0.19
# at Y = 0. Each check catches a factor of 2 or a swapped sign.
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'model'))
sys.path.insert(0, os.path.join(ROOT, 'measure'))

import blocks  # noqa: E402
import gilbert  # noqa: E402


# ---- section IV -------------------------------------------------------------------------

def test_delta_peaks_and_zeros():
    x = np.linspace(-1, 1, 200001)
    d = gilbert.delta(x)
    i_max, i_min = np.argmax(d), np.argmin(d)
    assert d[i_max] == pytest.approx(0.0962, abs=5e-4)
    assert x[i_max] == pytest.approx(-1 / math.sqrt(3), abs=1e-3)  # -0.577
    assert d[i_min] == pytest.approx(-0.0962, abs=5e-4)
    assert x[i_min] == pytest.approx(1 / math.sqrt(3), abs=1e-3)
    for z in (-1.0, 0.0, 1.0):
        assert gilbert.delta(z) == pytest.approx(0.0, abs=1e-15)


def test_delta_sign_and_factor():
    # X = 0.5: 0.5 (0.25 - 1) / 4 = -0.09375; a factor of 2 or a swapped sign misses
    assert gilbert.delta(0.5) == pytest.approx(-0.09375, rel=1e-12)


def test_loop_equation_matches_eq23_for_small_phi():
    """The exact loop (eq. 20) against Gilbert's small-signal D_R (eq. 23) at phi << kT/q."""
    vt, i_b, i_e, r = 0.02585, 1e-3, 1e-3, 0.5  # phi_B = 0.5 mV, phi_E at y = 1: 0.5 mV
    for xg in (0.2, 0.7886):  # Gilbert's x (X = -0.6, +0.577)
        xc = 1 - xg
        # pair A with only the diodes' resistance: D_R = -(phi_B / VT) Delta(X)
        a = gilbert.loop_share(xc, i_b, i_e, 1.0, vt, r, r, 0.0, 0.0)
        X = 2 * xg - 1
        want = -(i_b * r) / vt * gilbert.delta(X)
        assert (a - xg) == pytest.approx(want, rel=0.05)
        # only the quad's resistance, the pair carrying y I_E with y = 1: D_R = +(phi_E / VT) Delta
        a = gilbert.loop_share(xc, i_b, i_e, 1.0, vt, 0.0, 0.0, r, r)
        assert (a - xg) == pytest.approx(i_e * r / vt * gilbert.delta(X), rel=0.05)


def test_balanced_ohmic_terms_cancel():
    """phi_E = phi_B (section IV, point 4): no distortion."""
    for xc in (0.1, 0.35, 0.8):
        a = gilbert.loop_share(xc, 1.2e-3, 1.8e-3, 1.0, 0.026, 12.0, 12.0, 8.0, 8.0)
        assert a == pytest.approx(1 - xc, abs=1e-12)


# ---- section III --------------------------------------------------------------------------

def test_eq9_and_da():
    assert gilbert.quad_fraction(0.5, 1.47) == pytest.approx(1.47 / 2.47, rel=1e-12)
    x = np.linspace(0.01, 0.99, 99)
    assert np.allclose(gilbert.quad_fraction(x, 1.3), x + gilbert.d_a(x, 1.3))
    # D_A peaks near 0.25 (1 - gamma) for gamma near 1 (eq. 11)
    assert np.max(np.abs(gilbert.d_a(x, 1.01))) == pytest.approx(0.0025, rel=0.02)


def test_common_point_at_gamma_147():
    """gamma1 = gamma2 = 1.47: every curve passes through X = -0.19, Z = 0."""
    px, pz = gilbert.common_point(1.47, 1.47)
    assert px == pytest.approx(-0.19, abs=0.002)
    assert pz == pytest.approx(0.0, abs=1e-12)
    # the same point from the transfer curves themselves: where Z no longer depends on Y
    X = np.linspace(-1, 1, 400001)
    spread = np.abs(gilbert.z_gilbert(X, 0.8, 1.47, 1.47) - gilbert.z_gilbert(X, -0.8, 1.47, 1.47))
    assert X[np.argmin(spread)] == pytest.approx(-0.19, abs=0.002)


def test_residue_at_gamma_147_and_inverse():
    """gamma1 = 1/gamma2 = 1.47: |Z(0)| = 0.19 at Y = 0, its sign by loop; eq. 18's P agrees."""
    # P's Z is the paper's output sign, the opposite of z_gilbert's
    z0 = gilbert.z_gilbert(0.0, 0.0, 1.47, 1 / 1.47)
    assert z0 == pytest.approx(0.19, abs=0.002)
    assert gilbert.z_gilbert(0.0, 0.0, 1 / 1.47, 1.47) == pytest.approx(-0.19, abs=0.002)
    px, pz = gilbert.common_point(1.47, 1 / 1.47)
    assert px == pytest.approx(0.0, abs=1e-12)
    assert pz == pytest.approx(-z0, abs=1e-12)
    for y in (-0.8, 0.3, 0.9):  # every curve passes through P
        assert gilbert.z_gilbert(px, y, 1.47, 1 / 1.47) == pytest.approx(-pz, abs=1e-12)


def test_ideal_quad_is_xy():
    X, Y = np.meshgrid(np.linspace(-1, 1, 9), np.linspace(-1, 1, 9))
    assert np.allclose(gilbert.z_gilbert(X, Y), X * Y, atol=1e-14)


# ---- converters, balance and the unit fit ----------------------------------------------------

def test_converter_fit_recovers_pair():
    u = np.linspace(-0.95, 0.95, 77)
    v = gilbert.converter_volts(u, 1e-3, 0.0264, 0.695)
    p0, p1, p2, res = blocks.fit_converter(v, u)
    assert (p0, p1, p2) == pytest.approx((1e-3, 0.0264, 0.695), rel=1e-9)
    assert res < 1e-12
    assert gilbert.converter_split(gilbert.converter_volts(0.4, p0, p1, p2), p0, p1, p2) == pytest.approx(0.4)


def test_balance_gamma():
    xc = np.linspace(0.3, 0.7, 81)
    g = 1.5
    a = 1 - gilbert.quad_fraction(1 - xc, g)  # PASQ's frame: a/(1-a) = g (1-x)/x ... inverted
    # the dp-based device's share crosses 1/2 at x_c = g / (1 + g)
    share = 1 / (1 + (xc / (1 - xc)) / g)
    assert blocks.balance_gamma(xc, 2 * share - 1) == pytest.approx(g, rel=1e-3)
    assert blocks.balance_gamma(xc, 1 - 2 * share) == pytest.approx(g, rel=1e-3)  # either sign
    with pytest.raises(blocks.RunError):
        blocks.balance_gamma(xc, np.ones_like(xc))
    assert a.shape == xc.shape


def test_unit_fit():
    ic = np.linspace(10e-6, 1e-3, 100)
    ib = ic / 800
    vbe = 0.0264 * np.log(ic / 1e-17) + 25.0 * (ic + ib)
    nvt, i_s, r, beta = blocks.fit_unit(vbe, ic, ib)
    assert nvt == pytest.approx(0.0264, rel=1e-9)
    assert i_s == pytest.approx(1e-17, rel=1e-6)
    assert r == pytest.approx(25.0, rel=1e-6)
    assert beta == pytest.approx(800, rel=1e-9)


# ---- the cell and its parameter file ---------------------------------------------------------

def ideal_params():
    p = dict(temp_c=27, vdd=3.3, vxfs=0.7, vyfs=0.52, nvt=0.0264, beta=1e9, r_unit=0.0, is_unit=1e-17,
             x_p0=0.0, x_p1=0.0264, x_p2=0.695, y_p0=0.0, y_p1=0.0264, y_p2=0.54,
             i_tx=2.4e-3, i_ty=1.8e-3, i_to=0.25e-3, i_blx=0.0, i_bly=0.0, gamma1=1.0, gamma2=1.0,
             n_d1=12, n_d2=12, n_q1=18, n_q2=18, n_q3=18, n_q4=18, n_f=8,
             r_cm=171.0, r_l=74.6, r_o=0.0, r_load=1e12)
    return p


def test_cell_output_is_product_of_converters():
    """Matched, no ohmic terms: I_cn - I_cp = 2 I_Y u_x u_y exactly, with the sign of X Y."""
    p = ideal_params()
    c = gilbert.Cell(p)
    for vx, vy in ((0.3, 0.2), (-0.5, 0.4), (0.2, -0.3)):
        ux = gilbert.converter_split(vx, 0, p['x_p1'], p['x_p2'])
        uy = gilbert.converter_split(vy, 0, p['y_p1'], p['y_p2'])
        i_cp, i_cn = c.currents(vx, vy)
        assert (i_cn - i_cp) == pytest.approx(2 * p['i_ty'] * ux * uy, rel=1e-6)
        assert np.sign(c.vod(vx, vy)) == np.sign(vx * vy)


def test_cell_sees_gamma():
    """A diode short of units (gamma 1.5 on both loops) bows the curves: Z at X = 0 tracks Y."""
    p = ideal_params()
    p.update(gamma1=1.5, gamma2=1.5)
    c = gilbert.Cell(p)
    assert abs(c.z(0.0, 0.8)) > 0.05
    assert c.z(0.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_params_file(tmp_path):
    f = tmp_path / 'params.json'
    f.write_text(json.dumps(ideal_params()))
    assert gilbert.load_params(str(f))['gamma1'] == 1.0
    with pytest.raises(ValueError):
        gilbert.load_params(str(tmp_path / 'missing.json'))
    f.write_text('{"nvt": 0.026,')
    with pytest.raises(ValueError):
        gilbert.load_params(str(f))
    p = ideal_params()
    del p['gamma2']
    f.write_text(json.dumps(p))
    with pytest.raises(ValueError):
        gilbert.load_params(str(f))
    p = ideal_params()
    p['r_l'] = 'seventy'
    f.write_text(json.dumps(p))
    with pytest.raises(ValueError):
        gilbert.load_params(str(f))


def test_bandwidth_single_pole():
    assert gilbert.bandwidth([10e9]) == pytest.approx(10e9, rel=1e-6)
    assert gilbert.bandwidth([10e9, 10e9]) == pytest.approx(10e9 * math.sqrt(math.sqrt(2) - 1), rel=1e-5)


# ---- section III and IV through the cell itself (Cell, loop_share), not only z_gilbert ------

def quad_z(c, p, ux, uy):
    """The quad's normalized output (I_cn - I_cp) / (2 I_Y) at the converters' splits ux, uy."""
    vx = gilbert.converter_volts(ux, p['x_p0'], p['x_p1'], p['x_p2'])
    vy = gilbert.converter_volts(uy, p['y_p0'], p['y_p1'], p['y_p2'])
    i_cp, i_cn = c.currents(vx, vy)
    return (i_cn - i_cp) / (2 * p['i_ty'])


def test_cell_residue_at_gamma_147_and_inverse():
    """Section III through the cell: gamma1 = 1/gamma2 = 1.47 leaves |Z(0)| = 0.19 at Y = 0."""
    p = ideal_params()
    p.update(gamma1=1.47, gamma2=1 / 1.47)
    z0 = quad_z(gilbert.Cell(p), p, 0.0, 0.0)
    assert abs(z0) == pytest.approx(0.19, abs=0.002)
    p.update(gamma1=1 / 1.47, gamma2=1.47)
    assert quad_z(gilbert.Cell(p), p, 0.0, 0.0) == pytest.approx(-z0, abs=1e-9)
    assert z0 == pytest.approx(-0.19, abs=0.002)


def test_cell_common_point_at_gamma_147():
    """Section III, eq. 18 through the cell: P at u_x = +0.19 (inverted diodes, x_c = 1 - x)."""
    p = ideal_params()
    p.update(gamma1=1.47, gamma2=1.47)
    c = gilbert.Cell(p)
    ux = np.linspace(-0.5, 0.5, 2001)
    spread = [abs(quad_z(c, p, u, 0.8) - quad_z(c, p, u, -0.8)) for u in ux]
    assert ux[int(np.argmin(spread))] == pytest.approx(0.19, abs=0.002)


@pytest.mark.parametrize("ux", [-0.577, -0.2, 0.3, 0.577])
def test_cell_diode_wiring_gives_eq23(ux):
    """Section IV, eq. 23 through the cell: diode wiring bends Z by -2 (phi_B/VT) Delta."""
    # phi_E = 0, phi_B = I_B r = 0.5 mV: +0.192 phi_B / VT at u_x = +0.577, zero at 0
    p = ideal_params()
    r = 0.5e-3 / p['i_tx']
    c = gilbert.Cell(p, {'d1': r, 'd2': r})
    got = quad_z(c, p, ux, 0.5) / 0.5 - ux
    want = -2 * (0.5e-3 / p['nvt']) * gilbert.delta(ux)
    assert got == pytest.approx(want, rel=0.05)
    assert quad_z(gilbert.Cell(p), p, ux, 0.5) / 0.5 == pytest.approx(ux, abs=1e-7)


def test_cell_quad_wiring_unbalanced_pair_gives_offset():
    """Extra emitter wiring in q1 shifts pair A's current to q2: a positive offset."""
    p = ideal_params()
    dr = 0.2
    z = quad_z(gilbert.Cell(p, {'q1': dr}), p, 0.0, 0.0)
    want = p['i_ty'] * dr / (8 * p['nvt'])  # I_cn - I_cp = I_E^2 dr / (4 VT), over 2 I_E
    assert z == pytest.approx(want, rel=0.05)
    assert quad_z(gilbert.Cell(p, {'q2': dr}), p, 0.0, 0.0) == pytest.approx(-z, rel=1e-6)


# ---- the drawn core's wiring file --------------------------------------------------------------

def wiring_file(tmp_path, **over):
    dev = {k: {'re_ohm': 0.1, 'rb_ohm': 2.0} for k in ('q1', 'q2', 'q3', 'q4', 'd1', 'd2')}
    dev.update(over)
    f = tmp_path / 'pasq_core.wiring.json'
    f.write_text(json.dumps({'generator': 'layout/core.py', 'devices': dev}))
    return str(f)


def test_wiring_file_emitter_referred():
    """A quad device's base wiring counts divided by beta + 1, a diode's whole."""
    import tempfile
    from pathlib import Path
    with tempfile.TemporaryDirectory() as d:
        w = gilbert.load_wiring(wiring_file(Path(d), d1={'re_ohm': 0.3, 'rb_ohm': 0.5}), 99.0)
    assert w['q1'] == pytest.approx(0.1 + 2.0 / 100, rel=1e-12)
    assert w['d1'] == pytest.approx(0.8, rel=1e-12)
    assert w['d2'] == pytest.approx(2.1, rel=1e-12)


@pytest.mark.parametrize("damage", [
    lambda f: os.remove(f),                                               # missing
    lambda f: open(f, 'w').write('{"devices": {"q1": '),                  # garbled
    lambda f: open(f, 'w').write('[1, 2]'),                               # not a table
])
def test_wiring_file_missing_or_garbled_fails(tmp_path, damage):
    f = wiring_file(tmp_path)
    damage(f)
    with pytest.raises(ValueError):
        gilbert.load_wiring(f, 100.0)


@pytest.mark.parametrize("bad", [{'re_ohm': -0.1, 'rb_ohm': 1.0}, {'re_ohm': 0.1},
                                 {'re_ohm': 'low', 'rb_ohm': 1.0}, {'re_ohm': float('nan'), 'rb_ohm': 1.0}])
def test_wiring_file_bad_device_fails(tmp_path, bad):
    with pytest.raises(ValueError):
        gilbert.load_wiring(wiring_file(tmp_path, q3=bad), 100.0)


def test_wiring_file_device_missing_fails(tmp_path):
    f = tmp_path / 'w.json'
    f.write_text(json.dumps({'devices': {k: {'re_ohm': 0.1, 'rb_ohm': 1.0} for k in ('q1', 'q2', 'q3', 'q4', 'd1')}}))
    with pytest.raises(ValueError):
        gilbert.load_wiring(str(f), 100.0)


# ---- the netlist reader on a schematic (--schematic) -----------------------------------------

SCHEMATIC = """.subckt inner a b gnd
xr1 a m gnd rppd w=2u l=4u b=0
xq1 a m b gnd npn13G2 Nx=1
c1 m gnd 1f
.ends inner
.subckt top p q gnd
xi p q gnd inner
xj q p gnd inner
.ends top
"""


def test_schematic_cell_is_flattened(tmp_path):
    f = tmp_path / 'cells.spice'
    f.write_text(SCHEMATIC)
    c = blocks.cell(blocks.read_cells(str(f)), 'top')
    assert blocks.hbt_units(c) == {('p', 'xi_m', 'q'): 1, ('q', 'xj_m', 'p'): 1}
    assert [t[1:3] for t in blocks.elements(c, 'rppd', 'p')] == [['p', 'xi_m']]
    assert blocks.net_capacitance(c, 'xj_m') == pytest.approx(1e-15)
