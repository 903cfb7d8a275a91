import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from steady_state import (PERIOD, NotSettled, measure, read_waveforms,  # noqa: E402
                          settle_point, store_state, window_mean)


def case(name):
    return read_waveforms(os.path.join(HERE, "cases", name))


class PortResistor(unittest.TestCase):
    def setUp(self):
        self.waves = case("port_resistor.tsv")

    def test_known_pce(self):
        # 22.5 uW (plus 0.125 nW of ripple) into the load from 100 uW at the port
        figures = measure(self.waves, p_available=200e-6, cycles=10)
        self.assertAlmostEqual(figures["p_port_w"], 100e-6, delta=0.1e-6)
        self.assertAlmostEqual(figures["p_load_w"], 22.5001e-6, delta=0.01e-6)
        self.assertAlmostEqual(figures["pce_pct"], 22.5, delta=0.03)
        self.assertAlmostEqual(figures["eff_av_pct"], 11.25, delta=0.02)
        self.assertAlmostEqual(figures["vout"], 1.5, delta=1e-4)

    def test_store_share_printed(self):
        figures = measure(self.waves, p_available=200e-6, cycles=10)
        self.assertAlmostEqual(figures["store_ua"], 0.075, delta=0.002)
        self.assertAlmostEqual(figures["store_pct"], 0.5, delta=0.02)

    def test_bridge_peak(self):
        # 0.9 V plus 1.1 V on the bridge nodes, above the 1.7 V from the domain to the trough
        figures = measure(self.waves, p_available=200e-6, cycles=10)
        self.assertAlmostEqual(figures["v_rf_max"], 2.0, delta=0.01)

    def test_swapped_port_current_fails(self):
        waves = dict(self.waves)
        waves["i_rfp"] = [-value for value in waves["i_rfp"]]
        waves["i_rfn"] = [-value for value in waves["i_rfn"]]
        with self.assertRaises(ValueError):
            measure(waves, p_available=200e-6, cycles=10)

    def test_one_line_counts_half(self):
        # the second port line carries half the power; leaving it out doubles the efficiency
        waves = dict(self.waves)
        waves["i_rfn"] = [0.0] * len(waves["time"])
        figures = measure(waves, p_available=200e-6, cycles=10)
        self.assertAlmostEqual(figures["pce_pct"], 45.0, delta=0.06)

    def test_store_state(self):
        volts, amperes = store_state(self.waves, cycles=10)
        self.assertAlmostEqual(volts, 1.5, delta=1e-4)
        self.assertAlmostEqual(amperes, 0.075e-6, delta=0.002e-6)

    def test_window_longer_than_run(self):
        with self.assertRaises(ValueError):
            measure(self.waves, p_available=200e-6, cycles=40)


class Settling(unittest.TestCase):
    def test_store_still_charging_is_refused(self):
        with self.assertRaises(NotSettled):
            measure(case("store_settling.tsv"), p_available=200e-6, cycles=10)

    def test_store_discharging_is_refused(self):
        waves = case("store_settling.tsv")
        waves["i_store"] = [-value for value in waves["i_store"]]
        with self.assertRaises(NotSettled):
            measure(waves, p_available=200e-6, cycles=10)

    def test_settle_point(self):
        self.assertAlmostEqual(settle_point(1.2, 5e-6, 1.8, -15e-6), 1.35)

    def test_settle_point_both_orders(self):
        self.assertAlmostEqual(settle_point(1.8, -15e-6, 1.2, 5e-6), 1.35)

    def test_settle_point_without_slope(self):
        with self.assertRaises(ValueError):
            settle_point(1.2, 5e-6, 1.8, 5e-6)


class Window(unittest.TestCase):
    def test_whole_cycles_cancel(self):
        time = [index * PERIOD / 50 for index in range(501)]
        values = [math.sin(2 * math.pi * instant / PERIOD) for instant in time]
        self.assertAlmostEqual(window_mean(time, values, 0, 10 * PERIOD), 0.0, places=9)
        # over half a cycle the mean is 2/pi of the amplitude
        half = window_mean(time, values, 0, 0.5 * PERIOD)
        self.assertAlmostEqual(half, 2 / math.pi, delta=0.002)

    def test_window_between_samples(self):
        time = [0.0, 1.0, 2.0]
        values = [0.0, 2.0, 4.0]
        self.assertAlmostEqual(window_mean(time, values, 0.5, 1.5), 2.0)


class Garbled(unittest.TestCase):
    def test_refused(self):
        for name in ("waveform_missing_column.tsv", "waveform_garbled.tsv",
                     "waveform_short_line.tsv", "waveform_empty.tsv"):
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    case(name)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            case("waveform_absent.tsv")


if __name__ == "__main__":
    unittest.main()
