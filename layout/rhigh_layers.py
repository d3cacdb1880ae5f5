# Resistor marker layers that Magic leaves out
import sys

import klayout.db as db

# Magic writes rhigh without nSD and EXTBlock. Draw both over the body and its heads, as the
# kit's own rhigh cell has them: the poly grown by 0.18 um, together with the salicide block.
GATPOLY, SALBLOCK, NSD, EXTBLOCK = (5, 0), (28, 0), (7, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*GATPOLY)
salblock = layout.layer(*SALBLOCK)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(0.18 / layout.dbu))

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(poly)).sized(grow) + db.Region(cell.shapes(salblock))
    region.merge()
    cell.shapes(nsd).insert(region)
    cell.shapes(extblock).insert(region)
    count += 1

layout.write(path)
print(f"layout: nSD and EXTBlock added to {count} rhigh cell(s)")
