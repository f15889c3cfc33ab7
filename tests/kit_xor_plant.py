# kit_xor_plant.py: make the case that proves kit_xor can fire. A copy of one of our cells gets a kit
# cell's diffusion, poly and met1 planted into its lower half at one site offset (replacing ours there).
# Run: klayout -b -r tests/kit_xor_plant.py -rd src=OUR.gds -rd kit=KIT.gds -rd kitcell=NAME -rd out=OUT.gds
# The output cell is named after the output file. Build product only (under build/), never committed.
import os
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (68, 20)]
ly = db.Layout()
ly.read(src)                                   # noqa: F821
name = os.path.splitext(os.path.basename(src))[0]   # noqa: F821
top = ly.cell(name)
top.flatten(True)
k = db.Layout()
k.read(kit)                                    # noqa: F821
kc = k.cell(kitcell)                           # noqa: F821
kb = db.Region(kc.begin_shapes_rec(k.find_layer(81, 4))).bbox()
off = 460
win = db.Region(db.Box(off, 0, off + kb.width(), 2720))
for (l, d) in LAYERS:
    li = ly.layer(l, d)
    mine = db.Region(top.shapes(li)) - win
    theirs = (db.Region(kc.begin_shapes_rec(k.find_layer(l, d))) & db.Region(kb)).moved(off - kb.left, -kb.bottom)
    top.shapes(li).clear()
    top.shapes(li).insert(mine + theirs)
top.name = os.path.splitext(os.path.basename(out))[0]   # noqa: F821
ly.write(out)                                  # noqa: F821
