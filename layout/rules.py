# ----------------------------------------------------------------------------------------------
# rules.py: latch-up distance and wide-line spacing of a GDS
# ----------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import klayout.db as db

# ---- the kit's layers (layer, datatype) ----
ACTIV, PSD, NSD_BLOCK = (1, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
METAL = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0),
         'Metal5': (67, 0), 'TopMetal2': (134, 0)}

# ---- the rules, um (the kit's main rules, 5.16, 5.17, 5.25 and 7.2) ----
LU_B = 20.0
# (figure, rule, layer, wider than, parallel run above, least space, search reach)
WIDE = [('space_m1_e_um', 'M1.e', 'Metal1', 0.30, 1.0, 0.22, 10.0),
        ('space_m1_f_um', 'M1.f', 'Metal1', 10.0, 10.0, 0.6, 10.0)]
for n in range(2, 6):
    WIDE += [(f'space_m{n}_e_um', f'M{n}.e', f'Metal{n}', 0.39, 1.0, 0.24, 10.0),
             (f'space_m{n}_f_um', f'M{n}.f', f'Metal{n}', 10.0, 10.0, 0.6, 10.0)]
WIDE.append(('space_tm2_br_um', 'TM2.bR', 'TopMetal2', 5.0, 50.0, 5.0, 50.0))
TOL = 0.002  # um, the latch-up figure's bound on its own error


class Fail(Exception):
    pass


def read(path):
    """The file's single top cell and its layout."""
    if not os.path.isfile(path):
        raise Fail('no such file')
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # klayout raises RuntimeError on any unreadable stream
        raise Fail(f'unreadable: {str(e).splitlines()[0]}')
    tops = ly.top_cells()
    if len(tops) != 1:
        raise Fail(f'{len(tops)} top cells, not one')
    return ly, tops[0]


def region(ly, top, ld):
    """One layer of the flattened cell, merged (empty if absent)."""
    i = ly.find_layer(*ld)
    return db.Region() if i is None else db.Region(top.begin_shapes_rec(i)).merged()


def tie_distance(px, py, seg):
    """Distance, um, from each point to the nearest tie edge."""
    out = np.empty(len(px))
    ax, ay, bx, by = seg.T
    dx, dy = bx - ax, by - ay
    for k in range(0, len(px), 1024):
        x, y = px[k:k + 1024, None], py[k:k + 1024, None]
        t = np.clip(((x - ax) * dx + (y - ay) * dy) / (dx * dx + dy * dy), 0.0, 1.0)
        out[k:k + 1024] = np.hypot(x - ax - t * dx, y - ay - t * dy).min(axis=1)
    return out


def lu_b(ly, top):
    """LU.b: largest distance from N+ Activ in the substrate to a tie, um, and its place."""
    activ = region(ly, top, ACTIV)
    if activ.is_empty():
        raise Fail('no Activ')
    # the kit's derivations (pwell, nactiv, pactiv, nact_fet, ptap): an npn13G2's collector
    # stripe counts as N+; its emitter (under nSD:block) lies in the base, not the substrate
    digisub = region(ly, top, DIGISUB)
    pwell = (db.Region(top.bbox()) - region(ly, top, PWELL_BLOCK) - region(ly, top, NWELL)
             - (digisub - digisub.sized(-1)))
    psd = region(ly, top, PSD)
    nplus = (activ - (psd + region(ly, top, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    if ties.is_empty():
        raise Fail('no substrate tie (pSD Activ outside NWell)')
    if nplus.is_empty():
        return None
    # branch and bound on N+ boxes, halved down to TOL: the figure is an upper bound, at most
    # TOL above the true largest distance
    dbu = ly.dbu
    boxes = nplus.decompose_trapezoids_to_region()
    if not boxes.non_rectangles().is_empty():
        raise Fail('N+ Activ with slanted edges, LU.b not measured')
    b = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                  for p in boxes.each()], float) * dbu
    cx, cy = (b[:, 0] + b[:, 2]) / 2, (b[:, 1] + b[:, 3]) / 2
    hx, hy = (b[:, 2] - b[:, 0]) / 2, (b[:, 3] - b[:, 1]) / 2
    seg = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], float) * dbu
    best, place, bound = -1.0, None, 0.0
    while len(cx):
        d = tie_distance(cx, cy, seg)
        up = d + np.hypot(hx, hy)
        i = int(np.argmax(d))
        if d[i] > best:
            best, place = d[i], (cx[i], cy[i])
        done = np.hypot(hx, hy) <= TOL
        bound = max(bound, up[done].max(initial=0.0))
        k = ~done & (up > best)
        cx, cy, hx, hy = cx[k], cy[k], hx[k], hy[k]
        # halve each box across its longer side
        wide = hx >= hy
        sx, sy = np.where(wide, hx / 2, 0.0), np.where(wide, 0.0, hy / 2)
        hx, hy = np.tile(hx - sx, 2), np.tile(hy - sy, 2)
        cx, cy = np.concatenate([cx - sx, cx + sx]), np.concatenate([cy - sy, cy + sy])
    return max(bound, best), place


def least_space(m, dbu, w, run, reach):
    """Least space beside the part of m wider than w over a run above run, um, and its place."""
    # a number a polygon: only different polygons measured
    lines = db.Region()
    for n, p in enumerate(m.each()):
        lines.insert(db.PolygonWithProperties(p, {0: n}))
    # wide: survives shrinking by w/2 (a line of exactly w vanishes); run: projection metrics.
    # Notches within a polygon aren't measured; no inductor exception for TopMetal2.
    h = round(w / 2 / dbu)
    wide = lines.sized(-h).sized(h)
    if wide.is_empty():
        return None
    pairs = wide.separation_check(lines, round(reach / dbu), False, db.Region.Projection, None,
                                  round(run / dbu) + 1, None, True, db.Region.NoOppositeFilter,
                                  db.Region.NoRectFilter, False,
                                  db.Region.DifferentPropertiesConstraint)
    if pairs.is_empty():
        return reach, None
    e = min(pairs.each(), key=lambda e: e.distance())
    c = e.bbox().center()
    return e.distance() * dbu, (c.x * dbu, c.y * dbu)


def at(p):
    return f'({p[0]:.2f}, {p[1]:.2f})'


def main(path):
    ly, top = read(path)
    if region(ly, top, METAL['Metal1']).is_empty():
        raise Fail('no Metal1')
    misses = []
    # ---- LU.b ----
    r = lu_b(ly, top)
    if r is None:
        print(f'lu_b_um = none (no N+ Activ in the substrate), rule LU.b <= {LU_B:g}')
    else:
        print(f'lu_b_um = {r[0]:.2f} at {at(r[1])}, rule LU.b <= {LU_B:g}')
        if r[0] > LU_B:  # an upper bound: a true 20 um may fail by TOL, never pass past it
            misses.append(f'LU.b {r[0]:.2f} um at {at(r[1])}')
    # ---- wide-line spacing ----
    for fig, rule, name, w, run, s, reach in WIDE:
        m = region(ly, top, METAL[name])
        r = None if m.is_empty() else least_space(m, ly.dbu, w, run, reach)
        if m.is_empty():
            print(f'{fig} = none (no {name} in the layout), rule {rule} >= {s:g}')
        elif r is None:
            print(f'{fig} = none (no {name} line wider than {w:g} um), rule {rule} >= {s:g}')
        elif r[1] is None:
            print(f'{fig} = above {reach:g} (nothing within {reach:g} um beside a {name} line '
                  f'wider than {w:g} um over a run above {run:g} um), rule {rule} >= {s:g}')
        else:
            print(f'{fig} = {r[0]:.3f} at {at(r[1])}, rule {rule} >= {s:g}')
            if round(r[0], 3) < s:
                misses.append(f'{rule} {r[0]:.3f} um at {at(r[1])}')
    if misses:
        raise Fail('past the rule: ' + '; '.join(misses))


if __name__ == '__main__':
    if len(sys.argv) != 2:
        sys.exit('usage: rules.py LAYOUT.gds')
    try:
        main(sys.argv[1])
    except Fail as e:
        sys.exit(f'rules.py: {sys.argv[1]}: {e}')
