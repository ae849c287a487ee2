import os
import unittest

from tools.merge_fingers import merge, resistor_names

CASES = os.path.join(os.path.dirname(__file__), "cases")


class MergeFingers(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(CASES, "fingers.spice")) as handle:
            self.lines = merge(handle.read()).splitlines()
        self.devices = [line.split() for line in self.lines if line.startswith("X")]

    def test_parallel_fingers_in_either_orientation_become_one_device(self):
        merged = [d for d in self.devices if d[1:5] == ["a", "g", "vss", "vss"] and "l=0.5" in d]
        self.assertEqual(len(merged), 1)
        self.assertIn("nf=2", merged[0])
        self.assertIn("w=2", merged[0])

    def test_junction_geometry_is_summed_per_terminal(self):
        merged = next(d for d in self.devices if d[1] == "a" and "l=0.5" in d)
        fields = dict(f.split("=") for f in merged[6:])
        self.assertAlmostEqual(float(fields["ad"]), 0.58)
        self.assertAlmostEqual(float(fields["as"]), 1.16)

    def test_other_length_and_other_drain_stay_apart(self):
        self.assertEqual(len(self.devices), 3)

    def test_shorted_dummy_dropped_and_capacitor_kept(self):
        self.assertFalse(any(d[1:5] == ["vss"] * 4 for d in self.devices))
        self.assertIn("Cw0 a b 1e-15", self.lines)

    def test_resistor_takes_the_schematic_name(self):
        names = resistor_names("Rstrap ctrl_gate ctrl sky130_fd_pr__res_generic_m1 W=1 L=1 m=1\n")
        lines = merge("R7 ctrl ctrl_gate sky130_fd_pr__res_generic_m1 w=1 l=1\n", names).splitlines()
        self.assertEqual(lines, ["Rstrap ctrl ctrl_gate sky130_fd_pr__res_generic_m1 w=1 l=1"])


if __name__ == "__main__":
    unittest.main()
