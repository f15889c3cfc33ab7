# pins_drawn.py: an ORFS final GDS with its pin shapes also on the drawing datatype (KLayout, batch):
#   klayout -b -r tests/orfs/pins_drawn.py -rd gds=IN -rd out=OUT
# ORFS writes a block's pins on the pin datatype (16) only; the kit's DRC deck reads the drawing
# datatype (20, li1 and met1-met5), so a pin there would be checked as no shape at all. Each pin shape
# of every cell is copied onto the drawing datatype of its layer; nothing else changes.
import klayout.db as db

ly = db.Layout()
ly.read(gds)
n = 0
for layer in (67, 68, 69, 70, 71, 72):
    pin = ly.find_layer(layer, 16)
    if pin is None:
        continue
    drawn = ly.layer(layer, 20)
    for cell in ly.each_cell():
        for s in cell.shapes(pin).each():
            cell.shapes(drawn).insert(s)
            n += 1
ly.write(out)
print("pins_drawn: %d pin shapes copied to the drawing datatype" % n)
