#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# run.py: the model bench, Gilbert's parameters fitted at one corner
# ----------------------------------------------------------------------------------------------
import json
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, 'measure'))
sys.path.insert(0, HERE)

import blocks  # noqa: E402
import gilbert  # noqa: E402
from blocks import RunError  # noqa: E402

FS_V = 0.4
# the core's wiring resistances, which extraction leaves out (each unit lands on one node)
WIRING = os.path.join(ROOT, 'build', 'gds', 'pasq_core.wiring.json')


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RunError(f"{name} is not set (the model runs as signoff's command bench)")
    return v


# ---- block runs ------------------------------------------------------------------------------

def run_unit(r):
    text = r.run('unit', blocks.UNIT)
    _, d = r.data('gummel.dat')
    if d.shape != (100, 4):
        raise RunError(f"gummel.dat: {d.shape[0]} rows of {d.shape[1]}, expected 100 of 4")
    vbe, ic, ib = d[:, 1], d[:, 2], d[:, 3]
    nvt, i_s, r_ohm, beta = blocks.fit_unit(vbe, ic, ib)
    caps = blocks.echoed(text, [f"{k}_{i}" for k in ('cb', 'cc', 'ccs') for i in ('100u', '2u')])
    return dict(nvt=nvt, is_unit=i_s, r_unit=r_ohm, beta=beta), caps


def run_passives(r, cells, vdd):
    core, out = blocks.cell(cells, 'pasq_core'), blocks.cell(cells, 'pasq_out')
    # name: (cell, model, net a, net b, DC volts across); b None: the element touching a
    groups = {
        'rx1': (core, 'rppd', 'e1', 'ex', 0.3), 'rx2': (core, 'rppd', 'e2', 'ex', 0.3),
        'ry1': (core, 'rppd', 'ey1', None, 0.2), 'ry2': (core, 'rppd', 'ey2', None, 0.2),
        'blx': (core, 'rhigh', 'dp', 'gnd', vdd - 0.8), 'bly': (core, 'rhigh', 'qa', 'gnd', vdd - 1.58),
        'rcm': (out, 'rppd', 'vcc', 'vl', 0.6), 'rl': (out, 'rppd', 'vl', 'cp', 0.13),
        'ro': (out, 'rsil', 'eo1', 'outp', 0.02), 'rb': (core, 'rppd', 'xp', None, 0.01),
    }
    lines, names = [], []
    for g, (c, model, a, b, volts) in groups.items():
        els = blocks.elements(c, model, a, b)
        if not els:
            raise RunError(f"netlist: no {model} at {a}" + (f"-{b}" if b else ""))
        for k, t in enumerate(els):
            nodes = t[1:4]
            other = nodes[1] if nodes[0] == a else nodes[0]
            m = {a: f"{g}_a", other: "0", nodes[2]: "0"}
            lines.append(" ".join([f"x{g}{k}"] + [m[n] for n in nodes] + t[4:]))
        ac = ' ac 1' if g == 'rl' else ''
        lines.append(f"v{g} {g}_a 0 dc {volts}{ac}")
        names.append((g, volts))
    cz = blocks.elements(core, 'cap_cmim', 'e1', 'e2')
    if len(cz) != 1:
        raise RunError(f"netlist: {len(cz)} cap_cmim between e1 and e2, need one (C_Z)")
    lines.append(" ".join(["xcz", "cz_a", "0"] + cz[0][3:]))
    lines.append("vcz cz_a 0 dc 0 ac 1")
    ctl = [".control", "op"]
    for g, volts in names:
        ctl.append(f"let {g} = {volts} / -i(v{g})")
        ctl.append(f'echo "{g} = $&{g}"')
    ctl += ["ac lin 1 1g 1g", "let cz = imag(-i(vcz)) / (2 * pi * 1e9)",
            "let crl = imag(-i(vrl)) / (2 * pi * 1e9)",
            'echo "cz = $&cz"', 'echo "crl = $&crl"', ".endc"]
    text = r.run('passives', "\n".join(lines + ctl))
    got = blocks.echoed(text, [g for g, _ in names] + ['cz', 'crl'])
    # bleeds as currents at their operating voltage
    got['i_blx'] = (vdd - 0.8) / got['blx']
    got['i_bly'] = (vdd - 1.58) / got['bly']
    return got


TAILS = """vvcc vcc 0 {vdd}
iiref vcc iref {100u - 1.97/1meg}
riref vcc iref 1meg
* drains held at their operating voltages at X = Y = 0
vtx tx 0 dc {vdd-2.06}
vty1 ty1 0 dc {vdd-2.3}
vty2 ty2 0 dc {vdd-2.3}
vto1 to1 0 dc {vdd-1.57}
vto2 to2 0 dc {vdd-1.57}
xt iref tx ty1 ty2 to1 to2 vcc 0 pasq_tails
.nodeset v(iref)=1.33 v(xt.b)=0.89 v(xt.c)=0.37
.control
op
let itx = -i(vtx)
let ity1 = -i(vty1)
let ity2 = -i(vty2)
let ito = -i(vto1)
echo "itx = $&itx"
echo "ity1 = $&ity1"
echo "ity2 = $&ity2"
echo "ito = $&ito"
.endc
"""


def run_tails(r):
    text = r.run('tails', TAILS)
    return blocks.echoed(text, ['itx', 'ity1', 'ity2', 'ito'])


CORE = """.include {root}/benches/fullscale.sp
.include {root}/benches/sources.sp
vxd xd 0 dc 0
vyd yd 0 dc 0
* ideal tails of the tails' block run, collectors held at the loads' drop
itx ex 0 dc {itx}
ity1 ey1 0 dc {ity1}
ity2 ey2 0 dc {ity2}
vcp vcc cp dc {drop}
vcn vcc cn dc {drop}
xdut xp xn yp yn ex ey1 ey2 cp cn vcc 0 pasq_core
.nodeset v(xdut.dp)={{vdd-0.8}} v(xdut.dn)={{vdd-0.8}} v(xdut.qa)={{vdd-1.58}} v(xdut.qb)={{vdd-1.58}}
.nodeset v(ex)={{vdd-2.06}} v(ey1)={{vdd-2.3}} v(ey2)={{vdd-2.3}}
.control
save xd yd xdut.e1 xdut.e2 ex ey1 ey2 xdut.dp xdut.dn xdut.qa xdut.qb vcp#branch vcn#branch
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
let xtop = 1.25 * vxfs
let xstep = 0.025 * vxfs
let ytop = 1.25 * vyfs
let ystep = 0.025 * vyfs
let xbal = 0.5 * vxfs
let xbstep = 0.005 * vxfs
* the X converter at Y = 0, two halves outward from 0
dc vxd 0 $&xtop $&xstep
wrdata convx.dat v(xd) v(xdut.e1) v(xdut.e2) v(ex)
destroy $curplot
dc vxd -$&xstep -$&xtop -$&xstep
wrdata convx.dat v(xd) v(xdut.e1) v(xdut.e2) v(ex)
destroy $curplot
* the Y converter at X = 0
dc vyd 0 $&ytop $&ystep
wrdata convy.dat v(yd) v(ey1) v(ey2)
destroy $curplot
dc vyd -$&ystep -$&ytop -$&ystep
wrdata convy.dat v(yd) v(ey1) v(ey2)
destroy $curplot
* balance of pair A (Y steered to qa) and of pair B (Y steered to qb), X over +-0.5 FS
let vyv = 1 * 2.5 * vyfs
alter vyd dc = $&vyv
dc vxd -$&xbal $&xbal $&xbstep
let icp = i(vcp)
let icn = i(vcn)
wrdata bal1.dat v(xd) v(xdut.e1) v(xdut.e2) v(ex) icp icn v(xdut.dp) v(xdut.dn) v(xdut.qa) v(xdut.qb)
destroy $curplot
let vyv = -1 * 2.5 * vyfs
alter vyd dc = $&vyv
dc vxd -$&xbal $&xbal $&xbstep
let icp = i(vcp)
let icn = i(vcn)
wrdata bal-1.dat v(xd) v(xdut.e1) v(xdut.e2) v(ex) icp icn v(xdut.dp) v(xdut.dn) v(xdut.qa) v(xdut.qb)
destroy $curplot
.endc
"""


def emitter_split(d, r1, r2):
    """u = (Ie1 - Ie2)/(Ie1 + Ie2) of the X pair from its R_X drops (columns e1, e2, ex)."""
    i1 = (d['e1'] - d['ex']) / r1
    i2 = (d['e2'] - d['ex']) / r2
    if np.any(i1 + i2 <= 0):
        raise RunError("core run: R_X drops non-positive")
    return i1, i2


def named(r, name, cols, count):
    """A wrdata file's columns in the deck's order (ngspice's names vary), count rows."""
    header, d = r.data(name)
    if d.shape[1] != 1 + len(cols):
        raise RunError(f"{name}: {d.shape[1]} columns, expected {1 + len(cols)}")
    if d.shape[0] != count:
        raise RunError(f"{name}: {d.shape[0]} rows, expected {count}: a sweep did not finish")
    return {c: d[:, 1 + i] for i, c in enumerate(cols)}


def run_core(r, tails, pas, unit, vxfs, vyfs):
    drop = pas['rcm'] * (tails['ity1'] + tails['ity2']) + pas['rl'] * tails['ity1']
    r.run('core', CORE.format(root=ROOT, drop=f"{drop:.6g}", **{k: f"{v:.6g}" for k, v in tails.items()}))
    beta, alpha = unit['beta'], unit['beta'] / (unit['beta'] + 1)
    fits = {}
    # X converter
    d = named(r, 'convx.dat', ['vx', 'e1', 'e2', 'ex'], 101)
    i1, i2 = emitter_split(d, pas['rx1'], pas['rx2'])
    u = (i1 - i2) / (i1 + i2)
    m = np.abs(d['vx']) <= 1.25 * vxfs + 1e-9
    fits['x'] = blocks.fit_converter(d['vx'][m], u[m])
    # Y converter: the emitter currents from the tails and the current through R_Y
    d = named(r, 'convy.dat', ['vy', 'ey1', 'ey2'], 101)
    ry = pas['ry1'] + pas['ry2']
    i_r = (d['ey1'] - d['ey2']) / ry
    ie1, ie2 = tails['ity1'] + i_r, tails['ity2'] - i_r
    if np.any(ie1 <= 0) or np.any(ie2 <= 0):
        raise RunError("core run: a Y emitter current non-positive within +-1.25 FS")
    u = (ie1 - ie2) / (ie1 + ie2)
    fits['y'] = blocks.fit_converter(d['vy'], u)
    # balance: x_c (the dp diode's share) where each pair's output crosses zero
    gam = []
    for side in (1, -1):
        d = named(r, f'bal{side}.dat', ['vx', 'e1', 'e2', 'ex', 'icp', 'icn', 'dp', 'dn', 'qa', 'qb'], 201)
        i1, i2 = emitter_split(d, pas['rx1'], pas['rx2'])
        quad = (d['icp'] + d['icn']) / alpha  # the quad's emitter currents
        # each diode also feeds its bleed and, at balance, half the quad's base current
        extra = pas['i_blx'] + quad / 2 / (beta + 1)
        xc = (alpha * i1 + extra) / (alpha * (i1 + i2) + 2 * extra)
        gam.append(blocks.balance_gamma(xc, d['icp'] - d['icn']))
    return fits, gam, drop


WHOLE = """.include {root}/benches/harness.sp
vxd xd 0 dc 0
vyd yd 0 dc 0
.control
save outp outn xd yd
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=15
* the dc bench's fourteen curves over +-0.8 FS in steps of 0.025 FS, each in two halves
* outward from 0; held values -0.8 .. +0.8 in six steps, 0 included
let xtop = 0.8 * vxfs
let xstep = 0.025 * vxfs
let ytop = 0.8 * vyfs
let ystep = 0.025 * vyfs
let n = 0
while n < 28
  let c = floor(n / 2)
  let half = n - 2 * c
  if c < 7
    let h = (c - 3) * 0.8 / 3
    let vyv = h * vyfs
    alter vyd dc = $&vyv
    alter vxd dc = 0
    if half = 0
      dc vxd 0 $&xtop $&xstep
    else
      dc vxd -$&xstep -$&xtop -$&xstep
    end
    let kind = 0 * v(outp)
    let xin = v(xd) / vxfs
    let yin = 0 * v(outp) + h
  else
    let h = (c - 10) * 0.8 / 3
    let vxv = h * vxfs
    alter vxd dc = $&vxv
    alter vyd dc = 0
    if half = 0
      dc vyd 0 $&ytop $&ystep
    else
      dc vyd -$&ystep -$&ytop -$&ystep
    end
    let kind = 0 * v(outp) + 1
    let xin = 0 * v(outp) + h
    let yin = v(yd) / vyfs
  end
  let vod = v(outp) - v(outn)
  wrdata whole.dat kind xin yin vod
  destroy $curplot
  let n = n + 1
end
.endc
"""


def peak_nl(col):
    """nl, nl_x, nl_y in % FS by the dc bench's own definition (measure/transfer.py)."""
    import transfer
    xc, yc = transfer.curves(col, 0), transfer.curves(col, 1)
    nx = transfer.peak_nl(xc, col['xin'], col['vod'])
    ny = transfer.peak_nl(yc, col['yin'], col['vod'])
    every = np.concatenate(xc + yc)
    p = 0.2 * col['xin'][every] * col['yin'][every]
    scale = np.sum(col['vod'][every] * p) / np.sum(p * p)
    return 100 * max(nx, ny) / FS_V, 100 * nx / FS_V, 100 * ny / FS_V, scale


def run_whole(r):
    r.run('whole', WHOLE.format(root=ROOT))
    d = named(r, 'whole.dat', ['kind', 'xin', 'yin', 'vod'], 14 * 65)
    try:
        return d, peak_nl(d)
    except ValueError as e:
        raise RunError(f"whole.dat: {e}")


# ---- poles (section VII) ---------------------------------------------------------------------

def poles(p, unit_caps, pas, cells, vdd):
    """Diode-node, collector-node, X-emitter, input and follower poles at Y = +-1, in Hz."""
    core = blocks.cell(cells, 'pasq_core')
    p_x = sum(k for (c, b, e), k in blocks.hbt_units(core).items() if (c, e) == ('dp', 'e1'))
    if p_x == 0:
        raise RunError("netlist: no X pair units (dp, e1)")
    c100 = {k: unit_caps[f"{k}_100u"] for k in ('cb', 'cc', 'ccs')}
    c2 = {k: unit_caps[f"{k}_2u"] for k in ('cb', 'cc', 'ccs')}
    cmu = c100['cc'] - c100['ccs']
    ccs = c100['ccs']
    c100['cpi'] = c100['cb'] - cmu
    nvt, ru = p['nvt'], p['r_unit']
    alpha = p['beta'] / (p['beta'] + 1)
    two_pi = 2 * math.pi
    # diode node: 1/gm + ohmic against Cpi, the quad bases (one pair on, one at its bleed),
    # the X collectors' Cmu + Ccs and the wiring
    i_d = alpha * p['i_tx'] / 2 + p['i_blx']
    r_d = nvt / i_d + ru / p['n_d1']
    c_d = (p['n_d1'] * c100['cpi'] + p['n_q1'] * c100['cb'] + p['n_q4'] * c2['cb']
           + p_x * (cmu + ccs) + blocks.net_capacitance(core, 'dp', 'dn'))
    f_d = 1 / (two_pi * r_d * c_d)
    # collector node: R_L against the quad collectors, the load strips, the follower (Cmu, Cpi
    # bootstrapped by its ~0.95 gain) and both extractions' wiring
    out = blocks.cell(cells, 'pasq_out')
    c_c = (p['n_q1'] * (cmu + ccs) + p['n_q3'] * c2['cc'] + pas['crl']
           + p['n_f'] * (cmu + 0.05 * c100['cpi'])
           + blocks.net_capacitance(core, 'cp', 'cn') + blocks.net_capacitance(out, 'cp', 'cn'))
    f_c = 1 / (two_pi * p['r_l'] * c_c)
    # X emitters: R_X / 2 against 2 C_Z + wiring, a zero; the pair's r_e, a pole
    r_h = (pas['rx1'] + pas['rx2']) / 2
    c_e = 2 * pas['cz'] + blocks.net_capacitance(core, 'e1', 'e2')
    r_e = nvt / (p['i_tx'] / 2) + ru / p_x
    f_z = 1 / (two_pi * r_h * c_e)
    f_p = (r_e + r_h) / (two_pi * r_e * r_h * c_e)
    # X input: source and stopper against Cmu and degenerated Cpi
    gm_u = p['i_tx'] / 2 / p_x / nvt
    c_in = p_x * (cmu + c100['cpi'] / (1 + gm_u * p_x * r_h))
    f_in = 1 / (two_pi * (100 + pas['rb']) * c_in)
    # follower into 150 fF: 1/gm + R_O
    i_f = p['i_to'] + (vdd - 1.6) / p['r_load']
    f_f = 1 / (two_pi * (nvt / i_f + ru / p['n_f'] + p['r_o']) * 150e-15)
    bw = gilbert.bandwidth([f_d, f_c, f_p, f_in, f_f], [f_z])
    return dict(dnode_model_ghz=f_d / 1e9, cnode_model_ghz=f_c / 1e9, xzero_ghz=f_z / 1e9,
                xpole_ghz=f_p / 1e9, bw_model_ghz=bw / 1e9)


# ---- the bench -------------------------------------------------------------------------------

def measure():
    folder, header, netlist = env('SIGNOFF_DIR'), env('SIGNOFF_HEADER'), env('SIGNOFF_NETLIST')
    vdd, temp = float(env('SIGNOFF_VDD')), float(env('SIGNOFF_TEMP'))
    cells = blocks.read_cells(netlist)
    schematic = blocks.is_schematic(cells)
    r = blocks.Runner(folder, header, netlist)
    unit, caps = run_unit(r)
    pas = run_passives(r, cells, vdd)
    tails = run_tails(r)
    vxfs, vyfs = fullscale()
    fits, gam, drop = run_core(r, tails, pas, unit, vxfs, vyfs)

    core_units = blocks.hbt_units(blocks.cell(cells, 'pasq_core'))
    out_units = blocks.hbt_units(blocks.cell(cells, 'pasq_out'))
    count = {'d1': ('vcc', 'vcc', 'dp'), 'd2': ('vcc', 'vcc', 'dn'), 'q1': ('cp', 'dp', 'qa'),
             'q2': ('cn', 'dn', 'qa'), 'q3': ('cp', 'dn', 'qb'), 'q4': ('cn', 'dp', 'qb')}
    p = dict(temp_c=temp, vdd=vdd, vxfs=vxfs, vyfs=vyfs, **unit)
    for k, nets in count.items():
        p['n_' + k] = core_units.get(nets, 0)
        if p['n_' + k] == 0:
            raise RunError(f"netlist: no units of {k} ({' '.join(nets)})")
    p['n_f'] = out_units.get(('fc', 'cp', 'eo1'), 0)
    if p['n_f'] == 0:
        raise RunError("netlist: no follower units (fc cp eo1)")
    p.update(x_p0=fits['x'][0], x_p1=fits['x'][1], x_p2=fits['x'][2],
             y_p0=fits['y'][0], y_p1=fits['y'][1], y_p2=fits['y'][2],
             i_tx=tails['itx'], i_ty=(tails['ity1'] + tails['ity2']) / 2, i_to=tails['ito'],
             i_blx=pas['i_blx'], i_bly=pas['i_bly'], gamma1=gam[0], gamma2=gam[1],
             r_cm=pas['rcm'], r_l=pas['rl'], r_o=pas['ro'], r_load=1000.0)
    path = os.path.join(folder, 'params.json')
    with open(path, 'w') as f:
        json.dump(p, f, indent=1, sort_keys=True)
    p = gilbert.load_params(path)
    cell = gilbert.Cell(p)

    d, (nl_t, _, _, _) = run_whole(r)
    model = dict(d)
    model['vod'] = np.array([cell.vod(x * vxfs, y * vyfs) for x, y in zip(d['xin'], d['yin'])])
    nl_m, nl_mx, nl_my, scale_m = peak_nl(model)

    vt = gilbert.thermal_voltage(temp)
    alpha = p['beta'] / (p['beta'] + 1)
    i_b = alpha * p['i_tx'] + 2 * p['i_blx']
    i_e = 2 * (alpha * p['i_ty'] + p['i_bly'])
    phi_e = i_e * p['r_unit'] / p['n_q1']
    phi_b = i_b * p['r_unit'] * (1 / p['n_d1'] + 1 / p['n_d2']) / 2  # the diodes' mean

    def dr(pe, pb):  # eq. 28's ohmic term at its peak, Y = 1, in % FS
        return 100 * abs(pe - pb) / vt * 0.0962

    # nl_err_pts: the model without wiring against the transistors, which have none either
    figures = [
        ('nl_model_pct', nl_m), ('nl_tran_pct', nl_t), ('nl_err_pts', abs(nl_m - nl_t)),
        ('nl_x_model_pct', nl_mx), ('nl_y_model_pct', nl_my),
        ('gamma1', p['gamma1']), ('gamma2', p['gamma2']),
        ('phi_e_mv', 1e3 * phi_e), ('phi_b_mv', 1e3 * phi_b),
        ('dr_model_pct', dr(phi_e, phi_b)),
        ('x_fit_pct', 100 * fits['x'][3] / 2), ('y_fit_pct', 100 * fits['y'][3] / 2),
        ('scale_model', scale_m),
    ]
    figures += list(poles(p, caps, pas, cells, vdd).items())
    if not schematic:  # a schematic has no wiring file
        wiring = gilbert.load_wiring(WIRING, p['beta'])
        wired = gilbert.Cell(p, wiring)
        model['vod'] = np.array([wired.vod(x * vxfs, y * vyfs) for x, y in zip(d['xin'], d['yin'])])
        nl_w = peak_nl(model)[0]
        phi_e_w = phi_e + i_e * sum(wiring[k] for k in ('q1', 'q2', 'q3', 'q4')) / 4
        phi_b_w = phi_b + i_b * (wiring['d1'] + wiring['d2']) / 2
        figures += [
            ('nl_wired_model_pct', nl_w), ('phi_e_wired_mv', 1e3 * phi_e_w), ('phi_b_wired_mv', 1e3 * phi_b_w),
            ('dr_wired_model_pct', dr(phi_e_w, phi_b_w)),
            ('offset_wired_pct', 100 * (wired.vod(0.0, 0.0) - cell.vod(0.0, 0.0)) / FS_V),
        ]
    return figures


def fullscale():
    """The input full scales, Vx_FS and Vy_FS, from benches/fullscale.sp (typed once there)."""
    import re
    got = {}
    for line in open(os.path.join(ROOT, 'benches', 'fullscale.sp')):
        if line.lower().startswith('.param'):
            got.update(re.findall(r'\b(vxfs|vyfs)=([0-9.]+)', line))
    if set(got) != {'vxfs', 'vyfs'}:
        raise RunError("benches/fullscale.sp: no .param vxfs and vyfs")
    return float(got['vxfs']), float(got['vyfs'])


def main():
    try:
        figures = measure()
        for name, v in figures:
            if not math.isfinite(v):
                raise RunError(f"{name} is not a finite number")
    except (RunError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, v in figures:
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
