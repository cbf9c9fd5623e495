#!/usr/bin/env python3
"""pasq_core layout: the quad, the diode pair, the X and Y pairs, R_B, R_X, R_Y, the bleeds and C_Z.

Run with $PYTHON_EXE (the klayout module); writes build/gds/pasq_core.gds.

One grid of kit npn13G2 cells (sg13g2_pr.gds) at their own pitch; rows from the bottom, with
NR = KQ/2 + KD/4 rows in the main array:
  row XCH      dummies; buses e1 e2 b1 b2       } X pair: columns 3..6 as X1 X2 X2 X1, KX/2 units
  rows below 0 X pair, dummies in columns 2, 7  } a column, in its own ring of dummies
  row 0        dummies; buses dp dn
  rows 1..NR   main array, columns 1..8 as Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1 (KQ/2 units a column), with
               KD/4 diodes a column at its ends: D1 in the dp columns (1 4 5 8), D2 in the others;
               columns 1..4 hold one more at the bottom, 5..8 one more at the top (odd KD/4)
  row TCH      dummies; buses qa qb cn cp
  rows above   Y pair: columns 3..6 as Y1 Y2 Y2 Y1, KY/2 units a column, dummies in columns 2, 7
  row YCH      dummies; buses ey1 ey2 yn yp
Columns 0 and 9 are dummies. Each device's units are point-symmetric about the centre of its
array, and every active unit has units on all four sides. Quad and diodes share one array.

Every active unit gets one strap: its emitter plate up to a Metal3 plate (2 x 2 Via2); base and
collector contacts out on Metal1 to Metal3 pads at x = XB and x = XC. A column holds one quad or
pair device, so its three nets run as straight tracks: base on Metal4 at XB, collector on Metal4
at XC, emitter on Metal5 at the centre. A diode's emitter joins its column's base track (dp or
dn) by a Metal3 jog; its base and collector go to Metal2 vcc buses at the row's edges, which end
on a Metal3 trunk over column 0. Tracks end on Metal3 buses in the dummy rows. Dummies have
their collector, base and emitter-side metal shorted to their own contacted p+ ring: they tie
the substrate to gnd. They are drawn without the emitter window, so that the extraction holds
no device for them (the dummy cell, below).

Wires are sized for DC current (tech LEF DCCURRENTDENSITY: Metal1 1 mA/um, Metal2..Metal5
2 mA/um, 0.4 mA a Via1..Via4 cut). The currents are the worst at any input up to full scale and
at overdrive, each pair's whole tail on one side: X pair 2.4 mA a side, Y pair 3.6 mA a side
(both 1.8 mA tails), the quad's emitter nodes that plus a bleed (BL), the diodes the X currents
plus a bleed; a device's units share its current equally. current() holds these; every stretch
of a track or bus is as wide as the most it carries there in any of them (the kit's minimum
where that is less), so tracks taper from their bus to their farthest unit and buses from their
exits. Tracks and wires that carry only base or bleed current are at the kit's minimum. Via
arrays carry their track's current; each port's pin is as wide as its current needs.

  net      where (layer)                  largest DC  drawn (um)                  limit
  qa, qb   quad column track (M5)         1.81 mA     0.91 at the bus, tapering   1.82 mA
           Y column track (M4)            1.80        0.90 at the bus, tapering   1.80
           bus (M3), outer / centre       1.83 / 0.01 0.92 / 0.20                 1.84 / 0.40
  cp, cn   quad column track (M4)         1.81        0.91 at the bus, tapering   1.82
           bus (M3), pin to column 3 / 4  3.63        1.82, pin 1.82 x 1.82       3.64
           bus (M3), beyond               1.81        0.91                        1.82
  dp, dn   X column track (M4)            1.20        0.60                        1.20
           diode column's base track (M4) 0.61        0.31 to its first diode,    0.62
                                          0.40        0.21 beyond                 0.42
           bus (M3): dp / dn              0.62 / 1.21 0.31 / 0.61                 0.62 / 1.22
  e1, e2   X column track (M5)            1.20        0.60                        1.20
           bus (M3): e1 / e2 by its drop  1.20 / 2.40 0.60 / 1.20                 1.20 / 2.40
           drops to R_X (M4)              2.40        1.20                        2.40
  ex       R_X heads to the pin (M2)      2.40        1.20, pin 1.20 x 1.20       2.40
  ey1, ey2 Y column track (M5)            1.80        0.90 at the bus, tapering   1.80
           bus, riser to R_Y (M3, M4)     1.80        0.90, pin 0.90 x 0.90       1.80
  ym       R_Y heads (M2)                 1.80        0.90                        1.80
  vcc      a row's collector bus (M2)     1.62        0.81 at the trunk, tapering 1.62
           trunk (M3) / pin               2.43 / 4.85 1.22 / 2.43 x 2.43          2.44 / 4.86
  units    X / Y unit's collector (M1)    0.60 / 0.45 0.60 / 0.45 (kit's 0.24)   0.60 / 0.45
  vias     R_X heads, e drops             2.40        3 x 2 cuts a level          2.40
           quad and Y columns' ends       1.81        3 x 2                       2.40
           X columns' ends                1.20        2 x 2                       1.60
  R_X      head's Metal1 pad              2.40        2.40 wide (the head 0.96)   2.40
  others   b1 b2 yp yn gnd, bleeds        base, bleed 0.20                        0.40
"""
import itertools
import math
import os
import sys

import klayout.db as db

# ---- sizes: one line each, as in circuit/pasq_*.sp (PCell strings, and units a device) ----
RB = {'w': '2u', 'l': '2.04u'}     # R_B base stoppers xx.xrb1, xrb2 (rppd)
RX = {'w': '4u', 'l': '4.06u'}     # R_X halves xx.xrx1, xrx2 (rppd)
RY = {'w': '4u', 'l': '1.96u'}     # R_Y halves xy.xry1, xry2 (rppd)
BLX = {'w': '0.5u', 'l': '40u'}    # bleeds xx.xbl1, xbl2: dp, dn to gnd (rhigh)
BLY = {'w': '0.5u', 'l': '27u'}    # bleeds xy.xbl1, xbl2: qa, qb to gnd (rhigh)
CZ = {'w': '4.55u', 'l': '4.55u'}  # C_Z xx.xcz (cap_cmim), top plate on e1
KQ, KD, KX, KY = 18, 12, 4, 8      # units: quad device, diode, X side, Y side (KD by 4s, others even)
# DRC ran clean with the sizes above; with R_B 3u x 2u, R_X 2u x 1.5u, R_Y 6u x 3u and C_Z
# 6u x 5u together; with C_Z 2.8u and 8u a side; with (KQ, KD, KX, KY) = (12, 8, 4, 8) and
# (16, 16, 6, 6). The placement leaves room (not run) up to R_B w + R_X w ~ 8 um, R_Y w ~ 9 um
# and C_Z ~ 10 um a side. The DRC runs above were repeated with the wires sized for current.

# ---- DC currents (mA): the worst at any input up to full scale and at overdrive ----
IX = 2.4                           # X tail, 2 I_B: all of it on one side at overdrive
IY = 3.6                           # both Y tails, 2 x I_E: all on one side at overdrive
BL = 0.025                         # one bleed (~20 uA at tt), with margin for rhigh's low corner
J = {'M1': 1.0, 'M2': 2.0, 'M3': 2.0, 'M4': 2.0, 'M5': 2.0, 'TM1': 15.0}  # mA/um, tech LEF
JCUT = 0.4                         # mA a Via1..Via4 cut, tech LEF
WMIN = {'M1': 0.16, 'M2': 0.2, 'M3': 0.2, 'M4': 0.2, 'M5': 0.2}         # kit minimum widths
SCN = list(itertools.product((0, 1), repeat=3))  # (quad split, X split, Y split) at their ends


def current(dev, s):
    """Current through device dev in scenario s; the emitter nodes qa, qb carry a bleed each."""
    a, b, q = s
    qa, qb = IY * q + BL, IY * (1 - q) + BL
    return {'q1': a * qa, 'q2': (1 - a) * qa, 'q3': (1 - a) * qb, 'q4': a * qb,
            'x1': IX * b, 'x2': IX * (1 - b), 'd1': IX * b + BL, 'd2': IX * (1 - b) + BL,
            'y1': IY * q, 'y2': IY * (1 - q)}[dev]


def wid(i, layer):
    """Width for i mA on layer: the current's width rounded up to 10 nm, or the kit minimum."""
    return max(WMIN[layer], math.ceil(i / J[layer] / 0.01 - 1e-6) * 0.01)


def vias(i):
    """A via array (nx, ny) for i mA a level; arrays stay within 3 x 3 at the 0.41 pitch (V*.b1)."""
    n = max(2, math.ceil(i / JCUT - 1e-6))
    if n <= 4:
        return (2, 1) if n <= 2 else (2, 2)
    return (3, 2) if n <= 6 else (3, 3) if n <= 9 else (-(-n // 3), 3)


# ---- grid and strap geometry (um) ----
PX, PY = 6.7, 7.11                 # npn13G2 cell size: units abut
CELL = (-3.35, -3.33, 3.35, 3.78)  # its box about its origin
XB, YB = -1.675, -1.14             # base pad and base track (quarter points: tracks 3.35 apart)
XC, YC = 1.675, 1.13               # collector pad and collector track
GAP = (0.3, 1.05)                  # between buses: at least (Metal3 wide-metal space 0.24), at most
SPAN = 7.0                         # a channel's buses spread over up to this, to couple less
MARGIN = 1.0                       # passives to the grid

MAIN = ['q1', 'q2', 'q3', 'q4', 'q4', 'q3', 'q2', 'q1']  # columns 1..8
XPAIR = ['x1', 'x2', 'x2', 'x1']                        # columns 3..6
YPAIR = ['y1', 'y2', 'y2', 'y1']                        # columns 3..6
NETS = {  # collector, base, emitter
    'q1': ('cp', 'dp', 'qa'), 'q2': ('cn', 'dn', 'qa'), 'q3': ('cp', 'dn', 'qb'), 'q4': ('cn', 'dp', 'qb'),
    'x1': ('dp', 'b1', 'e1'), 'x2': ('dn', 'b2', 'e2'), 'y1': ('qa', 'yp', 'ey1'), 'y2': ('qb', 'yn', 'ey2'),
    'd1': ('vcc', 'vcc', 'dp'), 'd2': ('vcc', 'vcc', 'dn')}
UNITS = {'q': KQ, 'd': KD, 'x': KX, 'y': KY}
NR = KQ // 2 + KD // 4
XCH, TCH = -KX // 2 - 1, NR + 1
YCH = TCH + KY // 2 + 1
BUS = {XCH: ['e1', 'e2', 'b1', 'b2'], 0: ['dp', 'dn'], TCH: ['qa', 'qb', 'cn', 'cp'],
       YCH: ['ey1', 'ey2', 'yn', 'yp']}  # channel row: its buses from the top
PINNED = ['cp', 'cn', 'ey1', 'ey2', 'yp', 'yn']  # ports with a pin at their bus's left end
AX = 4.5 * PX                                    # the arrays' vertical axis
# Drops from the X buses to R_X and R_B, risers from ey1, ey2 to R_Y, and the bleeds' wires, at
# slots that no track of their row uses, mirrored about AX.
DROP = {'e1': 3 * PX, 'e2': 6 * PX, 'b1': 2 * PX + XC, 'b2': 7 * PX + XB}
RISE = {'ey1': 4 * PX + XB, 'ey2': 5 * PX + XC}
SIDE = {'dp': 1 * PX + XC, 'dn': 8 * PX + XB, 'qa': 1 * PX + XC, 'qb': 8 * PX + XB}

K = os.environ['PDK_ROOT'] + '/ihp-sg13g2'
sys.path += [K + '/libs.tech/klayout/python', K + '/libs.tech/klayout/python/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
top = ly.create_cell('pasq_core')
kit = db.Layout()
kit.read(K + '/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds')
npn = ly.create_cell('npn13G2')
npn.copy_tree(kit.cell('npn13G2'))
# Dummy units: the kit cell without its emitter window (33/0), so that the extraction finds no
# device there. A dummy drawn as a whole npn13G2 is extracted as an HBT with all its terminals on
# one net; at zero current its self-heating gave 'temperature limiting function received NaN'
# and gmin stepping at every operating point of a bench (design notes). The dummy keeps the
# cell's deep-trench, collector, base and metal shapes, which set the active units'
# surroundings; the nearest active emitter window is a cell pitch (6.7 um) away. Its contact
# bars, no longer inside a device, get the Metal1 enclosure that rule CntB.h1 asks.
dum = ly.create_cell('npn13G2_dummy')
dum.copy_tree(kit.cell('npn13G2'))
dum.flatten(-1, True)
dum.shapes(ly.layer(33, 0)).clear()
for sh in list(dum.shapes(ly.layer(6, 0)).each()):
    b = sh.bbox()
    if b.width() * b.height() > 160 * 160:  # contact bars: Metal1 over each, 50 nm all round
        dum.shapes(ly.layer(8, 0)).insert(b.enlarged(50, 50))

LAYER = {'M1': 8, 'M2': 10, 'M3': 30, 'M4': 50, 'M5': 67, 'TM1': 126, 'V1': 19, 'V2': 29, 'V3': 49,
         'V4': 66, 'TV1': 125, 'CO': 6}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5']
L = {name: ly.layer(number, 0) for name, number in LAYER.items()}


def snap(v):
    return round(v / 0.005) * 0.005  # the kit's 5 nm drawing grid


def box(layer, x1, y1, x2, y2, purpose=0):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer] if purpose == 0 else ly.layer(LAYER[layer], purpose)).insert(shape)


def rect(layer, x, y, w, h):
    x, y = snap(x), snap(y)
    box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def cuts(layer, x, y, nx, ny, size=0.19, pitch=0.41):
    for i in range(nx):
        for j in range(ny):
            rect(layer, x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch, size, size)


def pad(nx, ny):
    w, h = 0.41 * nx - 0.02, 0.41 * ny - 0.1
    return (max(w, 0.4), max(h, 0.4)) if w * h < 0.16 else (w, h)


def stack(x, y, lo, hi, nx=2, ny=1):
    """Vias from metal lo up to metal hi at (x, y), with a pad on each metal above lo."""
    w, h = pad(nx, ny)
    for m in range(METALS.index(lo), METALS.index(hi)):
        cuts('V%d' % (m + 1), x, y, nx, ny)
        rect(METALS[m + 1], x, y, w, h)


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))


def pin(layer, text, x, y, w, h):
    """A port: metal, its pin shape (datatype 2) and its label, w x h about (x, y)."""
    box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, 2)
    label(layer, text, x, y)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def strap(x, y, ic):
    """The one strap of every active unit, from its contacts to Metal3 plates; ic: collector mA."""
    rect('M3', x, y - 0.01, 0.8, 0.72)
    cuts('V2', x, y - 0.01, 2, 2)
    box('M1', x + XB - 0.25, y - 1.26, x - 0.9, y - 1.02)
    h = max(0.24, wid(ic, 'M1'))  # the kit's collector strip is 0.24 um: widened up where ic needs
    box('M1', x + (0.9 if h <= 0.24 else -0.925), y + 1.01, x + XC + 0.4, y + 1.01 + h)
    stack(x + XB, y + YB, 'M1', 'M3', 1, 1)  # base current is a few uA: one via a level
    stack(x + XC, y + YC, 'M1', 'M3', 2, 1)


def dummy(x, y):
    """Emitter, base and collector shorted to the unit's own p+ ring, contacted: a substrate tie."""
    x1, y1, x2, y2 = x + CELL[0], y + CELL[1], x + CELL[2], y + CELL[3]
    for b in ((x1, y1, x2, y1 + 0.75), (x1, y2 - 0.75, x2, y2), (x1, y1, x1 + 0.75, y2), (x2 - 0.75, y1, x2, y2)):
        box('M1', *b)
    box('M1', x - 2.65, y - 1.26, x - 0.9, y - 1.02)
    box('M1', x - 2.65, y + 1.01, x - 0.9, y + 1.25)
    box('M1', x - 2.65, y - 0.15, x - 0.3, y + 0.15)
    for i in range(16):  # contacts on the ring's centre line
        t = -2.98 + i * 0.425
        rect('CO', x - 2.9, y + t, 0.16, 0.16)
        rect('CO', x + 2.9, y + t, 0.16, 0.16)
    for i in range(12):
        t = -2.45 + i * 0.445
        rect('CO', x + t, y - 2.88, 0.16, 0.16)
        rect('CO', x + t, y + 3.33, 0.16, 0.16)


def stretches(points):
    """points: [(position, f)], f(s) the mA that enters there in scenario s. Returns
    [(a, b, mA)]: each stretch between neighbouring points and the most it carries."""
    points = sorted(points, key=lambda p: p[0])
    run, out = [0.0] * len(SCN), []
    for (a, f), (b, _) in zip(points, points[1:]):
        run = [r + f(s) for r, s in zip(run, SCN)]
        if b - a > 1e-6:
            out.append((a, b, max(abs(r) for r in run)))
    return out


def wire(layer, at, points, ext=(0.4, 0.4), vertical=True, grow=0):
    """A straight wire on the line x = at (vertical) or y = at through points, each stretch as wide
    as its current; ext: how far it runs on past its first and last points. It widens about the
    line, or (grow = 1) only towards +x, its other edge where a minimum wire's is."""
    segs = stretches(points)
    segs[0] = (segs[0][0] - ext[0],) + segs[0][1:]
    segs[-1] = (segs[-1][0], segs[-1][1] + ext[1], segs[-1][2])
    for a, b, i in segs:
        w = wid(i, layer)
        c = at - WMIN[layer] / 2 + w / 2 if grow else at
        box(layer, *((c - w / 2, a, c + w / 2, b) if vertical else (a, c - w / 2, b, c + w / 2)))
    return max(wid(i, layer) for a, b, i in segs)


def exit_of(points):
    """The current that leaves a wire at its one exit, so that its points sum to zero."""
    points = list(points)
    return lambda s: -sum(f(s) for p, f in points)


def peak(f):
    return max(abs(f(s)) for s in SCN)


# ---- units ----
units = {}  # (column, row): device
for c, dev in enumerate(MAIN, 1):
    below = (KD // 4 + (c <= 4)) // 2  # diodes at the column's bottom; the rest at its top
    for r in range(1, NR + 1):
        diode = r <= below or r > below + KQ // 2
        units[c, r] = ('d1' if NETS[dev][1] == 'dp' else 'd2') if diode else dev
for c, dev in enumerate(XPAIR, 3):
    for r in range(XCH + 1, 0):
        units[c, r] = dev
for c, dev in enumerate(YPAIR, 3):
    for r in range(TCH + 1, YCH):
        units[c, r] = dev
dummies = [(c, r) for c in range(10) for r in (0, TCH)] + [(c, r) for c in (0, 9) for r in range(1, TCH)]
dummies += [(c, r) for c in (2, 7) for r in list(range(XCH + 1, 0)) + list(range(TCH + 1, YCH))]
dummies += [(c, r) for c in range(2, 8) for r in (XCH, YCH)]
for dev in set(units.values()):  # every device's centroid is its array's centre
    mine = [(c, r) for (c, r), d in units.items() if d == dev]
    rows = [r for c, r in units if (r < 0) == (mine[0][1] < 0) and (r > TCH) == (mine[0][1] > TCH)]
    assert abs(sum(c for c, r in mine) / len(mine) - 4.5) < 1e-9, dev
    assert abs(sum(r for c, r in mine) / len(mine) - (min(rows) + max(rows)) / 2) < 1e-9, dev


def unit_i(dev):
    """f(s): one unit's current, a device's units sharing it equally."""
    return lambda s: current(dev, s) / UNITS[dev[0]]


# ---- what enters each bus, and where: the column tracks' ends, drops, risers, bleeds ----
cols = {}  # (column, block): {'E' | 'B' | 'C': [(y, f) of its units' taps]}
for (c, r), dev in units.items():
    tap = cols.setdefault((c, 'x' if r < 0 else 'y' if r > TCH else 'q'), {'E': [], 'B': [], 'C': []})
    y = r * PY
    if dev[0] != 'd':
        tap['E'].append((y, unit_i(dev)))
        tap['B'].append((y + YB, lambda s: 0.0))
        tap['C'].append((y + YC, lambda s, f=unit_i(dev): -f(s)))
    else:  # a diode's emitter current enters its column's base track
        tap['B'].append((y, unit_i(dev)))
ends = {}  # bus net: [(x, f)]
for (c, blk), tap in cols.items():
    cn, bn, en = NETS[{'x': XPAIR, 'y': YPAIR}[blk][c - 3] if blk in 'xy' else MAIN[c - 1]]
    for track, net, dx in (('E', en, 0), ('B', bn, XB), ('C', cn, XC)):
        ends.setdefault(net, []).append((c * PX + dx, lambda s, t=tap[track]: sum(f(s) for y, f in t)))
for net in ('e1', 'e2'):
    ends[net].append((DROP[net], exit_of(ends[net])))
for net in ('b1', 'b2'):
    ends[net].append((DROP[net], lambda s: 0.0))
for net in ('dp', 'dn', 'qa', 'qb'):
    ends[net].append((SIDE[net], lambda s: -BL))
for net, dev in (('ey1', 'y1'), ('ey2', 'y2')):  # R_Y takes what this side's tail does not
    ends[net].append((RISE[net], lambda s, d=dev: -(current(d, s) - IY / 2)))
pins = {}  # net: (x, f)
for net in PINNED:
    w = wid(peak(exit_of(ends[net])), 'M3')
    pins[net] = (min(x for x, f in ends[net]) - 0.5 - w / 2, exit_of(ends[net]))
for net, pts in ends.items():
    for s in SCN:
        assert abs(sum(f(s) for x, f in pts + [pins.get(net, (0, lambda s: 0.0))])) < 1e-9, net


# Each bus is a band: its widest stretch, or the tallest via array that lands on it.
def landings(net):
    at = {}
    for x, f in ends[net]:
        at[round(x, 3)] = max(at.get(round(x, 3), 0.0), peak(f))
    return at


band = {}
for net in ends:
    pts = ends[net] + ([pins[net]] if net in pins else [])
    band[net] = max([wid(i, 'M3') for a, b, i in stretches(pts)] +
                    [pad(*vias(i))[1] for i in landings(net).values()])
ybus = {}
for row, nets in BUS.items():
    gap = max(GAP[0], min(GAP[1], (SPAN - sum(band[n] for n in nets)) / (len(nets) - 1)))
    y = row * PY + (CELL[1] + CELL[3]) / 2 + (sum(band[n] for n in nets) + gap * (len(nets) - 1)) / 2
    for n in nets:
        ybus[n] = y - band[n] / 2
        y -= band[n] + gap

# ---- units, drawn ----
for (c, r) in units:
    place(npn, c * PX, r * PY)
for (c, r) in dummies:
    place(dum, c * PX, r * PY)
for (c, r) in dummies:
    dummy(c * PX, r * PY)
for (c, r), dev in units.items():
    x, y = c * PX, r * PY
    strap(x, y, peak(unit_i(dev)))
    if dev[0] != 'd':
        stack(x, y - 0.01, 'M3', 'M5', 2, 2)  # emitter plate up to the Metal5 emitter track
        stack(x + XB, y + YB, 'M3', 'M4', 1, 1)
        stack(x + XC, y + YC, 'M3', 'M4')
    else:  # diode: emitter to the column's base track, base and collector to vcc
        box('M3', x + XB - 0.4, y - 0.2, x - 0.3, y + 0.2)
        stack(x + XB, y, 'M3', 'M4')
        box('M2', x + XB - 0.1, y - 3.0, x + XB + 0.1, y + YB)  # base current
        box('M2', x + XC - 0.1, y + YC, x + XC + 0.1, y + 3.3)  # a unit's collector: 0.2 mA

# ---- column tracks, each from its bus to its farthest tap, narrowing past each tap ----
land = {}  # (x, y): [top metal, mA]: a via stack down to a bus, drawn once where tracks share it


def to_bus(net, x, layer, i):
    key = (round(x, 3), round(ybus[net], 3))
    hi, j = land.get(key, ('M3', 0.0))
    land[key] = (max(hi, layer, key=METALS.index), max(i, j))
    return ybus[net]


for (c, blk), tap in cols.items():
    x = c * PX
    cn, bn, en = NETS[{'x': XPAIR, 'y': YPAIR}[blk][c - 3] if blk in 'xy' else MAIN[c - 1]]
    for track, net, dx, layer in (('E', en, 0, 'M5'), ('B', bn, XB, 'M4'), ('C', cn, XC, 'M4')):
        y = to_bus(net, x + dx, layer, peak(lambda s, t=tap[track]: sum(f(s) for y, f in t)))
        pts = tap[track] + [(y, exit_of(tap[track]))]
        wire(layer, x + dx, pts, grow=track == 'C')  # collectors widen away from the emitter track

# ---- vcc: Metal2 buses at the edges of every row with diodes, and a Metal3 trunk over column 0 ----
trunk = []  # (y, f) of the rows' buses on the trunk
diode_rows = sorted({r for (c, r), dev in units.items() if dev[0] == 'd'})
dio = [r for (c, r), d in units.items() if d[0] == 'd']  # each diode's row
wt = wid(peak(unit_i('d1')) * max(sum(r < TCH / 2 for r in dio), sum(r > TCH / 2 for r in dio)), 'M3')
XT = CELL[0] + 0.1 + wt / 2  # the trunk's centre, its left edge 0.1 um inside column 0
for r in diode_rows:
    ds = [c for c in range(1, 9) if units[c, r][0] == 'd']
    coll = [(c * PX + XC, lambda s, d=units[c, r]: -unit_i(d)(s)) for c in ds]
    coll.append((XT, exit_of(coll)))
    base = [(c * PX + XB, lambda s: 0.0) for c in ds] + [(XT, lambda s: 0.0)]
    for off, pts in ((-2.9, base), (3.3, coll)):
        nv = vias(peak(pts[-1][1]))
        wire('M2', r * PY + off, pts, (pad(*nv)[0] / 2, 0.3), False)
        rect('M2', XT, r * PY + off, *pad(*nv))
        stack(XT, r * PY + off, 'M2', 'M3', *nv)
        trunk.append((r * PY + off, lambda s, f=pts[-1][1]: -f(s)))
YV = NR / 2 * PY  # the vcc pin, mid-trunk
trunk.append((YV, exit_of(trunk)))
wire('M3', XT, trunk, (0.4, 0.4))
wp = wid(peak(trunk[-1][1]), 'M3')
pin('M3', 'vcc', CELL[0] + 0.1 + wp / 2, YV, wp, wp)
box('M1', CELL[0], YV - 0.375, CELL[0] + 0.75, YV + 0.375, 2)  # gnd: bleed current, on the ring
label('M1', 'gnd', CELL[0] + 0.375, YV)


# ---- passives ----
def pcell(name, size):
    return ly.create_cell(name, 'SG13_dev', dict(size, b='0') if name != 'cmim' else dict(size))


def um(s):
    return float(s.rstrip('u'))


def resistor(cell, size, x, y_low):
    """A resistor, l along y, centred on x, its box's bottom at y_low: (bottom head, top head) centres."""
    w, l = um(size['w']), um(size['l'])
    y0 = y_low + 0.61
    place(cell, x - w / 2, y0)
    return (x, y0 - 0.28), (x, y0 + l + 0.28)


def head(x, y, size, hi, i=0.0, out=0):
    """Vias from a resistor's head up to metal hi, for i mA; an array of two rows reaches out from
    the head (out = -1 down, +1 up) on a Metal1 pad as wide as i needs. Returns the array's centre."""
    n = min(3, int((um(size['w']) - 0.33) / 0.41) + 1)
    nx, ny = vias(i) if i > JCUT * n else (n, 1)
    yc = y + out * (ny - 1) * 0.205
    if ny > 1:
        w = max(um(size['w']) - 0.04, wid(i, 'M1'), pad(nx, ny)[0])
        box('M1', x - w / 2, y - out * 0.15, x + w / 2, yc + out * (0.205 * (ny - 1) + 0.15))
    stack(x, yc, 'M1', hi, nx, ny)
    return x, yc


def row_bot(r):
    return r * PY + CELL[1]


def row_top(r):
    return r * PY + CELL[3]


rppd_b, rppd_x, rppd_y = pcell('rppd', RB), pcell('rppd', RX), pcell('rppd', RY)
rhigh_x, rhigh_y, cmim = pcell('rhigh', BLX), pcell('rhigh', BLY), pcell('cmim', CZ)

# X side, below the X pair: R_X and R_B under their drops, C_Z between them, linked on TopMetal1.
czw, czl = um(CZ['w']), um(CZ['l'])
ycz = row_bot(XCH) - MARGIN - 0.6 - czl / 2
place(cmim, AX - czw / 2, ycz - czl / 2)
yr = ycz - czl / 2 - 0.6  # resistors' tops
heads = {}
for net, cell, size in (('e1', rppd_x, RX), ('e2', rppd_x, RX), ('b1', rppd_b, RB), ('b2', rppd_b, RB)):
    i = peak(exit_of(ends[net][:-1]))  # all that the X bus gathers goes down its drop
    lo, hi = resistor(cell, size, DROP[net], yr - um(size['l']) - 1.22)
    hi = head(*hi, size, 'M4', i, 1)
    heads[net] = head(*lo, size, 'M2', i, -1)
    y = to_bus(net, DROP[net], 'M4', i)
    wire('M4', DROP[net], [(y, lambda s: i), (hi[1], lambda s: -i)], (0.4, 0.4))
wx = wid(IX, 'M2')  # ex: one side's whole X current, either way from the pin
box('M2', DROP['e1'], heads['e1'][1] - wx / 2, DROP['e2'], heads['e1'][1] + wx / 2)
pin('M2', 'ex', AX, heads['e1'][1], wx, wx)
for net, port in (('b1', 'xp'), ('b2', 'xn')):  # R_B's far heads: base current
    box('M1', heads[net][0] - 0.2, heads[net][1] - 0.15, heads[net][0] + 0.2, heads[net][1] + 0.15, 2)
    label('M1', port, *heads[net])
# C_Z: top plate (TopMetal1) to e1, bottom plate (Metal5, a tab) to e2; each through TopVia1 and
# a Metal5 pad onto its drop. No DC current.
xt = AX - czw / 2 + cmim.dbbox_per_layer(L['TM1']).right + 2.3  # on the tab, 1.64 um off the top plate
box('M5', AX + czw / 2, ycz - 0.4, xt + 0.45, ycz + 0.4)
box('TM1', DROP['e1'] - 0.84, ycz - 0.82, AX, ycz + 0.82)
box('TM1', xt - 0.63, ycz - 0.82, DROP['e2'] + 0.84, ycz + 0.82)
for x in (DROP['e1'], xt, DROP['e2']):
    rect('TV1', x, ycz, 0.42, 0.42)
    rect('M5', x, ycz, 0.8, 0.8)
for x in (DROP['e1'], DROP['e2']):
    stack(x, ycz, 'M4', 'M5')

# Bleeds to gnd, mirrored about AX in the corners beside the pairs, on slots that no track uses
# there: the X ones hang from dp, dn (row 0) with their gnd ends wired up to the X pair's dummy
# ring; the Y ones stand on qa, qb (row TCH) with their gnd ends beside the Y pair's dummy ring.
RING = {'dp': 2 * PX + CELL[0], 'dn': 7 * PX + CELL[2], 'qa': 2 * PX + CELL[0], 'qb': 7 * PX + CELL[2]}
for net in ('dp', 'dn'):
    x, xr = SIDE[net], RING[net]
    lo, hi = resistor(rhigh_x, BLX, x, row_bot(0) - MARGIN - um(BLX['l']) - 1.22)
    hi = head(*hi, BLX, 'M4')
    y = to_bus(net, x, 'M4', BL)
    wire('M4', x, [(y, lambda s: BL), (hi[1], lambda s: -BL)])
    xw = (x + xr) / 2  # the gnd wire, Metal1, up to the ring's bottom corner
    box('M1', x, lo[1] - 0.13, xw + 0.2, lo[1] + 0.13)
    box('M1', xw - 0.2, lo[1] - 0.13, xw + 0.2, row_bot(XCH) + 0.5)
    box('M1', xw, row_bot(XCH), xr, row_bot(XCH) + 0.5)
for net in ('qa', 'qb'):
    x, xr = SIDE[net], RING[net]
    lo, hi = resistor(rhigh_y, BLY, x, row_top(TCH) + MARGIN)
    lo = head(*lo, BLY, 'M4')
    y = to_bus(net, x, 'M4', BL)
    wire('M4', x, [(y, lambda s: BL), (lo[1], lambda s: -BL)])
    box('M1', x, hi[1] - 0.13, xr, hi[1] + 0.13)  # gnd end to the ring beside it

# Y side, above the Y pair: R_Y halves on risers from ey1, ey2, joined at ym.
tops = []
for net in ('ey1', 'ey2'):
    i = peak(ends[net][-1][1])  # the riser's current
    lo, hi = resistor(rppd_y, RY, RISE[net], row_top(YCH) + MARGIN)
    lo = head(*lo, RY, 'M4', i, -1)
    tops.append(head(*hi, RY, 'M2', i, 1))
    y = to_bus(net, RISE[net], 'M4', i)
    wire('M4', RISE[net], [(y, lambda s: i), (lo[1], lambda s: -i)])
wy = wid(peak(ends['ey1'][-1][1]), 'M2')  # ym: R_Y's current
box('M2', tops[0][0], tops[0][1] - wy / 2, tops[1][0], tops[0][1] + wy / 2)

# ---- buses, their via stacks, and the pins of the ports on them ----
for net, pts in ends.items():
    xs = [x for x, f in pts]
    if net in pins:
        xp, f = pins[net]
        w = wid(peak(f), 'M3')
        wire('M3', ybus[net], pts + [pins[net]], (w / 2, 0.5), False)
        pin('M3', net, xp, ybus[net], w, w)
    else:
        wire('M3', ybus[net], pts, (0.5, 0.5), False)
for (x, y), (hi, i) in land.items():
    nx, ny = vias(i)
    w, h = pad(nx, ny)
    net = next(n for n in ybus if abs(ybus[n] - y) < 1e-3)
    assert h <= band[net] + 1e-9, net
    rect('M3', x, y, w, h)
    stack(x, y, 'M3', hi, nx, ny)

os.makedirs('build/gds', exist_ok=True)
ly.write('build/gds/pasq_core.gds')
print('pasq_core: %.1f x %.1f um' % (top.dbbox().width(), top.dbbox().height()))
