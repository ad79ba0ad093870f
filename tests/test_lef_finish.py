# ----------------------------------------------------------------------------
# test_lef_finish.py   Via1 owners and cover check of slice LEFs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "lef_finish.py")
CASES  = os.path.join(ROOT, "tests", "cases", "lef")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

VIA1   = (19, 0)

# Cuts in um as (left, bottom); every cut is 0.19 um square
IN_PIN_A  = (0.505, 1.105)
IN_OBS    = (1.305, 2.905)
OUTSIDE   = (2.105, 2.905)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def build(path, cuts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case_cell")
    layer = layout.layer(*VIA1)
    for left, bottom in cuts:
        top.shapes(layer).insert(db.DBox(left, bottom, left + 0.19, bottom + 0.19))
    layout.write(path)


def run(*args):
    return subprocess.run([PYTHON, SCRIPT, *args], capture_output=True, text=True)


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def finish(self, lef, cuts):
        build(self.path("cell.gds"), cuts)
        result = run("finish", os.path.join(CASES, lef), self.path("cell.gds"),
                     self.path("cell.lef"), "# cell.lef: test header")
        text = ""
        if result.returncode == 0:
            with open(self.path("cell.lef")) as handle:
                text = handle.read()
        return result, text


# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

class FinishTest(Folder):

    def test_pin_cut_joins_its_port(self):
        result, text = self.finish("pins.lef", [IN_PIN_A])
        self.assertEqual(result.returncode, 0, result.stderr)
        port_a = text.split("PIN A")[1].split("END A")[0]
        self.assertIn("LAYER Via1 ;\n        RECT 0.505 1.105 0.695 1.295 ;", port_a)
        self.assertNotIn("OBS", text)

    def test_loose_cut_opens_an_obstruction(self):
        result, text = self.finish("pins.lef", [IN_OBS])
        self.assertEqual(result.returncode, 0, result.stderr)
        obs = text.split("  OBS\n")[1].split("END case_cell")[0]
        self.assertIn("RECT 1.305 2.905 1.495 3.095 ;", obs)
        self.assertTrue(text.rstrip().endswith("END case_cell\nEND LIBRARY"))

    def test_loose_cut_joins_an_existing_obstruction(self):
        result, text = self.finish("with_obs.lef", [IN_OBS, IN_PIN_A])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(text.count("OBS"), 1)
        obs = text.split("  OBS\n")[1]
        self.assertLess(obs.index("LAYER Metal1"), obs.index("LAYER Via1"))
        self.assertIn("RECT 1.305 2.905 1.495 3.095 ;", obs)

    # Y holds the cut in Metal1 only, so it is no pin's cut
    def test_cut_in_one_metal_is_an_obstruction(self):
        result, text = self.finish("pins.lef", [(2.105, 1.105)])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("Via1", text.split("PIN Y")[1].split("END Y")[0])
        self.assertIn("RECT 2.105 1.105 2.295 1.295 ;", text.split("  OBS\n")[1])

    def test_header_and_old_statement(self):
        result, text = self.finish("pins.lef", [])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(text.startswith("# cell.lef: test header\nVERSION 5.7 ;"))
        self.assertNotIn("NOWIREEXTENSIONATPIN", text)

    def test_cut_in_two_pins_fails(self):
        result, _ = self.finish("shared.lef", [IN_PIN_A])
        self.assertEqual(result.returncode, 1)
        self.assertIn("lies in pins PIN A, PIN Y", result.stderr)

    def test_garbled_rect_fails(self):
        result, _ = self.finish("garbled.lef", [IN_PIN_A])
        self.assertEqual(result.returncode, 1)
        self.assertIn("unreadable RECT", result.stderr)

    def test_no_macro_fails(self):
        result, _ = self.finish("no_macro.lef", [IN_PIN_A])
        self.assertEqual(result.returncode, 1)
        self.assertIn("0 MACRO entries", result.stderr)

    def test_missing_gds_fails(self):
        result = run("finish", os.path.join(CASES, "pins.lef"), self.path("none.gds"),
                     self.path("cell.lef"), "# header")
        self.assertEqual(result.returncode, 1)


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

class CheckTest(Folder):

    def check(self, lef_cuts, gds_cuts):
        self.finish("pins.lef", lef_cuts)
        build(self.path("layout.gds"), gds_cuts)
        return run("check", self.path("layout.gds"), self.path("cell.lef"))

    def test_every_cut_covered(self):
        result = self.check([IN_PIN_A, IN_OBS], [IN_PIN_A, IN_OBS])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("2 of 2 Via1 cuts covered", result.stdout)

    def test_cut_left_out_fails(self):
        result = self.check([IN_PIN_A], [IN_PIN_A, OUTSIDE])
        self.assertEqual(result.returncode, 1)
        self.assertIn("1 of 2 Via1 cuts covered", result.stdout)

    # The layout's cut 5 nm right of the LEF's rectangle
    def test_cut_just_past_its_rectangle_fails(self):
        result = self.check([IN_PIN_A], [(IN_PIN_A[0] + 0.005, IN_PIN_A[1])])
        self.assertEqual(result.returncode, 1)
        self.assertIn("not in the LEF", result.stdout)

    # Second pair of two fails, whichever comes first
    def test_any_failing_pair_fails(self):
        self.finish("pins.lef", [IN_PIN_A])
        build(self.path("good.gds"), [IN_PIN_A])
        build(self.path("bad.gds"), [IN_PIN_A, OUTSIDE])
        lef = self.path("cell.lef")
        for pairs in ((self.path("good.gds"), lef, self.path("bad.gds"), lef),
                      (self.path("bad.gds"), lef, self.path("good.gds"), lef)):
            self.assertEqual(run("check", *pairs).returncode, 1)

    def test_garbled_lef_fails(self):
        build(self.path("layout.gds"), [IN_PIN_A])
        result = run("check", self.path("layout.gds"), os.path.join(CASES, "garbled.lef"))
        self.assertEqual(result.returncode, 1)

    def test_missing_lef_fails(self):
        build(self.path("layout.gds"), [IN_PIN_A])
        result = run("check", self.path("layout.gds"), self.path("none.lef"))
        self.assertEqual(result.returncode, 1)

    def test_odd_arguments_fail(self):
        self.assertEqual(run("check", self.path("layout.gds")).returncode, 2)


if __name__ == "__main__":
    unittest.main()
