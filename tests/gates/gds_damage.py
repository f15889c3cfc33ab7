# gds_damage.py: one small damage to a cell's written GDS, for the lvs_gds gate (tests/gates/lvs_gds).
# Run: klayout -b -r tests/gates/gds_damage.py -rd src=IN.gds -rd out=OUT.gds -rd edit="EDIT"
#   hvtp X Y    hvtp (78/44) removed over the pfet gate (poly 66/20 & diff 65/20 & nwell 64/20) at
#               X Y um: that device is a plain pfet on the masks
#   licon X Y   the licon (66/44) at X Y um removed
#   swap A B    the texts A and B exchanged on every layer (two labels swapped)
# Then the damage is checked against IN: OUT differs from IN on the edited layer only (hvtp: by the
# gate's area; licon: by one contact; swap: texts only, every shape the same). Exit 2 when the edit
# finds nothing to change or the check fails: the case cannot run.
import sys
try:
    import pya as db
except ImportError:
    import klayout.db as db


def layer(ly, l, d):
    return ly.layer(l, d)


def region(ly, top, l, d):
    return db.Region(top.begin_shapes_rec(layer(ly, l, d)))


def at(ly, x, y):
    return db.Point(round(x / ly.dbu), round(y / ly.dbu))


def stop(msg):
    print("case broken: " + msg)
    sys.exit(2)


def hvtp(ly, top, x, y):
    gates = (region(ly, top, 66, 20) & region(ly, top, 65, 20) & region(ly, top, 64, 20)).merged()
    p = at(ly, x, y)
    gate = [g for g in gates.each() if g.inside(p)]
    if len(gate) != 1:
        stop("no pfet gate at %g %g" % (x, y))
    g = db.Region(gate[0])
    h = region(ly, top, 78, 44)
    if (h & g).area() != g.area():
        stop("the gate at %g %g is not under hvtp" % (x, y))
    keep = [q for q in (h - g).each()]      # taken before the layer is cleared
    top.shapes(layer(ly, 78, 44)).clear()
    for q in keep:
        top.shapes(layer(ly, 78, 44)).insert(q)
    return {(78, 44): g.area()}


def licon(ly, top, x, y):
    li = layer(ly, 66, 44)
    p = at(ly, x, y)
    hit = [s for s in top.shapes(li).each() if s.polygon.inside(p)]
    if len(hit) != 1:
        stop("no single licon at %g %g" % (x, y))
    a = hit[0].polygon.area()
    top.shapes(li).erase(hit[0])
    return {(66, 44): a}


def swap(ly, top, a, b):
    sw = {a: b, b: a}
    seen = set()
    for li in ly.layer_indexes():
        for s in top.shapes(li).each():
            if s.is_text() and s.text_string in sw:
                seen.add(s.text_string)
                t = s.text
                t.string = sw[t.string]
                s.text = t
    if seen != {a, b}:
        stop("labels %s and %s not both in the GDS" % (a, b))
    return {}


def texts(ly, top, li):
    return sorted((s.text_string, s.text.x, s.text.y) for s in top.shapes(li).each() if s.is_text())


def check(src, dst, changed, swapped):
    """dst = src but for the edit: each layer's shapes the same except the changed layers, which lost
    exactly the expected area; texts the same except a swap's."""
    a, b = db.Layout(), db.Layout()
    a.read(src)
    b.read(dst)
    ta, tb = a.top_cell(), b.top_cell()
    infos = {(i.layer, i.datatype) for li in (a, b) for i in (li.get_info(k) for k in li.layer_indexes())}
    for l, d in sorted(infos):
        ra, rb = region(a, ta, l, d), region(b, tb, l, d)
        lost = (ra - rb).area()
        if (rb - ra).area() or lost != changed.get((l, d), 0):
            stop("layer %d/%d changed by %d dbu^2 (expected %d)" % (l, d, lost, changed.get((l, d), 0)))
        xa, xb = texts(a, ta, a.layer(l, d)), texts(b, tb, b.layer(l, d))
        if not swapped and xa != xb:
            stop("texts of %d/%d changed" % (l, d))
        if swapped and sorted((p[1], p[2]) for p in xa) != sorted((p[1], p[2]) for p in xb):
            stop("text positions of %d/%d changed" % (l, d))


def main(src, dst, args):
    op = args[0]
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    if op == "hvtp" and len(args) == 3:
        changed = hvtp(ly, top, float(args[1]), float(args[2]))
    elif op == "licon" and len(args) == 3:
        changed = licon(ly, top, float(args[1]), float(args[2]))
    elif op == "swap" and len(args) == 3:
        changed = swap(ly, top, args[1], args[2])
    else:
        stop("unknown edit '%s'" % " ".join(args))
    ly.write(dst)
    check(src, dst, changed, op == "swap")
    print("damaged: %s" % " ".join(args))


main(src, out, edit.split())  # noqa: F821 (the -rd variables)
