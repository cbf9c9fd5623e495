#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# core.py: pasq_core, the quad, diodes, X and Y pairs, passives
# ----------------------------------------------------------------------------------------------
import itertools
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ---- sizes, as netlisted (PCell strings; units a device) ----
RB = {'w': '2u', 'l': '2.04u'}     # R_B base stoppers xx.xrb1, xrb2 (rppd)
RX = {'w': '4u', 'l': '4.06u'}     # R_X halves xx.xrx1, xrx2 (rppd)
RY = {'w': '4u', 'l': '1.96u'}     # R_Y halves xy.xry1, xry2 (rppd)
BLX = {'w': '0.5u', 'l': '40u'}    # bleeds xx.xbl1, xbl2: dp, dn to gnd (rhigh)
BLY = {'w': '0.5u', 'l': '27u'}    # bleeds xy.xbl1, xbl2: qa, qb to gnd (rhigh)
CZ = {'w': '4.55u', 'l': '4.55u'}  # C_Z xx.xcz (cap_cmim), top plate on e1
KQ, KD, KX, KY = 18, 12, 4, 8      # units: quad device, diode, X side, Y side
assert KD % 4 == 0 and KX == 4 and KQ % 2 == 0 and KY % 2 == 0  # the columns' nets need these

# ---- DC currents (mA): the worst at any input up to full scale and at overdrive ----
IX = 2.4                           # X tail, 2 I_B: all of it on one side at overdrive
IY = 3.6                           # both Y tails, 2 x I_E: all on one side at overdrive
BL = 0.025                         # one bleed (~20 uA at tt), with margin for rhigh's low corner
SCN = list(itertools.product((0, 1), repeat=3))  # (quad, X, Y split) at their ends


def current(dev, s):
    """Device current in scenario s; qa, qb carry a bleed each."""
    a, b, q = s
    qa, qb = IY * q + BL, IY * (1 - q) + BL
    return {'q1': a * qa, 'q2': (1 - a) * qa, 'q3': (1 - a) * qb, 'q4': a * qb,
            'x1': IX * b, 'x2': IX * (1 - b), 'd1': IX * b + BL, 'd2': IX * (1 - b) + BL,
            'y1': IY * q, 'y2': IY * (1 - q)}[dev]


def peak(f):
    return max(abs(f(s)) for s in SCN)


# ---- grid and strap geometry (um) ----
PX, PY = 6.7, 7.11                 # npn13G2 cell size: units abut
CELL = (-3.35, -3.33, 3.35, 3.78)  # its box about its origin
XB, YB = -1.675, -1.14             # base pad and base track (quarter points: tracks 3.35 apart)
XC, YC = 1.675, 1.13               # collector pad and collector track
YE = -0.01                         # the emitter plate's centre
AX = 4.5 * PX                      # the arrays' vertical axis
MARGIN = 1.0                       # passives to the grid
WQ = 3.0                           # quad emitter strips (TopMetal2, 0.011 Ohm/sq): 0.026 Ohm a pitch,
                                   # 3.7 um apart (TM2.b 2.0)
WS = 4.0                           # Y emitter strips (TopMetal1): 0.03 Ohm a pitch, 2.7 um apart
WD = kit.WMIN['TM1']               # diode strips: their drop lies below the sense point, so they
                                   # are sized for capacitance (5 um apart: dp against dn)
WB = 0.3                           # quad base tracks (Metal4), base current only: 0.3 um keeps their
                                   # drop to 1/6 of the quad's wiring (phi_E) at little capacitance

# ---- floorplan: each device point-symmetric about its block's centre ----
MAIN = ['q1', 'q2', 'q3', 'q4', 'q4', 'q3', 'q2', 'q1']  # columns 1..8; 0 and 9 dummies
YPAIR = ['y1', 'y2', 'y2', 'y1']                        # columns 3..6
NETS = {  # collector, base, emitter
    'q1': ('cp', 'dp', 'qa'), 'q2': ('cn', 'dn', 'qa'), 'q3': ('cp', 'dn', 'qb'), 'q4': ('cn', 'dp', 'qb'),
    'x1': ('dp', 'b1', 'e1'), 'x2': ('dn', 'b2', 'e2'), 'y1': ('qa', 'yp', 'ey1'), 'y2': ('qb', 'yn', 'ey2'),
    'd1': ('vcc', 'vcc', 'dp'), 'd2': ('vcc', 'vcc', 'dn')}
DNET = {c: NETS[MAIN[c - 1]][1] for c in range(1, 9)}  # each column's diode-strip net: its quad's base
DIODE = {'dp': 'd1', 'dn': 'd2'}
XDEV = {'dp': 'x1', 'dn': 'x2'}
UNITS = {'q': KQ, 'd': KD, 'x': KX, 'y': KY}
ND, NQ = KD // 4, KQ // 2
NR = ND + NQ                       # rows 1..ND diodes, ND+1..NR quad; row 0 dummies
XCH, XR, TCH = -2, -1, NR + 1      # rows: X channel (e1, e2), X pair, quad channel
YCH = TCH + KY // 2 + 1            # Y channel (ey1, ey2 bars, yp, yn); the Y pair below it
BLOCK = {'d': (1, ND), 'q': (ND + 1, NR), 'x': (XR, XR), 'y': (TCH + 1, YCH - 1)}  # rows of each

D = kit.Draw('pasq_core')
ly, top = D.ly, D.top
npn = D.kit_cell('npn13G2')
# Dummy: the kit cell less its emitter window (33/0), so that the extraction holds no HBT there;
# a whole npn13G2 at zero current gave NaN self-heating and gmin stepping (design notes). The
# rest of the cell stays: the active units' surroundings.
dum = ly.create_cell('npn13G2_dummy')
dum.copy_tree(D._kit.cell('npn13G2'))
dum.flatten(-1, True)
dum.shapes(ly.layer(33, 0)).clear()
for sh in list(dum.shapes(ly.layer(6, 0)).each()):
    b = sh.bbox()
    if b.width() * b.height() > 160 * 160:  # contact bars: Metal1 50 nm round, CntB.h1
        dum.shapes(ly.layer(8, 0)).insert(b.enlarged(50, 50))

# ---- wiring as a resistor network ----
# Extraction gives these nets no resistance: each stretch and via array drawn is one here.
NETWORK = {}  # net: [(node, node, ohm)]; a node is (layer, x, y) or a unit's terminal (T, c, r)


def node(layer, x, y):
    return (layer, round(kit.snap(x), 3), round(kit.snap(y), 3))


def res(net, a, b, ohm):
    if net:  # None: no current in the figures (bleeds)
        NETWORK.setdefault(net, []).append((a, b, ohm))


IBASE = 0.06   # mA, most on a base- or bleed-only wire: vcc base trunk 2 x 2.45 mA / 101
SIZED = []     # (net, what, capacity mA, largest DC mA), checked at the end


def seg(net, layer, x1, y1, x2, y2, w, i, ext=0.0, grow=0):
    """A stretch w wide for i mA, ext past each end: one resistor."""
    SIZED.append((net, layer, kit.J[layer] * w, i))
    c = (w - kit.WMIN[layer]) / 2 if grow else 0.0  # grow: widen towards +x or +y only
    if abs(y1 - y2) < 1e-9:  # horizontal
        a, b = min(x1, x2) - ext, max(x1, x2) + ext
        D.box(layer, a, y1 + c - w / 2, b, y1 + c + w / 2)
    else:
        a, b = min(y1, y2) - ext, max(y1, y2) + ext
        D.box(layer, x1 + c - w / 2, a, x1 + c + w / 2, b)
    length = math.hypot(x2 - x1, y2 - y1)
    if length > 1e-6:
        res(net, node(layer, x1, y1), node(layer, x2, y2), kit.r_wire(layer, length, w))


def stretches(points):
    """[(a, b, mA)]: each stretch between points and the most it carries."""
    points = sorted(points, key=lambda p: p[0])  # [(position, f)], f(s) mA in at s
    run, out = [0.0] * len(SCN), []
    for (a, f), (b, _) in zip(points, points[1:]):
        run = [r + f(s) for r, s in zip(run, SCN)]
        if b - a > 1e-6:
            out.append((a, b, max(abs(r) for r in run)))
    return out


def line(net, layer, at, points, vertical=True, ext=0.4, grow=0, wmin=0.0):
    """A wire on x or y = at through points, each stretch as wide as it needs."""
    segs = stretches(points)
    ws = []
    for k, (a, b, i) in enumerate(segs):
        w = max(kit.wid(i, layer), wmin)
        e = (ext if k == 0 else 0.0, ext if k == len(segs) - 1 else 0.0)
        seg(net, layer, *((at, a, at, b) if vertical else (a, at, b, at)), w, i, grow=grow)
        lo, hi = a - e[0], b + e[1]  # overrun past the ends
        cen = (w - kit.WMIN[layer]) / 2 if grow else 0.0
        if vertical:
            D.box(layer, at + cen - w / 2, lo, at + cen + w / 2, hi)
        else:
            D.box(layer, lo, at + cen - w / 2, hi, at + cen + w / 2)
        ws.append(w)
    return max(ws)


def exit_of(points):
    """The current leaving at a wire's one exit."""
    points = list(points)
    return lambda s: -sum(f(s) for p, f in points)


VIA = {'M2': 'V1', 'M3': 'V2', 'M4': 'V3', 'M5': 'V4', 'TM1': 'TV1', 'TM2': 'TV2'}  # the cut below


def array(n, most=3):
    """At least n cuts, `most` across (V*.b1: larger arrays, wider space)."""
    if n <= 2:
        return (n, 1)
    ny = 2 if n <= 2 * most else 3
    return (min(most, -(-n // ny)), ny) if n <= 3 * most else (-(-n // 3), 3)


def via(net, x, y, lo, hi, i, n=(2, 1), t=(1, 1), top_at=None, t2=None):
    """Vias from metal lo up to hi at (x, y) for i mA; a resistor a level."""
    ms = kit.METALS
    for m in range(ms.index(lo), ms.index(hi)):
        lower, upper = ms[m], ms[m + 1]
        v = VIA[upper]
        nx, ny = (t2 or t) if v == 'TV2' else t if v == 'TV1' else n  # Via1..4 n, TopVia t, t2
        SIZED.append((net, v, kit.JCUT[v] * nx * ny, i))
        D.cuts(v, x, y, nx, ny)
        size, pitch = kit.CUT[v]
        sx, sy = pitch * (nx - 1) + size, pitch * (ny - 1) + size
        if v in ('TV1', 'TV2'):
            e = kit.TOPENC[v]
            D.rect(upper, x, y, max(sx + 2 * e, kit.WMIN[upper]), max(sy + 2 * e, kit.WMIN[upper]))
            if v == 'TV1':  # Metal5 0.15 round
                D.rect('M5', x, y, sx + 0.3, sy + 0.3)
            else:
                D.rect('TM1', x, y, max(sx + 1.0, kit.WMIN['TM1']), max(sy + 1.0, kit.WMIN['TM1']))
        else:
            D.rect(upper, x, y, *D.pad(nx, ny))
            D.rect(lower, x, y, *D.pad(nx, ny))  # lower pad too: a wire's end
        a = node(lower, x, y)
        b = node(upper, *top_at) if (top_at and upper == hi) else node(upper, x, y)  # off-centre
        res(net, a, b, kit.r_via(v, nx * ny))


# ---- units ----
units = {}  # (column, row): device
for c, dev in enumerate(MAIN, 1):
    for r in range(1, NR + 1):
        units[c, r] = DIODE[DNET[c]] if r <= ND else dev
    units[c, XR] = XDEV[DNET[c]]  # on its column's diodes' net
for c, dev in enumerate(YPAIR, 3):
    for r in range(TCH + 1, YCH):
        units[c, r] = dev
dummies = [(c, r) for c in range(10) for r in (XCH, 0, TCH)]  # all round every active unit
dummies += [(c, r) for c in (0, 9) for r in range(XR, TCH)]
dummies += [(c, r) for c in (2, 7) for r in range(TCH + 1, YCH)] + [(c, YCH) for c in range(2, 8)]
for dev in set(units.values()):  # every device's centroid is its block's centre
    mine = [(c, r) for (c, r), d in units.items() if d == dev]
    lo, hi = BLOCK[dev[0]]
    assert abs(sum(c for c, r in mine) / len(mine) - 4.5) < 1e-9, dev
    assert abs(sum(r for c, r in mine) / len(mine) - (lo + hi) / 2) < 1e-9, dev
    assert len(mine) == UNITS[dev[0]], dev
assert not set(units) & set(dummies)


def unit_i(dev):
    """f(s): one unit's current."""
    return lambda s: current(dev, s) / UNITS[dev[0]]


def rowy(r):
    return r * PY


def row_bot(r):
    return r * PY + CELL[1]


def row_top(r):
    return r * PY + CELL[3]


for (c, r) in units:
    D.place(npn, c * PX, r * PY)
for (c, r) in dummies:
    D.place(dum, c * PX, r * PY)


def dummy(x, y):
    """Terminals on the cell's own p+ ring: a substrate tie."""
    x1, y1, x2, y2 = x + CELL[0], y + CELL[1], x + CELL[2], y + CELL[3]
    for b in ((x1, y1, x2, y1 + 0.75), (x1, y2 - 0.75, x2, y2),
              (x1, y1, x1 + 0.75, y2), (x2 - 0.75, y1, x2, y2)):
        D.box('M1', *b)
    D.box('M1', x - 2.65, y - 1.26, x - 0.9, y - 1.02)
    D.box('M1', x - 2.65, y + 1.01, x - 0.9, y + 1.25)
    D.box('M1', x - 2.65, y - 0.15, x - 0.3, y + 0.15)
    for i in range(16):  # ring contacts
        t = -2.98 + i * 0.425
        D.rect('CO', x - 2.9, y + t, 0.16, 0.16)
        D.rect('CO', x + 2.9, y + t, 0.16, 0.16)
    for i in range(12):
        t = -2.45 + i * 0.445
        D.rect('CO', x + t, y - 2.88, 0.16, 0.16)
        D.rect('CO', x + t, y + 3.33, 0.16, 0.16)


for (c, r) in dummies:
    dummy(c * PX, r * PY)


# one strap for quad and diodes alike: equal in phi_E and phi_B (one current density)
def strap(c, r, dev):
    """A unit's emitter, base and collector up to Metal3 pads."""
    x, y = c * PX, r * PY
    cn, bn, en = NETS[dev]
    ic = peak(unit_i(dev))
    res(en, ('E', c, r), node('M2', x, y + YE), kit.r_via('V1', 8))  # the kit cell's eight Via1
    SIZED.append((en, 'V1', kit.JCUT['V1'] * 8, ic))
    via(en, x, y + YE, 'M2', 'M3', ic, (3, 3))
    D.box('M1', x + XB - 0.45, y - 1.26, x - 0.9, y - 1.02)  # base bar out to XB
    res(bn, ('B', c, r), node('M1', x + XB, y + YB), kit.r_wire('M1', 0.975 - XB, 0.24) / 2)
    via(bn, x + XB, y + YB, 'M1', 'M3', IBASE, (2, 1))
    h = max(0.24, kit.wid(ic, 'M1'))  # kit collector strip 0.24 um, wider for ic
    D.box('M1', x + (0.9 if h <= 0.24 else -0.925), y + 1.01, x + XC + 0.45, y + 1.01 + h)
    res(cn, ('C', c, r), node('M1', x + XC, y + YC), kit.r_wire('M1', XC, h))
    via(cn, x + XC, y + YC, 'M1', 'M3', ic, array(kit.ncuts(ic)))


EV, ET = (3, 3), (2, 2)  # emitter stack: Via2..4 3 x 3 (1.0 Ohm a level), TopVia1 2 x 2 (0.55)


def emitter_up(c, r, net, top_at):
    """A diode's or Y unit's emitter up to TopMetal1."""
    via(net, c * PX, r * PY + YE, 'M3', 'TM1', peak(unit_i(units[c, r])), EV, ET, top_at)


for (c, r), dev in units.items():
    strap(c, r, dev)

# ---- quad: emitter strips, pair bars and taps; base and collector tracks ----
QROWS = list(range(ND + 1, NR + 1))
Y_CP, Y_CN = row_bot(TCH) + 1.1, row_bot(TCH) + 3.9  # Metal3, 0.8 um apart: opposite swings
Y_BAR = row_bot(TCH) + 6.2                           # pair bars (TopMetal2) over the Y jogs
Y_QBT, Y_QAT = Y_BAR + 1.25, Y_BAR + 1.75            # tap ties (Metal5), away from cp, cn
PAIRS = [(1, 2), (3, 4), (5, 6), (7, 8)]     # each pair's devices' columns, side by side
TAP = {p: (p[0] + p[1]) / 2 * PX for p in PAIRS}  # bar centre: equally far from both devices
QT = 'TM2'  # quad strips and bars: 9.7 um over the collector and base tracks
T2Q = (1, 2)  # two TopVia2 cuts, one over the other: pads off the base track
for c in range(1, 9):
    en = NETS[MAIN[c - 1]][2]
    pts = []
    for r in QROWS:
        via(en, c * PX, r * PY + YE, 'M3', QT, peak(unit_i(MAIN[c - 1])), EV, ET, t2=T2Q)
        pts.append((r * PY + YE, unit_i(MAIN[c - 1])))
    pts.append((Y_BAR, exit_of(pts)))
    line(en, QT, c * PX, pts, ext=1.05, wmin=WQ)
for p in PAIRS:
    en = NETS[MAIN[p[0] - 1]][2]
    hb = 2.2  # bar height: the tap's cuts
    for k, cc in enumerate(p):
        seg(en, QT, cc * PX, Y_BAR, TAP[p], Y_BAR, hb, NQ * peak(unit_i(MAIN[cc - 1])))
    D.box(QT, p[0] * PX - WQ / 2, Y_BAR - hb / 2, p[1] * PX + WQ / 2, Y_BAR + hb / 2)

# base tracks: base current only, down to the sense point atop the diode strip
Y_SENSE = row_top(ND) - 1.1           # 1.64 um under the first quad row's TopMetal1 pad
SENSE = {}                              # net: [sense nodes]
for c in range(1, 9):
    bn = DNET[c]
    x = c * PX + XB
    pts = [(r * PY + YB, lambda s: 0.0) for r in QROWS] + [(Y_SENSE, lambda s: 0.0)]
    for r in QROWS:
        via(bn, x, r * PY + YB, 'M3', 'M4', IBASE, (2, 1))
    line(bn, 'M4', x, pts, ext=0.3, wmin=WB)
    seg(bn, 'M4', x, Y_SENSE, c * PX, Y_SENSE, WB, IBASE, ext=0.2)
    via(bn, c * PX, Y_SENSE, 'M4', 'TM1', IBASE, (2, 1), (1, 1))
    SENSE.setdefault(bn, []).append(node('TM1', c * PX, Y_SENSE))

# collector tracks, up to the cp, cn buses
YBUS = {'cp': Y_CP, 'cn': Y_CN}
ends = {'cp': [], 'cn': []}
for c in range(1, 9):
    cn = NETS[MAIN[c - 1]][0]
    x = c * PX + XC
    pts = []
    for r in QROWS:
        via(cn, x, r * PY + YC, 'M3', 'M4', peak(unit_i(MAIN[c - 1])), (2, 1))
        pts.append((r * PY + YC, lambda s, d=MAIN[c - 1]: -unit_i(d)(s)))
    pts.append((YBUS[cn], exit_of(pts)))
    line(cn, 'M4', x, pts, ext=0.3, grow=1)  # collectors widen away from the emitter stacks
    i = peak(exit_of(pts[:-1]))
    via(cn, x, YBUS[cn], 'M3', 'M4', i, array(kit.ncuts(i, 'V3')))
    ends[cn].append((x, lambda s, f=exit_of(pts[:-1]): -f(s)))
# cp, cn: to the right edge, equal length (cn on to column 1 like cp), four landings each
XRIGHT = 9 * PX + CELL[2]
for net in ('cp', 'cn'):
    pts = ends[net] + [(1 * PX + XC, lambda s: 0.0)]
    f = exit_of(pts)
    w = kit.wid(peak(f), 'M3')
    pts.append((XRIGHT - w / 2, f))
    line(net, 'M3', YBUS[net], pts, vertical=False, ext=w / 2)
    D.pin('M3', net, XRIGHT - w / 2, YBUS[net], w, w)

# ---- diodes: emitters up to the column strips; strips down to the X units ----
# each column's diodes feed its own X unit: row 0's ties carry bleeds and base currents only
DROWS = list(range(1, ND + 1))
Y_TA, Y_TB = rowy(0) + 2.5, rowy(0) - 2.3
BRIDGES = [(2, 3, Y_TB), (4, 5, Y_TA), (6, 7, Y_TB)]  # TopMetal1, at their net's tie level
TIES = [(1, 4, Y_TA), (5, 8, Y_TA), (3, 6, Y_TB)]     # TopMetal2
YX = XR * PY + YC                       # the X units' collector pads
for c in range(1, 9):
    dn = DNET[c]
    xs = c * PX
    pts = []
    for r in DROWS:
        if (c, r) in units:
            emitter_up(c, r, dn, (xs, r * PY + YE))
            pts.append((r * PY + YE, unit_i(DIODE[dn])))
    pts.append((Y_SENSE, lambda s: 0.0))
    # X collector: Metal5 to the column's centre, one TopVia1 cut (0.66 mA at most)
    i = peak(unit_i(XDEV[dn]))
    via(dn, c * PX + XC, YX, 'M3', 'M5', i, array(kit.ncuts(i, 'V3')))
    seg(dn, 'M5', c * PX + XC, YX, xs, YX, kit.wid(i, 'M5') + 0.2, i, ext=0.3)
    ties = [y for a, b, y in BRIDGES + TIES if c in (a, b)]
    pts += [(y, lambda s: 0.0) for y in ties]
    # under the lowest tie a thin Metal5 link: couples less than a strip; outside the loop
    yl = min(ties)
    via(dn, xs, yl, 'M5', 'TM1', i, t=(1, 1))
    seg(dn, 'M5', xs, yl, xs, YX, kit.wid(i, 'M5') + 0.1, i, ext=0.3)
    pts.append((yl, lambda s, d=XDEV[dn]: -unit_i(d)(s)))
    for a, b, ii in stretches(pts):
        seg(dn, 'TM1', xs, a, xs, b, max(kit.wid(ii, 'TM1'), WD), ii)
    D.box('TM1', xs - WD / 2, yl - 0.95, xs + WD / 2, Y_SENSE + 0.82)
for a, b, y in BRIDGES:
    seg(DNET[a], 'TM1', a * PX, y, b * PX, y, kit.WMIN['TM1'], IBASE)
for a, b, y in TIES:
    net = DNET[a]
    for cc in (a, b):
        via(net, cc * PX, y, 'TM1', 'TM2', IBASE, t=(1, 1))
    seg(net, 'TM2', a * PX, y, b * PX, y, kit.WMIN['TM2'], IBASE, ext=1.0)

# ---- diodes' vcc: base and collector apart, joined at the pin ----
XT_B = CELL[0] + 0.1 + 0.3      # base trunk (base current only: minimum), at the left edge
XT_C = CELL[0] + 2.1            # collector trunk
Y_VCC = rowy((1 + ND) / 2)      # the pin, mid diode block: where the trunks meet
trunk_b, trunk_c = [], []
for r in DROWS:
    y = r * PY
    ds = [c for c in range(1, 9) if (c, r) in units]
    base = [(c * PX + XB, lambda s, d=units[c, r]: -unit_i(d)(s) / 101) for c in ds]
    coll = [(c * PX + XC, lambda s, d=units[c, r]: -unit_i(d)(s)) for c in ds]
    for c in ds:
        x = c * PX
        seg('vcc', 'M2', x + XB, y + YB, x + XB, y - 2.9, 0.2, IBASE, ext=0.1)   # base stub
        iu = peak(unit_i(units[c, r]))
        seg('vcc', 'M2', x + XC, y + YC, x + XC, y + 3.3, kit.wid(iu, 'M2'), iu, ext=0.1)
    base.append((XT_B, exit_of(base)))
    coll.append((XT_C, exit_of(coll)))
    line('vcc', 'M2', y - 2.9, base, vertical=False, ext=0.2)
    line('vcc', 'M2', y + 3.3, coll, vertical=False, ext=0.2)
    via('vcc', XT_B, y - 2.9, 'M2', 'M3', IBASE, (2, 1))
    via('vcc', XT_C, y + 3.3, 'M2', 'M3', peak(coll[-1][1]), array(kit.ncuts(peak(coll[-1][1]), 'V2')))
    trunk_b.append((y - 2.9, lambda s, f=base[-1][1]: -f(s)))
    trunk_c.append((y + 3.3, lambda s, f=coll[-1][1]: -f(s)))
trunk_b.append((Y_VCC, exit_of(trunk_b)))
trunk_c.append((Y_VCC, exit_of(trunk_c)))
line('vcc', 'M3', XT_B, trunk_b, ext=0.3)
line('vcc', 'M3', XT_C, trunk_c, ext=0.3)
wv = kit.wid(peak(trunk_c[-1][1]), 'M3')  # all of vcc's current, collector trunk to pin
seg('vcc', 'M3', XT_C, Y_VCC, XT_B, Y_VCC, wv, peak(trunk_c[-1][1]), ext=XT_B - CELL[0])
VCC_PIN = node('M3', XT_B, Y_VCC)
D.pin('M3', 'vcc', CELL[0] + wv / 2, Y_VCC, wv, wv)
D.box('M1', CELL[0], Y_VCC + 5 - 0.375, CELL[0] + 0.75, Y_VCC + 5 + 0.375, 2)  # gnd: on the ring
D.label('M1', 'gnd', CELL[0] + 0.375, Y_VCC + 5)

# ---- Y pair: emitter strips up to YCH, collector tracks down to the quad's taps in TCH ----
YROWS = list(range(TCH + 1, YCH))
Y_E2, Y_E1 = row_bot(YCH) + 1.05, row_bot(YCH) + 5.85  # the bars of ey2, ey1 (TopMetal1)
Y_YN, Y_YP = row_bot(YCH) + 2.95, row_bot(YCH) + 3.75  # the Y bases' buses (Metal3)
Y_F1 = row_top(YCH) + 2.9                              # ey1's wire to its pin (TopMetal2)
YBASE = {'yp': Y_YP, 'yn': Y_YN}
yends = {'yp': [], 'yn': []}
YTAP = {3: (1, 2), 4: (3, 4), 5: (5, 6), 6: (7, 8)}  # to the pair beside: jogs outside the loops
jog = {}
for c, dev in enumerate(YPAIR, 3):
    cn, bn, en = NETS[dev]
    x = c * PX
    pts = []
    for r in YROWS:
        emitter_up(c, r, en, (x, r * PY + YE))
        pts.append((r * PY + YE, unit_i(dev)))
    pts.append((Y_E1 if c in (3, 6) else Y_E2, exit_of(pts)))
    line(en, 'TM1', x, pts, ext=1.05, wmin=WS)
    # collectors: down to the jog
    cp_ = []
    for r in YROWS:
        iu = peak(unit_i(dev))
        via(cn, x + XC, r * PY + YC, 'M3', 'M4', iu, array(kit.ncuts(iu, 'V3')))
        cp_.append((r * PY + YC, lambda s, d=dev: -unit_i(d)(s)))
    cp_.append((Y_BAR, exit_of(cp_)))
    line(cn, 'M4', x + XC, cp_, ext=0.3, grow=1)
    i = peak(exit_of(cp_[:-1]))
    via(cn, x + XC, Y_BAR, 'M3', 'M4', i, array(kit.ncuts(i, 'V3')))
    jog[c] = (x + XC, TAP[YTAP[c]], i, cn)
    # bases: Metal4 track up to the yp or yn bus
    bp = []
    for r in YROWS:
        via(bn, x + XB, r * PY + YB, 'M3', 'M4', IBASE, (2, 1))
        bp.append((r * PY + YB, lambda s: 0.0))
    bp.append((YBASE[bn], lambda s: 0.0))
    line(bn, 'M4', x + XB, bp, ext=0.3)
    via(bn, x + XB, YBASE[bn], 'M3', 'M4', IBASE, (2, 1))
    yends[bn].append((x + XB, lambda s: 0.0))
# jogs (Metal3) to the bar centres; taps up to TopMetal2
for c, (xa, xt, i, net) in jog.items():
    w = kit.wid(i, 'M3')
    seg(net, 'M3', xa, Y_BAR, xt, Y_BAR, w, i, ext=w / 2)
    n = kit.ncuts(i, 'V3')  # two across: pad clears the Y collector
    via(net, xt, Y_BAR, 'M3', QT, i, (2, -(-n // 2)), (2, 2), t2=(1, 1))
# taps tied on Metal5 (qb under qa): one potential whatever the jogs; no current by symmetry
for net, y, (a, b) in (('qa', Y_QAT, ((1, 2), (7, 8))), ('qb', Y_QBT, ((3, 4), (5, 6)))):
    for p in (a, b):
        seg(net, 'M5', TAP[p], Y_BAR, TAP[p], y, kit.WMIN['M5'], IBASE, ext=0.1)
    seg(net, 'M5', TAP[a], y, TAP[b], y, kit.WMIN['M5'], IBASE, ext=0.1)

# yp, yn pins, left edge
XLEFT = CELL[0]
for net in ('yp', 'yn'):
    pts = yends[net] + [(XLEFT + 0.2, lambda s: 0.0)]
    line(net, 'M3', YBASE[net], pts, vertical=False, ext=0.2)
    D.pin('M3', net, XLEFT + 0.2, YBASE[net], 0.4, 0.4)
PIN = {'yp': node('M3', XLEFT + 0.2, Y_YP), 'yn': node('M3', XLEFT + 0.2, Y_YN)}

# YCH bars on TopMetal1, no TopVia2 on either side: ey2's (columns 4, 5) low, ey1's (3, 6) over
# it. Tail wire and R_Y's branch at each bar's centre: symmetric between the pair's columns.
IRY = IY / 2                      # R_Y carries up to one tail's current
HB = {'ey1': 4.0, 'ey2': 2.0}     # ey1's bar 3x as long, 2x as wide: drops 30 uV apart
Y_T2 = Y_E2 - 4.2                 # ey2's tail wire, over the Y pair's top row
for net, y, cols in (('ey1', Y_E1, (3, 6)), ('ey2', Y_E2, (4, 5))):
    for c in cols:
        seg(net, 'TM1', c * PX, y, AX, y, HB[net], (KY // 2) * peak(unit_i(YPAIR[c - 3])))
    D.box('TM1', cols[0] * PX - WS / 2, y - HB[net] / 2, cols[1] * PX + WS / 2, y + HB[net] / 2)
wt = max(kit.wid(IY / 2, 'TM2'), 2.0)  # a tail's current
for net, y, yp_ in (('ey1', Y_E1, Y_F1), ('ey2', Y_E2, Y_T2)):
    via(net, AX, y, 'TM1', 'TM2', IY / 2, t=(1, 1))
    seg(net, 'TM2', AX, y, AX, yp_, wt, IY / 2, ext=1.0)
    seg(net, 'TM2', AX, yp_, XRIGHT - 1.0, yp_, wt, IY / 2, ext=1.0)
    D.pin('TM2', net, XRIGHT - 1.0, yp_, 2.0, 2.0)
    PIN[net] = node('TM2', XRIGHT - 1.0, yp_)
nr = array(kit.ncuts(IRY, 'V3'))
for net, y in (('ey1', Y_E1), ('ey2', Y_E2)):
    via(net, AX, y, 'M3', 'TM1', IRY, nr, (2, 1))
XRY = {'ey1': AX - 3.5, 'ey2': AX + 3.5}  # R_Y's halves, mirrored about the axis


# ---- passives ----
def pcell(name, size):
    return D.pcell(name, dict(size, b='0') if name != 'cmim' else dict(size))


def um(s):
    return float(s.rstrip('u'))


def resistor(cell, size, x, y_low):
    """A resistor centred on x, l along y: its (bottom, top) head centres."""
    w, l = um(size['w']), um(size['l'])
    y0 = y_low + 0.61
    D.place(cell, x - w / 2, y0)
    return (x, y0 - 0.28), (x, y0 + l + 0.28)


def head(net, x, y, size, hi, i=0.0, out=0):
    """Vias from a resistor's head up to hi for i mA; returns their centre."""
    n = min(3, int((um(size['w']) - 0.33) / 0.41) + 1)
    k = kit.ncuts(i) if i > 0 else 1
    nx, ny = array(k) if k > n else (n, 1)
    yc = y + out * (ny - 1) * 0.205
    if ny > 1:  # two rows, out from the head (out -1 down, +1 up) on a Metal1 pad
        w = max(um(size['w']) - 0.04, kit.wid(i, 'M1'), D.pad(nx, ny)[0])
        D.box('M1', x - w / 2, y - out * 0.15, x + w / 2, yc + out * (0.205 * (ny - 1) + 0.15))
        res(net, node('M1', x, y), node('M1', x, yc), kit.r_wire('M1', abs(yc - y), w))
    via(net, x, yc, 'M1', hi, max(i, IBASE), (nx, ny))
    return x, yc


rppd_b, rppd_x, rppd_y = pcell('rppd', RB), pcell('rppd', RX), pcell('rppd', RY)
rhigh_x, rhigh_y, cmim = pcell('rhigh', BLX), pcell('rhigh', BLY), pcell('cmim', CZ)

# R_Y above YCH: Metal3 out from the bar's centre, Metal4 up to the head
tops = []
RYHEAD = {}
for net in ('ey1', 'ey2'):
    y = Y_E1 if net == 'ey1' else Y_E2
    lo, hi = resistor(rppd_y, RY, XRY[net], row_top(YCH) + MARGIN)
    lo = head(net, *lo, RY, 'M4', IRY, -1)
    tops.append(head('ym', *hi, RY, 'M2', IRY, 1))
    w = kit.wid(IRY, 'M3')
    seg(net, 'M3', AX, y, XRY[net], y, w, IRY, ext=w / 2)
    via(net, XRY[net], y, 'M3', 'M4', IRY, nr)
    seg(net, 'M4', XRY[net], y, XRY[net], lo[1], kit.wid(IRY, 'M4'), IRY, ext=0.3)
    RYHEAD[net] = node('M1', XRY[net], row_top(YCH) + MARGIN + 0.61 - 0.28)
wy = kit.wid(IRY, 'M2')  # ym: R_Y's current
D.box('M2', tops[0][0], tops[0][1] - wy / 2, tops[1][0], tops[0][1] + wy / 2)

# qa, qb bleeds beside the Y pair, mirrored; gnd to the dummy ring; out of the figures
SIDE = {'qa': 1 * PX + XC, 'qb': 8 * PX + XB}
RING = {'qa': 2 * PX + CELL[0], 'qb': 7 * PX + CELL[2]}
for net in ('qa', 'qb'):
    x, xr = SIDE[net], RING[net]
    lo, hi = resistor(rhigh_y, BLY, x, row_top(TCH) + MARGIN)
    if net == 'qa':  # down to its jog's end
        lo = head(None, *lo, BLY, 'M4')
        via(None, x, Y_BAR, 'M3', 'M4', BL, (2, 1))
        seg(None, 'M4', x, Y_BAR, x, lo[1], kit.wid(BL, 'M4'), BL, ext=0.3)
    else:  # on Metal3 to column 5's Y collector track
        lo = head(None, *lo, BLY, 'M3')
        seg(None, 'M3', x, lo[1], jog[5][0], lo[1], kit.WMIN['M3'], BL, ext=0.3)
        via(None, jog[5][0], lo[1], 'M3', 'M4', BL, (2, 1))
    D.box('M1', x, hi[1] - 0.13, xr, hi[1] + 0.13)  # gnd end to the ring
seg(None, 'M3', SIDE['qa'], Y_BAR, jog[3][1], Y_BAR, kit.WMIN['M3'], BL, ext=0.2)

# ---- X pair: emitters down to e1, e2 (TopMetal1) in XCH; bases to b1, b2 along the row ----
Y_E1X, Y_E2X = row_bot(XCH) + 6.2, row_bot(XCH) + 0.9  # XCH's edges: e1 - e2 adds to C_Z
Y_B1, Y_B2 = row_bot(XR) + 1.15, row_bot(XR) + 0.55    # base buses, away from e1, e2 (input pole)
BL_LAYER = {'b1': 'M3', 'b2': 'M2'}
XRX = {'e1': AX - PX, 'e2': AX + PX}     # R_X's halves and their feeds, mirrored about the axis
XRB = {'b1': 2 * PX + XC, 'b2': 7 * PX + XB}
xe = {'e1': [], 'e2': []}
xb = {'b1': [], 'b2': []}
DE = {'e1': Y_E1X, 'e2': Y_E2X}
for c in range(1, 9):
    dev = XDEV[DNET[c]]
    cn, bn, en = NETS[dev]
    x, y = c * PX, XR * PY
    via(en, x, y + YE, 'M3', 'M4', peak(unit_i(dev)), (3, 3))
    # drop to the bus: e1's shorter, narrower in proportion: one resistance for every X unit
    L = (y + YE) - DE[en]
    w = 1.2 * L / ((y + YE) - Y_E2X)
    assert w >= kit.wid(peak(unit_i(dev)), 'M4')
    seg(en, 'M4', x, y + YE, x, DE[en], w, peak(unit_i(dev)), ext=0.2)
    via(en, x, DE[en], 'M4', 'TM1', peak(unit_i(dev)), (3, 3), (2, 2))
    xe[en].append((x, unit_i(dev)))
    YBB = Y_B1 if bn == 'b1' else Y_B2
    seg(bn, BL_LAYER[bn], x + XB, y + YB, x + XB, YBB, kit.WMIN['M3'], IBASE, ext=0.1)
    xb[bn].append((x + XB, lambda s: 0.0))
for en in ('e1', 'e2'):
    pts = xe[en] + [(XRX[en], exit_of(xe[en]))]
    line(en, 'TM1', DE[en], pts, vertical=False, ext=1.05)
    via(en, XRX[en], DE[en], 'M4', 'TM1', IX, array(kit.ncuts(IX, 'V4')), (2, 1))
for bn in ('b1', 'b2'):
    pts = xb[bn] + [(XRB[bn], lambda s: 0.0)]
    line(bn, BL_LAYER[bn], Y_B1 if bn == 'b1' else Y_B2, pts, vertical=False, ext=0.3)
    via(bn, XRB[bn], Y_B1 if bn == 'b1' else Y_B2, BL_LAYER[bn], 'M4', IBASE, (2, 1))

# X bleeds under XCH: dp's to column 1's X collector, dn's to column 7's; gnd to the ring
Y_BL1 = row_bot(XCH) - MARGIN - 0.7
Y_BL2 = Y_BL1 - 2.0
XBL = {'dp': 1 * PX + XC, 'dn': 7 * PX + XC}
for net, y0 in (('dp', Y_BL1), ('dn', Y_BL2)):
    lb = um(BLX['l'])
    x0 = XBL['dp'] + lb + 0.28 if net == 'dp' else XBL['dn'] - 0.28  # the cell's origin
    D.place(rhigh_x, x0, y0, rot=90)
    ha, hb_ = (x0 + 0.28, y0 + 0.25), (x0 - lb - 0.28, y0 + 0.25)  # right and left heads
    hd, hg = (hb_, ha) if net == 'dp' else (ha, hb_)
    via(None, hd[0], hd[1], 'M1', 'M4', BL, (1, 1))
    seg(None, 'M4', hd[0], hd[1], hd[0], YX, kit.wid(BL, 'M4'), BL, ext=0.3)
    xg = hg[0] if net == 'dp' else hg[0] - 1.5
    D.box('M1', min(hg[0], xg) - 0.13, hg[1] - 0.13, max(hg[0], xg) + 0.13, hg[1] + 0.13)
    D.box('M1', xg - 0.13, hg[1], xg + 0.13, row_bot(XCH) + 0.5)

# R_X, R_B under their drops; C_Z between, on TopMetal1
czw, czl = um(CZ['w']), um(CZ['l'])
ycz = Y_BL2 - 0.2 - MARGIN - 0.6 - czl / 2
D.place(cmim, AX - czw / 2, ycz - czl / 2)
yr = ycz - czl / 2 - 0.6  # resistors' tops
heads = {}
RXHEAD, RBHEAD = {}, {}
for net, cell, size, xd, i in (('e1', rppd_x, RX, XRX['e1'], IX), ('e2', rppd_x, RX, XRX['e2'], IX),
                               ('b1', rppd_b, RB, XRB['b1'], 0.0), ('b2', rppd_b, RB, XRB['b2'], 0.0)):
    lo, hi = resistor(cell, size, xd, yr - um(size['l']) - 1.22)
    h = head(net, *hi, size, 'M4', i, 1)
    (RXHEAD if net[0] == 'e' else RBHEAD)[net] = node('M1', *hi)
    yb = DE[net] if net[0] == 'e' else (Y_B1 if net == 'b1' else Y_B2)
    # R_X feeds: e1's longer, wider in proportion: one resistance
    w = kit.wid(i, 'M4') * ((yb - h[1]) / (DE['e2'] - h[1]) if net[0] == 'e' else 1.0)
    seg(net, 'M4', xd, yb, xd, h[1], w, max(i, IBASE), ext=0.4)
    port = {'e1': 'ex', 'e2': 'ex', 'b1': 'xp', 'b2': 'xn'}[net]
    heads[net] = head(port, *lo, size, 'M2' if net[0] == 'e' else 'M3', i, -1)
wx = kit.wid(IX, 'M2')  # ex: one side's whole X current, either way from the pin
D.box('M2', XRX['e1'], heads['e1'][1] - wx / 2, XRX['e2'], heads['e1'][1] + wx / 2)
D.pin('M2', 'ex', AX, heads['e1'][1], wx, wx)
# xp, xn pins, left edge; xn one track lower
for net, port, dy in (('b1', 'xp', 0.0), ('b2', 'xn', -0.9)):
    x, y = heads[net]
    D.box('M3', x - 0.15, y + dy - 0.15, x + 0.15, y + 0.15)
    D.box('M3', XLEFT, y + dy - 0.15, x + 0.15, y + dy + 0.15)
    D.pin('M3', port, XLEFT + 0.2, y + dy, 0.4, 0.3)
# C_Z: top plate to e1, bottom plate's Metal5 tab to e2; no DC current
xt = AX - czw / 2 + cmim.dbbox_per_layer(D.L['TM1']).right + 2.3  # on the tab, 1.64 um off the top plate
D.box('M5', AX + czw / 2, ycz - 0.4, xt + 0.45, ycz + 0.4)
D.box('TM1', XRX['e1'] - 0.84, ycz - 0.82, AX, ycz + 0.82)
D.box('TM1', xt - 0.63, ycz - 0.82, XRX['e2'] + 0.84, ycz + 0.82)
for x in (XRX['e1'], xt, XRX['e2']):
    D.rect('TV1', x, ycz, 0.42, 0.42)
    D.rect('M5', x, ycz, 0.8, 0.8)
for x in (XRX['e1'], XRX['e2']):
    D.cuts('V4', x, ycz, 2, 1)
    D.rect('M5', x, ycz, 0.8, 0.8)


# ---- current check, with the allowance ----
short = [(n, w, c, i) for n, w, c, i in SIZED if c < kit.ALLOW * i - 1e-9]
if short:
    n, w, c, i = short[0]
    sys.exit('core.py: %s %s carries %.2f mA, allowed %.2f (%d more short)' % (n, w, i, c / kit.ALLOW, len(short) - 1))
print('current: %d wires and via arrays, each at least %.0f %% over its largest DC current; the most'
      % (len(SIZED), (kit.ALLOW - 1) * 100), 'loaded of each metal and via level (drawn against needed):')
most = {}
for n, w, c, i in SIZED:
    if n and i > IBASE and i / c > most.get(w, (0, 0, 0, 0))[0]:
        most[w] = (i / c, n, i, c)
for w in kit.METALS + list(kit.JCUT):
    if w in most:
        u, n, i, c = most[w]
        if w in kit.JCUT:   # a via level: cuts
            print('  %-4s %-4s %5.2f mA  %3.0f cuts >= %d' % (w, n, i, c / kit.JCUT[w], kit.ncuts(i, w)))
        else:
            print('  %-4s %-4s %5.2f mA  %5.2f um >= %.2f' % (w, n, i, c / kit.J[w], kit.ALLOW * i / kit.J[w]))

# ---- wiring figures at X = Y = 0, tt; bleeds left out ----
BETA, VT, RL = 100.0, 0.025852, 75.0       # beta, kT/q at 27 C, R_L; 1 % FS = 4 mV
IU = {'d': 100e-6, 'q': 50e-6, 'x': 300e-6, 'y': 225e-6}  # A, a unit's emitter current at X = Y = 0


def solve(net, inject, sinks, ref):
    """Node voltages of net, relative to the ref nodes' mean; sinks share the rest."""
    edges = NETWORK[net]
    names = sorted({n for a, b, r in edges for n in (a, b)}, key=str)
    idx = {n: k for k, n in enumerate(names)}
    adj = {k: set() for k in range(len(names))}
    for a, b, r in edges:
        adj[idx[a]].add(idx[b])
        adj[idx[b]].add(idx[a])
    seen, todo = {idx[ref[0]]}, [idx[ref[0]]]
    while todo:
        for m in adj[todo.pop()] - seen:
            seen.add(m)
            todo.append(m)
    if len(seen) != len(names):  # broken drawing (LVS refuses it): named, left out
        cut = sorted((names[m] for m in range(len(names)) if m not in seen), key=str)
        sys.stderr.write('core.py: %s is drawn in pieces; left out of the figures: %s\n'
                         % (net, [n for n in cut if isinstance(n[1], int)] or cut[:4]))
        names = [names[m] for m in sorted(seen)]
        idx = {n: k for k, n in enumerate(names)}
        edges = [e for e in edges if e[0] in idx]
        inject = {n: i for n, i in inject.items() if n in idx}
        sinks = [n for n in sinks if n in idx]
        ref = [n for n in ref if n in idx]
    g = np.zeros((len(names), len(names)))
    for a, b, r in edges:
        i, j = idx[a], idx[b]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    cur = np.zeros(len(names))
    for n, i in inject.items():
        cur[idx[n]] += i
    left = cur.sum()
    for n in sinks:
        cur[idx[n]] -= left / len(sinks)
    k = idx[ref[0]]
    keep = [m for m in range(len(names)) if m != k]
    v = np.zeros(len(names))
    v[keep] = np.linalg.solve(g[np.ix_(keep, keep)], cur[keep])
    v -= np.mean([v[idx[n]] for n in ref])
    return {n: v[idx[n]] for n in names}


def of(dev):
    return sorted((c, r) for (c, r), d in units.items() if d == dev)


def unit_currents(dev):
    i = IU[dev[0]]
    return i, i / (BETA + 1), i * BETA / (BETA + 1)   # emitter, base, collector


V = {}  # each net: its devices, where their current leaves, its reference
for net, devs, sinks, ref in (('qa', ('q1', 'q2'), [('C', c, r) for c, r in of('y1')], None),
                              ('qb', ('q3', 'q4'), [('C', c, r) for c, r in of('y2')], None),
                              ('dp', ('d1',), [('C', c, r) for c, r in of('x1')], SENSE['dp']),
                              ('dn', ('d2',), [('C', c, r) for c, r in of('x2')], SENSE['dn']),
                              ('e1', ('x1',), [RXHEAD['e1']], [RXHEAD['e1']]),
                              ('e2', ('x2',), [RXHEAD['e2']], [RXHEAD['e2']]),
                              ('ey1', ('y1',), [PIN['ey1']], [RYHEAD['ey1']]),
                              ('ey2', ('y2',), [PIN['ey2']], [RYHEAD['ey2']])):
    inj = {('E', c, r): unit_currents(d)[0] for d in devs for c, r in of(d)}
    if net in ('dp', 'dn'):  # the quad's bases draw on the diodes' net
        for d in ('q1', 'q2', 'q3', 'q4'):
            if NETS[d][1] == net:
                inj.update({('B', c, r): -unit_currents(d)[1] for c, r in of(d)})
    if ref is None:  # the quad's taps: where each Y column's jog meets its bar
        ref = [node(QT, TAP[YTAP[c]], Y_BAR) for c in (3, 4, 5, 6) if NETS[YPAIR[c - 3]][0] == net]
    V[net] = solve(net, inj, sinks, ref)
# the base sides: vcc (the diodes' bases and collectors), b1 b2, yp yn
inj = {}
for d in ('d1', 'd2'):
    for c, r in of(d):
        ie, ib, ic = unit_currents(d)
        inj[('B', c, r)], inj[('C', c, r)] = -ib, -ic
V['vcc'] = solve('vcc', inj, [VCC_PIN], [VCC_PIN])
for net, dev, feed in (('b1', 'x1', RBHEAD['b1']), ('b2', 'x2', RBHEAD['b2']),
                       ('yp', 'y1', PIN['yp']), ('yn', 'y2', PIN['yn'])):
    V[net] = solve(net, {('B', c, r): -unit_currents(dev)[1] for c, r in of(dev)}, [feed], [feed])

fig = {}
for dev in ('q1', 'q2', 'q3', 'q4', 'd1', 'd2', 'x1', 'x2', 'y1', 'y2'):
    cn, bn, en = NETS[dev]
    ie, ib, ic = unit_currents(dev)
    n = len(of(dev))                                        # the units drawn
    ok = [(c, r) for c, r in of(dev) if ('E', c, r) in V[en] and ('B', c, r) in V[bn]]
    ve = [V[en][('E', c, r)] for c, r in ok]                # emitter above its reference
    vb = [-V[bn][('B', c, r)] for c, r in ok]               # base below its reference
    loss = [a + b for a, b in zip(ve, vb)]
    re = np.mean(ve) / (ie * n)
    rb = np.mean(vb) / ((ie if dev[0] == 'd' else ib) * n)  # a diode's: whole current
    fig[dev] = {'units': n, 'current_ma': round(ie * n * 1e3, 4), 're_ohm': re, 'rb_ohm': rb,
                'spread_pct': (max(loss) - min(loss)) / VT * 100,  # dI/I = dV/VT
                'loss': np.mean(loss), 'e': np.mean(ve)}  # (these two only for the offset)
# equal phi_E, phi_B: no ohmic distortion (Gilbert, "A Precise Four-Quadrant Multiplier with
# Subnanosecond Response", section IV, eq. 28)
QUAD = ('q1', 'q2', 'q3', 'q4')
phi_e = 3.6e-3 * np.mean([fig[d]['re_ohm'] + fig[d]['rb_ohm'] / (BETA + 1) for d in QUAD])
phi_b = 2.4e-3 * np.mean([fig[d]['re_ohm'] + fig[d]['rb_ohm'] for d in ('d1', 'd2')])


def offset(key):
    """Output offset at X = Y = 0 in % FS from each pair's devices' mean lost V_BE (key)."""
    dv = (fig['q1'][key] - fig['q2'][key]) + (fig['q3'][key] - fig['q4'][key])
    return RL * 1.8e-3 * dv / (2 * VT) / 4e-3


def offset_x(key):
    """Output offset at Y = +1 in % FS from the X pair's mean lost V_BE (key)."""
    # x1 (base xp) losing more is a negative X input offset; at Y = 1, over Vx_FS
    return -(fig['x1'][key] - fig['x2'][key]) / VX_FS * 100


VX_FS = 0.70                               # V, the X full scale
off_q, off_qe = offset('loss'), offset('e')
off_x, off_xe = offset_x('loss'), offset_x('e')
off_q, off_qe, off_x, off_xe = (0.0 if abs(v) < 1e-12 else v + 0.0 for v in (off_q, off_qe, off_x, off_xe))
off, off_e = abs(off_q) + abs(off_x), abs(off_qe) + abs(off_xe)  # the worse of Y = +-1
spread = max(f['spread_pct'] for f in fig.values())
print('wiring at X = Y = 0, tt (from the drawn stretches; kit.RSQ, kit.RCUT):')
print('  device units  mA    re_ohm  rb_ohm  spread_%')
for dev, f in fig.items():
    print('  %-6s %5d %6.2f %7.3f %7.3f %8.3f'
          % (dev, f['units'], f['current_ma'], f['re_ohm'], f['rb_ohm'], f['spread_pct']))
print('  phi_E_wire %.3f mV, phi_B_wire %.3f mV, difference %.3f mV (aim 0.5)'
      % (phi_e * 1e3, phi_b * 1e3, (phi_e - phi_b) * 1e3))
print('  largest spread %.2f %% (aim 2)' % spread)
print('  wiring offset %.4f %% FS (aim 0.05; emitter drops alone %.4f): quad %+.4f at X = Y = 0, X '
      'pair %+.4f at Y = +1 (emitter drops alone %+.4f, %+.4f)' % (off, off_e, off_q, off_x, off_qe, off_xe))
os.makedirs('build/gds', exist_ok=True)
with open('build/gds/pasq_core.wiring.json', 'w') as fh:
    json.dump({'generator': 'layout/core.py', 'corner': 'tt',
               'devices': {d: {k: (round(v, 5) if isinstance(v, float) else v)
                               for k, v in f.items() if k not in ('loss', 'e')} for d, f in fig.items()},
               'phi_e_mv': round(phi_e * 1e3, 4), 'phi_b_mv': round(phi_b * 1e3, 4),
               'offset_pct': round(off, 5), 'offset_quad_pct': round(off_q, 5),
               'offset_x_pct': round(off_x, 5)},
              fh, indent=1)

D.write('build/gds/pasq_core.gds')
bb = top.dbbox()
print('pasq_core: %.1f x %.1f um' % (bb.width(), bb.height()))

# ---- aims (design review, "Review of the drawn whole", D3): past one or NaN, fail ----
missed = ['%s %.3f %s (aim %g)' % (what, v, unit, aim) for what, v, unit, aim in (
    ('|phi_E - phi_B| of the wiring', abs(phi_e - phi_b) * 1e3, 'mV', 0.5),
    ('wiring offset', off, '% FS', 0.05),
    ('largest unit spread', spread, '%', 2.0)) if not v <= aim]
if missed:
    sys.exit('core.py: past its aims: ' + '; '.join(missed))
