#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# png.py: a picture of one drawn cell, GDS to PNG
# ----------------------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
layout = view.cellview(0).layout()
cell = view.cellview(0).cell
box = cell.dbbox()
# (layer, datatype, colour, stipple), bottom up
SHOWN = [(1, 0, 0x20a020, 5), (5, 0, 0xd02020, 9), (8, 0, 0x3050e0, 13), (10, 0, 0xc0c0c0, 0),
         (30, 0, 0xe07020, 14), (50, 0, 0x9040c0, 15), (67, 0, 0xd0a000, 3), (126, 0, 0x505050, 10),
         (134, 0, 0x008040, 11), (36, 0, 0x00a0a0, 2), (999, 0, 0x000000, 1)]
for number, datatype, colour, stipple in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = '%d/%d@1' % (number, datatype)
    node.fill_color = node.frame_color = 0xff000000 | colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
# caption: picture only, not written to the GDS; scaled with the width
k = box.width() / 67.0
for n, line in enumerate(('%s, %.1f x %.1f um' % (cell.name, box.width(), box.height()),
                          'made by make layout-png')):
    cell.shapes(layout.layer(999, 0)).insert(db.DText(line, box.left, box.bottom - 5 * k * (n + 1)))
for key, value in (('background-color', '#ffffff'), ('text-font', '1'),
                   ('default-text-size', '%.2f' % (3.0 * k)), ('text-lazy-rendering', 'false'),
                   ('apply-text-trans', 'true'), ('grid-visible', 'false')):
    view.set_config(key, value)
view.max_hier()
frame = db.DBox(box.left - 3 * k, box.bottom - 14 * k, box.right + 3 * k, box.top + 3 * k)
view.zoom_box(frame)
width = 480
view.save_image_with_options(png, width, int(width * frame.height() / frame.width()), 1, 1, 0,
                             db.DBox(), False)
