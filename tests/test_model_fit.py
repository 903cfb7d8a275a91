import math
import os
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

from model_fit import (FIRST, LATER, PERIOD, SHUNT_CURRENTS_A, WAVES, FalseStart, Runs,  # noqa: E402
                       SimulationFailed, block_figures, crossing, current_staircase, cycle_mean, figure,
                       fill_deck, fit_line, fuse_lines, included_params, interpolate, limiter_figures,
                       macro_guess, macro_run, parameter_text, pwl_line, read_columns, rect_current,
                       rise_threshold, staircase, threshold_staircase)


def case(name):
    return os.path.join(HERE, "cases", name)


class Interpolate(unittest.TestCase):
    def test_between_levels(self):
        self.assertAlmostEqual(interpolate([0.6, 1.0, 1.4], [10.0, 6.0, 0.0], 1.2), 3.0)
        self.assertAlmostEqual(interpolate([0.6, 1.0, 1.4], [10.0, 6.0, 0.0], 0.7), 9.0)

    def test_carried_on_outside(self):
        self.assertAlmostEqual(interpolate([0.6, 1.0, 1.4], [10.0, 6.0, 0.0], 1.6), -3.0)
        self.assertAlmostEqual(interpolate([0.6, 1.0, 1.4], [10.0, 6.0, 0.0], 0.4), 12.0)

    def test_garbled_tables(self):
        for levels, values in (([1.0], [1.0]), ([0.6, 1.0], [1.0]), ([1.0, 0.6], [1.0, 2.0]),
                               ([0.6, 0.6], [1.0, 2.0])):
            with self.assertRaises(ValueError):
                interpolate(levels, values, 0.8)


class RectCurrent(unittest.TestCase):
    powers = [-20.0, -10.0, 0.0]
    levels = [0.6, 1.0, 1.4, 1.8]

    def current(self, p_dbm, volts):
        # a plane in milliwatts and volts is met exactly by the bilinear table
        return 30e-6 + 2e-5 * 10 ** (p_dbm / 10) - 20e-6 * volts

    def table(self):
        return [[self.current(p_dbm, volts) for volts in self.levels] for p_dbm in self.powers]

    def test_plane(self):
        for p_dbm, volts in ((-10.0, 1.5), (-15.0, 1.2), (-3.0, 0.7), (-12.5, 1.9)):
            self.assertAlmostEqual(rect_current(self.powers, self.levels, self.table(), p_dbm, volts),
                                   self.current(p_dbm, volts), delta=1e-12)

    def test_power_held_to_the_span(self):
        table = self.table()
        self.assertAlmostEqual(rect_current(self.powers, self.levels, table, 10.0, 1.0),
                               self.current(0.0, 1.0), delta=1e-12)
        self.assertAlmostEqual(rect_current(self.powers, self.levels, table, -30.0, 1.0),
                               self.current(-20.0, 1.0), delta=1e-12)

    def test_short_row_fails(self):
        table = self.table()
        table[1] = table[1][:-1]
        with self.assertRaises(ValueError):
            rect_current(self.powers, self.levels, table, -10.0, 1.0)


class FitLine(unittest.TestCase):
    def test_known_line(self):
        slope, intercept = fit_line([(1.89, 0.25e-3), (1.91, 1.25e-3), (1.93, 2.25e-3)])
        self.assertAlmostEqual(slope, 0.05, delta=1e-9)
        self.assertAlmostEqual(-intercept / slope, 1.885, delta=1e-9)

    def test_order_does_not_matter(self):
        points = [(1.0, 2.0), (2.0, 3.5), (3.0, 6.0)]
        self.assertEqual(fit_line(points), fit_line(points[::-1]))

    def test_too_few_points(self):
        for points in ([], [(1.0, 2.0)], [(1.0, 2.0), (1.0, 3.0)]):
            with self.assertRaises(ValueError):
                fit_line(points)


class Crossing(unittest.TestCase):
    time_axis = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]

    def test_edges(self):
        self.assertAlmostEqual(crossing(self.time_axis, self.values, 0.25, True), 0.25)
        self.assertAlmostEqual(crossing(self.time_axis, self.values, 0.25, False), 1.75)
        self.assertAlmostEqual(crossing(self.time_axis, self.values, 0.25, True, after=1.0), 2.25)

    def test_none(self):
        with self.assertRaises(ValueError):
            crossing(self.time_axis, self.values, 2.0, True)
        with self.assertRaises(ValueError):
            crossing(self.time_axis, self.values, 0.5, False, after=3.5)


class ReadColumns(unittest.TestCase):
    def test_whole_cycles(self):
        # port resistor case: 1.5 V on the domain, 0.075 uA into the store
        waves = read_columns(case("port_resistor.tsv"), ("v_dd", "i_store"))
        self.assertAlmostEqual(cycle_mean(waves, "v_dd", 10), 1.5, delta=1e-4)
        self.assertAlmostEqual(cycle_mean(waves, "i_store", 10), 0.075e-6, delta=0.002e-6)

    def test_window_ahead_of_the_end(self):
        waves = {"time": [index * PERIOD / 4 for index in range(41)]}
        waves["ramp"] = [index * PERIOD / 4 for index in range(41)]
        self.assertAlmostEqual(cycle_mean(waves, "ramp", 2), 9 * PERIOD, delta=1e-18)
        self.assertAlmostEqual(cycle_mean(waves, "ramp", 2, before=2), 7 * PERIOD, delta=1e-18)

    def test_bad_files(self):
        for name in ("waveform_empty.tsv", "waveform_garbled.tsv", "waveform_missing_column.tsv",
                     "waveform_short_line.tsv"):
            with self.assertRaises(ValueError, msg=name):
                read_columns(case(name), ("v_dd", "i_store"))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            read_columns(case("no_such_waveform.tsv"), ("v_dd",))


STORE_F = 200e-12
LEAK_A = 1e-9
CLAMP_V = 1.885
GM_S = 0.05
RISE_V = 1.75
FALL_V = 1.675
RISE_DELAY_S = 0.1e-6
FALL_DELAY_S = 0.15e-6


def synthetic_blocks(invert_pg=False, tapl_ratio=0.318):
    """The block staircase through an ideal store and quiescent current, and a comparator with
    hysteresis and inertial delays."""
    corners, windows, events = staircase()
    step = 10e-9
    count = int(round(corners[-1][0] / step))
    waves = {name: [] for name in ("time", "v_dd", "i_supply", "i_store", "v_pg", "v_tapc", "v_tapl")}
    segment = 0
    pg = False
    held = 0.0
    for index in range(count + 1):
        now = index * step
        while segment < len(corners) - 2 and now >= corners[segment + 1][0] - 1e-15:
            segment += 1
        (t0, v0), (t1, v1) = corners[segment], corners[segment + 1]
        volts = v0 + (v1 - v0) * (now - t0) / (t1 - t0)
        store = STORE_F * (v1 - v0) / (t1 - t0) + LEAK_A
        wants = volts > RISE_V if not pg else not volts < FALL_V
        held = held + step if wants != pg else 0.0
        if held >= (RISE_DELAY_S if not pg else FALL_DELAY_S) - 1e-15:
            pg, held = not pg, 0.0
        level = volts if pg != invert_pg else 0.0
        for name, value in (("time", now), ("v_dd", volts), ("i_supply", 1e-6 * volts + store),
                            ("i_store", store), ("v_pg", level), ("v_tapc", 0.343 * volts),
                            ("v_tapl", tapl_ratio * volts)):
            waves[name].append(value)
    return waves, windows, events


class Threshold(unittest.TestCase):
    def test_fuse_lines(self):
        self.assertEqual(fuse_lines(8).split("\n"), ["rt3 T3 VDD 1k", "rt2 T2 0 1k", "rt1 T1 0 1k", "rt0 T0 0 1k"])
        self.assertEqual(fuse_lines(9).split("\n")[3], "rt0 T0 VDD 1k")
        self.assertEqual(fuse_lines(6).split("\n"), ["rt3 T3 0 1k", "rt2 T2 VDD 1k", "rt1 T1 VDD 1k", "rt0 T0 0 1k"])
        for code in (-1, 16):
            with self.assertRaises(ValueError):
                fuse_lines(code)

    def ramp(self, threshold, pg_high=True):
        corners, windows = threshold_staircase()
        waves = {"time": [], "v_dd": [], "v_pg": []}
        for index in range(3201):
            now = index * 10e-9
            volts = 0.0
            for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
                if t0 <= now <= t1:
                    volts = v0 + (v1 - v0) * (now - t0) / (t1 - t0)
            waves["time"].append(now)
            waves["v_dd"].append(volts)
            waves["v_pg"].append(volts if pg_high and volts > threshold and now > windows["ramp_up"][0] else 0.0)
        return waves, windows["ramp_up"]

    def test_known_thresholds(self):
        # one code a step of 12 mV, read on the same ramp in both orders
        low = rise_threshold(*self.ramp(1.750))
        high = rise_threshold(*self.ramp(1.762))
        self.assertAlmostEqual(low, 1.750, delta=0.2e-3)
        self.assertAlmostEqual(high - low, 0.012, delta=0.3e-3)
        self.assertAlmostEqual(low - high, -0.012, delta=0.3e-3)

    def test_no_edge_fails(self):
        with self.assertRaises(ValueError):
            rise_threshold(*self.ramp(1.75, pg_high=False))
        with self.assertRaises(ValueError):
            rise_threshold(*self.ramp(1.90))


class IncludedParams(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.deps = os.path.join(self.folder, "deps")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, *lines):
        with open(self.deps, "w") as handle:
            handle.write("".join(line + "\n" for line in lines))

    def test_own_folder(self):
        self.write("./isar_model_params.svh")
        self.assertEqual(included_params(self.deps, self.folder),
                         os.path.realpath(os.path.join(self.folder, "isar_model_params.svh")))

    def test_committed_file_fails(self):
        self.write(os.path.join(ROOT, "model", "fitted", "tt", "isar_model_params.svh"))
        with self.assertRaises(ValueError):
            included_params(self.deps, self.folder)

    def test_none_or_two_fail(self):
        for lines in ((), ("./isar_model_params.svh", "other/isar_model_params.svh")):
            self.write(*lines)
            with self.assertRaises(ValueError):
                included_params(self.deps, self.folder)


class BlockFigures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = block_figures(*synthetic_blocks())

    def test_store(self):
        self.assertAlmostEqual(self.figures["store_f"], STORE_F, delta=0.01 * STORE_F)

    def test_quiescent(self):
        levels = [volts for volts, _ in self.figures["iq"]]
        self.assertEqual([round(volts, 3) for volts in levels], [0.6, 1.0, 1.4, 1.6, 1.8])
        for volts, amperes in self.figures["iq"]:
            self.assertAlmostEqual(amperes, 1e-6 * volts, delta=1e-12)

    def test_comparator(self):
        # thresholds plus the ramp's travel within each delay
        self.assertAlmostEqual(self.figures["rise_v"], RISE_V + 1e4 * RISE_DELAY_S, delta=0.3e-3)
        self.assertAlmostEqual(self.figures["fall_v"], FALL_V - 1e4 * FALL_DELAY_S, delta=0.3e-3)
        self.assertAlmostEqual(self.figures["rise_delay_s"], RISE_DELAY_S, delta=15e-9)
        self.assertAlmostEqual(self.figures["fall_delay_s"], FALL_DELAY_S, delta=15e-9)

    def test_inverted_pg_fails(self):
        with self.assertRaises(ValueError):
            block_figures(*synthetic_blocks(invert_pg=True))

    def test_false_branch_fails(self):
        with self.assertRaises(ValueError):
            block_figures(*synthetic_blocks(tapl_ratio=0.5))



def synthetic_limiter(resistance=1 / GM_S, pg_high=True):
    """Forced currents into an ideal store, quiescent current of 1 uA/V and a shunt behind
    `resistance` above the clamp."""
    corners, windows = current_staircase()
    waves = {name: [] for name in ("time", "v_dd", "i_store", "v_pg", "v_tapl")}
    for (t0, a0), (t1, a1) in zip(corners, corners[1:]):
        for share in (0.0, 0.5) if t1 < corners[-1][0] else (0.0, 0.5, 1.0):
            now = t0 + share * (t1 - t0)
            forced = a0 + share * (a1 - a0)
            volts = (CLAMP_V + resistance * forced) / (1 + resistance * 1e-6)
            for name, value in (("time", now), ("v_dd", volts), ("i_store", 0.0),
                                ("v_pg", volts if pg_high else 0.0), ("v_tapl", 0.318 * volts)):
                waves[name].append(value)
    return waves, windows


class LimiterFigures(unittest.TestCase):
    iq = [(1.6, 1.6e-6), (1.8, 1.8e-6)]

    def test_known_line(self):
        figures = limiter_figures(*synthetic_limiter(), self.iq)
        self.assertAlmostEqual(figures["clamp_v"], CLAMP_V, delta=1e-6)
        self.assertAlmostEqual(figures["shunt_gm_s"], GM_S, delta=1e-4 * GM_S)
        self.assertEqual(len(figures["shunt_points"]), len(SHUNT_CURRENTS_A))

    def test_pg_low_fails(self):
        with self.assertRaises(ValueError):
            limiter_figures(*synthetic_limiter(pg_high=False), self.iq)

    def test_falling_domain_is_a_stiff_clamp(self):
        figures = limiter_figures(*synthetic_limiter(resistance=-1.0), self.iq)
        volts = [point[1] for point in figures["shunt_points"]]
        currents = [point[0] for point in figures["shunt_points"]]
        self.assertAlmostEqual(figures["clamp_v"], volts[0])
        self.assertLess(volts[-1], volts[0])
        span = max(max(volts) - min(volts), 1e-3)
        self.assertAlmostEqual(figures["shunt_gm_s"], (max(currents) - min(currents)) / span)


class Figure(unittest.TestCase):
    def test_known(self):
        self.assertEqual(figure("t_settle_us = 80\nvout_model = 1.290323\n", "vout_model"), 1.290323)

    def test_missing_or_garbled(self):
        for text in ("", "vout_model =\n", "vout_model = nan\n", "vout_model = 1.2 V\n", "vout = 1.2\n"):
            with self.assertRaises(ValueError, msg=text):
                figure(text, "vout_model")


POWERS = [-20.0, 0.0]
LEVELS = [0.6, 1.0, 1.4, 1.8]
SOURCE_OHM = 50e3


def thevenin_table(amperes_at_minus_10):
    """A rectifier of short-circuit current i0 behind 50 kohm, i0 linear in available power."""
    rows = []
    for p_dbm, scale in zip(POWERS, (0.5, 1.5)):
        rows.append([scale * amperes_at_minus_10 - volts / SOURCE_OHM for volts in LEVELS])
    return rows


def port_table(efficiency=0.8):
    """Port power a fixed share of the available power, the same at every level."""
    return [[efficiency * 1e-3 * 10 ** (p_dbm / 10) for _ in LEVELS] for p_dbm in POWERS]


def blocks():
    return {"store_f": 200e-12, "iq": [(0.6, 0.6e-6), (1.0, 1.0e-6), (1.8, 1.8e-6)], "clamp_v": 1.9,
            "shunt_gm_s": 0.01, "rise_v": 1.75, "fall_v": 1.675, "rise_delay_s": 0.1e-6,
            "fall_delay_s": 0.1e-6, "lsb_v": 0.012}


class ParameterText(unittest.TestCase):
    def test_known_lines(self):
        text = parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), port_table(), blocks())
        self.assertTrue(text.startswith("// generated by tools/model_fit.py"))
        self.assertIn("localparam int RECT_POWERS = 2;", text)
        self.assertIn("localparam real CLAMP_V = 1.900000;", text)
        self.assertIn("real iq_level_v [0:IQ_LEVELS-1] = '{6.000000e-01, 1.000000e+00, 1.800000e+00};", text)
        self.assertIn("localparam real LSB_V = 0.012000;", text)
        self.assertIn("real port_power_w [0:RECT_POWERS-1][0:RECT_LEVELS-1] = '{\n"
                      "    '{8.000000e-06, 8.000000e-06, 8.000000e-06, 8.000000e-06},", text)

    def test_short_port_table_fails(self):
        table = port_table()
        table[1] = table[1][:-1]
        with self.assertRaises(ValueError):
            parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), table, blocks())
        with self.assertRaises(ValueError):
            parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), port_table()[:1], blocks())

    def test_garbled_blocks(self):
        figures = blocks()
        figures["iq"] = [(1.0, 1e-6), (0.6, 0.6e-6)]
        with self.assertRaises(ValueError):
            parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), port_table(), figures)
        figures["iq"] = blocks()["iq"]
        del figures["lsb_v"]
        with self.assertRaises(KeyError):
            parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), port_table(), figures)
        del figures["clamp_v"]
        with self.assertRaises(KeyError):
            parameter_text("tt", POWERS, LEVELS, thevenin_table(40e-6), port_table(), figures)


def source_scale(p_dbm):
    """The short-circuit current's share of the -10 dBm figure in thevenin_table, 0.5 to 1.5 in milliwatts."""
    share = (10 ** (p_dbm / 10) - 10 ** (POWERS[0] / 10)) / (10 ** (POWERS[1] / 10) - 10 ** (POWERS[0] / 10))
    return 0.5 + share


class Model(unittest.TestCase):
    """The model's store equation against its closed-form steady state."""

    def run_model(self, table, pin, rload):
        folder = tempfile.mkdtemp()
        try:
            with open(os.path.join(folder, "isar_model_params.svh"), "w") as handle:
                handle.write(parameter_text("tt", POWERS, LEVELS, table, port_table(), blocks()))
            binary = os.path.join(folder, "model.vvp")
            subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary,
                            os.path.join(ROOT, "benches", "isar_model_sens.sv"),
                            os.path.join(ROOT, "model", "isar_model.sv")], check=True, cwd=folder)
            run = subprocess.run(["vvp", "-n", binary, "+pin=%g" % pin, "+rload=%g" % rload],
                                 capture_output=True, text=True, cwd=folder)
            return run.returncode, run.stdout
        finally:
            shutil.rmtree(folder)

    def test_below_the_clamp(self):
        # 0.59 of 40 uA behind 50 kohm, into 100 kohm and 1 uA/V: i0 / 31 uS
        code, text = self.run_model(thevenin_table(40e-6), -10.0, 100e3)
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figure(text, "vout_model"), source_scale(-10.0) * 40e-6 / 31e-6, delta=1e-4)
        self.assertEqual(figure(text, "pg_model"), 0)
        self.assertEqual(figure(text, "ishunt_model_ua"), 0)

    def test_clamped(self):
        # 0.59 of 600 uA: the shunt of 10 mS above 1.9 V takes the excess
        code, text = self.run_model(thevenin_table(600e-6), -10.0, 100e3)
        self.assertEqual(code, 0, text)
        volts = (source_scale(-10.0) * 600e-6 + 0.01 * 1.9) / (31e-6 + 0.01)
        self.assertAlmostEqual(figure(text, "vout_model"), volts, delta=1e-4)
        self.assertAlmostEqual(figure(text, "ishunt_model_ua"), 1e4 * (volts - 1.9), delta=0.5)
        self.assertEqual(figure(text, "pg_model"), 1)

    def test_power_interpolated(self):
        # -15 dBm is 2.2 % of the way from 10 uW to 1 mW, so i0 is 0.522 of the -10 dBm figure,
        # against 0.75 for a line in dBm
        code, text = self.run_model(thevenin_table(40e-6), -15.0, 100e3)
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(source_scale(-15.0), 0.52184, delta=1e-5)
        self.assertAlmostEqual(figure(text, "vout_model"), source_scale(-15.0) * 40e-6 / 31e-6, delta=1e-4)

    def test_port_power(self):
        # 0.8 of the available power at the table's powers and, linear in watts, between them
        for pin, microwatts in ((-20.0, 8.0), (-15.0, 0.8 * 31.6228), (0.0, 800.0)):
            code, text = self.run_model(thevenin_table(40e-6), pin, 100e3)
            self.assertEqual(code, 0, text)
            self.assertAlmostEqual(figure(text, "pport_model_uw"), microwatts, delta=0.01)


class FillDeck(unittest.TestCase):
    includes = ("/kit/header.spice", "/run/cells.spice")

    def template(self, name="deck_known.spice"):
        with open(case(name)) as handle:
            return handle.read()

    def test_known_deck(self):
        lines = fill_deck(self.template(), {"level": 1.25, "stop": 2e-6}, self.includes,
                          elements=["vin in 0 PWL(0 0 2u 1.25)"], extra=[".ic v(in)=1.25"]).splitlines()
        self.assertEqual(lines[:4], ["deck_known: a divider with a pulsed source", ".include /kit/header.spice",
                                     ".include /run/cells.spice",
                                     ".include %s" % os.path.join(ROOT, "spice", "isarectifier.spice")])
        self.assertIn(".param level=1.25", lines)
        self.assertIn(".param stop=2e-06", lines)
        self.assertIn(".param rtop=1k", lines)
        self.assertIn("vin in 0 PWL(0 0 2u 1.25)", lines)
        self.assertNotIn("vin in 0 PWL(0 0 1u 1)", lines)
        self.assertEqual(lines.index(".ic v(in)=1.25") + 1, lines.index(".control"))
        self.assertEqual(lines[-1], ".end")

    def test_text_values_as_given(self):
        text = fill_deck(self.template(), {"level": "1.500000"}, self.includes)
        self.assertIn(".param level=1.500000\n", text)

    def test_missing_param_fails(self):
        with self.assertRaises(ValueError):
            fill_deck(self.template(), {"level": 1.0, "vstart": 1.5}, self.includes)

    def test_missing_element_fails(self):
        with self.assertRaises(ValueError):
            fill_deck(self.template(), {}, self.includes, elements=["vforce force 0 PWL(0 0 1u 1)"])

    def test_untitled_deck_fails(self):
        for template in (self.template("deck_untitled.spice"), ""):
            with self.assertRaises(ValueError):
                fill_deck(template, {"level": 1.0}, self.includes)

    def test_extra_without_control_fails(self):
        template = self.template().replace(".control", "").replace(".endc", "")
        with self.assertRaises(ValueError):
            fill_deck(template, {}, self.includes, extra=[".ic v(in)=1"])

    def test_bench_decks_hold_the_names_filled(self):
        # every deck the bench runs, with the names and elements the bench gives it
        cases = (("model_rect.spice", {"pin": -10.0, "level": 1.4, "stop": 0.61e-6}, []),
                 ("model_blocks.spice", {"stop": 1e-5},
                  [pwl_line("vforce", "force 0", staircase()[0])] + fuse_lines(9).split("\n")),
                 ("model_limiter.spice", {"stop": 1e-5}, [pwl_line("iforce", "0 VDD", current_staircase()[0])]),
                 ("model_macro.spice", {"pin": -10.0, "rload": 1e5, "vstart": "1.5", "stop": 1e-6,
                                        "start": 0.5e-6}, []))
        for deck, params, elements in cases:
            with open(os.path.join(ROOT, "benches", deck)) as handle:
                text = fill_deck(handle.read(), params, self.includes, elements, extra=[".ic v(VDD)=1"])
            self.assertIn("wrdata waves.tsv", text, deck)
            self.assertNotIn(".include spice/", text, deck)


class MacroGuess(unittest.TestCase):
    levels = [0.6, 1.0, 1.4, 1.8]

    def test_known_point(self):
        # 40 uA behind 50 kohm into 100 kohm and 1 uA/V meets at 40 uA / 31 uS
        currents = [40e-6 - volts / 50e3 for volts in self.levels]
        iq = [(0.6, 0.6e-6), (1.8, 1.8e-6)]
        self.assertAlmostEqual(macro_guess(self.levels, currents, iq, 100e3), 40 / 31, delta=1e-6)

    def test_no_crossing_fails(self):
        iq = [(0.6, 0.0), (1.8, 0.0)]
        for currents in ([1e-3] * 4, [-1e-6] * 4, [-1e-6, 0.0, 1e-6, 2e-6]):
            with self.assertRaises(ValueError):
                macro_guess(self.levels, currents, iq, 100e3)


class RunsOrder(unittest.TestCase):
    def test_first_ahead_of_later(self):
        runs = Runs(1)
        started = []
        gate = threading.Event()
        try:
            held = runs.submit(LATER, gate.wait)
            later = runs.submit(LATER, started.append, "later")
            first = runs.submit(FIRST, started.append, "first")
            gate.set()
            held.result(timeout=10)
            later.result(timeout=10)
            first.result(timeout=10)
        finally:
            gate.set()
            runs.close()
        self.assertEqual(started, ["first", "later"])

    def test_failure_reaches_the_caller(self):
        runs = Runs(2)
        try:
            future = runs.submit(FIRST, fit_line, [])
            with self.assertRaises(ValueError):
                future.result(timeout=10)
        finally:
            runs.close()

    def test_close_drops_queued_runs(self):
        runs = Runs(1)
        gate = threading.Event()
        held = runs.submit(FIRST, gate.wait)
        queued = runs.submit(LATER, fit_line, [(0.0, 0.0), (1.0, 1.0)])
        # close() drops what is still queued, so the held run must have left the queue first
        for _ in range(1000):
            if held.running():
                break
            time.sleep(0.01)
        self.assertTrue(held.running())
        closer = threading.Thread(target=runs.close)
        closer.start()
        for _ in range(1000):
            if queued.cancelled():
                break
            time.sleep(0.01)
        gate.set()
        closer.join(timeout=10)
        self.assertTrue(held.result(timeout=10))
        self.assertTrue(queued.cancelled())


class MacroFalseStart(unittest.TestCase):
    """Macro runs on canned ngspice logs, each run handing back the window case as its waveforms."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.logs = []
        self.extras = []
        patcher = mock.patch("model_fit.simulate", side_effect=self.simulate)
        patcher.start()
        self.addCleanup(patcher.stop)

    def simulate(self, folder, name, deck, params, elements=(), extra=()):
        self.extras.append(list(extra))
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        shutil.copy(case(self.logs.pop(0)), os.path.join(run_folder, "ngspice.log"))
        waves = os.path.join(run_folder, WAVES)
        shutil.copy(case("sens_window.tsv"), waves)
        return waves

    def test_sound_start_is_kept(self):
        sound = {}
        self.logs = ["sens_op_sound.txt"]
        waves = macro_run(self.folder, "macro_short0", 1.5, 450, sound=sound)
        self.assertIn("v_dd", waves)
        self.assertEqual(self.extras, [[]])
        self.assertAlmostEqual(sound["xdut.xsense.mid"], 0.5 / 1.5)

    def test_false_start_is_made_again_with_its_block_held(self):
        sound = {}
        self.logs = ["sens_op_sound.txt", "sens_op_false.txt", "sens_op_sound.txt"]
        macro_run(self.folder, "macro_short0", 1.5, 450, sound=sound)
        ratios = {"bp": 0.4, "bn": 0.4, "gp1": 0.6, "gp2": 0.6}
        macro_run(self.folder, "macro_final0", 1.2, 450, ratios, sound)
        self.assertEqual(len(self.extras), 3)
        self.assertEqual(len(self.extras[1]), 1)
        self.assertEqual(self.extras[2][1], ".ic v(xdut.xsense.mid)=0.400000 v(xdut.xsense.top6)=0.480000 "
                                            "v(xdut.xsense.upper2)=0.416000 v(xdut.xsense.xrbot.x0.t2)=0.000037 "
                                            "v(xdut.xsense.xru2.x0.t1)=0.416000")

    def test_false_start_without_a_sound_one_names_its_blocks(self):
        self.logs = ["sens_op_false.txt"]
        with self.assertRaises(FalseStart) as raised:
            macro_run(self.folder, "macro_short1", 1.5, 450, sound={})
        self.assertEqual(raised.exception.blocks, {"xdut.xsense"})
        self.assertFalse(os.path.exists(os.path.join(self.folder, "macro_short1", WAVES)))

    def test_still_false_after_the_retries_fails(self):
        sound = {}
        self.logs = ["sens_op_sound.txt"] + ["sens_op_false.txt"] * 3
        macro_run(self.folder, "macro_short0", 1.5, 450, sound=sound)
        with self.assertRaises(SimulationFailed) as raised:
            macro_run(self.folder, "macro_short1", 1.5, 450, sound=sound)
        self.assertNotIsInstance(raised.exception, FalseStart)
        self.assertEqual(self.logs, [])

    def test_log_without_a_solution_fails(self):
        self.logs = ["sens_op_no_solution.txt"]
        with self.assertRaises(SimulationFailed):
            macro_run(self.folder, "macro_short0", 1.5, 450, sound={})

    def test_bench_deck_keeps_the_solution_printed(self):
        with open(os.path.join(ROOT, "benches", "model_macro.spice")) as handle:
            lines = [line.lower() for line in handle if not line.startswith("*")]
        self.assertFalse(any("noinit" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
