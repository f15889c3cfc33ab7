# render.py: a PNG of a cell's layout for its datasheet (KLayout, batch).
#   klayout -zz -r docs/render.py -rd gds=CELL.gds -rd out=CELL.png
# Layers drawn: nwell, diff, poly, li1, met1, met2 and the contacts, in the kit's layer numbers.
import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, name, fill colour)
    (64, 20, "nwell", 0xd0d0ff), (65, 20, "diff", 0x40c040), (66, 20, "poly", 0xe03030),
    (66, 44, "licon", 0x202020), (67, 20, "li1", 0x8080ff), (67, 44, "mcon", 0x000000),
    (68, 20, "met1", 0x40a0ff), (69, 20, "met2", 0xff80ff),
]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
idx = view.load_layout(gds, True)              # noqa: F821
view.max_hier()
view.clear_layers()
for (l, d, name, col) in LAYERS:
    p = lay.LayerPropertiesNode()
    p.source = "%d/%d@1" % (l, d)
    p.name = name
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = 5 if name in ("nwell",) else 1
    p.transparent = True
    view.insert_layer(view.end_layers(), p)
view.zoom_fit()
view.save_image(out, 600, 720)                 # noqa: F821
