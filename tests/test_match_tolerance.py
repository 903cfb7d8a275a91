import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from match_tolerance import RunFailed, case_log, read_case, window  # noqa: E402

CASES = os.path.join(HERE, "cases")


class Logs(unittest.TestCase):
    def test_settled(self):
        figures = read_case(os.path.join(CASES, "match_settled.txt"))
        self.assertEqual(figures["vout"], 1.5401)
        self.assertEqual(figures["runs"], 4)
        self.assertEqual(figures["run_s"], 192)

    def test_no_output_is_a_figure(self):
        figures = read_case(os.path.join(CASES, "match_no_output.txt"))
        self.assertIsNone(figures["vout"])
        self.assertEqual(figures["runs"], 6)

    def test_failed_missing_or_twice_fails(self):
        for name in ("match_failed.txt", "match_twice.txt", "match_absent.txt"):
            with self.assertRaises(RunFailed):
                read_case(os.path.join(CASES, name))

    def test_case_needs_one_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunFailed):
                case_log(folder, "nominal")
            for corner in ("tt_cmatch_80f", "tt_cmatch_90f"):
                os.makedirs(os.path.join(folder, "nominal", "spec", "sens", corner))
                open(os.path.join(folder, "nominal", "spec", "sens", corner, "command.log"), "w").close()
            with self.assertRaises(RunFailed):
                case_log(folder, "nominal")


class Window(unittest.TestCase):
    def test_edges_by_line(self):
        points = [(-10, 0.6), (-5, 1.2), (0, 1.54), (5, 1.4), (10, 0.8)]
        low, high = window(points, 0)
        self.assertAlmostEqual(low, -5 - 5 * 0.2 / 0.6)
        self.assertAlmostEqual(high, 5 + 5 * 0.4 / 0.6)

    def test_no_output_edge_is_its_setting(self):
        points = [(-10, None), (-5, 1.2), (0, 1.54), (5, 1.4), (10, 1.1)]
        low, high = window(points, 0)
        self.assertEqual(low, -10)
        self.assertIsNone(high)

    def test_nominal_below_limit_fails(self):
        with self.assertRaises(ValueError):
            window([(860, 1.2), (900, 0.9), (940, 1.1)], 900)
        with self.assertRaises(ValueError):
            window([(860, 1.2), (900, None), (940, 1.1)], 900)


if __name__ == "__main__":
    unittest.main()
