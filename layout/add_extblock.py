import sys

import klayout.db as db

# Magic writes rppd without its EXTBlock (111/0): cover each rppd's pSD with it.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = psd.interacting(polyres).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"EXTBlock over {block.count()} resistors in {path}")
