import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) off rppd: cover each resistor's poly, grown as Magic's own rule
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly.interacting(body) + body).merged().sized(int(round(0.18 / layout.dbu)))
if block.is_empty():
    sys.exit(f"{source}: no rppd body (128/0) found")
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(target)
print(f"{target}: EXTBlock over {block.count()} resistor areas")
