import math
import os
import sys
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import pce_sweep  # noqa: E402
from pce_sweep import (DECK, PERIOD, SimulationFailed, band_fill, block, bridge_ratios,  # noqa: E402
                       false_nodes, fill_deck, first_guess, local_slope, next_start, op_hint,
                       operating_point, past_ceiling, powers, refine, run_slope, settled_level)

CASES = os.path.join(HERE, "cases")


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


class OneRun(unittest.TestCase):
    def test_carried_along_the_slope(self):
        # charging by 3 uA at 1.2 V, losing 50 uA a volt: settled 60 mV higher
        self.assertAlmostEqual(next_start([(1.2, 3e-6)], slope=-50e-6), 1.26)

    def test_draining_moves_down(self):
        self.assertAlmostEqual(next_start([(1.2, -3e-6)], slope=-50e-6), 1.14)

    def test_step_is_limited(self):
        self.assertAlmostEqual(next_start([(1.0, 200e-6)], slope=-50e-6), 2.0)


class Refine(unittest.TestCase):
    def test_bracket(self):
        finals = [(0.66, 0.35e-6), (0.67, -0.65e-6), (0.60, 5e-6)]
        self.assertAlmostEqual(refine(finals, slope=-50e-6), 0.6635)

    def test_same_side_steps_along_the_slope(self):
        # two finals that barely differ would send their own line far off
        finals = [(0.6536, 0.352e-6), (0.6597, 0.348e-6)]
        self.assertAlmostEqual(refine(finals, slope=-50e-6), 0.6597 + 0.348 / 50)

    def test_latest_final_along_its_own_slope(self):
        # the final of least current would send every refinement back to one start
        finals = [(0.6445, 0.274e-6), (0.6494, 0.415e-6)]
        latest = (0.6494, 0.415e-6, -45e-6)
        self.assertAlmostEqual(refine(finals, -66e-6, latest), 0.6494 + 0.415 / 45)

    def test_bracket_before_own_slope(self):
        finals = [(0.66, 0.35e-6), (0.67, -0.65e-6)]
        self.assertAlmostEqual(refine(finals, -50e-6, (0.67, -0.65e-6, -20e-6)), 0.6635)


class RunSlope(unittest.TestCase):
    def waves(self, tau):
        # a store of 200 pF charging towards 0.70 V through 25 kohm from 0.65 V
        time = [index * PERIOD / 4 for index in range(4 * 900 + 1)]
        v_dd = [0.70 - 0.05 * math.exp(-instant / tau) for instant in time]
        i_store = [(0.70 - volts) / 25e3 for volts in v_dd]
        return {"time": time, "v_dd": v_dd, "i_store": i_store}

    def test_store_time_constant(self):
        self.assertAlmostEqual(run_slope(self.waves(5e-6)), -1 / 25e3, delta=1e-9)

    def test_still_domain_has_none(self):
        self.assertIsNone(run_slope(self.waves(1.0)))


class LocalSlope(unittest.TestCase):
    def test_two_closest_runs(self):
        tried = [(0.5, 30e-6), (1.0, 5e-6), (1.1, 0.0)]
        self.assertAlmostEqual(local_slope(tried, 1.05), -50e-6)

    def test_one_run_has_none(self):
        self.assertIsNone(local_slope([(1.0, 5e-6)], 1.0))

    def test_rising_current_is_refused(self):
        self.assertIsNone(local_slope([(1.0, 5e-6), (1.1, 6e-6)], 1.0))


class PastCeiling(unittest.TestCase):
    def test_above_and_charging(self):
        self.assertTrue(past_ceiling(2.42, 0.5e-6))

    def test_above_and_draining_may_settle_below(self):
        self.assertFalse(past_ceiling(2.42, -0.5e-6))

    def test_past_the_rating_is_measured(self):
        self.assertFalse(past_ceiling(2.05, 5e-6))


class BandFill(unittest.TestCase):
    def rows(self, *powers):
        return [{"pin_dbm": pin} for pin in powers]

    def test_steps_touching_the_band_are_split(self):
        rows = self.rows(-12, -10, -8, -6, -4, -2)
        figures = {"range_x": 4.1, "p_low_dbm": -10.6, "p_high_dbm": -4.5}
        self.assertEqual(band_fill(rows, figures), [-11, -9, -7, -5])

    def test_wide_step_gets_several(self):
        rows = self.rows(-12, -9, -8)
        figures = {"range_x": 2.0, "p_low_dbm": -11.0, "p_high_dbm": -8.5}
        self.assertEqual(band_fill(rows, figures), [-11, -10])

    def test_fine_steps_and_empty_band_need_none(self):
        rows = self.rows(-12, -11, -10)
        self.assertEqual(band_fill(rows, {"range_x": 1.5, "p_low_dbm": -11.5, "p_high_dbm": -10.2}), [])
        self.assertEqual(band_fill(self.rows(-12, -10), {"range_x": 0.0}), [])


class Deck(unittest.TestCase):
    params = {"pin": "-8", "vstart": "1.2", "rload": "30000", "tstart": "9.995e-08", "tstop": "1.1e-06"}
    places = {"header": "h.spice", "netlist": "n.spice", "root": "/root", "bridge_ic": "", "op_hint": "", "waves": "w.tsv"}

    def deck(self):
        with open(DECK) as handle:
            return handle.read()

    def test_filled(self):
        text = fill_deck(self.deck(), self.params, self.places)
        self.assertIn(".param pin=-8 vstart=1.2 rload=30000 tstart=9.995e-08 tstop=1.1e-06\n", text)
        self.assertIn(".include /root/benches/board.spice\n", text)
        self.assertIn("wrdata w.tsv ", text)
        self.assertNotIn("$", text)

    def test_unknown_parameter(self):
        with self.assertRaises(ValueError):
            fill_deck(self.deck(), dict(self.params, cycles="900"), self.places)

    def test_place_left_open(self):
        places = dict(self.places)
        del places["waves"]
        with self.assertRaises(ValueError):
            fill_deck(self.deck(), self.params, places)


class SettledLevel(unittest.TestCase):
    def test_exponential(self):
        # 1 - 0.5 ** n: each window halves what is left
        self.assertAlmostEqual(settled_level(0.5, 0.75, 0.875), 1.0)

    def test_falling(self):
        self.assertAlmostEqual(settled_level(2.0, 1.5, 1.25), 1.0)

    def test_settled_or_not_shrinking_is_kept(self):
        self.assertEqual(settled_level(1.0, 1.0, 1.0), 1.0)
        self.assertEqual(settled_level(1.0, 1.1, 1.2), 1.2)
        self.assertEqual(settled_level(1.0, 1.1, 1.0), 1.0)


class BridgeRatios(unittest.TestCase):
    def setUp(self):
        # 0.9 us of a store at 0.5 V; the gates head for 0.55 V with a 0.3 us time constant
        time = [index * PERIOD / 8 for index in range(8 * 810 + 1)]
        self.waves = {"time": time, "v_dd": [0.5] * len(time),
                      "v_bp": [0.45] * len(time), "v_bn": [0.45] * len(time)}
        for node in ("v_gp1", "v_gp2"):
            self.waves[node] = [0.55 - 0.1 * math.exp(-instant / 0.3e-6) for instant in time]

    def test_end_of_run(self):
        ratios = bridge_ratios(self.waves)
        self.assertAlmostEqual(ratios["bp"], 0.9)
        self.assertAlmostEqual(ratios["gp1"], (0.55 - 0.1 * math.exp(-3)) / 0.5, delta=0.002)

    def test_extrapolated(self):
        ratios = bridge_ratios(self.waves, extrapolate=True)
        self.assertAlmostEqual(ratios["bn"], 0.9)
        self.assertAlmostEqual(ratios["gp2"], 1.1, delta=0.001)


class FirstGuess(unittest.TestCase):
    def test_growth_carried_on(self):
        # 0.5 V at -12 dBm and 0.8 V at -10 dBm: 1.28 V at -8 dBm
        settled = [(-10.0, 0.8), (-12.0, 0.5), (-20.0, 0.05)]
        self.assertAlmostEqual(first_guess(-8.0, settled), 1.28, places=6)

    def test_growth_over_a_wider_step(self):
        settled = [(-12.0, 0.5), (-10.0, 0.8)]
        self.assertAlmostEqual(first_guess(-6.0, settled), 0.8 * 1.6 ** 2, places=6)

    def test_from_one_point(self):
        # 6 dB more power doubles the voltage into the same load
        self.assertAlmostEqual(first_guess(-6.0, [(-12.0, 0.5)]), 0.5 * 10 ** 0.3, places=6)

    def test_points_above_are_left_out(self):
        self.assertAlmostEqual(first_guess(-12.0, [(-10.0, 0.8)]), (0.15e-4 / 10 ** 0.2 * 30e3) ** 0.5,
                               places=6)

    def test_without_points(self):
        # 15% of 100 uW into 30 kohm
        self.assertAlmostEqual(first_guess(-10.0, []), (0.15e-4 * 30e3) ** 0.5, places=6)


class OperatingPoint(unittest.TestCase):
    def test_nodes_without_branches(self):
        nodes = operating_point(os.path.join(CASES, "op_false.txt"))
        self.assertEqual(len(nodes), 9)
        self.assertAlmostEqual(nodes["xdut.xsense.xrmid.x0.t2"], 1073.79)
        self.assertNotIn("vload#branch", nodes)

    def test_unreadable_logs_fail(self):
        for name in ("op_garbled.txt", "op_no_domain.txt"):
            with self.assertRaises(SimulationFailed):
                operating_point(os.path.join(CASES, name))

    def test_log_without_a_solution(self):
        with self.assertRaises(SimulationFailed):
            operating_point(os.path.join(CASES, "merge_short.spice"))


class FalseNodes(unittest.TestCase):
    def test_false_start(self):
        nodes = operating_point(os.path.join(CASES, "op_false.txt"))
        # the bias mirror's node sits a little below ground, within the margin
        self.assertEqual(false_nodes(nodes, 1.837474),
                         ["xdut.tapc", "xdut.xsense.mid", "xdut.xsense.xrmid.x0.t2"])

    def test_sound_start(self):
        self.assertEqual(false_nodes(operating_point(os.path.join(CASES, "op_sound.txt")), 0.5), [])

    def test_blocks(self):
        self.assertEqual(block("xdut.xsense.xrmid.x0.t2"), "xdut.xsense")
        self.assertEqual(block("xdut.tapc"), "xdut.tapc")


class OpHint(unittest.TestCase):
    def setUp(self):
        nodes = operating_point(os.path.join(CASES, "op_sound.txt"))
        self.reference = {name: volts / nodes["vdd"] for name, volts in nodes.items()}

    def test_every_node_of_the_blocks_at_its_share(self):
        hint = op_hint(self.reference, {"xdut.xsense", "xdut.tapc"}, 2.0)
        self.assertEqual(hint, ".ic v(xdut.tapc)=0.800000 v(xdut.xsense.mid)=0.400000 "
                               "v(xdut.xsense.xrmid.x0.t2)=0.200000")

    def test_block_unknown_to_the_reference(self):
        with self.assertRaises(SimulationFailed):
            op_hint(self.reference, {"xdut.xtrim"}, 2.0)


if __name__ == "__main__":
    unittest.main()


class ExtendLow(unittest.TestCase):
    # the ff sweep of the extracted core: every point from -12 dBm up lies above the level
    ff = [(-12, 58.11, 0.713), (-10, 59.90, 0.960), (-8, 61.60, 1.261), (-6, 62.53, 1.613),
          (-4, 61.78, 2.010)]

    def rows(self, points):
        return [{"pin_dbm": pin, "pce_pct": pce, "vout": vout, "v_rf_max": 1.0}
                for pin, pce, vout in points]

    def fake(self, table):
        def low_point(folder, pin, rows, states):
            return {"pin_dbm": pin, "pce_pct": table[pin], "vout": 0.5, "v_rf_max": 1.0,
                    "eff_av_pct": 20.0, "store_pct": 0.0}
        return low_point

    def test_points_added_until_one_falls_under_the_level(self):
        with mock.patch.object(pce_sweep, "low_point", self.fake({-14: 57.0, -16: 54.0})):
            rows = pce_sweep.extend_low("unused", self.rows(self.ff), {})
        self.assertEqual([row["pin_dbm"] for row in rows][:3], [-16, -14, -12])

    def test_no_point_where_the_sweep_holds_the_edge(self):
        points = [(-12, 50.0, 0.7)] + self.ff[1:]
        with mock.patch.object(pce_sweep, "low_point", self.fake({})):
            rows = pce_sweep.extend_low("unused", self.rows(points), {})
        self.assertEqual(rows[0]["pin_dbm"], -12)

    def test_limited_by_count(self):
        table = {-12 - 2 * step: 60.0 for step in range(1, 10)}
        with mock.patch.object(pce_sweep, "low_point", self.fake(table)):
            rows = pce_sweep.extend_low("unused", self.rows(self.ff), {}, limit=3)
        self.assertEqual(rows[0]["pin_dbm"], -18)
