"""Add EXTBlock (111/0) over the rppd resistors of a GDS written by Magic.

Magic's GDS output leaves EXTBlock out on IHP SG13G2, and without it the
kit's LVS deck finds no resistor. The block covers each resistor's poly
grown by 0.18 um, as Magic's own output rule intends, and is drawn in the
top cell so that blocks closer than their 0.31 um space merge.
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(5, 0)
    block = layout.layer(111, 0)
    top = layout.top_cell()
    grow = int(round(0.18 / layout.dbu))
    close = int(round(0.16 / layout.dbu))
    region = db.Region()
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        box = db.Region(cell.shapes(poly)).bbox()
        iterator = top.begin_instances_rec()
        while not iterator.at_end():
            if iterator.inst_cell().cell_index() == cell.cell_index():
                region.insert(box.transformed(iterator.trans() * iterator.inst_trans()))
            iterator.next()
    region = region.sized(grow).sized(close).sized(-close)
    top.shapes(block).insert(region)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
