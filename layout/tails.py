#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# tails.py: pasq_tails, the sg13_hv NMOS cascode tail mirrors
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import wid, ncuts, RSQ, RCUT  # noqa: E402

# ---- sizes, as netlisted; DC currents (mA) at full current ----
# every output built from one unit finger of its kind: every ratio is a finger count
WM, LM, PM = 14.0, 1.0, 1.38      # mirror finger W, L; its pitch in the kit's PCell (um)
WC, LC, PC = 6.0, 0.5, 0.88       # cascode finger W, L, pitch
IU = 0.05                         # one finger, 50 uA
NGM = 71                          # mirror fingers a row, dummies included
FING = {'c': 2, 'nx': 48, 'ny1': 36, 'ny2': 36, 'no1': 5, 'no2': 5}  # a mirror's drain net: fingers
DRAIN = {'c': 'b', 'nx': 'tx', 'ny1': 'ty1', 'ny2': 'ty2', 'no1': 'to1', 'no2': 'to2'}  # its cascode's
I = {n: IU * f for n, f in FING.items()}
I.update({DRAIN[n]: i for n, i in I.items()})
I['gnd'] = IU * sum(FING.values())  # 6.6 mA: every tail and the reference, at their full currents
VOV = 0.26                        # the mirrors' overdrive (V): dI/I = -2 dVs / Vov

# ---- floorplan (um): rows' active bottom edges, from the bottom; channels 0.9 above a row ----
YB = 2.0                          # mirror row B, over its tie strip
YA = YB + 19.9                    # mirror row A: over channel B and its tie strip, 0.69 (M2.f) clear
YD = YA + 19.3                    # cascode row D, mc0 Y1 Y2 Y2 Y1 O1 O2: over channel A, its strap
YC = YD + 10.6                    # cascode row C, X: over the out channel and the grounded line
XL = -9.6                         # the left edge, the iref line; rb's body at -7 .. -5
XBL, XIR, XG = -3.0, XL + 0.5, -0.8  # the b line, the iref line, the grounded line to the cascodes
XMC0, XA, X0C = 1.2, 10.5, -1.5   # row D: mc0, then the Y islands from XA; row C's X island
GAP, GAPT = 1.0, 1.68             # between two islands; with a substrate tie between them (TGO.b)

d = kit.Draw('pasq_tails')
ly, top = d.ly, d.top
GP, TGO = ly.layer(5, 0), ly.layer(44, 0)
widths = kit.Sized()              # every sized wire and via, printed at the end


def poly(x1, y1, x2, y2):
    top.shapes(GP).insert(db.DBox(*map(kit.snap, (x1, y1, x2, y2))))


def tgo(x1, y1, x2, y2):
    """Thick gate oxide over HV fingers and their straps (TGO.a, TGO.c)."""
    top.shapes(TGO).insert(db.DBox(*map(kit.snap, (x1, y1, x2, y2))))


def sized(net, what, i, layer, w):
    """A wire's drawn width, recorded against kit.wid."""
    return widths.wire(net, what, layer, i, w)


def ptap(x, y, h, up=None):
    """A substrate tie 0.6 x h, Metal1 widened for Via1 (up to y = up)."""
    d.place(d.pcell('ptap1', {'w': '0.6u', 'l': '%gu' % h}), x, y)
    d.box('M1', x + 0.175, y + 0.07, x + 0.425, up or y + h - 0.07)
    return x + 0.3


def v1col(x, y1, y2):
    """Via1 all along a stripe; returns the cuts."""
    n = int((y2 - y1 - 0.19) / 0.41) + 1
    d.cuts('V1', x, (y1 + y2) / 2, 1, n)
    return n


def v2land(net, what, x, y, h, i):
    """Via2 for i mA on a track h tall, recorded; returns the Metal3 width over them."""
    rows = max(1, min(3, int((h - 0.29) / 0.41) + 1))
    cols = -(-ncuts(i, 'V2') // rows)
    d.cuts('V2', x, y, cols, rows)
    widths.cuts(net, what, 'V2', i, cols * rows)
    return 0.41 * cols - 0.02


def vert(layer, x, y1, y2, w):
    d.box(layer, x - w / 2, y1, x + w / 2, y2)


def track(y, h, xs):
    """A Metal2 channel track h tall from y, over every x it joins."""
    d.box('M2', min(xs) - 0.5, y, max(xs) + 0.5, y + h)


def strap_line(y0, x1, x2):
    """The Metal1 line over a row's gate straps (no DC)."""
    d.box('M1', x1, y0 - 0.48, x2, y0 - 0.28)


class Fingers:
    """One PCell of fingers: stripe nets s, gate nets g, sources on plate, gates on strap."""
    # gate j lies between stripes j and j + 1; a gate of any other net than strap is a dummy with
    # both its stripes on that net (LVS drops it)

    def __init__(self, w, l, p, x0, y0, s, g, plate, strap):
        self.w, self.l, self.p, self.x0, self.y0 = w, l, p, x0, y0
        self.s, self.g, self.plate, self.strap = s, g, plate, strap
        assert len(s) == len(g) + 1
        for j, n in enumerate(g):  # a unit with its source on the plate, or a dummy shorted to itself
            a, b = s[j], s[j + 1]
            assert (n == strap and (a == plate) != (b == plate)) or (n != strap and a == b == n), (j, a, n, b)
        d.place(d.pcell('nmosHV', {'w': '%gu' % (w * len(g)), 'l': '%gu' % l, 'ng': str(len(g))}), x0, y0)

    def x(self, j):
        return self.x0 + 0.15 + self.p * j

    def gx(self, j):
        return self.x0 + 0.34 + self.p * j + self.l / 2

    @property
    def x1(self):
        return self.x0 + 0.3 + self.p * len(self.g)

    def fingers(self):
        """(drain net, source stripe) of each active finger."""
        return [(self.s[j + 1], j) if self.s[j] == self.plate else (self.s[j], j + 1)
                for j, n in enumerate(self.g) if n == self.strap]

    def drains(self, net):
        """x of each stripe of net that drains an active finger."""
        return [self.x(j) for j, n in enumerate(self.s) if n == net and
                any(0 <= k < len(self.g) and self.g[k] == self.strap for k in (j - 1, j))]

    def draw(self, land, below=0.0, margin=0.0):
        """Stripes, source plate, dummies' ties, gate strap; drains up to their tracks at land."""
        y0, w = self.y0, self.w
        yt = y0 + w + 0.18                         # the gates' top ends
        tied = set()
        for j, n in enumerate(self.g):
            if n != self.strap:                    # a dummy's gate, tied to its stripes at the top
                poly(self.gx(j) - self.l / 2, yt, self.gx(j) + self.l / 2, yt + 0.42)
                d.rect('CO', self.gx(j), yt + 0.21, 0.16, 0.16)
                d.box('M1', self.x(j) - 0.125, yt + 0.06, self.x(j + 1) + 0.125, yt + 0.36)
                tied |= {j, j + 1}
        for j, n in enumerate(self.s):             # stripes 0.25 wide for Via1 (0.1 mA needs 0.16)
            x = self.x(j)
            if n in land and x in self.drains(n):
                d.box('M1', x - 0.125, y0, x + 0.125, land[n] + 0.35)
                d.cuts('V1', x, land[n], 1, 2)
                widths.cuts(n, 'a drain stripe onto its track (two fingers)', 'V1', 2 * IU, 2)
            else:
                d.box('M1', x - 0.125, y0, x + 0.125, yt + 0.36 if j in tied else y0 + w)
                if n == self.plate:
                    self.nv1 = v1col(x, y0 + 0.05, y0 + w - 0.05)
                    widths.cuts(n, 'a source stripe onto its plate (two fingers)', 'V1', 2 * IU, self.nv1)
        d.box('M2', self.x0 - margin, y0 - below, self.x1 + margin, y0 + w)  # the source plate
        run = []
        for j, n in enumerate(self.g + [None]):    # the poly strap under each run of active gates
            if n == self.strap:
                run.append(j)
            elif run:
                poly(self.gx(run[0]) - self.l / 2, y0 - 0.58, self.gx(run[-1]) + self.l / 2, y0 - 0.18)
                for k in sorted(set(run[::4] + [run[-1]])):
                    d.rect('CO', self.gx(k), y0 - 0.38, 0.16, 0.16)
                run = []


# ---- mirror rows: one nmosHV PCell of 71 fingers each ----
# row B: 2 dummies, X 24, Y 18, 2 dummies, Y 18, O2 5, 2 dummies; row A: m0 in place of the middle
# dummies, O1 for O2. Each Y pair (S D S) has a twin of its device at the point reflected through
# the array's centre (m0's drain, between the rows): ny1 and ny2 share one centroid.
def ycc(row, pos):
    """The Y device of the pair at pos (+-1..9 from the centre): 1 2 1 2 .., row B reversed."""
    if row == 'B':
        return ycc('A', -pos)
    return 'ny1' if (abs(pos) % 2 == 1) == (pos < 0) else 'ny2'


def mirror_nets(row):
    """Stripe and gate nets of mirror row A or B."""
    s, g = ['gnd'] * (NGM + 1), ['b'] * NGM
    g[0] = g[1] = 'gnd'                            # end dummies
    for j in range(3, 26, 2):
        s[j] = 'nx'                                # X: 12 pairs
    for k in range(9):                             # Y: 9 pairs each side of the centre
        s[43 - 2 * k], s[47 + 2 * k] = ycc(row, -(k + 1)), ycc(row, k + 1)
    if row == 'A':
        s[45] = 'c'                                # m0, the reference pair, at the centre
    else:
        g[44] = g[45] = 'gnd'                      # its place in row B: two dummies
    o = 'no1' if row == 'A' else 'no2'
    for j in (65, 67, 69, 70, 71):                 # O: 5 fingers, the odd last drain closed by dummies
        s[j] = o
    g[69] = g[70] = o
    return s, g


# ---- a mirror row's channel: track levels (bottom, height) ----
HX, HY, HS = wid(I['nx'], 'M2'), wid(I['ny1'], 'M2'), 0.7  # nx | ny2 | no; ny1; c (two Via1 cuts)
sized('nx', 'mirror channel track', I['nx'], 'M2', HX)
sized('ny1', 'mirror channel track (ny2 alike)', I['ny1'], 'M2', HY)
sized('no1', 'mirror channel track (no2, c alike)', I['no1'], 'M2', HS)
sized('', 'a stripe, two fingers (Metal1)', 2 * IU, 'M1', 0.25)


def levels(y0, n):
    out, y = [], y0 + WM + 0.9
    for h in (HX, HY, HS)[:n]:
        out.append((y, h))
        y += h + 0.3
    return out


def tie_strip(x1, x2, y):
    """A substrate tie 0.6 tall from x1 to x2, a Via1 every 5 um (no DC)."""
    d.place(d.pcell('ptap1', {'w': '%gu' % (x2 - x1), 'l': '0.6u'}), x1, y)
    n = int((x2 - x1 - 1.0) / 5.0) + 1
    for k in range(n):
        d.cuts('V1', x1 + 0.5 + (x2 - x1 - 1.0) * k / (n - 1), y + 0.3, 1, 1)


HTA, HTB = 6.0, 8.0                                # TopMetal2 straps: row A's half height, row B's top
                                                   # above its centre; 5.9 um apart, 5.3 from vcc (TM2.bR)
rows = {}
for row, y0 in (('B', YB), ('A', YA)):
    s, g = mirror_nets(row)
    m = Fingers(WM, LM, PM, 0.0, y0, s, g, 'gnd', 'b')
    lv = levels(y0, 3 if row == 'A' else 2)
    o = 'no1' if row == 'A' else 'no2'
    land = {'nx': lv[0][0] + HX / 2, 'ny2': lv[0][0] + HX / 2, o: lv[0][0] + HX / 2, 'ny1': lv[1][0] + HY / 2}
    if row == 'A':
        land['c'] = lv[2][0] + HS / 2
    m.draw(land, below=1.7, margin=1.2)            # plate over the b strap, tie strip and end ties
    rows[row] = (m, lv)
    tgo(m.x0 - 0.27, y0 - 0.92, m.x1 + 0.27, y0 + WM + 0.94)
    for x in (-1.14, m.x1 + 0.54):                 # substrate ties at both ends, on the plate (no DC)
        v1col(ptap(x, y0, WM), y0 + 0.1, y0 + WM - 0.1)
    # tie strip under the b strap, 0.27 (TGO.b) clear of the thick oxide: the row's N+ within
    # 15.2 um of it (LU.b), both rows alike
    tie_strip(-1.14, m.x1 + 1.14, y0 - 1.79)
    # source returns: each grounded stripe's own stack to the TopMetal1 strap on the row's centre
    # line, so every finger returns alike; TopVia2 on every other stripe (2.76 um, TV2.b)
    gx = [m.x(j) for j, n in enumerate(s) if n == 'gnd']
    for j, n in enumerate(s):
        if n == 'gnd':
            widths.stack(d, 'gnd', "a grounded stripe's stack (two fingers)", m.x(j), y0 + WM / 2, 'M2', 'TM1',
                         2 * IU, (2, 2))
    d.box('TM1', gx[0] - 1.0, y0 + WM / 2 - 2.0, gx[-1] + 1.0, y0 + WM / 2 + 2.0)
    for j, n in enumerate(s):
        if n == 'gnd' and j % 2 == 0:
            d.rect('TV2', m.x(j), y0 + WM / 2, 0.9, 0.9)
    if row == 'B':                                 # TopMetal2 strap, from the gnd pin at the bottom
        d.box('TM2', XL, 0.0, m.x1 + 1.2, y0 + WM / 2 + HTB)
    else:
        d.box('TM2', XL, y0 + WM / 2 - HTA, m.x1 + 1.2, y0 + WM / 2 + HTA)
mB, lvB = rows['B']
mA, lvA = rows['A']
XR = mA.x1 + 1.2                                   # the mirror rows' right end (plates, straps)
HT = {'B': YB + WM / 2 + HTB, 'A': 2 * HTA}        # the straps' heights
YCB, YCA = YB + WM / 2 + HTB, YA + WM / 2 - HTA    # the comb's ends
XM0 = mA.x(45)                                     # m0's drain
# TopMetal2 comb, row A's strap to row B's, 20 um bars: m0 lies in row A only, so the comb's drop
# is most of what separates the outputs from it; bars under 35 um (no slits, Slt.i)
COMB = ((XL, XL + 20.0), (XM0 - 10.0, XM0 + 10.0), (XR - 20.0, XR))
for x1, x2 in COMB:
    d.box('TM2', x1, YCB, x2, YCA)
for m in (mB, mA):                                 # the b straps' lines, out to the b line
    strap_line(m.y0, XBL - 0.15, m.gx(NGM - 3) + 0.5)
# row B's reaches it with rb's 0.1 mA: two Via1; row A's carries no DC
d.rect('M1', XBL, YB - 0.38, 0.8, 0.39)
d.rect('M2', XBL, YB - 0.38, 0.8, 0.39)
d.cuts('V1', XBL, YB - 0.38, 2, 1)
widths.cuts('b', 'rb onto the b line', 'V1', I['b'], 2)
d.rect('M1', XBL, YA - 0.38, 0.29, 0.39)
d.cuts('V1', XBL, YA - 0.38, 1, 1)


# ---- cascode rows: a PCell island a device ----
def island(x0, n, src, drn, y0=YD):
    """A cascode island of n fingers, src to drn, a dummy at a source end only."""
    # no dummy at a drain end: it would load the output
    s = [src] + [src if k % 2 == 0 else drn for k in range(n + 1)]
    g = [src] + ['iref'] * n
    if s[-1] == src:
        s, g = s + [src], g + [src]
    return Fingers(WC, LC, PC, x0, y0, s, g, src, 'iref')


LO1 = (YD + WC + 0.9, HY)                          # out channel: b | ty1 | to1 | to2
LO2 = (LO1[0] + HY + 0.3, HY)                      # ty2
YSH = LO2[0] + HY + 0.3                            # the grounded line between them and row C's strap
yo1, yo2 = LO1[0] + HY / 2, LO2[0] + HY / 2
# mc0, the reference cascode, at the start of row D: two fingers at every cascode's density
mc0 = Fingers(WC, LC, PC, XMC0, YD, ['c', 'c', 'b', 'c', 'c'], ['c', 'iref', 'iref', 'c'], 'c', 'iref')
isl, x = {}, XA
for name, src, drn, gap in (('y1a', 'ny1', 'ty1', GAP), ('y2a', 'ny2', 'ty2', GAPT),  # Y1 Y2 | Y2 Y1
                            ('y2b', 'ny2', 'ty2', GAP), ('y1b', 'ny1', 'ty1', GAPT),
                            ('o1', 'no1', 'to1', GAP), ('o2', 'no2', 'to2', 0)):
    isl[name] = island(x, 18 if name[0] == 'y' else 5, src, drn)
    x = isl[name].x1 + gap
XCY = (isl['y1a'].x0 + isl['y1b'].x1) / 2          # the Y cascodes' axis
for f in [mc0] + list(isl.values()):
    f.draw({'b': yo1, 'ty1': yo1, 'to1': yo1, 'to2': yo1, 'ty2': yo2})
for a, b in ((mc0, mc0), (isl['y1a'], isl['y2a']), (isl['y2b'], isl['y1b']), (isl['o1'], isl['o2'])):
    tgo(a.x0 - 0.27, YD - 0.92, b.x1 + 0.27, YD + WC + 0.94)
ties = [mc0.x0 - 1.14, isl['y1a'].x0 - 1.14, isl['y2a'].x1 + 0.54, isl['y1b'].x1 + 0.54, isl['o2'].x1 + 0.54]
for x in ties:                                     # substrate ties: the row's ends and the Y axis,
    ptap(x, YD, WC, up=YSH + 0.4)                  # Metal1 up to the grounded line
xi = island(X0C, 48, 'nx', 'tx', YC)               # row C: the X cascode, tx above it
LT = (YC + WC + 0.9, HX)
xi.draw({'tx': LT[0] + HX / 2})
tgo(xi.x0 - 0.27, YC - 0.92, xi.x1 + 0.27, YC + WC + 0.94)
for x in (xi.x0 - 1.14, xi.x1 + 0.54):             # its substrate ties, down to the grounded line on Metal2
    xt = ptap(x, YC, WC)
    d.cuts('V1', xt, YC + 0.5, 1, 2)               # no DC: a tie
    d.box('M2', xt - 0.2, YSH, xt + 0.2, YC + 1.0)
YTOP = LT[0] + HX + 0.5                            # the top edge
# grounded line (shields iref from the out channel), Metal1 and Metal2 tied every 5 um; a Metal3
# line from it down to the mirror plates at the left: its Via1 and Via2 carry no DC
XSH0, XSH1 = xi.x0 - 1.2, ties[-1] + 0.8
d.box('M1', XSH0, YSH, XSH1, YSH + 0.4)
d.box('M2', XSH0, YSH, XSH1, YSH + 0.4)
for k in range(int((XSH1 - XSH0 - 1.0) / 5.0) + 1):
    d.cuts('V1', XSH0 + 0.5 + 5.0 * k, YSH + 0.2, 1, 1)
vert('M3', XG, YB + 1.5, YSH + 0.4, 0.6)
for y in (YB + 2.0, YA + 2.0):
    d.cuts('V2', XG, y, 1, 2)
d.cuts('V2', XG, YSH + 0.2, 1, 1)
# the iref straps' lines, out to the iref line at the left edge
strap_line(YD, XL, isl['o2'].gx(len(isl['o2'].g) - 1) + 0.5)
strap_line(YC, XL, xi.gx(len(xi.g) - 2) + 0.5)

# ---- left column: rb between the iref line and the b line ----
d.place(d.pcell('rppd', {'w': '2u', 'l': '34u', 'b': '0'}), -7.0, YB)  # heads at YB - 0.28, YB + 34.28
d.box('M1', -6.98, YB - 0.48, XBL, YB - 0.13)      # bottom head: b, on row B's b line
d.box('M1', XL, YB + 34.13, -5.02, YB + 34.43)     # top head: iref
d.cuts('V1', XIR, YB + 34.28, 2, 1)                # iref's 0.1 mA: two Via1
widths.cuts('iref', 'the iref line onto rb', 'V1', I['b'], 2)
vert('M2', XIR, YB + 33.9, YC - 0.2, 1.0)          # the iref line, with its pin at the left edge
for y in (YD, YC):                                 # the cascode gates' strap lines: no DC
    d.rect('M1', XIR, y - 0.38, 0.29, 0.39)
    d.cuts('V1', XIR, y - 0.38, 1, 1)
d.pin('M2', 'iref', XIR, YD + 3.0, 1.0, 1.0)
vert('M2', XBL, YB - 0.6, yo1 + 0.35, 0.4)         # the b line: rb, both mirror straps, mc0's drain;
                                                   # under the grounded plates, crossed by no output
track(yo1 - 0.35, 0.7, [XBL + 0.3] + mc0.drains('b'))
sized('b', 'the b line (the iref line alike)', I['b'], 'M2', 0.4)


# ---- channels and the Metal3 feeds between them ----
def feed(net, what, x, y1, h1, y2, h2, i):
    """A Metal3 line for i mA, track (y1, h1) to track or plate (y2, h2)."""
    w = max(v2land(net, what, x, y1, h1, i), v2land(net, what, x, y2, h2, i), wid(i, 'M3'))
    vert('M3', x, min(y1, y2) - 0.6, max(y1, y2) + 0.6, w)
    sized(net, what, i, 'M3', w)


def mid(lv):
    return lv[0] + lv[1] / 2


VX = mA.x(13)                                      # nx: row B to row A, over an X drain stripe
VY1, VY2 = mA.x(43), mA.x(47)                      # ny1, ny2: over the drain stripes beside m0
FX, FC = xi.x(10), mc0.x(2)                        # nx up to row C, c up to mc0 (D stripes' x)
FY1 = [isl['y1a'].x(10), isl['y1b'].x(10)]        # ny1, ny2 up to their islands, symmetric about XCY
FY2 = [isl['y2a'].x(10), isl['y2b'].x(10)]
FO1, FO2 = isl['o1'].x(2), isl['o2'].x(2)
yD, nL = YD + WC / 2, (HX - HS) / 2
track(lvB[0][0], HX, mB.drains('nx') + [VX])       # channel B: nx | ny2 | no2, then ny1
track(lvB[0][0], HX, mB.drains('ny2') + [VY2])
track(lvB[0][0] + nL, HS, mB.drains('no2') + [FO2])
track(lvB[1][0], HY, mB.drains('ny1') + [VY1])
track(lvA[0][0], HX, mA.drains('nx') + [VX, FX])   # channel A: nx | ny2 | no1, then ny1, then c
track(lvA[0][0], HX, mA.drains('ny2') + [VY2] + FY2)
track(lvA[0][0] + nL, HS, mA.drains('no1') + [FO1])
track(lvA[1][0], HY, mA.drains('ny1') + [VY1] + FY1)
track(lvA[2][0], HS, mA.drains('c') + [FC])
feed('nx', 'row B to row A', VX, mid(lvB[0]), HX, mid(lvA[0]), HX, I['nx'] / 2)
feed('ny1', 'row B to row A', VY1, mid(lvB[1]), HY, mid(lvA[1]), HY, I['ny1'] / 2)
feed('ny2', 'row B to row A', VY2, mid(lvB[0]), HX, mid(lvA[0]), HX, I['ny2'] / 2)
feed('nx', 'to row C', FX, mid(lvA[0]), HX, YC + WC / 2, WC, I['nx'])
feed('c', 'to mc0', FC, mid(lvA[2]), HS, yD, WC, I['c'])
for x in FY1:
    feed('ny1', 'to a Y1 island', x, mid(lvA[1]), HY, yD, WC, I['ny1'] / 2)
for x in FY2:
    feed('ny2', 'to a Y2 island', x, mid(lvA[0]), HX, yD, WC, I['ny2'] / 2)
feed('no1', 'to O1', FO1, mid(lvA[0]), HS, yD, WC, I['no1'])
feed('no2', 'row B to O2', FO2, mid(lvB[0]), HS, yD, WC, I['no2'])

# ---- outputs, pins, supplies ----
# tx ty1 ty2 to1 to2 on Metal3 at the top edge; iref on Metal2 at the left edge; gnd the TopMetal2
# strap along the bottom edge; vcc (unused inside) the TopMetal2 plate over the cascodes, a shield
# over the iref lines, where the macro's core and output stage take it
RISE = {'ty1': XCY - 2.0, 'ty2': XCY + 2.0,       # symmetric about the Y cascodes' axis
        'to1': isl['o1'].x(4), 'to2': isl['o2'].x(4), 'tx': (xi.x0 + xi.x1) / 2}
track(LO1[0], HY, isl['y1a'].drains('ty1') + isl['y1b'].drains('ty1') + [RISE['ty1']])
track(LO2[0], HY, isl['y2a'].drains('ty2') + isl['y2b'].drains('ty2') + [RISE['ty2']])
track(LO1[0] + (HY - HS) / 2, HS, isl['o1'].drains('to1') + [RISE['to1']])
track(LO1[0] + (HY - HS) / 2, HS, isl['o2'].drains('to2') + [RISE['to2']])
track(LT[0], HX, xi.drains('tx'))
sized('ty1', 'out channel track (ty2 alike)', I['ty1'], 'M2', HY)
sized('to1', 'out channel track (to2 alike)', I['to1'], 'M2', HS)
sized('tx', 'its track', I['tx'], 'M2', HX)
for net, (y, h) in (('ty1', (yo1, HY)), ('ty2', (yo2, HY)), ('to1', (yo1, HS)), ('to2', (yo1, HS)),
                    ('tx', (LT[0] + HX / 2, HX))):
    w = max(v2land(net, 'to its pin', RISE[net], y, h, I[net]), wid(I[net], 'M3'))
    sized(net, 'to its pin', I[net], 'M3', w)
    vert('M3', RISE[net], y - 0.6, YTOP, w)
    d.pin('M3', net, RISE[net], YTOP - 0.5, w, 1.0)
XRT = XSH1 + 0.2
d.pin('TM2', 'gnd', (XL + XR) / 2, 1.0, XR - XL, 2.0)
d.box('TM2', XL, YD - 1.0, XRT, YTOP)              # 35 x 111 um: no slits (Slt.i)
d.pin('TM2', 'vcc', (XL + XRT) / 2, YTOP - 1.0, XRT - XL, 2.0)
sized('gnd', 'the pin along the bottom edge', I['gnd'], 'TM2', XR - XL)
sized('gnd', 'comb, row A to row B (a bar)', I['gnd'] / 2, 'TM2', COMB[0][1] - COMB[0][0])
sized('gnd', "a row's TopMetal1 strap", IU * len(mA.fingers()), 'TM1', 4.0)


# ---- the mirrors' source returns, solved at full current ----
# the stripe's contacts and Via1 (all along it), the plate to the stack and along the row, the
# stack, the TopMetal1 and TopMetal2 straps, TopVia2, the comb, row B's strap to the pin
def source_returns():
    """{drain net: each finger's source potential (V)}, and the largest TopVia2 current (mA)."""
    node, res, inj = {}, [], {}

    def n(k):
        return node.setdefault(k, len(node))

    def r(a, b, ohm):
        res.append((n(a), None if b is None else n(b), ohm))

    rstack = RCUT['V2'] / 4 + RCUT['V3'] / 4 + RCUT['V4'] / 4 + RCUT['TV1']  # 2 x 2 a level, one TopVia1
    for row, m in (('B', mB), ('A', mA)):
        gs = [j for j, s in enumerate(m.s) if s == 'gnd']
        for j in gs:
            inj[n((row, 'S', j))] = 1e-3 * IU * sum(1 for _, k in m.fingers() if k == j)
            spread = RSQ['M2'] * (WM / 4) / (2 * PM)  # along the stripe's share of the plate to the stack
            r((row, 'S', j), (row, 'P', j), RCUT['CO'] / 41 + RCUT['V1'] / m.nv1 + spread)
            r((row, 'P', j), (row, 'T', j), rstack)
            if j % 2 == 0:
                r((row, 'T', j), (row, 'U', j), RCUT['TV2'])
        for a, b in zip(gs, gs[1:]):
            dx = m.x(b) - m.x(a)
            r((row, 'P', a), (row, 'P', b), RSQ['M2'] * dx / (WM + 1.7))
            r((row, 'T', a), (row, 'T', b), RSQ['TM1'] * dx / 4.0)
            r((row, 'U', a), (row, 'U', b), RSQ['TM2'] * dx / HT[row])
        if row == 'B':                             # row B's strap down to the pin, strip by strip
            xs = [m.x(j) for j in gs]
            for k, j in enumerate(gs):
                dx = (xs[min(k + 1, len(xs) - 1)] - xs[max(k - 1, 0)]) / 2
                r((row, 'U', j), None, RSQ['TM2'] * (YB + WM / 2 - 1.0) / dx)
    for x1, x2 in COMB:                            # row A's strap to row B's through the comb
        j = min((j for j, s in enumerate(mA.s) if s == 'gnd'), key=lambda j: abs(mA.x(j) - (x1 + x2) / 2))
        far = abs(mA.x(j) - (x1 + x2) / 2)
        r(('A', 'U', j), ('B', 'U', j), RSQ['TM2'] * ((YA - YB) / (x2 - x1) + far / HT['A'] + far / HT['B']))
    g, i = np.zeros((len(node), len(node))), np.zeros(len(node))
    for a, b, ohm in res:
        g[a, a] += 1 / ohm
        if b is not None:
            g[b, b] += 1 / ohm
            g[a, b] -= 1 / ohm
            g[b, a] -= 1 / ohm
    for k, amps in inj.items():
        i[k] = amps
    v = np.linalg.solve(g, i)
    out = {}
    for row, m in (('B', mB), ('A', mA)):
        for net, j in m.fingers():
            out.setdefault(net, []).append(v[node[(row, 'S', j)]])
    itv2 = max(abs(v[node[(row, 'T', j)]] - v[node[(row, 'U', j)]]) / RCUT['TV2']
               for row, m in (('B', mB), ('A', mA)) for j, s in enumerate(m.s) if s == 'gnd' and j % 2 == 0)
    return out, 1e3 * itv2


d.write('build/gds/pasq_tails.gds')
bb = top.dbbox()
print('pasq_tails: %.2f x %.2f um = %.0f um2; gate area %.0f um2 (mirrors %.0f, cascodes %.0f)' % (
    bb.width(), bb.height(), bb.width() * bb.height(), sum(FING.values()) * (WM * LM + WC * LC),
    sum(FING.values()) * WM * LM, sum(FING.values()) * WC * LC))
vs, itv2 = source_returns()
widths.cuts('gnd', 'TopVia2, on every other grounded stripe', 'TV2', itv2, 1)
widths.print('wires at full current (kit.wid, +10 %; drawn against needed, um):')
ref = np.mean(vs['c'])
print('source returns at full current (mean source potential of the fingers; current error '
      '-2 dV / %.2f V):' % VOV)
for net in ('c', 'nx', 'ny1', 'ny2', 'no1', 'no2'):
    dv = np.mean(vs[net]) - ref
    print('  %-4s %2d fingers  %.3f mV  (%.3f .. %.3f)  %+7.2f uV from m0  %+.3f %%' % (
        DRAIN[net] if net != 'c' else 'm0', len(vs[net]), 1e3 * np.mean(vs[net]), 1e3 * min(vs[net]),
        1e3 * max(vs[net]), 1e6 * dv, -200 * dv / VOV))
dy = np.mean(vs['ny1']) - np.mean(vs['ny2'])
print('  ty1 - ty2: %+.3f uV, %+.4f %% of the Y current' % (1e6 * dy, -200 * dy / VOV))
