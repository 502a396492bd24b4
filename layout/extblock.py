"""Add EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote (Magic leaves it out).

EXTBlock covers each resistor's pSD (14/0), as the kit's rppd PCell draws it: the pSD shapes
that touch SalBlock (28/0). Usage: python3 layout/extblock.py build/rlg_core.gds
"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
psd, sal, ext = (ly.layer(14, 0), ly.layer(28, 0), ly.layer(111, 0))
added = 0
for cell in ly.each_cell():
    region = db.Region(cell.shapes(psd))
    blocks = region.interacting(db.Region(cell.shapes(sal)))
    for poly in blocks.each():
        cell.shapes(ext).insert(poly)
        added += 1
ly.write(path)
print(f"extblock: {added} EXTBlock shapes added to {path}")
if added == 0:
    sys.exit("extblock: no rppd found (pSD touching SalBlock)")
