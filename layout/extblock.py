import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and the resistor is then not recognised when
# the GDS is read back for extraction. The block covers the resistor's GatPoly (5/0) and its
# marker (128/0), grown by 0.18 um (Rppd.d).
source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
poly = layout.layer(5, 0)
marker = layout.layer(128, 0)
block = layout.layer(111, 0)
grow = round(0.18 / layout.dbu)

resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
if not resistors:
    sys.exit(f"no rppd cell in {source}")
for cell in resistors:
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(marker))
    cell.shapes(block).insert(body.merged().sized(grow))

layout.write(target)
