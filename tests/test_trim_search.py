import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import trim_search  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def ramp_with_edges(rise_at, fall_at):
    """A supply ramping 1.5 to 1.9 V and back, output switching at the given supply levels."""
    times, supply, output = [], [], []
    high = False
    for step in range(801):
        time = step * 1e-6
        level = 1.5 + 0.001 * step if step <= 400 else 1.9 - 0.001 * (step - 400)
        if step <= 400 and level >= rise_at:
            high = True
        if step > 400 and level <= fall_at:
            high = False
        times.append(time)
        supply.append(level)
        output.append(level if high else 0.0)
    return times, supply, output


class EdgeSupply(unittest.TestCase):

    def test_known_rise_and_fall(self):
        times, supply, output = ramp_with_edges(1.750, 1.675)
        rise = trim_search.edge_supply(times, supply, output, 0, 400e-6, True)
        fall = trim_search.edge_supply(times, supply, output, 400e-6, 800e-6, False)
        self.assertAlmostEqual(rise, 1.7495, delta=0.0006)
        self.assertAlmostEqual(fall, 1.6755, delta=0.0006)
        self.assertAlmostEqual(1000 * (rise - fall), 74.0, delta=1.2)

    def test_edges_not_swapped(self):
        times, supply, output = ramp_with_edges(1.800, 1.600)
        rise = trim_search.edge_supply(times, supply, output, 0, 400e-6, True)
        fall = trim_search.edge_supply(times, supply, output, 400e-6, 800e-6, False)
        self.assertGreater(rise, 1.79)
        self.assertLess(fall, 1.61)

    def test_window_without_edge_fails(self):
        times, supply, output = ramp_with_edges(1.750, 1.675)
        with self.assertRaises(trim_search.MeasureError):
            trim_search.edge_supply(times, supply, output, 400e-6, 800e-6, True)

    def test_output_never_high_fails(self):
        times, supply, _ = ramp_with_edges(1.750, 1.675)
        with self.assertRaises(trim_search.MeasureError):
            trim_search.edge_supply(times, supply, [0.0] * len(times), 0, 800e-6, True)


class FastFall(unittest.TestCase):

    def test_known_case(self):
        times, values = trim_search.read_table(os.path.join(CASES, "trim_drop_known.txt"), 2)
        fall = trim_search.edge_supply(times, values[0], values[1], 0, 1e-6, False)
        # the output crosses half the supply 0.909 of the way from 0.5 to 0.6 us
        self.assertAlmostEqual(fall, 1.81728, delta=0.0002)

    def test_plan_rate_and_order(self):
        plan = trim_search.ramp_plan()
        start, stop = plan["drop"]
        points = dict(trim_search.ramp_points(plan))
        rate = (points[start] - points[stop]) / (stop - start)
        self.assertAlmostEqual(rate, 1.4e5, delta=1e3)
        self.assertGreater(points[start], 1.78)
        self.assertLess(plan["rise"][1], start)
        self.assertLess(plan["return"][1], plan["fall"][0])
        self.assertLess(plan["fall"][1], plan["switch"])

    def test_plan_times_rise(self):
        times = [point[0] for point in trim_search.ramp_points(trim_search.ramp_plan())]
        self.assertEqual(times, sorted(set(times)))

    def test_delay_known_and_signed(self):
        self.assertAlmostEqual(trim_search.falling_delay(1.674, 1.660, 1.4e5), 1e-7, delta=1e-10)
        self.assertAlmostEqual(trim_search.falling_delay(1.660, 1.674, 1.4e5), -1e-7, delta=1e-10)

    def test_delay_rate_not_positive_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.falling_delay(1.674, 1.660, 0.0)

    def test_output_held_low_fails(self):
        times, values = trim_search.read_table(os.path.join(CASES, "trim_drop_known.txt"), 2)
        with self.assertRaises(trim_search.MeasureError):
            trim_search.edge_supply(times, values[0], [0.0] * len(times), 0, 1e-6, False)

    def test_garbled_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(os.path.join(CASES, "trim_drop_garbled.txt"), 2)

    def test_missing_column_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(os.path.join(CASES, "trim_drop_missing_column.txt"), 2)

    def test_missing_file_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(os.path.join(CASES, "trim_drop_none.txt"), 2)


class FinalCode(unittest.TestCase):

    def test_msb_first(self):
        high, low = [0.0, 1.8], [0.0, 0.0]
        self.assertEqual(trim_search.final_code([0, 1], [high, low, low, high], high), 9)
        self.assertEqual(trim_search.final_code([0, 1], [low, high, high, low], high), 6)

    def test_unfinished_search_fails(self):
        high, low = [0.0, 1.8], [0.0, 0.0]
        with self.assertRaises(trim_search.MeasureError):
            trim_search.final_code([0, 1], [high, low, low, high], low)


class CheckString(unittest.TestCase):

    def test_sane_taps_pass(self):
        trim_search.check_string([0, 1e-6, 2e-6], [0.5, 1.75, 1.8], [[0.1, 0.60, 0.62], [0.1, 0.56, 0.57]],
                                 0.1, 0.8)

    def test_tap_above_supply_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.check_string([0, 1e-6], [1.55, 1.55], [[0.53, 4.3], [0.49, 0.49]], 0.1, 0.8)

    def test_negative_tap_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.check_string([0, 1e-6], [1.6, 1.6], [[0.55, 0.55], [-0.62, -0.6]], 0.1, 0.8)

    def test_short_glitch_passes(self):
        times = [k * 1e-8 for k in range(400)]
        supply = [1.55] * 400
        tap = [0.53] * 400
        for k in range(200, 211):
            tap[k] = 0.14
        trim_search.check_string(times, supply, [tap], 0.1, 0.8)

    def test_lasting_excursion_fails(self):
        times = [k * 1e-8 for k in range(400)]
        supply = [1.71] * 400
        tap = [0.58] * 200 + [-0.59] * 200
        with self.assertRaises(trim_search.MeasureError):
            trim_search.check_string(times, supply, [tap], 0.1, 0.8)


class ReadTable(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_case(self):
        times, values = trim_search.read_table(os.path.join(CASES, "trim_ramp_known.txt"), 2)
        self.assertEqual(len(times), 5)
        rise = trim_search.edge_supply(times, values[0], values[1], 0, 1, True)
        self.assertAlmostEqual(rise, 1.75, delta=1e-9)

    def test_missing_file_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(os.path.join(CASES, "no_such_file.txt"), 2)

    def test_garbled_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(os.path.join(CASES, "trim_ramp_garbled.txt"), 2)

    def test_short_line_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(self.write("0 1.7 0 0\n1e-6 1.8 1e-6\n"), 2)

    def test_not_finite_fails(self):
        with self.assertRaises(trim_search.MeasureError):
            trim_search.read_table(self.write("0 1.7 0 0\n1e-6 nan 1e-6 1.8\n"), 2)


if __name__ == "__main__":
    unittest.main()
