#!/usr/bin/env python3
"""docs/core-layout.png: a picture of build/gds/pasq_core.gds, made by `make core-png`."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
layout = view.cellview(0).layout()
cell = view.cellview(0).cell
box = cell.dbbox()
# (layer, datatype, colour, stipple): the layers that show the floorplan, bottom up
SHOWN = [(1, 0, 0x20a020, 5), (5, 0, 0xd02020, 9), (8, 0, 0x3050e0, 13), (10, 0, 0xc0c0c0, 0),
         (30, 0, 0xe07020, 14), (50, 0, 0x9040c0, 15), (67, 0, 0xd0a000, 3), (126, 0, 0x505050, 10),
         (36, 0, 0x00a0a0, 2), (999, 0, 0x000000, 1)]
for number, datatype, colour, stipple in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = '%d/%d@1' % (number, datatype)
    node.fill_color = node.frame_color = 0xff000000 | colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
# The caption, in the picture only (the GDS keeps none of it), on a layer of its own.
for n, line in enumerate(('pasq_core, %.0f x %.0f um' % (box.width(), box.height()), 'made by make core-png')):
    cell.shapes(layout.layer(999, 0)).insert(db.DText(line, box.left, box.bottom - 5 - 5 * n))
for key, value in (('background-color', '#ffffff'), ('text-font', '1'), ('default-text-size', '3.5'),
                   ('text-lazy-rendering', 'false'), ('apply-text-trans', 'true'), ('grid-visible', 'false')):
    view.set_config(key, value)
view.max_hier()
view.zoom_box(db.DBox(box.left - 3, box.bottom - 14, box.right + 3, box.top + 3))
width = 480
view.save_image_with_options(png, width, int(width * (box.height() + 17) / (box.width() + 6)), 1, 1, 0, db.DBox(), False)
