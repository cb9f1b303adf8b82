"""Add the layers that Magic leaves out of the rhigh cells: python fix_gds.py IN.gds OUT.gds"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(sys.argv[1])
fixed = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh_"):
        continue
    psd = db.Region(cell.shapes(layout.layer(*PSD)))
    salblock = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
    if psd.is_empty():
        sys.exit(f"{cell.name} has no pSD")
    cell.shapes(layout.layer(*NSD)).insert(psd)
    cell.shapes(layout.layer(*EXTBLOCK)).insert((psd + salblock).merged())
    fixed += 1
if not fixed:
    sys.exit("no rhigh cell found")
layout.write(sys.argv[2])
print(f"{fixed} rhigh cells given nSD and EXTBlock")
