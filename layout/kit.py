# ----------------------------------------------------------------------------------------------
# kit.py: SG13G2 layers, rules and drawing primitives for PASQ
# ----------------------------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2'
LAYER = {'M1': 8, 'M2': 10, 'M3': 30, 'M4': 50, 'M5': 67, 'TM1': 126, 'TM2': 134, 'V1': 19, 'V2': 29,
         'V3': 49, 'V4': 66, 'TV1': 125, 'TV2': 133, 'CO': 6}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
VIA = {'M2': 'V1', 'M3': 'V2', 'M4': 'V3', 'M5': 'V4', 'TM1': 'TV1', 'TM2': 'TV2'}  # the cut under each
# mA/um, mA a cut: tech LEF, DCCURRENTDENSITY AVERAGE
J = {'M1': 1.0, 'M2': 2.0, 'M3': 2.0, 'M4': 2.0, 'M5': 2.0, 'TM1': 15.0, 'TM2': 16.0}  # mA/um
JCUT = {'V1': 0.4, 'V2': 0.4, 'V3': 0.4, 'V4': 0.4, 'TV1': 1.4, 'TV2': 10.0}           # mA a cut
WMIN = {'M1': 0.16, 'M2': 0.2, 'M3': 0.2, 'M4': 0.2, 'M5': 0.2, 'TM1': 1.64, 'TM2': 2.0}  # um
# Ohm/sq, Ohm a cut, typical: sg13g2_typ.itf, RPSQ and RPV
RSQ = {'M1': 0.110, 'M2': 0.088, 'M3': 0.088, 'M4': 0.088, 'M5': 0.088, 'TM1': 0.018, 'TM2': 0.011}
RCUT = {'V1': 9.0, 'V2': 9.0, 'V3': 9.0, 'V4': 9.0, 'TV1': 2.2, 'TV2': 1.1, 'CO': 17.0}
TOPENC = {'TV1': 0.42, 'TV2': 0.5}  # um, upper metal round a cut: TV1.d, TV2.d
CUT = {'V1': (0.19, 0.41), 'V2': (0.19, 0.41), 'V3': (0.19, 0.41), 'V4': (0.19, 0.41),
       'TV1': (0.42, 0.84), 'TV2': (0.9, 1.96)}  # size and least pitch, um
# 10 % over the largest DC current at full overdrive: the reference's tolerance (design review,
# "Review of the drawn core", C5)
ALLOW = 1.10
SCRIPT = os.path.basename(sys.argv[0])


def snap(v):
    """The kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def wid(i, layer, allow=ALLOW):
    """Width for i mA with the allowance, rounded up to 10 nm, or the minimum."""
    return max(WMIN[layer], math.ceil(allow * i / J[layer] / 0.01 - 1e-6) * 0.01)


def ncuts(i, via='V1', allow=ALLOW):
    """Cuts for i mA with the allowance; Via1..Via4 at least two."""
    return max(1 if via in ('TV1', 'TV2') else 2, math.ceil(allow * i / JCUT[via] - 1e-6))


def levels(lo, hi):
    """The via levels between metals lo and hi, from the bottom."""
    return [VIA[m] for m in METALS[METALS.index(lo) + 1:METALS.index(hi) + 1]]


def r_wire(layer, length, width):
    """Ohm of a straight stretch."""
    return RSQ[layer] * length / width


def r_via(via, n):
    """Ohm of n cuts of one via level in parallel."""
    return RCUT[via] / n


class Sized:
    """A block's sized wires and via arrays: checked, recorded, printed."""

    def __init__(self):
        self.rows = []  # (net, what, layer or via, mA, drawn, needed)

    def wire(self, net, what, layer, i, w):
        """A wire w um wide on layer for i mA; returns w."""
        need = wid(i, layer)
        if w < need - 1e-9:
            sys.exit('%s: %s %s, %s: %.2f um for %.2f mA, %.2f needed' % (SCRIPT, net, what, layer, w, i, need))
        self.rows.append((net, what, layer, i, w, need))
        return w

    def cuts(self, net, what, via, i, n):
        """n cuts of one via level for i mA; returns n."""
        need = ncuts(i, via)
        if n < need:
            sys.exit('%s: %s %s, %s: %d cuts for %.2f mA, %d needed' % (SCRIPT, net, what, via, n, i, need))
        self.rows.append((net, what, via, i, n, need))
        return n

    def stack(self, d, net, what, x, y, lo, hi, i, n=(2, 1), along='x', cell=None):
        """A via stack for i mA, recorded a level a row."""
        top, drawn = {}, {}   # TopVia1, TopVia2 as i needs, rows of three
        for via in levels(lo, hi):
            if via in ('TV1', 'TV2'):
                k = ncuts(i, via)
                m = (min(k, 3), -(-k // 3))
                top[via] = m if along == 'x' else m[::-1]
            drawn[via] = top.get(via, n)
            self.cuts(net, what, via, i, drawn[via][0] * drawn[via][1])
        d.stack(x, y, lo, hi, n[0], n[1], cell, top)
        return drawn

    def print(self, title):
        """Each kind's row at its least margin."""
        print(title)
        worst = {}
        for row in self.rows:
            key = row[:3]
            if key not in worst or row[4] - row[5] < worst[key][4] - worst[key][5]:
                worst[key] = row
        for net, what, layer, i, w, need in worst.values():
            print('  %-5s %-44s %-4s %5.2f mA  %6.2f >= %.2f' % (net, what, layer, i, w, need))


class Draw:
    """One layout with one top cell, drawn in um."""

    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = 'sg13g2'
        self.top = self.ly.create_cell(name)
        self.L = {k: self.ly.layer(n, 0) for k, n in LAYER.items()}
        self._kit = None
        self._pcells = False

    def box(self, layer, x1, y1, x2, y2, purpose=0, cell=None):
        x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
        li = self.L[layer] if purpose == 0 else self.ly.layer(LAYER[layer], purpose)
        (cell or self.top).shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def rect(self, layer, x, y, w, h, cell=None):
        x, y = snap(x), snap(y)
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, cell=cell)

    def cuts(self, via, x, y, nx, ny, cell=None):
        size, pitch = CUT[via]
        for i in range(nx):
            for j in range(ny):
                self.rect(via, x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch, size, size, cell)

    @staticmethod
    def pad(nx, ny, via='V1'):
        """Metal pad over an nx x ny cut array."""
        size, pitch = CUT[via]
        if via in ('TV1', 'TV2'):
            e = TOPENC[via]
            return pitch * (nx - 1) + size + 2 * e, pitch * (ny - 1) + size + 2 * e
        w, h = pitch * nx - 0.02, pitch * ny - 0.1  # Metal2..5 enclosure
        return (max(w, 0.4), max(h, 0.4)) if w * h < 0.16 else (w, h)  # least area

    def stack(self, x, y, lo, hi, nx=2, ny=1, cell=None, top=None):
        """Vias from metal lo up to hi at (x, y), a pad on each metal above lo."""
        w, h = self.pad(nx, ny)
        tm1 = (0.0, 0.0)  # TopMetal1 pad, under TopVia2's too
        for m in range(METALS.index(lo), METALS.index(hi)):
            upper = METALS[m + 1]
            via = VIA[upper]
            if via in ('TV1', 'TV2'):
                size, pitch = CUT[via]
                mx = max(1, int((w - size) / pitch) + 1)
                my = max(1, int((h - size) / pitch) + 1)
                mx, my = (top or {}).get(via, (mx, my))  # as top gives, else as fit
                self.cuts(via, x, y, mx, my, cell)
                pw, ph = self.pad(mx, my, via)
                pad = max(w, pw, WMIN[upper]), max(h, ph, WMIN[upper])
                self.rect(upper, x, y, *pad, cell)
                if via == 'TV1':  # Metal5 round TopVia1: TV1.c 0.1, 0.15 drawn
                    self.rect('M5', x, y, max(w, pitch * (mx - 1) + size + 0.3), max(h, pitch * (my - 1) + size + 0.3), cell)
                    tm1 = pad
                else:  # TopMetal1 round TopVia2: TV2.c 0.5, as TopMetal2's
                    self.rect('TM1', x, y, max(w, pw, WMIN['TM1'], tm1[0]), max(h, ph, WMIN['TM1'], tm1[1]), cell)
            else:
                self.cuts(via, x, y, nx, ny, cell)
                self.rect(upper, x, y, w, h, cell)

    def label(self, layer, text, x, y):
        self.top.shapes(self.ly.layer(LAYER[layer], 25)).insert(db.DText(text, x, y))

    def pin(self, layer, text, x, y, w, h):
        """A port: metal, pin shape (datatype 2) and label."""
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, 2)
        self.label(layer, text, x, y)

    def place(self, cell, x, y, rot=0, mirror=False, into=None):
        """An instance at (x, y): mirrored about x first, then rotated."""
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        (into or self.top).insert(db.DCellInstArray(cell.cell_index(), t))

    def kit_cell(self, name):
        """A copy of a kit fixed cell (sg13g2_pr.gds)."""
        if self._kit is None:
            self._kit = db.Layout()
            self._kit.read(KIT + '/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds')
        c = self.ly.create_cell(name)
        c.copy_tree(self._kit.cell(name))
        return c

    def pcell(self, name, params):
        """A kit PCell (SG13_dev), string parameters ('2u')."""
        if not self._pcells:
            sys.path += [KIT + '/libs.tech/klayout/python',
                         KIT + '/libs.tech/klayout/python/pycell4klayout-api/source/python']
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            self._pcells = True
        return self.ly.create_cell(name, 'SG13_dev', dict(params))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.ly.write(path)
