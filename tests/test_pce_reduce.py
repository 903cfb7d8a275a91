import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from pce_reduce import band_below, read_table, reduce_sweep, sweep_done  # noqa: E402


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
        self.assertEqual(figures["range_top"], "crossing")

    def test_range_is_a_power_ratio(self):
        # a 3 dB band is a factor of 2, not of 1.41 or 4
        figures = reduce_sweep([point(-20, 10), point(-19, 40), point(-16, 40), point(-15, 10)])
        edges = figures["p_high_dbm"] - figures["p_low_dbm"]
        self.assertAlmostEqual(figures["range_x"], 10 ** (edges / 10))
        self.assertAlmostEqual(edges, 3.0 + 2 * 4.0 / 30.0)


class Rating(unittest.TestCase):
    def test_band_closed_by_the_rating(self):
        # the output passes 1.95 V between -9 dBm (1.89 V) and -8 dBm (1.98 V), before the crossing
        figures = reduce_sweep(case("sweep_rated.tsv"))
        low = -13.0 - 0.5 / 3.5
        high = -9.0 + 0.06 / 0.09
        self.assertEqual(figures["range_top"], "rating")
        self.assertAlmostEqual(figures["p_low_dbm"], low, places=9)
        self.assertAlmostEqual(figures["p_high_dbm"], high, places=9)
        self.assertAlmostEqual(figures["vout_high"], 1.95)
        self.assertAlmostEqual(figures["range_x"], 10 ** ((high - low) / 10), places=9)
        self.assertEqual(figures["rated_points"], 12)

    def test_peak_past_the_rating_raises_the_level(self):
        # level 0.9 of 66 %, not of the best rated 60.5 %: the low edge moves from -11.85 to -9.6 dBm
        figures = reduce_sweep(case("sweep_past_peak.tsv"))
        self.assertAlmostEqual(figures["level_pct"], 59.4)
        self.assertAlmostEqual(figures["pce_peak_pct"], 60.5)
        self.assertAlmostEqual(figures["p_low_dbm"], -9.6, places=9)
        self.assertAlmostEqual(figures["p_high_dbm"], -8.0 + 1 / 3, places=9)
        self.assertEqual(figures["range_top"], "rating")
        self.assertAlmostEqual(figures["range_x"], 10 ** ((1.6 + 1 / 3) / 10), places=9)

    def test_empty_band(self):
        # the best rated point, 42 % at -9 dBm, lies below 0.9 of 56 % past the rating
        figures = reduce_sweep(case("sweep_overstressed.tsv"))
        self.assertAlmostEqual(figures["p_peak_dbm"], -9.0)
        self.assertAlmostEqual(figures["pce_peak_pct"], 42.0)
        self.assertLessEqual(figures["vout_peak"], 1.95)
        self.assertEqual(figures["range_x"], 0.0)
        self.assertEqual(figures["range_top"], "none")
        self.assertNotIn("p_low_dbm", figures)

    def test_crossing_below_the_rating_between_the_last_points(self):
        # 0.9 of 50 % is crossed at -9.75 dBm, the rating only at -9.17 dBm
        figures = reduce_sweep([point(-12, 40, 1.0), point(-11, 50, 1.5), point(-10, 46, 1.9),
                                point(-9, 42, 1.96)])
        self.assertEqual(figures["range_top"], "crossing")
        self.assertAlmostEqual(figures["p_high_dbm"], -9.75, places=9)
        self.assertAlmostEqual(figures["p_low_dbm"], -11.5, places=9)

    def test_rating_before_a_later_crossing(self):
        figures = reduce_sweep([point(-12, 40, 1.0), point(-11, 50, 1.5), point(-10, 49, 1.9),
                                point(-9, 49, 2.0), point(-8, 40, 2.2)])
        self.assertEqual(figures["range_top"], "rating")
        self.assertAlmostEqual(figures["p_high_dbm"], -9.5, places=9)

    def test_band_open_at_the_end_of_the_sweep(self):
        figures = reduce_sweep([point(-12, 40, 1.0), point(-11, 50, 1.5), point(-10, 49, 1.9)])
        self.assertEqual(figures["range_x"], 0.0)
        self.assertEqual(figures["range_top"], "none")
        self.assertEqual(figures["band_edges_found"], 1)

    def test_rated_stress_only(self):
        figures = reduce_sweep([point(-12, 30, 1.0, 1.5), point(-11, 35, 1.9, 1.7),
                                point(-10, 40, 2.1, 2.4)])
        self.assertAlmostEqual(figures["v_rf_max"], 1.7)

    def test_nothing_rated(self):
        with self.assertRaises(ValueError):
            reduce_sweep([point(-12, 30, 2.0), point(-11, 35, 2.1)])


class RecordedSweep(unittest.TestCase):
    def test_tt_extracted(self):
        figures = reduce_sweep(case("sweep_tt_extracted.tsv"))
        low = -12 + 2 * (57.6 - 54.22) / (59.01 - 54.22)
        high = -6 + 2 * (1.95 - 1.6333) / (2.05 - 1.6333)
        self.assertAlmostEqual(figures["p_low_dbm"], low, places=9)
        self.assertAlmostEqual(figures["p_high_dbm"], high, places=9)
        self.assertAlmostEqual(figures["p_low_dbm"], -10.6, delta=0.05)
        self.assertAlmostEqual(figures["p_high_dbm"], -4.5, delta=0.05)
        self.assertAlmostEqual(figures["range_x"], 4.08, delta=0.02)
        self.assertEqual(figures["range_top"], "rating")
        self.assertAlmostEqual(figures["pce_peak_pct"], 64.0)
        self.assertAlmostEqual(figures["p_peak_dbm"], -6.0)


class Stop(unittest.TestCase):
    def rows(self, *points):
        return [point(pin, pce, vout) for pin, pce, vout in points]

    def test_wobble_under_a_point_goes_on(self):
        rows = self.rows((-8, 62.0, 1.3), (-6, 64.0, 1.6), (-4, 63.5, 2.0), (-3, 63.1, 2.2))
        self.assertIsNone(sweep_done(rows))

    def test_fallen_a_point_past_the_rating(self):
        rows = self.rows((-6, 64.0, 1.6), (-4, 64.3, 2.0), (-3, 63.3, 2.2))
        self.assertEqual(sweep_done(rows), "fallen")

    def test_fallen_within_the_rating_goes_on_until_the_level(self):
        rows = self.rows((-10, 50.0, 1.0), (-8, 46.0, 1.3))
        self.assertIsNone(sweep_done(rows))
        self.assertEqual(sweep_done(rows + self.rows((-7, 44.0, 1.5))), "fallen")

    def test_ceiling(self):
        self.assertEqual(sweep_done(self.rows((-4, 60.0, 2.0), (-2, 66.0, 2.45))), "ceiling")
        self.assertIsNone(sweep_done(self.rows((-4, 60.0, 2.0), (-2, 66.0, 2.35))))

    def test_rising_past_the_rating_goes_on(self):
        self.assertIsNone(sweep_done(self.rows((-6, 60.0, 1.6), (-4, 62.0, 2.0))))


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
        self.assertEqual(figures["range_top"], "none")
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


class BandBelow(unittest.TestCase):
    def test_lowest_point_at_the_level(self):
        self.assertTrue(band_below([point(-12, 58.1, 0.7), point(-10, 59.9, 1.0), point(-6, 62.5, 1.6)]))

    def test_lowest_point_under_the_level(self):
        self.assertFalse(band_below([point(-12, 54.0, 0.7), point(-10, 59.9, 1.0), point(-6, 62.5, 1.6)]))

    def test_lowest_point_past_the_rating(self):
        self.assertFalse(band_below([point(-12, 60.0, 2.0), point(-10, 61.0, 2.2)]))
