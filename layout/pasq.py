#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# pasq.py: the macro, the three drawn blocks placed and wired
# ----------------------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

GDS = 'build/gds'          # the blocks' GDS, written first by make gds; pasq.gds too
d = kit.Draw('pasq')
ly, top = d.ly, d.top

# ---- DC currents (mA) at full overdrive; wires drawn with kit.ALLOW over them ----
I_C = 3.6      # cp, cn: the whole quad current on one side
I_TX = 2.4     # ex: the X tail
I_TY = 1.8     # ey1, ey2: a Y tail
I_TO = 0.25    # eo1, eo2: a keep-alive sink
I_VCC_CORE = 2.6   # the diodes' 2.4 mA and the bleeds
I_VCC_OUT = 10.5   # R_CM with R_F (4.5) and the level shift (5.5)
I_VCC = I_VCC_CORE + I_VCC_OUT
I_GND = 6.7    # the tails' 6.6 mA and the bleeds
I_SUB = 0.1    # gnd returns of the core's ring and the stage's rings: bleeds, substrate
I_BASE = 0.05  # xp xn yp yn: base currents; iref 0.1 mA

# ---- floorplan (um): the core's own coordinates are the macro's; the stage right of it, mirrored
# about its axis; the tails under both; a left and a right margin ----
CH = 10.0                  # channel between the core's right edge and the stage's left edge
GAP = 9.0                  # between the core's bottom edge and the tails' top edge: ey1 ey2 eo1 eo2
XL, XR_PAD = -12.0, 10.0   # left boundary; right margin beyond the stage
Y_TOP_GAP = 3.0            # between the highest block or route and the vcc strap
W_STRAP = 3.0              # vcc and gnd straps, TopMetal2
WIRES = kit.Sized()        # every wire and via stack, checked against its current


def read_block(name):
    """A block's GDS as a cell, its box, and its ports {net: [(layer, pin box)]}."""
    # a port: a label (datatype 25) of the top cell over a pin shape (datatype 2)
    src = db.Layout()
    src.read(os.path.join(GDS, name + '.gds'))
    stop = src.top_cell()
    cell = ly.create_cell(name)
    cell.copy_tree(stop)
    ports = {}
    for li in src.layer_indexes():
        info = src.get_info(li)
        if info.datatype != 25:
            continue
        pin_li = src.find_layer(info.layer, 2)
        for sh in stop.shapes(li).each():
            if not sh.is_text():
                continue
            p = db.DPoint(sh.dtext.x, sh.dtext.y)
            boxes = [s.dbbox() for s in stop.shapes(pin_li).each()] if pin_li is not None else []
            hit = [b for b in boxes if b.contains(p)]
            if not hit:
                sys.exit(f'pasq.py: {name}: label {sh.text_string} has no pin shape under it')
            layer = next(k for k, n in kit.LAYER.items() if n == info.layer)
            ports.setdefault(sh.text_string, []).append((layer, hit[0]))
    return cell, stop.dbbox(), ports


def placed(ports, t):
    return {n: [(layer, t * b) for layer, b in v] for n, v in ports.items()}


def pin(ports, net, k=0):
    return ports[net][k]


def seg(layer, x1, y1, x2, y2, w, net, what, i):
    """A straight wire w wide, run on w/2 past each end, recorded."""
    WIRES.wire(net, what, layer, i, w)
    if abs(x1 - x2) < 1e-9:
        d.box(layer, x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)
    else:
        assert abs(y1 - y2) < 1e-9
        d.box(layer, min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2)


def path(layer, pts, w, net, what, i):
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        seg(layer, x1, y1, x2, y2, w, net, what, i)


def length(pts):
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(pts, pts[1:]))


STACKS = []   # (net, what, box, mA, {level: (nx, ny)}): every stack, for the read-back


def drop(x, y, lo, hi, n, net, what, i, along='x'):
    """A via stack lo to hi for i mA, n x n a Via1..Via4 level, recorded."""
    if lo != 'TM1':
        d.rect(lo, x, y, *kit.Draw.pad(n, n))       # the lowest metal's enclosure too
    arrays = WIRES.stack(d, net, what, x, y, lo, hi, i, (n, n), along)
    half = [max((a[k] - 1) * kit.CUT[v][1] + kit.CUT[v][0] for v, a in arrays.items()) / 2 + 0.05 for k in (0, 1)]
    STACKS.append((net, what, db.DBox(x - half[0], y - half[1], x + half[0], y + half[1]), i, arrays))


def label_pin(layer, net, box):
    d.pin(layer, net, box.center().x, box.center().y, box.width(), box.height())


# ---- the blocks, placed ----
core, core_bb, core_p = read_block('pasq_core')
tails, tails_bb, tails_p = read_block('pasq_tails')
out, out_bb, out_p = read_block('pasq_out')

t_core = db.DCplxTrans(1.0, 0, False, 0, 0)
# the stage's axis (its y = 0, between its cp and cn pins) on the mid-line of the core's cp, cn
y_axis = (pin(core_p, 'cp')[1].center().y + pin(core_p, 'cn')[1].center().y) / 2
x_out = core_bb.right + CH - out_bb.left
t_out = db.DCplxTrans(1.0, 0, True, x_out, y_axis)          # mirrored: cp below the axis
# the tails: tx under the core's ex (ex straight down), the top edge GAP under the core
x_tails = pin(core_p, 'ex')[1].center().x - pin(tails_p, 'tx')[1].center().x
y_tails = core_bb.bottom - GAP - tails_bb.top
t_tails = db.DCplxTrans(1.0, 0, False, x_tails, y_tails)
for cell, t in ((core, t_core), (out, t_out), (tails, t_tails)):
    top.insert(db.DCellInstArray(cell.cell_index(), t))
C = placed(core_p, t_core)
O = placed(out_p, t_out)
T = placed(tails_p, t_tails)
ob = t_out * out_bb
tb = t_tails * tails_bb
y_t = tb.top                                   # the tails' top edge
XR = ob.right + XR_PAD                          # right boundary

# ---- cp, cn: mirror images about the axis on Metal3 ----
# the collector nodes that set the X bandwidth: equal length, resistance and capacitance, no via
wc = kit.wid(I_C, 'M3')
xj = core_bb.right + CH / 2 - 1.0              # where they turn, in the channel
res = {}
for net in ('cp', 'cn'):
    a, b = pin(C, net)[1], pin(O, net)[1]
    pts = [(a.right - wc / 2, a.center().y), (xj, a.center().y), (xj, b.center().y),
           (b.left + wc / 2, b.center().y)]
    path('M3', pts, wc, net, 'core to stage', I_C)
    res[net] = kit.r_wire('M3', length(pts) - wc, wc)
cp_len = length([(0, pin(C, 'cp')[1].center().y), (0, pin(O, 'cp')[1].center().y)])
assert abs(abs(pin(C, 'cp')[1].center().y - y_axis) - abs(pin(C, 'cn')[1].center().y - y_axis)) < 1e-6

# ---- ex: straight down on Metal3 to tx ----
a, b = pin(C, 'ex')[1], pin(T, 'tx')[1]
wx = kit.wid(I_TX, 'M3')
assert abs(a.center().x - b.center().x) < 1e-6
drop(a.center().x, a.center().y, 'M2', 'M3', 3, 'ex', 'stack at the core pin', I_TX)
seg('M3', a.center().x, a.center().y, b.center().x, b.top - 0.5, wx, 'ex', 'core to tails', I_TX)

# ---- ey1 (TopMetal2) and ey2 (TopMetal1): down the channel, along the gap ----
# two layers, so that they cross without a via
x_ey1 = ob.left - 2.65                         # TopMetal2, 2 um wide, 1.65 um clear of the stage
x_ey2 = core_bb.right + 2.35                   # TopMetal1, 1.64 um wide
y_ey1 = y_t + 4.0                              # 3 um over the tails' vcc plate, a run under 50 um (TM2.bR)
y_ey2 = y_t + 7.0
w2, w1 = kit.wid(I_TY, 'TM2'), kit.wid(I_TY, 'TM1')
a = pin(C, 'ey1')[1]
b = pin(T, 'ty1')[1]
pts = [(a.center().x, a.center().y), (x_ey1, a.center().y), (x_ey1, y_ey1), (b.center().x, y_ey1)]
path('TM2', pts, w2, 'ey1', 'core to tails', I_TY)
drop(b.center().x, y_ey1, 'M3', 'TM2', 3, 'ey1', 'stack to ty1', I_TY)
seg('M3', b.center().x, y_ey1, b.center().x, b.top - 0.5, kit.wid(I_TY, 'M3'), 'ey1', 'to ty1', I_TY)
ey_len = {'ey1': length(pts)}
a = pin(C, 'ey2')[1]
b = pin(T, 'ty2')[1]
x0 = a.right + 0.95                            # the TopVia2 from the pin's TopMetal2 to TopMetal1
seg('TM2', a.center().x, a.center().y, x0, a.center().y, w2, 'ey2', 'pin to TopVia2', I_TY)
drop(x0, a.center().y, 'TM1', 'TM2', 1, 'ey2', 'stack at the core pin', I_TY)
pts = [(x0, a.center().y), (x_ey2, a.center().y), (x_ey2, y_ey2), (b.center().x, y_ey2)]
path('TM1', pts, w1, 'ey2', 'core to tails', I_TY)
drop(b.center().x, y_ey2, 'M3', 'TM1', 3, 'ey2', 'stack to ty2', I_TY)
seg('M3', b.center().x, y_ey2, b.center().x, b.top - 0.5, kit.wid(I_TY, 'M3'), 'ey2', 'to ty2', I_TY)
ey_len['ey2'] = length(pts) + (x0 - a.center().x)

# ---- eo1 (Metal5) and eo2 (Metal4): up from the stage's top edge, down the right margin ----
# two layers, so that they cross without a via
x_eo = {'eo1': ob.right + 5.0, 'eo2': ob.right + 3.0}
y_eo_top = {'eo1': ob.top + 3.0, 'eo2': ob.top + 1.5}
y_eo_gap = {'eo1': y_t + 2.5, 'eo2': y_t + 4.5}
lay_eo = {'eo1': 'M5', 'eo2': 'M4'}
eo_len = {}
for net, to in (('eo1', 'to1'), ('eo2', 'to2')):
    a, b = pin(O, net)[1], pin(T, to)[1]
    w = kit.wid(I_TO, lay_eo[net])
    if net == 'eo1':
        drop(a.center().x, a.top - 0.3, 'M4', 'M5', 2, net, 'stack at the stage pin', I_TO)
    pts = [(a.center().x, a.top - 0.3), (a.center().x, y_eo_top[net]), (x_eo[net], y_eo_top[net]),
           (x_eo[net], y_eo_gap[net]), (b.center().x, y_eo_gap[net])]
    path(lay_eo[net], pts, w, net, 'stage to tails', I_TO)
    drop(b.center().x, y_eo_gap[net], 'M3', lay_eo[net], 2, net, 'stack to ' + to, I_TO)
    seg('M3', b.center().x, y_eo_gap[net], b.center().x, b.top - 0.2, kit.wid(I_TO, 'M3'), net, 'to ' + to, I_TO)
    eo_len[net] = length(pts)

# ---- the input ports and iref: out to the left edge on the pins' own metal ----
for net in ('xp', 'xn', 'yp', 'yn'):
    layer, a = pin(C, net)
    seg(layer, XL + 0.2, a.center().y, a.center().x, a.center().y, a.height(), net, 'pin to the edge', I_BASE)
    label_pin(layer, net, db.DBox(XL, a.bottom, XL + 0.4, a.top))
layer, a = pin(T, 'iref')
seg(layer, XL + 0.5, a.center().y, a.center().x, a.center().y, a.height(), 'iref', 'pin to the edge', 0.11)
label_pin(layer, 'iref', db.DBox(XL, a.bottom, XL + 1.0, a.top))

# ---- outputs: out to the right edge on the stage's Metal2 ----
for net in ('outp', 'outn'):
    layer, a = pin(O, net)
    seg(layer, a.center().x, a.center().y, XR - 0.5, a.center().y, a.height(), net, 'pin to the edge', 3.0)
    label_pin(layer, net, db.DBox(XR - 1.0, a.bottom, XR, a.top))

# ---- vcc: the top strap; down the left margin to the core's diodes and the tails' plate (a
# shield over their bias lines), down the right margin to the stage's axis strap ----
y_vcc = max(ob.top, core_bb.top, y_eo_top['eo1'] + 1.0) + Y_TOP_GAP + W_STRAP / 2
seg('TM2', XL + W_STRAP / 2, y_vcc, XR - W_STRAP / 2, y_vcc, W_STRAP, 'vcc', 'top strap', I_VCC)
label_pin('TM2', 'vcc', db.DBox(XL, y_vcc - W_STRAP / 2, XR, y_vcc + W_STRAP / 2))
xv = XL + 3.0                                        # left margin: TopMetal2, 2 um
vpin = pin(C, 'vcc')[1]
plate = next(b for layer, b in T['vcc'] if layer == 'TM2')
seg('TM2', xv, y_vcc, xv, plate.center().y, 2.0, 'vcc', 'left margin, to the core', I_VCC_CORE)
seg('TM2', xv, plate.center().y, plate.left + 1.0, plate.center().y, plate.height(), 'vcc', 'to the tails plate', 0.01)
drop(xv, vpin.center().y, 'M3', 'TM2', 3, 'vcc', 'stack to the core pin', I_VCC_CORE)
seg('M3', xv, vpin.center().y, vpin.center().x, vpin.center().y, max(vpin.height(), kit.wid(I_VCC_CORE, 'M3')),
    'vcc', 'to the core pin', I_VCC_CORE)
xvr = ob.right + 1.5 + 1.0                           # right margin: TopMetal2, 2 um, over the axis
vr = max((b for layer, b in O['vcc'] if layer == 'TM1'), key=lambda b: b.center().x)
seg('TM2', xvr, y_vcc, xvr, vr.center().y, 2.0, 'vcc', 'right margin, to the stage', I_VCC_OUT)
seg('TM1', vr.center().x, vr.center().y, xvr, vr.center().y, vr.height(), 'vcc', 'to the stage strap', I_VCC_OUT)
drop(xvr, vr.center().y, 'TM1', 'TM2', 1, 'vcc', 'stack to the stage strap', I_VCC_OUT, 'y')

# ---- gnd: the tails' strap (their 6.6 mA) under the whole width; thin returns from the core's
# ring (its bleeds) and the stage's two outer dummy rings (substrate ties only) ----
gs = next(b for layer, b in T['gnd'] if layer == 'TM2')
seg('TM2', XL + W_STRAP / 2, gs.center().y, XR - W_STRAP / 2, gs.center().y, gs.height(), 'gnd', 'bottom strap', I_GND)
label_pin('TM2', 'gnd', db.DBox(XL, gs.bottom, XR, gs.top))
xg = XL + 6.0                                        # left margin, Metal4
gp = pin(C, 'gnd')[1]
wg = kit.wid(I_SUB, 'M4')
d.box('M1', xg - 0.4, gp.bottom, gp.right, gp.top)
drop(xg, gp.center().y, 'M1', 'M4', 2, 'gnd', 'stack at the core ring', I_SUB)
seg('M4', xg, gp.center().y, xg, gs.center().y, 0.4, 'gnd', 'core ring to the strap', I_SUB)
drop(xg, gs.center().y, 'M4', 'TM2', 2, 'gnd', 'stack to the strap, left', I_SUB)
xgr = XR - 2.0                                       # right margin, Metal3
rings = [db.DBox(ob.left + 12.51, ob.bottom, ob.left + 59.41, ob.bottom + 1.0),
         db.DBox(ob.left + 12.51, ob.top - 1.0, ob.left + 59.41, ob.top)]
for k, r in enumerate(rings):
    yr = r.bottom - 1.0 if k == 0 else r.top + 1.0
    d.box('M1', r.right - 2.0, min(yr, r.center().y) - 0.25, r.right, max(yr, r.center().y) + 0.25)
    d.box('M1', r.right - 2.0, yr - 0.25, xgr + 0.5, yr + 0.25)
    drop(xgr, yr, 'M1', 'M3', 2, 'gnd', 'stack at a stage ring', I_SUB)
seg('M3', xgr, rings[1].top + 1.0, xgr, gs.center().y, 0.4, 'gnd', 'stage rings to the strap', I_SUB)
drop(xgr, gs.center().y, 'M3', 'TM2', 2, 'gnd', 'stack to the strap, right', I_SUB)

os.makedirs(GDS, exist_ok=True)
d.write(os.path.join(GDS, 'pasq.gds'))
bb = top.dbbox()
print('pasq: %.1f x %.1f um (%.0f um2)' % (bb.width(), bb.height(), bb.width() * bb.height()))
WIRES.print('wires and via stacks (mA with kit.ALLOW; drawn against needed, um or cuts):')
print('cp, cn: %.3f / %.3f Ohm of Metal3 each, mirror images' % (res['cp'], res['cn']))
print('ey1, ey2: %.1f / %.1f um; eo1, eo2: %.1f / %.1f um' % (ey_len['ey1'], ey_len['ey2'],
                                                              eo_len['eo1'], eo_len['eo2']))

# ---- read back: every stack's cuts in the written GDS, a level at a time ----
back = db.Layout()
back.read(os.path.join(GDS, 'pasq.gds'))
print('stacks read back from pasq.gds (cuts in each stack\'s box, read / needed):')
for net, what, box, i, arrays in STACKS:
    got = {v: db.Region(back.top_cell().begin_shapes_rec(back.find_layer(kit.LAYER[v], 0)))
           .inside(db.Region(box.to_itype(back.dbu))).count() for v in arrays}
    need = {v: kit.ncuts(i, v) for v in arrays}
    print('  %-5s %-28s %5.2f mA  %s' % (net, what, i, ', '.join('%s %d/%d' % (v, got[v], need[v]) for v in arrays)))
    if any(got[v] < need[v] for v in arrays):
        sys.exit('pasq.py: %s %s reads back with fewer cuts than %.2f mA needs' % (net, what, i))
