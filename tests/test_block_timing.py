# ----------------------------------------------------------------------------
# test_block_timing.py   Slack figures of the block timing script
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tempfile
import unittest

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT  = os.path.join(ROOT, "scripts", "block_timing.tcl")
CASES   = os.path.join(ROOT, "tests", "cases", "block_timing")
FLOW    = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_LIB = os.path.join(FLOW, "platforms", "ihp-sg13g2", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

FIGURE  = re.compile(r"^block_timing: typ (\w+) (-?\d+\.\d{3})$", re.M)


def case(name):
    return os.path.join(CASES, name)


def run(netlist="pair.v", sdc="period_2.sdc", spef="pair.spef", **changes):
    environment = dict(os.environ,
                       TIMING_CORNER="typ", TIMING_TOP="pair", TIMING_LIBS=KIT_LIB,
                       TIMING_NETLIST=case(netlist), TIMING_SDC=case(sdc),
                       TIMING_SPEF=case(spef))
    for key, value in changes.items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", SCRIPT],
                            capture_output=True, text=True, env=environment)
    return result, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# Slack of every edge-triggered data pin and output, read from OpenSTA
# by a script of its own
def endpoint_slacks(sdc):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        script.write(f"read_liberty {KIT_LIB}\nread_verilog {case('pair.v')}\n"
                     f"link_design pair\nread_sdc {case(sdc)}\nread_spef {case('pair.spef')}\n"
                     "foreach pin [all_registers -edge_triggered -data_pins] {\n"
                     "    puts \"slack [get_full_name $pin] [get_property $pin slack_max]\"\n}\n"
                     "foreach port [all_outputs] {\n"
                     "    puts \"slack [get_full_name $port] [get_property $port slack_max]\"\n}\n")
    try:
        output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name],
                                capture_output=True, text=True).stdout
    finally:
        os.unlink(script.name)
    return {name: float(value) for name, value in re.findall(r"^slack (\S+) (\S+)$", output, re.M)}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class FigureTest(unittest.TestCase):

    def test_every_figure_printed(self):
        result, figures = run()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(set(figures), {"setup_slack_ns", "edge_setup_slack_ns",
                                        "hold_slack_ns", "setup_tns_ns"})

    # One more nanosecond of period adds exactly that to setup slack and
    # leaves hold alone, which catches a scale or a swapped sense
    def test_period_moves_setup_only(self):
        _, short = run(sdc="period_2.sdc")
        _, long = run(sdc="period_3.sdc")
        self.assertAlmostEqual(long["edge_setup_slack_ns"] - short["edge_setup_slack_ns"], 1.0, places=3)
        self.assertAlmostEqual(long["hold_slack_ns"], short["hold_slack_ns"], places=3)

    def test_edge_slack_is_least_endpoint(self):
        _, figures = run()
        slacks = endpoint_slacks("period_2.sdc")
        self.assertGreaterEqual(len(slacks), 4)
        self.assertGreater(max(slacks.values()) - min(slacks.values()), 0.1)
        self.assertAlmostEqual(figures["edge_setup_slack_ns"], min(slacks.values()), places=3)

    def test_instance_order_does_not_matter(self):
        _, forward = run(netlist="pair.v")
        _, reverse = run(netlist="pair_reversed.v")
        self.assertEqual(forward, reverse)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def test_missing_parasitics_fail(self):
        result, _ = run(spef="none.spef")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("none.spef is missing", result.stdout)

    def test_unset_variable_fails(self):
        result, _ = run(TIMING_SPEF=None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("TIMING_SPEF is not set", result.stdout)

    def test_garbled_constraints_fail(self):
        result, figures = run(sdc="garbled.sdc")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_unknown_cell_fails(self):
        result, figures = run(netlist="unknown_cell.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_no_endpoint_fails(self):
        result, _ = run(netlist="no_endpoint.v", spef="pair.spef")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
