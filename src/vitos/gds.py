"""GDS written by the cells, read back with KLayout."""

import klayout.db as db

DIFF, TAP, POLY, CAPM, MET5, NWELL = (65, 20), (65, 44), (66, 20), (89, 44), (72, 20), (64, 20)

HEADER = b"\x00\x06\x00\x02"


def read(path):
    with open(path, "rb") as stream:
        if stream.read(4) != HEADER:
            raise ValueError("not a GDS file")
    layout = db.Layout()
    layout.read(str(path))
    if layout.cells() == 0:
        raise ValueError("no cells in it")
    return layout


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
