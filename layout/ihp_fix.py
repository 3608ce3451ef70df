"""Add to Magic's GDS of the power stage the layers that the kit's KLayout decks need and that
Magic does not write (signoff help drawn, IHP traps):

- EXTBlock (111/0) over each rppd: its poly (body marker 128/0 and the end heads) grown 0.18 um,
  as the cifout rule of the kit's Magic tech would draw it.
- The isolbox recognition of the kit's LVS deck over each isolated p-well that
  sg13g2::hvdeep_nwell_draw drew: Recog.diode (99/31) on its NWell ring and the text 'isolbox'
  (TEXT 63/0), as the kit's isolbox PCell draws them.

Usage: python layout/ihp_fix.py IN.gds OUT.gds
"""
import sys

import klayout.db as db


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    um = lambda value: int(round(value / layout.dbu))

    def region(number, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    poly, body = region(5, 0), region(128, 0)
    resistors = (poly.interacting(body) + body).merged()
    extblock = db.Region([db.Polygon(piece.bbox()) for piece in resistors.each()]).sized(um(0.18))
    top.shapes(layout.layer(111, 0)).insert(extblock.merged())

    buried, nwell = region(32, 0), region(31, 0)
    for box in buried.each():
        ring = nwell.interacting(db.Region(box)).merged()
        top.shapes(layout.layer(99, 31)).insert(ring)
        corner = box.bbox()
        top.shapes(layout.layer(63, 0)).insert(db.Text("isolbox", corner.left + um(1.0), corner.bottom - um(0.5)))

    layout.write(target)
    print(f"{target}: EXTBlock over {resistors.count()} resistors, {buried.count()} isolboxes marked")


if __name__ == "__main__":
    main(*sys.argv[1:3])
