# ----------------------------------------------------------------------------
# test_shuttle.py   Report, log and allowed-list reader tests
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "shuttle")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import shuttle  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

class Report(unittest.TestCase):

    def test_one_violation(self):
        self.assertEqual(shuttle.read_report(case("one_violation.lyrdb")),
                         {"Ant.a": 1, "Ant.c": 0})

    def test_no_violation(self):
        self.assertEqual(shuttle.read_report(case("no_violation.lyrdb")),
                         {"Ant.a": 0, "Ant.c": 0})

    def test_unequal_counts_either_order(self):
        for name in ("two_rules_m1_first.lyrdb", "two_rules_m2_first.lyrdb"):
            with self.subTest(report=name):
                counts = shuttle.read_report(case(name))
                self.assertEqual(counts, {"M1.j": 1, "M2.j": 2})
                self.assertEqual(sum(counts.values()), 3)

    def test_bare_category_name(self):
        self.assertEqual(shuttle.read_report(case("bare_name.lyrdb")), {"Ant_x": 1})

    def test_garbled(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "garbled"):
            shuttle.read_report(case("garbled.lyrdb"))

    def test_missing(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "not readable"):
            shuttle.read_report(case("missing.lyrdb"))

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.lyrdb")
            open(path, "w").close()
            with self.assertRaisesRegex(shuttle.ShuttleError, "garbled"):
                shuttle.read_report(path)

    def test_wrong_root(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "not a report database"):
            shuttle.read_report(case("wrong_root.lyrdb"))

    def test_undeclared_category(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "undeclared category Ant.c"):
            shuttle.read_report(case("undeclared.lyrdb"))

    def test_sub_category(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "sub-categories"):
            shuttle.read_report(case("sub_category.lyrdb"))


# ----------------------------------------------------------------------------
# Logs and the rules of a deck
# ----------------------------------------------------------------------------

class Log(unittest.TestCase):

    # metals_log.txt names M1.j twice and holds a plural "Executing rules" line
    def test_executed_rules(self):
        self.assertEqual(shuttle.read_log(case("metals_log.txt")),
                         ["M1.j", "M1.k", "M2.j", "M2.k"])

    def test_no_rules(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "no executed rule"):
            shuttle.read_log(case("no_rules_log.txt"))

    def test_missing(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "not readable"):
            shuttle.read_log(case("missing.log"))

    def test_rules_without_markers_count_zero(self):
        for name in ("two_rules_m1_first.lyrdb", "two_rules_m2_first.lyrdb"):
            with self.subTest(report=name):
                counts = shuttle.rule_counts(case(name), case("metals_log.txt"))
                self.assertEqual(counts, {"M1.j": 1, "M1.k": 0, "M2.j": 2, "M2.k": 0})

    def test_rule_only_in_report(self):
        counts = shuttle.rule_counts(case("one_violation.lyrdb"), case("metals_log.txt"))
        self.assertEqual(counts["Ant.a"], 1)
        self.assertEqual(counts["M1.j"], 0)

    def test_garbled_report_with_good_log(self):
        with self.assertRaises(shuttle.ShuttleError):
            shuttle.rule_counts(case("garbled.lyrdb"), case("metals_log.txt"))


# ----------------------------------------------------------------------------
# Allowed list and exit
# ----------------------------------------------------------------------------

class Allowed(unittest.TestCase):

    def setUp(self):
        self.allowed = shuttle.read_allowed(case("allowed.txt"))

    def test_read(self):
        self.assertEqual(sorted(self.allowed), ["M1.j", "M2.j"])

    def test_no_reason(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "M2.j is listed without a reason"):
            shuttle.read_allowed(case("no_reason.txt"))

    def test_missing(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "not readable"):
            shuttle.read_allowed(case("missing.txt"))

    def test_one_violation_past_zero(self):
        counts = {"M1.j": 0, "M2.j": 0, "M1.k": 1}
        self.assertEqual(shuttle.unlisted(counts, self.allowed), ["M1.k"])

    def test_zero_violations(self):
        counts = {"M1.j": 0, "M2.j": 0, "M1.k": 0}
        self.assertEqual(shuttle.unlisted(counts, self.allowed), [])

    def test_listed_violations(self):
        counts = {"M1.j": 1, "M2.j": 2, "M1.k": 0}
        self.assertEqual(shuttle.unlisted(counts, self.allowed), [])

    def test_rule_no_deck_ran(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "M2.j"):
            shuttle.unlisted({"M1.j": 1}, self.allowed)


# ----------------------------------------------------------------------------
# Tool runs and kit files
# ----------------------------------------------------------------------------

class Run(unittest.TestCase):

    def test_crash(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(shuttle.ShuttleError, "exited with 1"):
                shuttle.run(["false"], os.path.join(folder, "false.out"))

    def test_missing_tool(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(shuttle.ShuttleError, "did not start"):
                shuttle.run([os.path.join(folder, "klayout")], os.path.join(folder, "tool.out"))

    def test_missing_deck(self):
        with self.assertRaisesRegex(shuttle.ShuttleError, "kit deck missing"):
            shuttle.require(case("missing.drc"), "kit deck")


if __name__ == "__main__":
    unittest.main()
