"""Adds the resistor marks that Magic leaves out of its GDS.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0),
so the kit's decks see no resistor there. Each mark covers the resistor's poly,
heads and every leg of a folded one included, as the kit's PCells draw it. Cells
that the kit's KLayout PCells drew have their marks already.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(0.2 / layout.dbu))
    for cell in layout.each_cell():
        name = cell.name.lower()
        if not (name.startswith("rppd") or name.startswith("rhigh")):
            continue
        if not cell.shapes(extblock).is_empty():
            continue
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).bbox()
        if body.empty():
            continue
        cell.shapes(extblock).insert(body.enlarged(grow, grow))
        if name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(salblock)).bbox().enlarged(grow, 0))
    layout.write(path)


for path in sys.argv[1:]:
    mark(path)
