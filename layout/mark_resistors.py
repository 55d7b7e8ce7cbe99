"""Add the markers that Magic leaves out of its GDS: EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0)
over every rhigh."""
import sys

import klayout.db as db

POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
NSD = (7, 0)
IMPLANT_MARGIN = 0.18

layout = db.Layout()
layout.read(sys.argv[1])
margin = round(IMPLANT_MARGIN / layout.dbu)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(layout.layer(*POLY_RES)))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(layout.layer(*POLY)))
    resistor = (poly.interacting(bodies) + bodies).merged().sized(margin)
    extblock = cell.shapes(layout.layer(*EXT_BLOCK))
    extblock.clear()
    extblock.insert(resistor)
    if cell.name.startswith("rhigh"):
        cell.shapes(layout.layer(*NSD)).insert(resistor)
layout.write(sys.argv[1])
