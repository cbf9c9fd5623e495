#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# out.py: pasq_out, the loads, followers, level shift and R_O
# ----------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ---- sizes, as netlisted (PCell strings) ----
RL = {'w': '2u', 'l': '4.35u', 'b': '0'}     # xrlp*, xrln*: R_L strips (rppd)
RCM = {'w': '10u', 'l': '6.3u', 'b': '0'}    # xrcm: R_CM (rppd)
RF = {'w': '2u', 'l': '7.45u', 'b': '0'}     # xrf: R_F (rppd)
RO = {'w': '1u', 'l': '4u', 'b': '0'}        # xro*: R_O strips (rsil)
CLS = {'w': '18u', 'l': '18u'}               # xcls: the level shift's bypass (cap_cmim)
# R_L strips above the axis, O = cp (own), T = cn: one centroid and second moment in x; the
# mirror below swaps O and T, so each side has a strip at each end of the rows
PATTERN = 'OTTOTOOT'

# ---- DC currents (mA), the largest at full overdrive; wires drawn with kit.ALLOW ----
I_SIDE = 3.6          # R_L, one side: the whole quad current
I_STRIP = I_SIDE / 8
I_CM = 4.5            # R_CM: both sides' R_L and R_F
I_RF = 0.9            # R_F: (Vbe_ls - drop) / R_F with the reference off, ~0.9 V / 1 kOhm
I_FOL = 2.7           # one follower side: 1 kOhm at a high output plus the 0.25 mA sink
I_FU = I_FOL / 8      # a follower unit
I_LS = 5.5            # the level shift: both followers
I_DU = I_LS / 8       # a diode unit
I_RO = I_FOL / 3      # an R_O strip (it carries the load's part, under I_FOL)
I_SINK = 0.25         # eo wires: the keep-alive sink
I_VCC = 10.0          # vcc: the sum
I_BASE = 0.05         # a side's base current, with margin

# ---- the kit cell's grid and strap points (um), as in the core ----
PX, PY = 6.7, 7.11                 # npn13G2 cell: units abut
CELL = (-3.35, -3.33, 3.35, 3.78)  # its box about its origin
XB, YB = -1.675, -1.14             # base pad (left of the emitter)
XC, YC = 1.675, 1.13               # collector pad (right)

# ---- floorplan (um); y = 0 is the axis, the half cell is drawn for y > 0 ----
WL = 1.2                # crossover links: half a side, 1.8 mA (0.99 um)
XBL, XAL = 0.6, 2.8     # the own (cp) link and the other (cn) link, x of their centres
CX, HX = 2.3, 0.8       # crossover: the links end at +-CX, the jogs run at +-HX
XR0, PR = 4.0, 2.9      # R_L strips: first strip's left edge, pitch along x (SalBlock space)
YS = 1.5                # R_L strips' body starts here (the vl heads face the axis)
YT_H = YS + 4.63        # centre of the strips' outer (cp or cn) head
YB_H = YS - 0.28        # centre of their inner (vl) head
WT, WO = 1.2, 1.2       # other bus (M2) and own bus (M3): 1.8 mA (0.99 um)
GAP = 1.0               # cp to cn metal, one side (they set the X bandwidth): sidewall
                        # coupling ~ 1/space, counted twice in the differential signal
YT0 = YT_H + 0.555 + GAP        # other bus, bottom edge, a gap above the head pads
YO0 = YT0 + WT + GAP            # own bus, bottom edge
WK = 0.6                # links from the strips' heads to the buses (0.45 mA): narrow where
                        # the own links cross the other bus
XCM = XR0 + 7 * PR + 2.2 + 0.61 + 0.6   # R_CM body, left end (current along x), past the strips
XF = XCM + 8.2          # R_F body, left end
XM = XF + 12.8          # MIM, left edge of its MIM box
XH, YH = XM - 32.85, 9.0        # HBT array: column 0's centre (column 7 ends with the MIM's
                                # bottom plate); row 1's bottom edge
YFC = 13.1              # fc bus (M5) centre, in row 1
WFC = 3.2               # fc bus width: 5.5 mA (3.03 um)
YFEED = YH + 2 * 7.11   # base feed (cp, M3) between the follower rows: no unit's Metal3
                        # there, so each column's base track joins just its two units
WTM = 5.5               # TopMetal1 vcc strap: +-WTM about the axis
XO = XH + 7 * 6.7 - 0.68        # R_O strips' body, left end, in the array's top-right corner
XE = (XO - 1.67, XO - 0.47)     # eo1, eo2 wires (M4), on R_O's input plate
ROWS = 4


def row_y(r):
    """Kit cell origin y, row r (1..4)."""
    return YH - CELL[1] + (r - 1) * PY


def col_x(c):
    return XH + c * PX


XRIGHT = max(col_x(7) + CELL[2], XO + 6.5)           # the block's right edge: R_O's outp bar
YTOP = row_y(ROWS) + CELL[3]                          # the half's top edge

d = kit.Draw('pasq_out')
top = d.top
half = d.ly.create_cell('pasq_out_half')  # cp side; mirrored below the axis as cn
npn = d.kit_cell('npn13G2')

# Dummy, as in the core: the kit cell less its emitter window (33/0), so no HBT is extracted there
dum = d.ly.create_cell('npn13G2_dummy')
dum.copy_tree(d._kit.cell('npn13G2'))
dum.flatten(-1, True)
dum.shapes(d.ly.layer(33, 0)).clear()
for sh in list(dum.shapes(d.ly.layer(6, 0)).each()):
    b = sh.bbox()
    if b.width() * b.height() > 160 * 160:  # contact bars: Metal1 50 nm round, CntB.h1
        dum.shapes(d.ly.layer(8, 0)).insert(b.enlarged(50, 50))

# ---- records: sized stretches and via arrays ----
WIRES = kit.Sized()


def wire(layer, x1, y1, x2, y2, i, net, what, cell=half, along=None):
    """A box for i mA along x or y (default: longer side); returns its resistance."""
    dx, dy = abs(x2 - x1), abs(y2 - y1)
    along = along or ('x' if dx >= dy else 'y')
    length, w = (dx, dy) if along == 'x' else (dy, dx)
    WIRES.wire(net, what, layer, i, w)
    d.box(layer, x1, y1, x2, y2, cell=cell)
    return kit.r_wire(layer, length, w)


def land(x, y, lo, hi, n, i, net, what, cell=half):
    """A via stack for i mA, lo to hi, with a pad on lo too."""
    d.rect(lo, x, y, *kit.Draw.pad(*n), cell=cell)
    WIRES.stack(d, net, what, x, y, lo, hi, i, n, cell=cell)


def via(v, x, y, nx, ny, i, net, what, cell=half, pitch=None):
    """An nx x ny array of one via level for i mA; returns its resistance."""
    n = WIRES.cuts(net, what, v, i, nx * ny)
    if pitch is None:
        d.cuts(v, x, y, nx, ny, cell)
    else:  # wider pitch in x (V1.b1: arrays of more than 3 x 3 cuts)
        size = kit.CUT[v][0]
        for a in range(nx):
            for b in range(ny):
                d.rect(v, x + (a - (nx - 1) / 2) * pitch, y + (b - (ny - 1) / 2) * kit.CUT[v][1],
                       size, size, cell)
    return kit.r_via(v, n)


def dummy(x, y, cell):
    """Terminals on the cell's own p+ ring, as in the core."""
    x1, y1, x2, y2 = x + CELL[0], y + CELL[1], x + CELL[2], y + CELL[3]
    for b in ((x1, y1, x2, y1 + 0.75), (x1, y2 - 0.75, x2, y2), (x1, y1, x1 + 0.75, y2), (x2 - 0.75, y1, x2, y2)):
        d.box('M1', *b, cell=cell)
    d.box('M1', x - 2.65, y - 1.26, x - 0.9, y - 1.02, cell=cell)
    d.box('M1', x - 2.65, y + 1.01, x - 0.9, y + 1.25, cell=cell)
    d.box('M1', x - 2.65, y - 0.15, x - 0.3, y + 0.15, cell=cell)
    for i in range(16):
        t = -2.98 + i * 0.425
        d.rect('CO', x - 2.9, y + t, 0.16, 0.16, cell)
        d.rect('CO', x + 2.9, y + t, 0.16, 0.16, cell)
    for i in range(12):
        t = -2.45 + i * 0.445
        d.rect('CO', x + t, y - 2.88, 0.16, 0.16, cell)
        d.rect('CO', x + t, y + 3.33, 0.16, 0.16, cell)


# ================= the half (cp side, y > 0) =================
# R_L and R_O are small: their wiring's series resistance is summed here, its only account (the
# extraction holds capacitance only). A stretch adds R f^2, f its share of the side's current.
R = {'rl': [], 'ro': [], 'vl': []}   # series-resistance terms (what, ohm, share f)

# ---- R_L strips, upright, vl head towards the axis ----
rl = d.pcell('rppd', RL)
xs = [XR0 + k * PR for k in range(8)]
for k, x in enumerate(xs):
    d.place(rl, x, YS, into=half)
    # outer head: Metal1 grown for a second row, 4 x 2 Via1
    d.box('M1', x + 0.02, YT_H - 0.15, x + 1.98, YT_H + 0.555, cell=half)
    r_head = via('V1', x + 1.0, YT_H + 0.205, 4, 2, I_STRIP, 'cp', 'R_L outer head', half)
    d.box('M2', x + 0.02, YT_H - 0.145, x + 1.98, YT_H + 0.555, cell=half)
    # inner (vl) head, towards the axis; the vl bar is its Metal2
    d.box('M1', x + 0.02, YB_H - 0.555, x + 1.98, YB_H + 0.15, cell=half)
    r_vl = via('V1', x + 1.0, YB_H - 0.205, 4, 2, I_STRIP, 'vl', 'R_L inner head', half)
    R['rl'].append(('strip %d inner head, 8 Via1' % k, r_vl, 1 / 8))
    if PATTERN[k] == 'O':  # own: Metal3 link over the other bus
        r2 = via('V2', x + 1.0, YT_H + 0.205, 4, 2, I_STRIP, 'cp', 'R_L own head', half)
        d.box('M3', x + 0.02, YT_H - 0.145, x + 1.98, YT_H + 0.555, cell=half)
        rlink = wire('M3', x + 1 - WK / 2, YT_H + 0.555, x + 1 + WK / 2, YO0 + 0.3, I_STRIP, 'cp', 'own link')
        R['rl'].append(('strip %d (O) outer head, Via1 + Via2, link' % k, r_head + r2 + rlink, 1 / 8))
    else:  # other: Metal2 link
        rlink = wire('M2', x + 1 - WK / 2, YT_H + 0.555, x + 1 + WK / 2, YT0 + 0.3, I_STRIP, 'cn', 'other link')
        R['rl'].append(('strip %d (T, mirrored: cp) outer head, Via1, link' % k, r_head + rlink, 1 / 8))

# ---- own bus (M3) over the O strips, other bus (M2) over the T ----
own = [x + 1.0 for x, p in zip(xs, PATTERN) if p == 'O']
oth = [x + 1.0 for x, p in zip(xs, PATTERN) if p == 'T']
for name, taps, xl, layer, y0, w in (('own bus', own, XBL, 'M3', YO0, WO), ('other bus', oth, XAL, 'M2', YT0, WT)):
    pts = [xl] + taps
    for n, (a, b) in enumerate(zip(pts, pts[1:])):
        f = (len(taps) - n) / 8                    # strips beyond, of a side's 8
        r = wire(layer, a - (WL / 2 if n == 0 else 0), y0, b + (1.0 if b == pts[-1] else 0), y0 + w,
                 I_STRIP * (len(taps) - n), 'cp' if layer == 'M3' else 'cn', name)
        R['rl'].append(('%s, %.1f um' % (name, b - a), r, f))
# base feed: riser over column 0, then along the follower rows' boundary
wire('M3', col_x(0) - 0.15, YO0 + WO - 0.3, col_x(0) + 0.15, YFEED + 0.15, I_BASE, 'cp', 'base riser')
wire('M3', col_x(0) - 0.15, YFEED - 0.15, col_x(6) + XB + 0.4, YFEED + 0.15, I_BASE, 'cp', 'base feed')
# links down to the crossover, half a side's current each
r = wire('M3', XBL - WL / 2, CX, XBL + WL / 2, YO0 + WO, I_SIDE / 2, 'cp', 'own link to the crossover')
R['rl'].append(('own link to the crossover', r, 1 / 2))
r = wire('M2', XAL - WL / 2, CX, XAL + WL / 2, YT0 + WT, I_SIDE / 2, 'cn', 'other link to the crossover')
R['rl'].append(('other link to the crossover (mirrored: cp)', r, 1 / 2))
d.box('M3', 0, YO0 + WO - 2.0, 2.0, YO0 + WO, cell=half)  # under the cp pin: 3.6 mA (1.98 um)

# ---- HBT array: a dummy on every side of each unit ----
units = {}
for c in range(1, 7):
    for r in (2, 3):
        units[c, r] = 'd' if c <= 2 else 'f'
dummies = [(c, r) for c in range(8) for r in range(1, ROWS + 1) if (c, r) not in units and (c, r) != (7, ROWS)]
for (c, r) in units:
    d.place(npn, col_x(c), row_y(r), into=half)
for (c, r) in dummies:
    d.place(dum, col_x(c), row_y(r), into=half)
    dummy(col_x(c), row_y(r), half)

# R_O takes corner (7, 4): Metal1 square joins the rings that meet there at a point (gnd)
xk, yk = col_x(7) + CELL[0], row_y(ROWS) + CELL[1]
d.box('M1', xk - 0.75, yk - 0.75, xk + 0.75, yk + 0.75, cell=half)
y4 = row_y(ROWS)
EB = (y4 - 3.3, y4 - 1.03)   # eo bus band, under the dummies' emitter pads
for (c, r), kind in units.items():
    x, y = col_x(c), row_y(r)
    d.box('M1', x + XB - 0.25, y - 1.49, x - 0.9, y - 0.79, cell=half)   # base strip out to XB
    if kind == 'f':
        # follower: collector strip widened for I_FU; emitter on the kit's Metal2 pad
        h = max(0.24, kit.wid(I_FU, 'M1'))
        d.box('M1', x - 0.925, y + 1.01, x + XC + 0.4, y + 1.01 + h, cell=half)
        WIRES.stack(d, 'cp', 'follower base, stack', x + XB, y + YB, 'M1', 'M4', I_BASE, (1, 2), cell=half)
        WIRES.stack(d, 'fc', 'follower collector, stack', x + XC, y + YC, 'M1', 'M4', I_FU, (2, 1), cell=half)
    else:
        # diode: base to collector round the emitter's left; strip widened for 0.69 mA
        h = kit.wid(I_DU, 'M1')
        d.box('M1', x - 1.925, y + 1.01, x + XC + 0.4, y + 1.01 + h, cell=half)
        d.box('M1', x - 1.925, y - 1.49, x - 1.45, y + 1.01 + h, cell=half)
        WIRES.stack(d, 'vcc', 'diode collector, stack', x + XC, y + YC, 'M1', 'TM1', I_DU, (2, 1), cell=half)
        via('V2', x, y - 0.01, 2, 2, I_DU, 'fc', 'diode emitter, Via2')
        d.rect('M3', x, y - 0.01, 0.8, 0.72, half)
        via('V3', x, y - 0.01, 2, 2, I_DU, 'fc', 'diode emitter, Via3')
        d.rect('M4', x, y - 0.01, 0.8, 0.72, half)

for c in range(1, 7):
    x = col_x(c)
    y2, y3 = row_y(2), row_y(3)
    if c <= 2:  # diode column: emitter track to fc
        wire('M4', x - 0.5, YFC - 0.5, x + 0.5, y3, 2 * I_DU, 'fc', 'diode emitter track')
        land(x, YFC, 'M4', 'M5', (2, 2), 2 * I_DU, 'fc', 'diode column onto the fc bus')
        continue
    # follower column: emitter track on Metal2, the kit's pad: no vias
    r1 = wire('M2', x - 0.6, y2, x + 0.6, y3, I_FU, 'eo1', 'emitter track, row 2 to 3')
    r2 = wire('M2', x - 0.6, y3, x + 0.6, EB[1], 2 * I_FU, 'eo1', 'emitter track, row 3 to the eo bus')
    R['ro'].append(('column %d emitter track' % c, r1, 1 / 8))
    R['ro'].append(('column %d emitter track to the bus' % c, r2, 2 / 8))
    # base track: the column's two bases, onto the feed; collector track to fc
    wire('M4', x + XB - 0.15, y2 + YB, x + XB + 0.15, y3 + YB, I_BASE, 'cp', 'base track')
    land(x + XB, YFEED, 'M3', 'M4', (2, 1), I_BASE, 'cp', 'base track onto the feed')
    wire('M4', x + XC - 0.25, YFC - 0.4, x + XC + 0.25, y3 + YC, 2 * I_FU, 'fc', 'collector track')
    land(x + XC, YFC, 'M4', 'M5', (2, 2), 2 * I_FU, 'fc', 'collector track onto the fc bus')

# fc bus (M5) in row 1, on to the MIM's bottom plate; no base track under it
wire('M5', col_x(1) - 0.6, YFC - WFC / 2, col_x(6) + XC + 0.5, YFC + WFC / 2, I_LS, 'fc', 'fc bus')
wire('M5', XM - 0.6, YH - 0.01, col_x(6) + XC + 0.5, YFC, I_LS, 'fc', 'fc bus to the MIM')
# vcc plate (TopMetal1) over the diodes, to the axis strap
wire('TM1', col_x(1) + XC - 1.3, 0, col_x(2) + XC + 1.3, row_y(3) + YC + 0.82, I_LS / 2, 'vcc', 'diode vcc plate')

# eo bus (M2), column 3 to R_O
taps = [col_x(c) for c in range(3, 7)]
pts = [taps[0] - 0.6] + taps + [XO - 2.4]
for n, (a, b) in enumerate(zip(pts[1:], pts[2:])):
    r = wire('M2', a, EB[0], b + (0.5 if n == 3 else 0), EB[1], I_FU * 2 * (n + 1), 'eo1', 'eo bus')
    R['ro'].append(('eo bus, column %d onward' % (n + 3), r, (n + 1) / 4))
d.box('M2', pts[0], EB[0], pts[1], EB[1], cell=half)

# ---- R_O: three rsil strips in the array's corner, current along x ----
rsil = d.pcell('rsil', RO)
ys = [y4 - 1.8, y4, y4 + 1.8]
for y in ys:
    d.place(rsil, XO, y + 0.5, -90, into=half)
for side, (xa, xb) in (('in', (XO - 2.43, XO - 0.07)), ('out', (XO + 4.07, XRIGHT))):
    # Metal1 bar over the heads, 4 x 10 Via1 (0.48 um pitch: V1.b1), Metal2 plate
    d.box('M1', xa, y4 - 2.28, xb, y4 + 2.28, cell=half)
    xc = (xa + xb) / 2 + (-0.1 if side == 'in' else 0.1)
    rv = via('V1', xc, y4, 4, 10, I_FOL, 'eo1' if side == 'in' else 'outp', 'R_O ' + side + ' bar, Via1', half, 0.48)
    d.box('M2', xa, y4 - 2.33, xb, y4 + 2.33, cell=half)
    # Metal1, head to the array: ~1.2 um long
    rb = kit.r_wire('M1', 1.2, 1.8)
    R['ro'].append(('R_O %s bar: Via1 array' % side, rv, 1.0))
    R['ro'].append(('R_O %s bar: Metal1 from a head' % side, rb, 1 / 3))
    WIRES.wire('eo1' if side == 'in' else 'outp', 'R_O bar at a head (M1, 1.8 um pitch)', 'M1', I_RO, 1.8)

# ================= the top cell: the axis and the two halves =================
d.place(half, 0, 0)
d.place(half, 0, 0, 0, True)  # cn: the mirror image, by construction

# Crossover, the sides' only difference: cp on M3, cn its mirror on M2 (equal sheet resistance),
# one Via2 array each where it meets the mirrored half's link
RX = RXN = 0.0
for a, b in (((XBL - WL / 2, HX - WL / 2), (XBL + WL / 2, CX)),
             ((XBL - WL / 2, HX - WL / 2), (XAL + WL / 2, HX + WL / 2)),
             ((XAL - WL / 2, -CX), (XAL + WL / 2, HX + WL / 2))):
    RX += wire('M3', a[0], a[1], b[0], b[1], I_SIDE / 2, 'cp', 'crossover', top)
    RXN += wire('M2', a[0], -b[1], b[0], -a[1], I_SIDE / 2, 'cn', 'crossover', top)
RX += via('V2', XAL, -CX, 2, 3, I_SIDE / 2, 'cp', 'crossover Via2', top)
d.rect('M2', XAL, -CX, *kit.Draw.pad(2, 3))
d.rect('M3', XAL, -CX, *kit.Draw.pad(2, 3))
RXN += via('V2', XBL, -CX, 2, 3, I_SIDE / 2, 'cn', 'crossover Via2', top)
d.rect('M2', XBL, -CX, *kit.Draw.pad(2, 3))
d.rect('M3', XBL, -CX, *kit.Draw.pad(2, 3))
R['rl'].append(('crossover, M3 and one Via2 array (cn: M2, one Via2)', RX, 1 / 2))

# vl bar (M2) under both rows' inner heads, on to R_CM and R_F; R_CM, R_F, MIM on the axis
YVL = YB_H + 0.145
rbar = 0.0
edges = [XR0] + [x + 1.0 for x in xs] + [XCM - 0.08]
for n, (a, b) in enumerate(zip(edges, edges[1:])):  # stretch n: n strips of a side
    rbar += wire('M2', a, -YVL, b, YVL, max(n * I_STRIP, 0.01), 'vl', 'vl bar', top, 'x') * (n / 8) ** 2
rcm = d.pcell('rppd', RCM)
d.place(rcm, XCM, 5.0, -90)
rvh = via('V1', XCM - 0.28, 0, 1, 23, I_CM, 'vl', 'R_CM vl head, Via1', top)
d.box('M2', XCM - 0.43, -4.9, XCM - 0.08, 4.9)
R['vl'] = [('vl bar, strips to R_CM (both sides\' sum, f of the total)', rbar, 1.0),
           ('R_CM vl head, 23 Via1', rvh, 1.0)]
rf = d.pcell('rppd', RF)
d.place(rf, XF, 1.0, -90)
wire('M2', XCM - 0.43, -0.25, XF - 0.08, 0.25, I_RF, 'vl', 'vl to R_F', top)
via('V1', XF - 0.28, 0, 1, 4, I_RF, 'vl', 'R_F vl head, Via1', top)
d.box('M2', XF - 0.43, -0.76, XF - 0.08, 0.76)
# R_CM's vcc head: two groups, clear of the vl wire
for s in (1, -1):
    yc = s * (0.75 + 4.5 * 0.41)
    via('V1', XCM + 6.58, yc, 1, 10, I_CM / 2, 'vcc', 'R_CM vcc head, Via1', top)
    for v in ('V2', 'V3', 'V4'):
        via(v, XCM + 6.935, yc, 2, 10, I_CM / 2, 'vcc', 'R_CM vcc head, ' + v, top)
    for m in ('M2', 'M3', 'M4', 'M5'):
        d.box(m, XCM + 6.43, yc - 2.015, XCM + 7.43, yc + 2.015)
    for k in range(5):
        d.rect('TV1', XCM + 6.93, s * (0.915 + 0.84 * k), 0.42, 0.42)
    WIRES.cuts('vcc', 'R_CM vcc head, TopVia1', 'TV1', I_CM / 2, 5)
# R_F's fc head, up to the MIM's bottom plate
LF = float(RF['l'].rstrip('u'))  # R_F's body length along x
via('V1', XF + LF + 0.28, 0, 1, 4, I_RF, 'fc', 'R_F fc head, Via1', top)
WIRES.stack(d, 'fc', 'R_F fc head, stack', XF + LF + 0.28, 0, 'M2', 'M5', I_RF, (1, 4), cell=top)
d.box('M2', XF + LF + 0.13, -0.76, XF + LF + 0.48, 0.76)
wire('M5', XF + LF + 0.08, -0.76, XM - 0.5, 0.76, I_RF, 'fc', 'R_F to the MIM', top)
cap = d.pcell('cmim', CLS)
d.place(cap, XM, -9.0)
# vcc strap along the axis; the MIM's top plate part of it
wire('TM1', 0, -WTM, XRIGHT, WTM, I_VCC, 'vcc', 'axis strap', top)

# eo wires (M4) to the bottom edge, one length: eo2's runs on past its tap as far as eo1's
ytap = y4 - 1.9
for s, x, name in ((1, XE[0], 'eo1'), (-1, XE[1], 'eo2')):
    WIRES.stack(d, name, 'tap on the R_O bar, stack', x, s * ytap, 'M2', 'M4', I_SINK, (2, 1), cell=top)
    wire('M4', x - 0.2, -YTOP, x + 0.2, ytap, I_SINK, name, 'wire to the sink', top)

# ---- pins ----
d.pin('M3', 'cp', 1.0, YO0 + WO - 1.0, 2.0, 2.0)
d.pin('M3', 'cn', 1.0, -(YO0 + WO - 1.0), 2.0, 2.0)
d.pin('M2', 'outp', XRIGHT - 0.5, y4, 1.0, 4.66)
d.pin('M2', 'outn', XRIGHT - 0.5, -y4, 1.0, 4.66)
d.pin('M4', 'eo1', XE[0], -YTOP + 0.5, 0.4, 1.0)
d.pin('M4', 'eo2', XE[1], -YTOP + 0.5, 0.4, 1.0)
d.pin('TM1', 'vcc', 1.5, 0, 3.0, 2 * WTM)
d.pin('TM1', 'vcc', XRIGHT - 1.5, 0, 3.0, 2 * WTM)
d.pin('M1', 'gnd', col_x(0), -YTOP + 0.375, PX, 0.75)

d.write('build/gds/pasq_out.gds')

# ---- figures ----
bb = top.dbbox()
print('pasq_out: %.1f x %.1f um (%.0f um2)' % (bb.width(), bb.height(), bb.width() * bb.height()))
WIRES.print('wires and vias (mA with kit.ALLOW; drawn against needed, um or cuts):')


def total(terms):
    return sum(r * f * f for what, r, f in terms)


rl_cp = total(R['rl'])
rl_cn = rl_cp + (RXN - RX) * 0.25   # the mirror but for the crossover
print('R_L wiring in series (pin to the vl bar): cp side %.3f Ohm, cn side %.3f Ohm (R_L 74.6 Ohm)'
      % (rl_cp, rl_cn))
print('  shared vl: bar %.3f, R_CM head %.3f Ohm (common mode: both sides\' sum)'
      % (R['vl'][0][1], R['vl'][1][1]))
ro_sum = total(R['ro'])
print('R_O wiring in series (follower emitters to the pin): eo1-outp %.3f Ohm, eo2-outn %.3f Ohm '
      '(mirror; R_O 12.2 Ohm)' % (ro_sum, ro_sum))
for key in ('rl', 'ro'):
    for what, r, f in R[key]:
        print('    %-3s %-52s %7.3f Ohm x %.3f^2' % (key, what, r, f))
