# merge.py: the block's GDS from the routed DEF (KLayout batch: klayout -b -r merge.py -rd ...).
#   -rd defin=<routed DEF>  -rd lefs="<tech LEF> <hd LEF> <our LEF>"  -rd map=<kit layer map>
#   -rd gds="<kit hd GDS> <our cells' GDS ...>"  -rd out=<merged GDS>  -rd top=<top cell>
# The DEF's routing, vias, pins and labels come through the kit's LEF/DEF layer map; every placed
# macro is replaced by its cell from the GDS files (FOREIGN), never by LEF geometry: a macro with no
# GDS cell is an error. Prints one line: cells placed from GDS, and exits 1 on any missing cell.
import pya, sys

ly_cells = []
for g in gds.split():
    l = pya.Layout()
    l.read(g)
    ly_cells.append(l)

opt = pya.LoadLayoutOptions()
cfg = opt.lefdef_config
cfg.map_file = map
cfg.lef_files = lefs.split()
cfg.read_lef_with_def = False
cfg.macro_resolution_mode = 2          # macros as empty placeholders, filled from the GDS below
cfg.produce_cell_outlines = False
cfg.produce_placement_blockages = False
cfg.produce_regions = False
cfg.produce_blockages = False
cfg.produce_obstructions = False
cfg.dbu = 0.001
opt.lefdef_config = cfg

ly = pya.Layout()
ly.read(defin, opt)
topc = ly.cell(top)
if topc is None:
    print("merge: no top cell %s in the DEF" % top); sys.exit(1)

# index the GDS cells by name (first file wins: the kit, then ours)
src = {}
for l in ly_cells:
    for c in l.each_cell():
        src.setdefault(c.name, (l, c))

# the LEF macros (the DEF's other child cells are its vias)
import re
macros = set()
for f in lefs.split():
    macros.update(re.findall(r"^MACRO\s+(\S+)", open(f).read(), re.M))

missing = []
placed = 0
for ci in topc.each_child_cell():
    c = ly.cell(ci)
    name = c.name
    if name not in macros:
        continue
    if name not in src:
        missing.append(name)
        continue
    l, sc = src[name]
    c.clear()
    c.copy_tree(sc)      # the GDS cell's shapes (and any subcells) into the placeholder
    placed += 1

if missing:
    print("merge: no GDS cell for %s" % " ".join(sorted(set(missing))))
    sys.exit(1)
ly.cleanup()
ly.write(out)
print("merge: %d cells from GDS into %s" % (placed, out))
