"""Writes a folded resistor from the kit's KLayout PCell for cp.tcl to read.

bent.py GDS TCL NAME MODEL W L BENDS

Magic extracts its own folded resistors with one terminal, so the fold comes from
the kit's PCell instead. The cell is turned so that both ends are at its top, each
end gets a via1 and a metal2 landing, and its lower left corner is put at the
origin. TCL receives the ends' places relative to that corner.
"""
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# the kit's PCell library writes and then deletes fixed names in the temp folder,
# so builds that run at once (sign-off's fault copies beside the cells') race
# on them unless each has a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="bent-")
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)

gds, tcl, name, model, width, length, bends = sys.argv[1:8]
if int(bends) % 2 == 0:
    sys.exit("an odd number of bends keeps both ends on one side")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
device = layout.create_cell(model, "SG13_dev", {
    "w": f"{width}u", "l": f"{length}u", "b": int(bends), "ps": "0.18u"})
top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Trans.M0, 0, 0)))

# the end pads are the device's only metal1
metal1 = layout.layer(*METAL1)
ends = [shape.bbox().transformed(db.Trans(db.Trans.M0, 0, 0))
        for shape in device.shapes(metal1).each()]
ends.sort(key=lambda box: box.left)

# metal1 grown away from the body, with the via and its metal2 landing beyond the contact
via1 = layout.layer(*VIA1)
metal2 = layout.layer(*METAL2)
y = max(end.top for end in ends) + 200
places = []
for end in ends:
    x = end.center().x
    top.shapes(metal1).insert(db.Box(end.left, end.bottom, end.right, y + 200))
    top.shapes(via1).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    top.shapes(metal2).insert(db.Box(x - 145, y - 145, x + 145, y + 145))
    places.append((x, y))

corner = top.bbox().p1
top.transform(db.Trans(-corner.x, -corner.y))
places = [(x - corner.x, y - corner.y) for x, y in places]
layout.write(gds)

(xl, yl), (xr, yr) = places
with open(tcl, "w") as out:
    out.write(f"set bent({name}) {{{xl / 1000:.3f} {xr / 1000:.3f} {yl / 1000:.3f}}}\n")
