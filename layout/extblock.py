import sys

import klayout.db as db

# Magic writes rppd without the EXTBlock marker that the kit's PCell draws over it. The marker
# is added in the top cell over the pSD of every rppd, and gaps under EXTB.b (0.31 um) between
# neighbouring strips are closed, as the kit's multi-strip PCell would draw them.
source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
rppd = set()
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        if db.Region(cell.shapes(psd)).is_empty():
            sys.exit(f"extblock: {cell.name} has no pSD")
        rppd.add(cell.cell_index())
if not rppd:
    sys.exit("extblock: no rppd cell found")

marker = db.Region()
iterator = top.begin_shapes_rec(psd)
while not iterator.at_end():
    if iterator.cell_index() in rppd:
        marker.insert(iterator.shape().polygon.transformed(iterator.trans()))
    iterator.next()
half = int(round(0.16 / layout.dbu))
marker = marker.merged().sized(half).sized(-half)
top.shapes(extblock).insert(marker)
layout.write(target)
