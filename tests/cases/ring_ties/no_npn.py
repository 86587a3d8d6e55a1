# writes no_npn.gds into the given folder: one cell with a substrate contact on
# Activ in pSD and no npn13G2, for the ring tie check's test of a layout
# without a ring
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("no_npn")
for layer, box in (((1, 0), (0, 0, 300, 5400)), ((14, 0), (-100, -100, 400, 5500)),
                   ((6, 0), (70, 70, 230, 230))):
    top.shapes(layout.layer(*layer)).insert(db.Box(*box))
layout.write(f"{sys.argv[1]}/no_npn.gds")
