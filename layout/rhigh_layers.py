"""Add the rhigh implant layers that Magic leaves out of its GDS."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 180  # nm of pSD beyond the resistor poly, as the kit's PCell draws it


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    index = {name: layout.layer(*name) for name in (GATPOLY, POLYRES, NSD, EXTBLOCK)}

    # find each rhigh: the resistor body and the poly heads that touch it
    # (the block has no other poly resistor, so every PolyRes shape is one)
    body = db.Region(top.begin_shapes_rec(index[POLYRES]))
    poly = db.Region(top.begin_shapes_rec(index[GATPOLY]))
    resistor = (body + poly.interacting(body)).merged()
    marked = resistor.sized(ENCLOSURE)
    print(f"rhigh_layers: {body.count()} resistor bodies marked with nSD and EXTBlock")

    # copy the marker to nSD and EXTBlock
    for name in (NSD, EXTBLOCK):
        top.shapes(index[name]).insert(marked)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
