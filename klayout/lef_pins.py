# Checks a cell's LEF pins against its ports and its GDS (KLayout Python).
# Usage: $PYTHON_EXE klayout/lef_pins.py CELL.lef CELL.gds CELL PORTS [ALLOWED]
# PORTS: the ports of the cell's .subckt line, comma-separated.  ALLOWED:
# PIN:LAYER items, comma-separated, the layers besides Metal1 that a pin
# may hold (the specification's pin_layers).
# Every port must be a PIN of the MACRO and every PIN a port.  For every
# PIN: its PORT holds no layer but Metal1 and its ALLOWED ones (rails and
# pins on Metal1, odax product requirements, section 3), it has at least one Metal1 RECT, each Metal1 RECT of its PORT lies
# inside the cell's Metal1 (8/0), and the merged Metal1 shape that holds it
# carries a text label with the pin's name (Metal1 text, 8/25 or 8/2 or 8/0).
# Cuts: every Via1 square of the GDS (19/0) lies inside a Via1 RECT of the
# MACRO (OBS or PIN), and every Via1 RECT of the MACRO holds a GDS Via1
# square, so that a router reading the LEF keeps its vias off the cell's.
# Prints one line per port or pin ("pin NAME ok" or "pin NAME FAIL: why"),
# a line "cuts Via1 ok (N)" or "cuts Via1 FAIL: why", and a last line
# "lef_pins: PASS" or "lef_pins: FAIL"; exit 0 only on PASS.
# A LEF without the macro or without pins is a failure.
import re, sys
import klayout.db as db

if len(sys.argv) not in (5, 6):
    sys.exit("usage: lef_pins.py CELL.lef CELL.gds CELL PORTS [PIN:LAYER,...]")
leff, gdsf, cell, portlist = sys.argv[1:5]
ports = [p for p in portlist.split(",") if p]
# layers besides Metal1 that a pin may hold (the specification's pin_layers)
allowed = {}
for item in (sys.argv[5].split(",") if len(sys.argv) == 6 else []):
    if not item:
        continue
    if item.count(":") != 1:
        print("lef_pins: FAIL: unreadable PIN:LAYER item %r" % item); sys.exit(1)
    pn, ln = item.split(":")
    allowed.setdefault(pn, set()).add(ln)
if not ports:
    print("lef_pins: FAIL: no port given"); sys.exit(1)
try:
    lef = open(leff).read()
except OSError as e:
    print("lef_pins: FAIL: cannot read %s: %s" % (leff, e)); sys.exit(1)
m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s\s*$" % (cell, cell), lef, re.M | re.S)
if not m:
    print("lef_pins: FAIL: no MACRO %s in %s" % (cell, leff)); sys.exit(1)
macro = m.group(1)
pins = {}
offm1 = {}
for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro, re.M | re.S):
    name, body = pm.group(1), pm.group(2)
    rects = []
    layer = None
    for line in body.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "LAYER":
            layer = t[1].rstrip(";")
            if layer != "Metal1":
                offm1.setdefault(name, set()).add(layer)
        elif t[0] == "RECT":
            if layer != "Metal1":
                continue
            try:
                x1, y1, x2, y2 = [float(v) for v in t[1:5]]
            except ValueError:
                print("lef_pins: FAIL: pin %s: unreadable RECT line: %s" % (name, line.strip())); sys.exit(1)
            rects.append((x1, y1, x2, y2))
        elif t[0] in ("POLYGON",):
            print("lef_pins: FAIL: pin %s: POLYGON ports are not read" % name); sys.exit(1)
    if name in pins:
        print("lef_pins: FAIL: PIN %s appears twice" % name); sys.exit(1)
    pins[name] = rects
if not pins:
    print("lef_pins: FAIL: MACRO %s has no pins" % cell); sys.exit(1)

ly = db.Layout()
try:
    ly.read(gdsf)
except Exception as e:
    print("lef_pins: FAIL: cannot read %s: %s" % (gdsf, e)); sys.exit(1)
top = ly.cell(cell)
if top is None:
    print("lef_pins: FAIL: no cell %s in %s" % (cell, gdsf)); sys.exit(1)
dbu = ly.dbu
li = ly.find_layer(8, 0)
if li is None:
    print("lef_pins: FAIL: no Metal1 (8/0) in %s" % gdsf); sys.exit(1)
m1 = db.Region(top.begin_shapes_rec(li)).merged()
labels = []
for dt in (25, 2, 0):
    lt = ly.find_layer(8, dt)
    if lt is None:
        continue
    it = top.begin_shapes_rec(lt)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            p = s.text.trans.disp.to_p() if hasattr(s.text.trans.disp, "to_p") else db.Point(s.text.x, s.text.y)
            p = it.trans() * p
            labels.append((s.text.string, p))
        it.next()

ok = True
for name in ports:
    if name not in pins:
        ok = False
        print("pin %s FAIL: a port of the .subckt line with no PIN in the LEF" % name)
for name in sorted(pins):
    if name not in ports:
        ok = False
        print("pin %s FAIL: a PIN of the LEF that is no port of the .subckt line" % name)
for name, rects in sorted(pins.items()):
    if name not in ports:
        continue
    why = None
    if not rects:
        why = "no Metal1 RECT"
    elif offm1.get(name, set()) - allowed.get(name, set()):
        why = "its PORT holds %s: pins are on Metal1, and no other layer is allowed for it" % ", ".join("LAYER " + l for l in sorted(offm1[name] - allowed.get(name, set())))
    for r in rects:
        b = db.Box(int(round(r[0] / dbu)), int(round(r[1] / dbu)), int(round(r[2] / dbu)), int(round(r[3] / dbu)))
        rr = db.Region(b)
        if not (rr - m1).is_empty():
            why = "RECT %g %g %g %g is not inside Metal1" % r
            break
        shape = m1.interacting(rr)
        named = [l for l in labels if l[0] == name and shape.interacting(db.Region(db.Box(l[1], l[1]).enlarged(1))).count() > 0]
        if not named:
            why = "the Metal1 under RECT %g %g %g %g carries no label %s" % (r + (name,))
            break
    if why:
        ok = False
        print("pin %s FAIL: %s" % (name, why))
    else:
        print("pin %s ok (%d rects)" % (name, len(rects)))
# Via1 RECTs anywhere in the MACRO
vrects = []
layer = None
for line in macro.splitlines():
    t = line.split()
    if not t:
        continue
    if t[0] == "LAYER":
        layer = t[1]
    elif t[0] == "RECT" and layer == "Via1":
        try:
            x1, y1, x2, y2 = [float(v) for v in t[1:5]]
        except ValueError:
            print("lef_pins: FAIL: unreadable Via1 RECT line: %s" % line.strip()); sys.exit(1)
        vrects.append(db.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu))))
lv = ly.find_layer(19, 0)
cuts = [] if lv is None else list(db.Region(top.begin_shapes_rec(lv)).merged().each())
lefv = db.Region()
for b in vrects:
    lefv.insert(b)
why = None
for c in cuts:
    if not (db.Region(c) - lefv).is_empty():
        bb = c.bbox()
        why = "the GDS Via1 square %g %g %g %g lies in no Via1 RECT of the LEF" % (bb.left * dbu, bb.bottom * dbu, bb.right * dbu, bb.top * dbu)
        break
if why is None:
    gv = db.Region()
    for c in cuts:
        gv.insert(c)
    for b in vrects:
        if gv.interacting(db.Region(b)).is_empty():
            why = "the Via1 RECT %g %g %g %g of the LEF holds no GDS Via1 square" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            break
if why:
    ok = False
    print("cuts Via1 FAIL: %s" % why)
else:
    print("cuts Via1 ok (%d squares, %d rects)" % (len(cuts), len(vrects)))
print("lef_pins: %s" % ("PASS" if ok else "FAIL"))
sys.exit(0 if ok else 1)
