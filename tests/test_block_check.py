# ----------------------------------------------------------------------------
# test_block_check.py   Instance counts and log warnings of a block
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "block_check.py")
CASES  = os.path.join(ROOT, "tests", "cases", "block_check")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(*args):
    paths = [os.path.join(CASES, arg) if arg.endswith((".txt", ".v")) else arg
             for arg in args]
    return subprocess.run([PYTHON, SCRIPT, *paths], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

class CellsTest(unittest.TestCase):

    def test_exact_counts_pass(self):
        result = run("cells", "exact.txt", "netlist.v")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("vusa_fa_mirror_1: 2 instances, expected 2", result.stdout)
        self.assertIn("vusa_tap_1: 2 instances, expected >= 2", result.stdout)

    # A kit cell whose instance name starts with vusa_ is not counted
    def test_kit_cell_not_counted(self):
        result = run("cells", "exact.txt", "netlist.v")
        self.assertNotIn("sg13g2", result.stdout)

    def test_one_more_expected_fails(self):
        result = run("cells", "one_more.txt", "netlist.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("vusa_fa_mirror_1: 2 instances, expected 3, FAIL", result.stdout)

    def test_one_fewer_expected_fails(self):
        result = run("cells", "one_fewer.txt", "netlist.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("expected 1, FAIL", result.stdout)

    def test_least_count_just_past_fails(self):
        result = run("cells", "taps_short.txt", "netlist.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("vusa_tap_1: 2 instances, expected >= 3, FAIL", result.stdout)

    def test_cell_left_out_of_list_fails(self):
        result = run("cells", "latch_left_out.txt", "netlist.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("vusa_latch_c2mos_1: 1 instances, expected 0, FAIL", result.stdout)

    def test_garbled_count_fails(self):
        result = run("cells", "garbled.txt", "netlist.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("unreadable count", result.stderr)

    def test_doubled_cell_fails(self):
        self.assertEqual(run("cells", "twice.txt", "netlist.v").returncode, 1)

    def test_empty_list_fails(self):
        self.assertEqual(run("cells", "empty.txt", "netlist.v").returncode, 1)

    def test_two_modules_fail(self):
        result = run("cells", "exact.txt", "two_modules.v")
        self.assertEqual(result.returncode, 1)
        self.assertIn("2 modules", result.stderr)

    def test_missing_netlist_fails(self):
        self.assertEqual(run("cells", "exact.txt", "none.v").returncode, 1)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

class LogsTest(unittest.TestCase):

    def test_clean_log_passes(self):
        result = run("logs", "clean_log.txt")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("1 logs, 0 LEF or database warnings", result.stdout)

    def test_parser_warning_fails(self):
        result = run("logs", "lefpars_log.txt")
        self.assertEqual(result.returncode, 1)
        self.assertIn("LEFPARS-2008", result.stdout)

    def test_warning_in_second_log_fails(self):
        self.assertEqual(run("logs", "clean_log.txt", "lefpars_log.txt").returncode, 1)
        self.assertEqual(run("logs", "lefpars_log.txt", "clean_log.txt").returncode, 1)

    def test_missing_log_fails(self):
        self.assertEqual(run("logs", "clean_log.txt", "none_log.txt").returncode, 1)

    def test_no_arguments_fail(self):
        self.assertEqual(run("logs").returncode, 2)


if __name__ == "__main__":
    unittest.main()
