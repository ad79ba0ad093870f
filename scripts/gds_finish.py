# ----------------------------------------------------------------------------
# gds_finish.py   pSD band, VSS strip and nBuLay clean-up of a slice GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

PSD = (14, 0)
NBULAY = (32, 0)
BAND_Y = (1.76, 3.60)
STRIP_Y = (-0.18, 0.18)
OVERHANG = 0.07


def finish(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    boundary = layout.layer(189, 4)
    box = top.bbox_per_layer(boundary)
    if box.empty():
        raise SystemExit(f"gds_finish: {source} has no prBoundary")
    width = box.width() * layout.dbu

    # Magic grows nBuLay over any NWell holding an ntap; the kit's cells
    # carry none, and beside them it breaks NBL.b and NBL.e.
    nbulay = layout.find_layer(*NBULAY)
    if nbulay is not None:
        top.shapes(nbulay).clear()

    # Every kit cell carries a pSD strip along VSS. A kit fill_1 between two
    # slices would leave its own strip alone and under pSD.k, so each slice
    # draws the same strip to merge with it.
    psd = layout.layer(*PSD)
    region = db.Region(top.shapes(psd))
    for low, high in (BAND_Y, STRIP_Y):
        box = db.DBox(-OVERHANG, low, width + OVERHANG, high)
        region += db.Region(box.to_itype(layout.dbu))
    top.shapes(psd).clear()
    top.shapes(psd).insert(region.merged())
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_finish.py RAW.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
