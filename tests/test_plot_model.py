import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from plot_model import MODEL_POINT, TRACE, TRANSISTOR_POINT, rows  # noqa: E402


class Rows(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "run.log")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_model_and_transistor_points_kept_apart(self):
        path = self.write("model point  -9.90 dBm  vout 1.2345 V  pce 60.12 %  eff_av 30.50 %  p_port 84.500 uW\n"
                          "point  -9.00 dBm  vout 1.3000 V  pce 62.00 %  eff_av 45.00 %  store 0.10 %\n"
                          "model point  +9.00 dBm  past the fitted levels at 7.1000 V\n")
        self.assertEqual(rows(path, MODEL_POINT), [(-9.9, 1.2345, 60.12, 30.5)])
        self.assertEqual(rows(path, TRANSISTOR_POINT), [(-9.0, 1.3, 62.0, 45.0)])

    def test_trace(self):
        path = self.write("model trace 13.50 us  vdd 1.7590 V  pg 1  ishunt 0.000 uA\n"
                          "model trace 13.00 us  vdd 1.7400 V  pg 0  ishunt 0.000 uA\n")
        self.assertEqual(rows(path, TRACE), [(13.5, 1.759, 1.0), (13.0, 1.74, 0.0)])

    def test_no_line_fails(self):
        path = self.write("model point  -9.90 dBm  vout V  pce %\n")
        with self.assertRaises(ValueError):
            rows(path, MODEL_POINT)
        with self.assertRaises(OSError):
            rows(os.path.join(self.folder, "missing.log"), TRACE)


if __name__ == "__main__":
    unittest.main()
