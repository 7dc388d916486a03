# Several layouts in one GDS for one run of the kit's DRC.  KLayout Python.
# Usage: $PYTHON_EXE klayout/drc_pack.py OUT.gds PACKTOP NAME GDS TOP ...
# Each slot (NAME GDS TOP) is the cell TOP of GDS with its whole hierarchy,
# copied into a new layout (dbu 0.001 um, the kit's) under the top cell
# PACKTOP.  Every cell of slot k is renamed "s<k>__<name>", so that equal
# names of different slots (a cell and a damaged copy of it, kit cells used
# by several arrays) stay apart and a DRC item reported in a cell tells its
# slot.  The slots sit in a row, left to right in the order given, each
# moved by whole microns so that GAP um of empty space lie between the
# bounding boxes of neighbours.
# Writes OUT.gds and OUT.slots (OUT.gds with .gds replaced), one line a
# slot: "slot K NAME prefix PREFIX top PREFIX+TOP dx DX dy DY bbox X1 Y1 X2
# Y2" (um, the slot's box in the pack), and OUT.insts, one line for each
# instance in a slot's top cell: "inst NAME INST CELL X1 Y1 X2 Y2", INST
# the instance's name (the GDS property 61 that Magic writes; CELL@X,Y,
# the origin in um, for an instance without one), CELL the placed cell's
# own name and X1..Y2 the instance's box in the top cell's own frame (um),
# the frame in which the kit deck reports an item of that top cell.  A
# slot whose top places nothing (a lone cell) has no line.  Prints one line
# a slot, then "drc_pack: PASS", or "drc_pack: FAIL: ..." with exit 1 on a
# missing file, a file KLayout cannot read, a missing top cell, a slot with
# no shape, a name given twice, an instance name given twice in a slot or
# a cell that did not keep its prefixed name.
import os
import sys
import klayout.db as db

DBU = 0.001
UM = 1000  # database units a micron
# Empty space between neighbouring slots (um).  Of the rule values of 5 um
# or more in the kit deck's sg13g2_tech_default.json, those that set how
# far a rule reaches between shapes on the layers of odax and kit cells
# are at most 20 um (LU_a and LU_b: the deck grows the well ties by that
# much, LU.b in rule_decks/feol/7_2_latchup.drc, LU.a in
# sg13g2_maximal.drc); twice that keeps each slot out of the reach of its
# neighbours.  tcl/odax/check.tcl (pack_slots) reads LU_a and LU_b from
# the kit's table and fails every slot of a pack whose neighbours lie
# closer than twice the greater.
GAP = 40


def fail(msg):
    print("drc_pack: FAIL: %s" % msg)
    sys.exit(1)


def prefix(k):
    return "s%d__" % k


def main():
    args = sys.argv[1:]
    if len(args) < 5 or (len(args) - 2) % 3 != 0:
        fail("usage: drc_pack.py OUT.gds PACKTOP NAME GDS TOP ?NAME GDS TOP ...?")
    out, packtop = args[0], args[1]
    if not out.endswith(".gds"):
        fail("output %s does not end in .gds" % out)
    slots = [tuple(args[i:i + 3]) for i in range(2, len(args), 3)]
    names = [s[0] for s in slots]
    for n in names:
        if names.count(n) > 1:
            fail("slot name %s given twice" % n)
    for k in range(1, len(slots) + 1):
        if packtop.startswith(prefix(k)):
            fail("pack top %s starts with the prefix %s of slot %d" % (packtop, prefix(k), k))

    pack = db.Layout()
    pack.dbu = DBU
    top = pack.create_cell(packtop)
    lines = []
    insts = []
    right = None
    for k, (name, gds, cellname) in enumerate(slots, 1):
        if not os.path.isfile(gds):
            fail("slot %s: missing GDS %s" % (name, gds))
        src = db.Layout()
        try:
            src.read(gds)
        except Exception as e:
            fail("slot %s: cannot read %s: %s" % (name, gds, str(e).splitlines()[0]))
        cell = src.cell(cellname)
        if cell is None:
            fail("slot %s: no cell %s in %s" % (name, cellname, gds))
        if cell.bbox().empty():
            fail("slot %s: cell %s of %s holds no shape" % (name, cellname, gds))
        p = prefix(k)
        # the instances of the slot's top, before any name changes
        seen = set()
        for inst in cell.each_inst():
            b = inst.dbbox()
            t = inst.dcplx_trans.disp
            iname = inst.property(61)
            iname = str(iname) if iname is not None and str(iname).strip() else \
                "%s@%.3f,%.3f" % (inst.cell.name, t.x, t.y)
            if any(ch.isspace() for ch in iname):
                fail("slot %s: instance name '%s' holds a space" % (name, iname))
            if iname in seen:
                fail("slot %s: instance name %s given twice in %s" % (name, iname, cellname))
            seen.add(iname)
            insts.append("inst %s %s %s %.3f %.3f %.3f %.3f"
                         % (name, iname, inst.cell.name, b.left, b.bottom, b.right, b.top))
        # the cells of the slot's hierarchy, renamed in the source first so
        # that the copies get these names
        tree = [cell.cell_index()] + list(cell.called_cells())
        want = {}
        for ci in tree:
            old = src.cell_name(ci)
            src.rename_cell(ci, p + old)
            want[p + old] = old
        copy = pack.create_cell(p + cellname)
        copy.copy_tree(cell)
        got = set()
        for ci in [copy.cell_index()] + list(copy.called_cells()):
            got.add(pack.cell_name(ci))
        if got != set(want):
            fail("slot %s: copied cells %s, not %s" % (name, sorted(got), sorted(want)))
        box = copy.bbox()
        if box.empty():
            fail("slot %s: copy of %s holds no shape" % (name, cellname))
        # in database units: whole microns (UM), the slot's left edge at
        # least GAP um right of the last slot's right edge; y unchanged
        dx = 0
        if right is not None:
            need = right + GAP * UM - box.left
            dx = -(-need // UM) * UM
        dy = 0
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(dx, dy)))
        moved = box.moved(dx, dy)
        right = moved.right
        lines.append("slot %d %s prefix %s top %s dx %d dy %d bbox %.3f %.3f %.3f %.3f"
                     % (k, name, p, p + cellname, dx // UM, dy // UM,
                        moved.left * DBU, moved.bottom * DBU, moved.right * DBU, moved.top * DBU))
    # every cell of the pack but its top carries a slot's prefix
    for c in pack.each_cell():
        if c.cell_index() == top.cell_index():
            continue
        if not any(c.name.startswith(prefix(k)) for k in range(1, len(slots) + 1)):
            fail("cell %s of the pack carries no slot prefix" % c.name)
    pack.write(out)
    with open(out[:-len(".gds")] + ".slots", "w") as fh:
        fh.write("".join(l + "\n" for l in lines))
    with open(out[:-len(".gds")] + ".insts", "w") as fh:
        fh.write("".join(l + "\n" for l in insts))
    for l in lines:
        print(l)
    print("drc_pack: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
