# ----------------------------------------------------------------------------
# gds_finish.py   pSD band and nBuLay clean-up of a slice GDS
# ----------------------------------------------------------------------------

import sys

import klayout.db as db

PSD = (14, 0)
NBULAY = (32, 0)
BAND_Y = (1.76, 3.60)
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

    psd = layout.layer(*PSD)
    band = db.DBox(-OVERHANG, BAND_Y[0], width + OVERHANG, BAND_Y[1])
    region = db.Region(top.shapes(psd)) + db.Region(band.to_itype(layout.dbu))
    top.shapes(psd).clear()
    top.shapes(psd).insert(region.merged())
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: gds_finish.py RAW.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
