# views/flow_views.py: the library's layout in one GDS, the file a flow merges (KLayout, batch):
#   klayout -b -r views/flow_views.py -rd gds="CELL.gds ..." -rd out=build/lib/delab130.gds
# Each input is one cell's GDS as its checks wrote it (build/cells/<cell>/<cell>.gds): one top structure
# named as the file, drawn flat. The output holds exactly those structures, each once, at the kit's
# 0.001 um database unit; the test arrays beside them (<cell>__taps, __abut) are never read. Stops with
# one line when an input holds another structure or a second cell of the same name.
import os, sys
import klayout.db as db

lib = db.Layout()
lib.dbu = 0.001
names = []
for path in gds.split():
    cell = os.path.splitext(os.path.basename(path))[0]
    src = db.Layout()
    src.read(path)
    tops = [c.name for c in src.top_cells()]
    others = [c.name for c in src.each_cell() if c.name != cell]
    if tops != [cell] or others:
        sys.exit("flow_views: %s holds %s, not the one flat structure %s" % (path, " ".join(tops + others), cell))
    if cell in names:
        sys.exit("flow_views: two layouts of %s" % cell)
    if abs(src.dbu - lib.dbu) > 1e-12:
        sys.exit("flow_views: %s has a database unit of %g um, not %g" % (path, src.dbu, lib.dbu))
    target = lib.create_cell(cell)
    target.copy_tree(src.cell(cell))
    names.append(cell)
lib.write(out)
print("flow_views: %d cells in %s" % (len(names), out))
