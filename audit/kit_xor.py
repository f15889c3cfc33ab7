# kit_xor.py: no cell of ours may equal a kit cell. KLayout XOR of diffusion (65/20), poly (66/20) and
# met1 (68/20) between every sky130_fd_sc_hd cell and each half of each of our cells (the upper half
# unflipped back into the kit's orientation), at every site offset where the kit cell fits, and with the
# whole cell where the sizes match. Reports every equal pair; exit status 1 if there is one.
#
#   klayout -b -r audit/kit_xor.py -rd gds="a.gds b.gds ..." -rd kit=$PDK_ROOT/.../sky130_fd_sc_hd.gds
#           [-rd report=FILE]
# Each of our GDS files holds one cell of the same name as the file (build/cells/<cell>/<cell>.gds).
import os
import sys
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (68, 20)]   # diff, poly, met1 (kit layer numbers)
SITE = 460                                # nm (dbu 1 nm)
ROW = 2720


def layer_regions(layout, cell):
    regs = []
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        regs.append(r.merged())
    return regs


def clip(regs, box):
    return [(r & db.Region(box)) for r in regs]


def moved(regs, dx, dy, flip=False):
    t = db.ICplxTrans(1.0, 0, flip, dx, dy)   # flip: mirror about the x axis, then shift
    return [r.transformed(t) for r in regs]


def equal(a, b):
    return all((x ^ y).is_empty() for x, y in zip(a, b))


def main():
    ours = [p for p in gds.split() if p]           # noqa: F821 (set by -rd)
    kitlib = db.Layout()
    kitlib.read(kit)                                # noqa: F821
    dbu = kitlib.dbu
    kits = []
    for c in kitlib.each_cell():
        if not c.name.startswith("sky130_fd_sc_hd__"):
            continue
        bb = c.bbox()
        # the kit's cell boundary (areaid.standardc 81/4) gives its size; skip cells without one
        li = kitlib.find_layer(81, 4)
        if li is None:
            continue
        b = db.Region(c.begin_shapes_rec(li)).bbox()
        if b.empty():
            continue
        regs = clip(layer_regions(kitlib, c), b)
        # fill and tap cells have no transistor (no diff 65/20 or no poly): their diff/poly/met1 are the
        # rails alone, which every cell of every library shares; they cannot be "copied"
        if regs[0].is_empty() or regs[1].is_empty():
            continue
        kits.append((c.name, b.width(), b.height(), moved(regs, -b.left, -b.bottom)))
    found = []
    ncmp = 0
    for path in ours:
        ly = db.Layout()
        ly.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        top = ly.cell(name)
        if top is None:
            print("kit_xor: no cell %s in %s" % (name, path))
            sys.exit(2)
        w = top.bbox().width()
        li = ly.find_layer(235, 4)
        if li is not None and not db.Region(top.begin_shapes_rec(li)).is_empty():
            w = db.Region(top.begin_shapes_rec(li)).bbox().width()
        regs = layer_regions(ly, top)
        h = 2 * ROW
        lower = clip(regs, db.Box(0, 0, w, ROW))
        # upper half: mirror about y = 2.72 so it sits in [0, 2.72] as a kit cell would
        upper = moved(clip(regs, db.Box(0, ROW, w, h)), 0, h, flip=True)
        halves = [("lower", lower), ("upper", upper)]
        for (kname, kw, kh, kregs) in kits:
            if kh == h and kw == w:
                ncmp += 1
                if equal(clip(regs, db.Box(0, 0, w, h)), kregs):
                    found.append("%s whole = %s" % (name, kname))
            if kh != ROW or kw > w:
                continue
            for off in range(0, w - kw + 1, SITE):
                win = db.Box(off, 0, off + kw, ROW)
                for (hn, hr) in halves:
                    ncmp += 1
                    part = moved(clip(hr, win), -off, 0)
                    if equal(part, kregs):
                        found.append("%s %s half at x=%.2f = %s" % (name, hn, off * dbu, kname))
    lines = ["kit_xor: %d of our cells, %d kit cells, %d comparisons (diff, poly, met1)"
             % (len(ours), len(kits), ncmp)]
    lines += ["  EQUAL: " + f for f in found]
    lines.append("kit_xor: %s" % ("FAIL, %d equal" % len(found) if found else "PASS, no cell equals a kit cell"))
    text = "\n".join(lines)
    print(text)
    if "report" in globals() and report:            # noqa: F821
        with open(report, "w") as fh:
            fh.write(text + "\n")
    sys.exit(1 if found else 0)


main()
