# render.py: the layout picture of each cell's datasheet (KLayout, batch, off-screen).
#   klayout -zz -r docs/render.py -rd gds="A.gds B.gds ..." -rd outdir=DIR    (writes DIR/<cell>.png)
# Drawn in the kit's own colours and fills ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp),
# on the kit's black background, at a fixed scale (PX pixels a um) so cells compare by size. Over it,
# on a marker layer of our own (1000/0, not a kit layer; added to the layout in memory only):
#   - each pin's name at its label (li1 labels: the signal pins; met1 labels: VPWR, VGND), white on a
#     black box so it reads over any fill
#   - the cell boundary (prBoundary) as a white outline
#   - the two rows: a bracket right of the cell with ticks at y = 0, 2.72 (the shared VPWR rail that
#     splits the double-height cell) and 5.44, and ROW 1 (lower) / ROW 2 (upper, mirrored) beside it
#   - a legend of the layers drawn that the cell holds, each swatch painted on the kit layer itself
# One process renders every cell: KLayout's start-up (about 3 s) is most of a single picture's time.
import os
import klayout.db as db
import klayout.lay as lay

PX = 70                    # pixels a um: the widest cell (8.74 um) fits a page at about 700 px
ROW_SPLIT = 2.72           # um: the middle VPWR rail, the boundary between the two rows
MARGIN = (0.3, 0.3, 1.3)   # um: left, top, right (the row bracket); below: the legend's lines
TEXT_H = 0.2               # um: the height of a pin name (14 px)
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# the kit layers drawn (layer/datatype), the legend's entries among them; implants, markers (areaid,
# prBoundary) and label layers stay hidden: they cover the shapes a designer reads
DRAWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "67/16", "68/20", "68/44",
         "68/16", "69/20"]
LEGEND = [("64/20", "NWELL"), ("65/20", "DIFF"), ("65/44", "TAP"), ("66/20", "POLY"), ("66/44", "LICON"),
          ("67/20", "LI1"), ("67/44", "MCON"), ("68/20", "MET1"), ("68/44", "VIA"), ("69/20", "MET2"),
          ("67/16", "LI1 PIN"), ("68/16", "MET1 PIN")]
LEG_COLS, LEG_DX = 4, 1.6          # the legend: entries a line, um from one entry to the next
MARK, BACK = (1000, 0), (1000, 1)   # our marker layers: white marks, black boxes behind the names

gen = db.TextGenerator.default_generator()


def put_text(ly, cell, s, x, y, h=TEXT_H, left=False):
    """text s in polygons (KLayout's own font), centred at (x, y) um (or starting at x), on a black box"""
    r = gen.text(s, ly.dbu, h / gen.dheight())
    b = r.bbox()
    dx = int(round(x / ly.dbu)) - (b.left if left else b.center().x)
    r.move(dx, int(round(y / ly.dbu)) - b.center().y)
    cell.shapes(ly.layer(*BACK)).insert(r.bbox().enlarged(int(round(0.03 / ly.dbu))))
    cell.shapes(ly.layer(*MARK)).insert(r)


def box(cell, ly, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def marks(ly, top):
    """pin names, boundary, rows and legend, added to the layout in memory; returns the view box"""
    bi = ly.find_layer(235, 4)
    bb = db.DBox() if bi is None else top.dbbox_per_layer(bi)
    if bb.empty():
        raise RuntimeError(top.name + ": no prBoundary (235/4)")
    for (l, d) in [(67, 5), (68, 5)]:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for it in top.begin_shapes_rec(li):
            s = it.shape()
            if s.is_text():
                p = it.dtrans() * s.dtext.trans.disp
                put_text(ly, top, s.text_string, p.x, p.y)
    t = 0.02                                   # um: the marks' line width (1.4 px)
    for (x0, y0, x1, y1) in [(bb.left, bb.bottom, bb.right, bb.bottom), (bb.left, bb.top, bb.right, bb.top),
                             (bb.left, bb.bottom, bb.left, bb.top), (bb.right, bb.bottom, bb.right, bb.top)]:
        box(top, ly, MARK, x0 - t / 2, y0 - t / 2, x1 + t / 2, y1 + t / 2)
    xb = bb.right + 0.25                       # the row bracket
    box(top, ly, MARK, xb - t / 2, bb.bottom, xb + t / 2, bb.top)
    for y in (bb.bottom, ROW_SPLIT, bb.top):
        box(top, ly, MARK, xb - 0.12, y - t / 2, xb + t / 2, y + t / 2)
    put_text(ly, top, "ROW 1", xb + 0.1, (bb.bottom + ROW_SPLIT) / 2, left=True)
    put_text(ly, top, "ROW 2", xb + 0.1, (ROW_SPLIT + bb.top) / 2, left=True)
    # the legend below the cell: the layers it holds (read before the swatches add them)
    held = [(src, name) for (src, name) in LEGEND
            if ly.find_layer(*(int(v) for v in src.split("/"))) is not None
            and not top.dbbox_per_layer(ly.find_layer(*(int(v) for v in src.split("/")))).empty()]
    x0, y0 = bb.left, bb.bottom - 0.6
    for i, (src, name) in enumerate(held):
        x, y = x0 + (i % LEG_COLS) * LEG_DX, y0 - (i // LEG_COLS) * 0.45
        l, d = (int(v) for v in src.split("/"))
        box(top, ly, (l, d), x, y - 0.15, x + 0.3, y + 0.15)
        put_text(ly, top, name, x + 0.4, y, h=0.16, left=True)
    lines = (len(held) + LEG_COLS - 1) // LEG_COLS
    right = max(bb.right + MARGIN[2], x0 + LEG_COLS * LEG_DX)
    return db.DBox(bb.left - MARGIN[0], bb.bottom - 0.6 - 0.45 * (lines - 1) - 0.4, right, bb.top + MARGIN[1])


def render(gds, out):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")   # the GDS's own labels: ours are drawn instead
    ci = view.load_layout(gds, True)
    ly = view.cellview(ci).layout()
    top = ly.top_cell()
    vb = marks(ly, top)
    view.max_hier()
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        n = it.current()
        if n.source.split("@")[0] not in DRAWN:
            n.visible = False
        it.next()
    for (l, d), col in [(BACK, 0x000000), (MARK, 0xffffff)]:   # the later one is drawn on top
        p = lay.LayerPropertiesNode()
        p.source = "%d/%d@1" % (l, d)
        p.fill_color = p.frame_color = col
        p.dither_pattern = 0                   # solid
        view.insert_layer(view.end_layers(), p)
    view.zoom_box(vb)
    view.save_image(out, int(round(vb.width() * PX)), int(round(vb.height() * PX)))


for g in gds.split():                          # noqa: F821 (-rd gds=...)
    render(g, os.path.join(outdir, os.path.basename(g)[:-4] + ".png"))   # noqa: F821
