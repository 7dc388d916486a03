# Is an odax cell a copy of a kit cell?  KLayout Python.
# Usage: $PYTHON_EXE klayout/kit_xor.py CELL.gds CELL KIT.gds
# XORs Activ (1/0), GatPoly (5/0) and Metal1 (8/0) of CELL against every
# cell of KIT.gds, with CELL in each of its four row orientations (as drawn,
# mirrored left-right, flipped upside down, both) inside its own box
# (prBoundary 189/4, else its bounding box); both sit with their box's
# lower-left corner at the origin.  A kit cell whose three XORs are all
# empty for some orientation is equal to CELL.
# Prints one line per kit cell ("kit NAME differs" or "kit NAME EQUAL
# ORIENT"), then "kit_xor: checked N" and "kit_xor: PASS" or
# "kit_xor: FAIL"; exit 0 only on PASS.  No kit cell read is a failure.
import sys
import klayout.db as db

LAYERS = [(1, 0), (5, 0), (8, 0)]
BOUND = (189, 4)


def regions(layout, cell):
    """The cell's box and its merged regions on LAYERS, box moved to 0,0."""
    bi = layout.find_layer(*BOUND)
    box = None
    if bi is not None:
        r = db.Region(cell.begin_shapes_rec(bi))
        if not r.is_empty():
            box = r.bbox()
    if box is None:
        box = cell.bbox()
    move = db.Trans(-box.left, -box.bottom)
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out.append(r.merged().transformed(move))
    return box.width(), box.height(), out


def orientations(w, h, regs):
    yield "N", regs
    for name, t in (("FN", db.Trans(db.Trans.M90, w, 0)),
                    ("FS", db.Trans(db.Trans.M0, 0, h)),
                    ("S", db.Trans(db.Trans.R180, w, h))):
        yield name, [r.transformed(t) for r in regs]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: kit_xor.py CELL.gds CELL KIT.gds")
    gds, name, kit = sys.argv[1:]
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(name)
    if c is None:
        print("kit_xor: FAIL: no cell %s in %s" % (name, gds))
        return 1
    w, h, regs = regions(ly, c)
    if all(r.is_empty() for r in regs):
        print("kit_xor: FAIL: cell %s has no Activ, GatPoly or Metal1" % name)
        return 1
    kl = db.Layout()
    kl.read(kit)
    if abs(kl.dbu - ly.dbu) > 1e-12:
        print("kit_xor: FAIL: database units differ (%g, %g)" % (ly.dbu, kl.dbu))
        return 1
    checked = 0
    equal = []
    for kc in kl.each_cell():
        kw, kh, kregs = regions(kl, kc)
        checked += 1
        hit = None
        for oname, oregs in orientations(w, h, regs):
            if all((a ^ b).is_empty() for a, b in zip(oregs, kregs)):
                hit = oname
                break
        if hit:
            equal.append(kc.name)
            print("kit %s EQUAL %s" % (kc.name, hit))
        else:
            print("kit %s differs" % kc.name)
    print("kit_xor: checked %d" % checked)
    if checked == 0 or equal:
        print("kit_xor: FAIL")
        return 1
    print("kit_xor: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
