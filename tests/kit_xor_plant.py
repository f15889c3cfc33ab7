# kit_xor_plant.py: make the cases that prove kit_xor can fire. A copy of one of our cells gets a kit
# cell's diffusion, poly and met1 planted into one half at one site offset (replacing ours there).
# Run: klayout -b -r tests/kit_xor_plant.py -rd src=OUR.gds -rd kit=KIT.gds -rd kitcell=NAME -rd out=OUT.gds
#      [-rd half=lower|upper] [-rd move=L/D:DX:DY]
#   half   lower (default): as the kit draws it, in [0, 2.72]; upper: mirrored about y = 2.72 into
#          [2.72, 5.44], the orientation of a flipped hd row (kit_xor unflips our upper half the same way)
#   move   one shape of the kit cell on layer L/D (its first merged polygon) moved by DX, DY um before
#          planting: a copy that is no longer equal (the XOR has no tolerance)
# The output cell is named after the output file. Build product only (under build/), never committed.
import os
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (68, 20)]
SITE = 460
ROW = 2720
half = globals().get("half", "lower")          # noqa: F821 (set by -rd)
move = globals().get("move", "")
ly = db.Layout()
ly.read(src)                                   # noqa: F821
name = os.path.splitext(os.path.basename(src))[0]   # noqa: F821
top = ly.cell(name)
top.flatten(True)
k = db.Layout()
k.read(kit)                                    # noqa: F821
kc = k.cell(kitcell)                           # noqa: F821
kb = db.Region(kc.begin_shapes_rec(k.find_layer(81, 4))).bbox()
off = SITE
y0 = 0 if half == "lower" else ROW
win = db.Region(db.Box(off, y0, off + kb.width(), y0 + ROW))
# kit coordinates (origin at its boundary's lower left) -> ours: shift to the site offset; for the upper
# half also mirror about the x axis and lift by two rows
place = db.ICplxTrans(1.0, 0, half == "upper", off - kb.left, (2 * ROW + kb.bottom) if half == "upper" else -kb.bottom)
for (l, d) in LAYERS:
    li = ly.layer(l, d)
    mine = db.Region(top.shapes(li)) - win
    theirs = (db.Region(kc.begin_shapes_rec(k.find_layer(l, d))) & db.Region(kb)).merged()
    if move and move.split(":")[0] == "%d/%d" % (l, d):
        dx, dy = (int(round(float(v) / k.dbu)) for v in move.split(":")[1:3])
        polys = list(theirs.each())
        theirs = db.Region(polys[1:]) + db.Region(polys[0]).moved(dx, dy)
        print("kit_xor_plant: moved %s polygon %s by (%d, %d) nm" % (move.split(":")[0], polys[0].bbox(), dx, dy))
    top.shapes(li).clear()
    top.shapes(li).insert(mine + theirs.transformed(place))
top.name = os.path.splitext(os.path.basename(out))[0]   # noqa: F821
ly.write(out)                                  # noqa: F821
