# ----------------------------------------------------------------------------
# test_gds_finish.py   pSD band, VSS strip and nBuLay clean-up tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT     = os.path.join(ROOT, "scripts", "gds_finish.py")
DBU        = 0.001

PSD        = (14, 0)
NWELL      = (31, 0)
NBULAY     = (32, 0)
BOUNDARY   = (189, 4)

# Boxes in um as (left, bottom, right, top)
OUTLINE    = (0.00, 0.00, 1.44, 3.78)
WELL       = (-0.10, 1.50, 1.54, 3.90)
BURIED     = (-0.30, 1.20, 1.74, 4.20)
BAND       = (-0.07, 1.76, 1.51, 3.60)
STRIP      = (-0.07, -0.18, 1.51, 0.18)

# Sticks out over the top of the band, so the two merge into one polygon
IMPLANT    = (0.30, 3.50, 0.60, 3.70)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# One-cell GDS from {layer: [box]}
def build(path, shapes):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("vusa_test_1")
    for (layer, datatype), boxes in shapes.items():
        index = layout.layer(layer, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(path)


def region(box):
    return db.Region(db.DBox(*box).to_itype(DBU))


# Finished GDS read back, shapes of its top cell by layer
class Finished:

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()

    def layers(self):
        found = set()
        for index in self.layout.layer_indexes():
            if not self.top.shapes(index).is_empty():
                info = self.layout.get_info(index)
                found.add((info.layer, info.datatype))
        return found

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.shapes(index))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class GdsFinish(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="vusa-gds-")
        self.raw = os.path.join(self.folder.name, "raw.gds")
        self.out = os.path.join(self.folder.name, "out.gds")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args],
                              capture_output=True, text=True, timeout=60)

    def finish_slice(self):
        build(self.raw, {
            BOUNDARY: [OUTLINE],
            NWELL:    [WELL],
            NBULAY:   [BURIED],
            PSD:      [IMPLANT],
        })
        result = self.run_script(self.raw, self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        return Finished(self.out)

    # ------------------------------------------------------------------------
    # Finished slice
    # ------------------------------------------------------------------------

    def test_nbulay_removed(self):
        finished = self.finish_slice()
        self.assertNotIn(NBULAY, finished.layers())
        self.assertTrue(finished.region(NBULAY).is_empty())

    def test_psd_covers_band(self):
        finished = self.finish_slice()
        psd = finished.region(PSD)
        self.assertTrue((region(BAND) - psd).is_empty())

    def test_psd_covers_vss_strip(self):
        finished = self.finish_slice()
        psd = finished.region(PSD)
        self.assertTrue((region(STRIP) - psd).is_empty())

    def test_psd_keeps_small_box_merged(self):
        finished = self.finish_slice()
        psd = finished.region(PSD)
        expected = (region(BAND) + region(IMPLANT) + region(STRIP)).merged()
        self.assertTrue((region(IMPLANT) - psd).is_empty())
        self.assertTrue((psd ^ expected).is_empty())
        self.assertEqual(psd.count(), 2)

    # The strip stops 0.30 below the nMOS gates at y = 0.48 (pSD.j)
    def test_psd_strip_clear_of_nmos_band(self):
        finished = self.finish_slice()
        psd = finished.region(PSD)
        gates = region((0.00, 0.48, 1.44, 1.44))
        self.assertTrue(psd.separation_check(gates, int(round(0.30 / DBU))).is_empty())
        self.assertFalse(psd.separation_check(gates, int(round(0.305 / DBU))).is_empty())

    def test_other_layers_unchanged(self):
        finished = self.finish_slice()
        self.assertEqual(finished.layers(), {BOUNDARY, NWELL, PSD})
        for layer, box in ((BOUNDARY, OUTLINE), (NWELL, WELL)):
            with self.subTest(layer=layer):
                self.assertTrue((finished.region(layer) ^ region(box)).is_empty())
                self.assertEqual(finished.region(layer).count(), 1)

    def test_top_cell_name_kept(self):
        finished = self.finish_slice()
        self.assertEqual(finished.top.name, "vusa_test_1")

    # ------------------------------------------------------------------------
    # Refused runs
    # ------------------------------------------------------------------------

    def test_no_boundary_fails(self):
        build(self.raw, {NWELL: [WELL], PSD: [IMPLANT]})
        result = self.run_script(self.raw, self.out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no prBoundary", result.stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_missing_input_fails(self):
        result = self.run_script(os.path.join(self.folder.name, "missing.gds"), self.out)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(self.out))

    def test_wrong_argument_count_fails(self):
        build(self.raw, {BOUNDARY: [OUTLINE]})
        for args in ((), (self.raw,), (self.raw, self.out, self.out)):
            with self.subTest(count=len(args)):
                result = self.run_script(*args)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("usage", result.stderr)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
