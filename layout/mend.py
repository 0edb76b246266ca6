import sys

import klayout.db as db

# Magic writes rppd without EXTBlock, so the kit's deck would see no resistor there.
# Each rppd cell gets one EXTBlock box over its pSD, which covers body and heads.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
mended = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd") and not cell.shapes(psd).is_empty():
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).bbox())
        mended += 1
if not mended:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
