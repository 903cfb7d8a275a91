import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from pce_reduce import read_table, reduce_sweep  # noqa: E402


def case(name):
    return read_table(os.path.join(HERE, "cases", name))


def point(pin, pce, vout=1.5, v_rf_max=2.0):
    return {"pin_dbm": pin, "pce_pct": pce, "vout": vout, "v_rf_max": v_rf_max}


class KnownSweep(unittest.TestCase):
    def test_peak_and_band(self):
        figures = reduce_sweep(case("sweep_known.tsv"))
        self.assertAlmostEqual(figures["pce_peak_pct"], 50.0)
        self.assertAlmostEqual(figures["p_peak_dbm"], -10.0)
        # edges by straight lines between -14/-13 and -7/-6 dBm
        low = -13.0 - 0.5 / 3.5
        self.assertAlmostEqual(figures["p_low_dbm"], low, places=9)
        self.assertAlmostEqual(figures["p_high_dbm"], -20.0 - low, places=9)
        self.assertAlmostEqual(figures["range_x"], 10 ** ((-20.0 - 2 * low) / 10), places=9)
        self.assertAlmostEqual(figures["vout_low"], 0.5 + 0.06 * (low + 20), places=9)
        self.assertEqual(figures["band_edges_found"], 2)

    def test_range_is_a_power_ratio(self):
        # a 3 dB band is a factor of 2, not of 1.41 or 4
        figures = reduce_sweep([point(-20, 10), point(-19, 40), point(-16, 40), point(-15, 10)])
        edges = figures["p_high_dbm"] - figures["p_low_dbm"]
        self.assertAlmostEqual(figures["range_x"], 10 ** (edges / 10))
        self.assertAlmostEqual(edges, 3.0 + 2 * 4.0 / 30.0)


class Rating(unittest.TestCase):
    def test_upper_edge_past_rating_is_not_met(self):
        figures = reduce_sweep(case("sweep_rated.tsv"))
        self.assertEqual(figures["range_x"], 0.0)
        self.assertEqual(figures["band_edges_found"], 1)
        self.assertEqual(figures["rated_points"], 12)

    def test_peak_only_from_rated_points(self):
        figures = reduce_sweep(case("sweep_overstressed.tsv"))
        self.assertAlmostEqual(figures["p_peak_dbm"], -9.0)
        self.assertAlmostEqual(figures["pce_peak_pct"], 42.0)
        self.assertLessEqual(figures["vout_peak"], 1.95)

    def test_rated_stress_only(self):
        figures = reduce_sweep([point(-12, 30, 1.0, 1.5), point(-11, 35, 1.9, 1.7),
                                point(-10, 40, 2.1, 2.4)])
        self.assertAlmostEqual(figures["v_rf_max"], 1.7)

    def test_nothing_rated(self):
        with self.assertRaises(ValueError):
            reduce_sweep([point(-12, 30, 2.0), point(-11, 35, 2.1)])


class BothOrders(unittest.TestCase):
    def test_peak_first_or_last(self):
        rising = reduce_sweep([point(-12, 30), point(-11, 40)])
        falling = reduce_sweep([point(-12, 40), point(-11, 30)])
        self.assertAlmostEqual(rising["p_peak_dbm"], -11)
        self.assertAlmostEqual(falling["p_peak_dbm"], -12)
        self.assertAlmostEqual(rising["pce_peak_pct"], 40)
        self.assertAlmostEqual(falling["pce_peak_pct"], 40)

    def test_stress_first_or_last(self):
        first = reduce_sweep([point(-12, 30, 1.0, 2.2), point(-11, 40, 1.0, 1.1)])
        last = reduce_sweep([point(-12, 30, 1.0, 1.1), point(-11, 40, 1.0, 2.2)])
        self.assertAlmostEqual(first["v_rf_max"], 2.2)
        self.assertAlmostEqual(last["v_rf_max"], 2.2)

    def test_lower_edge_missing(self):
        figures = reduce_sweep([point(-12, 38), point(-11, 40), point(-10, 20)])
        self.assertEqual(figures["range_x"], 0.0)
        self.assertEqual(figures["band_edges_found"], 1)


class Garbled(unittest.TestCase):
    def test_missing_column(self):
        with self.assertRaises(ValueError):
            reduce_sweep(case("sweep_missing_column.tsv"))

    def test_not_finite(self):
        with self.assertRaises(ValueError):
            reduce_sweep(case("sweep_not_finite.tsv"))

    def test_not_a_number(self):
        with self.assertRaises(ValueError):
            reduce_sweep(case("sweep_garbled.tsv"))

    def test_short_line(self):
        with self.assertRaises(ValueError):
            case("sweep_short_line.tsv")

    def test_powers_out_of_order(self):
        with self.assertRaises(ValueError):
            reduce_sweep([point(-11, 30), point(-12, 40)])

    def test_one_point(self):
        with self.assertRaises(ValueError):
            reduce_sweep([point(-11, 30)])

    def test_empty_file(self):
        path = os.path.join(HERE, "cases", "sweep_empty.tsv")
        with self.assertRaises(ValueError):
            read_table(path)


if __name__ == "__main__":
    unittest.main()
