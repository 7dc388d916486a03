# Measures the row template from the kit's sg13g2_inv_1 (KLayout Python).
# Run: $PYTHON_EXE spec/measure_row.py  -> prints Tcl dict pairs, in microns.
# Read: the kit GDS libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds, cell sg13g2_inv_1.
#  - rails: the Metal1 (8/0) piece that holds the bottom (VSS) or top (VDD)
#    cell edge, in every column 5 dbu apart; the least extent over all
#    columns (the pin stubs that drop from the rails are not counted);
#  - NWell (31/0) bounding box;
#  - cell box from prBoundary (189/4).
import os, sys
import klayout.db as db

pdk = os.environ.get("PDK_ROOT")
if not pdk:
    sys.exit("error: PDK_ROOT is not set")
gds = os.path.join(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
if not os.path.isfile(gds):
    sys.exit("error: missing kit GDS " + gds)
cellname = sys.argv[1] if len(sys.argv) > 1 else "sg13g2_inv_1"
ly = db.Layout()
ly.read(gds)
c = ly.cell(cellname)
if c is None:
    sys.exit("error: no cell " + cellname)
dbu = ly.dbu

def region(l, d):
    li = ly.find_layer(l, d)
    if li is None:
        sys.exit("error: layer %d/%d missing in %s" % (l, d, cellname))
    return db.Region(c.begin_shapes_rec(li)).merged()

bnd = region(189, 4).bbox()
w = bnd.width() * dbu
h = bnd.height() * dbu
m1 = region(8, 0)
# The rails merge with the pin stubs that drop from them, so the rail is the
# part of Metal1 that touches the cell edge in every 1-dbu column across the
# cell: at each column take the Metal1 piece that holds the edge, and keep the
# least extent over all columns.
rails = {}
for name, y in (("vss", bnd.bottom), ("vdd", bnd.top)):
    lo, hi = None, None
    for x in range(bnd.left, bnd.right, 5):
        col = m1 & db.Region(db.Box(x, y - 2000, x + 1, y + 2000))
        piece = [p.bbox() for p in col.each() if p.bbox().bottom <= y <= p.bbox().top]
        if not piece:
            sys.exit("error: no Metal1 rail over the cell edge at x=%g y=%g" % (x * dbu, y * dbu))
        b = piece[0]
        lo = b.bottom if lo is None else max(lo, b.bottom)
        hi = b.top if hi is None else min(hi, b.top)
    rails[name] = (lo * dbu, hi * dbu)
nw = region(31, 0).bbox()
print("cell %s" % cellname)
print("cell_width %.3f" % w)
print("cell_height %.3f" % h)
print("vss_rail_y {%.3f %.3f}" % rails["vss"])
print("vdd_rail_y {%.3f %.3f}" % rails["vdd"])
print("rail_width %.3f" % (rails["vss"][1] - rails["vss"][0]))
print("nwell_x {%.3f %.3f}" % (nw.left * dbu, nw.right * dbu))
print("nwell_y {%.3f %.3f}" % (nw.bottom * dbu, nw.top * dbu))
