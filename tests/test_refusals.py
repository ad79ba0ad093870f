# ----------------------------------------------------------------------------
# test_refusals.py   Refusal and routing-cliff rules of the Makefile
# ----------------------------------------------------------------------------

import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make(target):
    result = subprocess.run(["make", "--no-print-directory", "-s", target], cwd=ROOT,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

class RefusalTest(unittest.TestCase):

    def test_slice_over_the_row_is_refused(self):
        code, text = make("refusal-too_wide")
        self.assertEqual(code, 0, text)
        self.assertIn("over the 72 sites between two taps; reduce w_", text)
        self.assertIn("refusals: too_wide refused", text)

    def test_dict_that_draws_fails(self):
        code, text = make("refusal-latch_drawn")
        self.assertNotEqual(code, 0, text)
        self.assertIn("refusals: latch_drawn was drawn, not refused", text)

    def test_dict_stopped_for_another_reason_fails(self):
        code, text = make("refusal-unbuffered")
        self.assertNotEqual(code, 0, text)
        self.assertIn("refusals: unbuffered failed for another reason", text)

    def test_missing_case_fails(self):
        code, text = make("refusal-no_such_case")
        self.assertNotEqual(code, 0, text)


# ----------------------------------------------------------------------------
# Routing cliffs
# ----------------------------------------------------------------------------

class CliffTest(unittest.TestCase):

    def test_refused_dict_is_no_routing_failure(self):
        code, text = make("cliff-too_wide")
        self.assertNotEqual(code, 0, text)
        self.assertIn("refusals: too_wide failed for another reason than routing", text)

    def test_dict_that_draws_fails(self):
        code, text = make("cliff-latch_drawn")
        self.assertNotEqual(code, 0, text)
        self.assertIn("refusals: latch_drawn was drawn, the cliff has moved", text)

    def test_dict_stopped_for_another_reason_fails(self):
        code, text = make("cliff-unbuffered")
        self.assertNotEqual(code, 0, text)
        self.assertIn("refusals: unbuffered failed for another reason than routing", text)


if __name__ == "__main__":
    unittest.main()
