# ----------------------------------------------------------------------------
# test_budget.py   Stage figures, shares and pending rows
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "budget.py")
CASES  = os.path.join(ROOT, "tests", "cases", "budget")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(table, pending, root=CASES):
    paths = [os.path.join(CASES, arg) for arg in (table, pending)]
    return subprocess.run([PYTHON, SCRIPT, *paths, root], capture_output=True, text=True)


def output(result):
    return result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

class ShareTest(unittest.TestCase):

    # 3 x 0.1 comes out as 0.30000000000000004 in floating point
    def test_figure_equal_to_share_passes(self):
        result = run("equal.csv", "none.pending")
        self.assertEqual(result.returncode, 0, output(result))
        self.assertIn("budget: lint: 3 items x 0.1 = 0.3 core-minutes against 0.3 "
                      "(CI at 1afcd23): within\n", result.stdout)
        self.assertTrue(result.stdout.endswith("budget: pass\n"))

    def test_step_past_share_fails_without_row(self):
        result = run("over_step.csv", "none.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("budget: lint: 4 items x 0.1 = 0.4 core-minutes against 0.3 "
                      "(CI at 1afcd23): over, FAIL, lint takes 0.4 core-minutes against "
                      "its share of 0.3", result.stdout)
        self.assertTrue(result.stdout.endswith("budget: FAIL\n"))

    def test_step_past_share_passes_with_row(self):
        result = run("over_step.csv", "over_step_row.pending")
        self.assertEqual(result.returncode, 0, output(result))
        self.assertIn("= 0.4 core-minutes against 0.3 (CI at 1afcd23): over, pending row",
                      result.stdout)

    def test_row_with_another_figure_fails(self):
        result = run("over_step.csv", "over_step_other.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("over, FAIL, plan:budget:lint does not give the figure 0.4", result.stdout)

    # The row gives 10.4 and 0.45, each holding 0.4 inside a longer number
    def test_figure_inside_longer_number_fails(self):
        result = run("over_step.csv", "over_step_longer.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("does not give the figure 0.4", result.stdout)

    def test_figure_before_full_stop_passes(self):
        result = run("over_step.csv", "over_step_stop.pending")
        self.assertEqual(result.returncode, 0, output(result))

    def test_stale_row_fails(self):
        result = run("equal.csv", "stale.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("within, FAIL, plan:budget:lint is a row under which nothing fails "
                      "and must be removed", result.stdout)

    def test_row_of_other_stage_does_not_cover(self):
        result = run("over_step.csv", "over_step_spare.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("pending holds no plan:budget:lint", result.stdout)
        self.assertIn("plan:budget:spare is a row under which nothing fails", result.stdout)

    def test_row_of_no_stage_fails(self):
        result = run("equal.csv", "no_stage.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("budget: plan:budget:docs: FAIL, the table has no stage docs",
                      result.stdout)

    # dicts is a prefix of dicts_wide, so each row must be found by its whole key
    def test_rows_picked_by_key_either_order(self):
        for name in ("pick.pending", "pick_swapped.pending"):
            with self.subTest(pending=name):
                result = run("pick.csv", name)
                self.assertEqual(result.returncode, 0, output(result))
                self.assertIn("budget: dicts: 2 items x 1.5 = 3.0 core-minutes against 2 "
                              "(CI at 1afcd23): over, pending row", result.stdout)
                self.assertIn("budget: dicts_wide: 2 items x 2.5 = 5.0 core-minutes "
                              "against 4 (CI at 1afcd23): over, pending row", result.stdout)

    def test_crossed_figures_fail(self):
        result = run("pick.csv", "pick_crossed.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("plan:budget:dicts does not give the figure 3.0", result.stdout)
        self.assertIn("plan:budget:dicts_wide does not give the figure 5.0", result.stdout)

    def test_row_given_twice_fails_either_order(self):
        for name in ("twice.pending", "twice_swapped.pending"):
            with self.subTest(pending=name):
                result = run("over_step.csv", name)
                self.assertEqual(result.returncode, 1)
                self.assertIn(f"{name}:2: plan:budget:lint given twice", result.stderr)
                self.assertNotIn("budget: pass", result.stdout)


# ----------------------------------------------------------------------------
# Total
# ----------------------------------------------------------------------------

class TotalTest(unittest.TestCase):

    # 15 x 2.2 + 3 x 20 + 4 x 8 = 33 + 60 + 32 = 125 against 8 + 60 + 32 = 100
    def test_total_over_fails_without_row(self):
        result = run("total_over.csv", "total_dicts.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("budget: dicts: 15 items x 2.2 = 33.0 core-minutes against 8 "
                      "(CI at 1afcd23): over, pending row", result.stdout)
        self.assertIn("budget: total: 3 stages = 125.0 core-minutes against 100: over, FAIL",
                      result.stdout)

    def test_total_over_passes_with_rows_either_order(self):
        for name in ("total_rows.pending", "total_rows_swapped.pending"):
            with self.subTest(pending=name):
                result = run("total_over.csv", name)
                self.assertEqual(result.returncode, 0, output(result))
                self.assertIn("budget: total: 3 stages = 125.0 core-minutes against 100: "
                              "over, pending row\nbudget: pass\n", result.stdout)

    def test_stale_total_row_fails(self):
        result = run("equal.csv", "total_stale.pending")
        self.assertEqual(result.returncode, 1)
        self.assertIn("plan:budget:total is a row under which nothing fails", result.stdout)

    # 18 x 0.55 = 9.9 on its share of 9.9, and 2 x 12.65 = 25.3, so the
    # total is 35.2 against 9.9 + 37 = 46.9
    def test_figures_by_hand(self):
        result = run("hand.csv", "none.pending")
        self.assertEqual(result.returncode, 0, output(result))
        self.assertIn("budget: dicts: 18 items x 0.55 = 9.9 core-minutes against 9.9 "
                      "(CI at 1afcd23): within", result.stdout)
        self.assertIn("budget: lib: 2 items x 12.65 = 25.3 core-minutes against 37 ",
                      result.stdout)
        self.assertIn("budget: total: 2 stages = 35.2 core-minutes against 46.9: within",
                      result.stdout)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

# tree holds a/x.tcl, a/y.tcl, b/z.tcl, b/notes.txt and c/deep/w.tcl
class CountTest(unittest.TestCase):

    def setUp(self):
        self.result = run("glob.csv", "none.pending")
        self.assertEqual(self.result.returncode, 0, output(self.result))

    def test_glob_one_level(self):
        self.assertIn("budget: tcl: 3 items x 1 = 3.0 ", self.result.stdout)

    def test_glob_any_depth(self):
        self.assertIn("budget: deep: 4 items x 1 = 4.0 ", self.result.stdout)

    def test_glob_without_match_counts_nothing(self):
        self.assertIn("budget: nothing: 0 items x 1 = 0.0 ", self.result.stdout)

    def test_integer(self):
        self.assertIn("budget: fixed: 7 items x 1 = 7.0 ", self.result.stdout)

    # glob:tree/a/*.tcl + glob:tree/b/* + 2 = 2 + 2 + 2
    def test_sum(self):
        self.assertIn("budget: sum: 6 items x 1 = 6.0 ", self.result.stdout)

    def test_total_of_counts(self):
        self.assertIn("budget: total: 5 stages = 20.0 core-minutes against 500: within",
                      self.result.stdout)


# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def assertRefused(self, table, pending, message):
        result = run(table, pending)
        self.assertEqual(result.returncode, 1, output(result))
        self.assertIn(message, result.stderr)
        self.assertNotIn("budget: pass", result.stdout)

    # Each table is sound up to its line 4
    def test_garbled_stage_rows(self):
        cases = {
            "five_fields.csv":      "5 fields, expected 6",
            "seven_fields.csv":     "7 fields, expected 6",
            "cost_word.csv":        "cost 'fast' is not a number",
            "cost_nan.csv":         "cost 'nan' is not a number",
            "share_word.csv":       "share 'five' is not a number",
            "share_exponent.csv":   "share '5e1' is not a number",
            "cost_negative.csv":    "cost -1 is negative",
            "share_negative.csv":   "share -5 is negative",
            "items_negative.csv":   "item count -1 is negative",
            "items_word.csv":       "items term 'many' not understood",
            "items_fraction.csv":   "items term '2.5' not understood",
            "items_tight_plus.csv": "items term '2+3' not understood",
            "items_empty_glob.csv": "items term 'glob:' not understood",
            "items_empty.csv":      "items term '' not understood",
            "items_absolute.csv":   "glob '/tmp/*' must be relative to the root",
            "key_twice.csv":        "key lint given twice",
            "key_total.csv":        "key total is kept for the sum of all stages",
            "key_dash.csv":         "key 'test-dicts' is not letters, digits and underscores",
            "run_empty.csv":        "spare names no run for its cost",
        }
        for table, message in cases.items():
            with self.subTest(table=table):
                self.assertRefused(table, "none.pending", f"{table}:4: {message}")

    def test_missing_header(self):
        self.assertRefused("no_header.csv", "none.pending",
                           "no_header.csv:1: header must read key,stage,cost,items,share,run")

    def test_wrong_header(self):
        self.assertRefused("wrong_header.csv", "none.pending",
                           "wrong_header.csv:2: header must read key,stage,cost,items,share,run")

    def test_comments_only(self):
        self.assertRefused("comments_only.csv", "none.pending", "comments_only.csv: no header line")

    def test_header_without_stages(self):
        self.assertRefused("header_only.csv", "none.pending", "header_only.csv: no stages")

    def test_missing_table(self):
        self.assertRefused("absent.csv", "none.pending", "absent.csv: budget table not readable")

    def test_missing_pending(self):
        self.assertRefused("equal.csv", "absent.pending", "absent.pending: pending file not readable")

    def test_row_without_reason(self):
        self.assertRefused("equal.csv", "no_reason.pending",
                           "no_reason.pending:2: plan:budget:lint is listed without a reason")

    def test_missing_root(self):
        result = run("equal.csv", "none.pending", os.path.join(CASES, "absent"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("root folder not found", result.stderr)

    def test_wrong_argument_count(self):
        result = subprocess.run([PYTHON, SCRIPT, os.path.join(CASES, "equal.csv")],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage: budget.py TABLE PENDING ROOT", result.stderr)


if __name__ == "__main__":
    unittest.main()
