import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(HERE, "..", "tools")
sys.path.insert(0, TOOLS)

from merge_resistors import merge_netlist  # noqa: E402


def merged(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        text, summary = merge_netlist(handle.read())
    lines = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    return {fields[0]: fields[1:] for fields in lines}, summary


class Chain(unittest.TestCase):
    def setUp(self):
        self.elements, self.summary = merged("merge_chain.spice")

    def test_inner_segments_become_one(self):
        self.assertEqual(self.elements["X2"],
                         ["n1", "n4", "VSS", "sky130_fd_pr__res_xhigh_po_0p35", "l=50"])
        self.assertNotIn("X3", self.elements)
        self.assertNotIn("X4", self.elements)
        self.assertIn("3 resistor segments merged into 1 instances", self.summary)

    def test_end_segments_stay(self):
        self.assertEqual(self.elements["X1"][:3], ["A", "n1", "VSS"])
        self.assertEqual(self.elements["X5"][:3], ["B", "n4", "VSS"])

    def test_capacitors_go_to_the_nearer_end(self):
        # n2 lies 10 of 50 from n1, n3 40 of 50
        self.assertEqual(self.elements["C1"][:2], ["n1", "VSS"])
        self.assertEqual(self.elements["C2"][:2], ["n4", "VSS"])
        self.assertEqual(self.elements["C3"], ["n1", "n4", "0.5f"])

    def test_other_devices_kept(self):
        self.assertEqual(self.elements["C4"], ["A", "VSS", "3e-15"])
        self.assertEqual(self.elements["C5"], ["n1", "VSS", "4e-15"])
        self.assertEqual(self.elements["X6"][:2], ["B", "A"])
        self.assertIn("0 capacitors", self.summary)


class Tapped(unittest.TestCase):
    def setUp(self):
        self.elements, self.summary = merged("merge_tapped.spice")

    def test_tap_with_a_gate_stays(self):
        # the lower chain ends on its own body net, so its last segment merges too
        self.assertEqual(self.elements["X2"][:3], ["t1", "t3", "VSS"])
        self.assertEqual(self.elements["X2"][4], "l=100")
        self.assertEqual(self.elements["X6"][:3], ["u1", "VSS", "VSS"])
        self.assertEqual(self.elements["X6"][4], "l=150")
        self.assertNotIn("X8", self.elements)
        self.assertEqual(self.elements["X4"][:2], ["t3", "S"])
        self.assertEqual(self.elements["X5"][:2], ["S", "u1"])
        self.assertEqual(self.elements["X9"][:4], ["VDD", "S", "G", "VSS"])

    def test_shorted_capacitor_dropped(self):
        # u2 lies halfway, so it goes to the first end u1, and C2 from u2 to u1 is shorted
        self.assertEqual(self.elements["C1"][:2], ["t1", "VSS"])
        self.assertNotIn("C2", self.elements)
        self.assertIn("1 capacitors across merged nets dropped (1 fF)", self.summary)

    def test_other_body_or_width_not_merged(self):
        for name in ("X10", "X11", "X12", "X13", "X14", "X15", "X16", "X17"):
            self.assertIn(name, self.elements)
        self.assertEqual(self.elements["X11"][:3], ["b1", "b2", "VDD"])
        self.assertIn("5 resistor segments merged into 2 instances", self.summary)


class Refused(unittest.TestCase):
    def test_ring_left_alone(self):
        elements, summary = merged("merge_ring.spice")
        self.assertEqual(sorted(elements), ["X1", "X2", "X3", "X4", "X5", "X6"])
        self.assertIn("0 resistor segments", summary)

    def test_three_segments_left_alone(self):
        elements, summary = merged("merge_short.spice")
        self.assertEqual(sorted(elements), ["C1", "X1", "X2", "X3"])
        self.assertIn("0 resistor segments", summary)

    def test_unknown_element(self):
        with self.assertRaises(ValueError):
            merged("merge_unknown.spice")

    def test_no_subcircuit(self):
        with self.assertRaises(ValueError):
            merge_netlist("* empty\nR1 a b 1k\n")

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "chain.spice")
            result = subprocess.run([sys.executable, os.path.join(TOOLS, "merge_resistors.py"),
                                     os.path.join(HERE, "cases", "merge_chain.spice"), out],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[0], "* five segments between A and B, with parasitics")
        self.assertTrue(lines[1].startswith("* 3 resistor segments merged"))
        self.assertEqual(sum(line.startswith("X") for line in lines), 4)


if __name__ == "__main__":
    unittest.main()
