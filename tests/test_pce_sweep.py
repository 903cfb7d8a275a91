import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from pce_sweep import expected_output, next_start, powers  # noqa: E402


class Powers(unittest.TestCase):
    def test_default_sweep(self):
        sweep = powers("-20:10:1")
        self.assertEqual(len(sweep), 31)
        self.assertEqual((sweep[0], sweep[-1]), (-20, 10))

    def test_step_that_does_not_land_on_stop(self):
        self.assertEqual(powers("-20:-13:3"), [-20, -17, -14])

    def test_garbled(self):
        for text in ("-20:10", "-20:10:0", "10:-20:1", "a:b:c", ""):
            with self.assertRaises(ValueError):
                powers(text)


class NextStart(unittest.TestCase):
    def test_closest_bracket(self):
        # charging at 1.0 and 1.2 V, draining at 1.6 V: the line through 1.2 and 1.6 V
        tried = [(1.0, 8e-6), (1.6, -6e-6), (1.2, 2e-6)]
        self.assertAlmostEqual(next_start(tried), 1.3)

    def test_bracket_halved_after_two_finals(self):
        # the line gives 1.3 V, the middle of the bracket 1.4 V
        tried = [(1.0, 8e-6), (2.0, -9e-6), (1.2, 2e-6), (1.6, -6e-6)]
        self.assertAlmostEqual(next_start(tried), 1.35)

    def test_bracket_in_either_order(self):
        self.assertAlmostEqual(next_start([(1.6, -6e-6), (1.2, 2e-6)]), 1.3)
        self.assertAlmostEqual(next_start([(1.2, 2e-6), (1.6, -6e-6)]), 1.3)

    def test_no_bracket_is_limited(self):
        # both draining, the line crosses at 0.1 V, but a step goes no lower than half the lowest point
        self.assertAlmostEqual(next_start([(0.4, -6e-6), (0.6, -10e-6)]), 0.2)
        # both charging, the line crosses at 3.8 V, and a step goes no higher than twice the highest
        self.assertAlmostEqual(next_start([(1.0, 7e-6), (1.2, 6.5e-6)]), 2.4)
        self.assertAlmostEqual(next_start([(1.0, 7e-6), (1.2, 5e-6)]), 1.7)


class ExpectedOutput(unittest.TestCase):
    def test_from_the_point_below(self):
        # 6 dB more power doubles the voltage into the same load
        settled = [{"pin_dbm": -12.0, "vout": 0.5}, {"pin_dbm": -20.0, "vout": 0.1}]
        self.assertAlmostEqual(expected_output(-6.0, settled), 0.5 * 10 ** 0.3, places=6)

    def test_without_points(self):
        # 35% of 100 uW into 30 kohm
        self.assertAlmostEqual(expected_output(-10.0, []), (0.35e-4 * 30e3) ** 0.5, places=6)


if __name__ == "__main__":
    unittest.main()
