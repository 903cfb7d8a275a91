import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

from sens_search import (COLUMNS, CLAMP_HIGH_V, CLAMP_LOW_V, ROOT, WAVES, Bench, NoSettledState,  # noqa: E402
                         SimulationFailed, fill_deck, find_state, first_guess, next_start, spice_number,
                         state, window)
from steady_state import read_waveforms  # noqa: E402

PLANT_COLUMNS = ("volts", "store_a", "load_a", "shunt_a")


def read_plant(name):
    """A plant's table as rows of floats; a short line, a missing column or a word fails."""
    with open(os.path.join(HERE, "cases", name)) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != PLANT_COLUMNS:
        raise ValueError("%s lacks the columns %s" % (name, " ".join(PLANT_COLUMNS)))
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(PLANT_COLUMNS):
            raise ValueError("%s has a line of %d fields" % (name, len(fields)))
        rows.append([float(field) for field in fields])
    return rows


class Plant:
    """Store, load and shunt currents interpolated from a table at the start voltage."""

    def __init__(self, name):
        self.rows = read_plant(name)
        self.runs = []

    def __call__(self, volts):
        self.runs.append(volts)
        rows = self.rows
        for left, right in zip(rows, rows[1:]):
            if left[0] <= volts <= right[0]:
                share = (volts - left[0]) / (right[0] - left[0])
                values = [a + share * (b - a) for a, b in zip(left, right)]
                break
        else:
            values = rows[0] if volts < rows[0][0] else rows[-1]
        return dict(zip(PLANT_COLUMNS[1:], values[1:]), vout=volts)


class Search(unittest.TestCase):
    def test_known_zero(self):
        plant = Plant("sens_known_zero.tsv")
        point = find_state(plant, plant, guess=1.0, slope=-2 / 100e3)
        self.assertEqual(point["state"], "settled")
        # 1% of 15 uA on a slope of 35 uA/V is 4 mV
        self.assertAlmostEqual(point["vout"], 1.5, delta=0.005)
        self.assertLessEqual(len(plant.runs), 9)

    def test_known_zero_from_above(self):
        plant = Plant("sens_known_zero.tsv")
        point = find_state(plant, plant, guess=2.3, slope=-2 / 100e3)
        self.assertAlmostEqual(point["vout"], 1.5, delta=0.005)

    def test_clamp(self):
        plant = Plant("sens_clamp.tsv")
        point = find_state(plant, plant, guess=1.2, slope=-2 / 500e3)
        self.assertEqual(point["state"], "clamp")
        self.assertTrue(CLAMP_LOW_V <= point["vout"] <= CLAMP_HIGH_V)
        self.assertGreater(abs(point["store_a"]), 0.01 * point["load_a"])

    def test_no_zero(self):
        plant = Plant("sens_no_zero.tsv")
        with self.assertRaises(NoSettledState):
            find_state(plant, plant, guess=1.5, slope=-2 / 100e3)
        self.assertLessEqual(len(plant.runs), 6)

    def test_limited_by_count(self):
        # a store that never settles in a final window ends after the given count of finals
        plant = Plant("sens_known_zero.tsv")

        def final(volts):
            point = plant(volts)
            point["store_a"] += 1e-6 if point["store_a"] > 0 else -1e-6
            return point

        with self.assertRaises(NoSettledState):
            find_state(plant, final, guess=1.0, slope=-2 / 100e3, finals=2)

    def test_garbled_plant_fails(self):
        for name in ("sens_garbled.tsv", "sens_missing_column.tsv", "sens_absent.tsv"):
            with self.assertRaises((ValueError, OSError)):
                Plant(name)


class NextStart(unittest.TestCase):
    def test_bracket_line(self):
        points = [{"start": 1.2, "vout": 1.2, "store_a": 6e-6},
                  {"start": 1.8, "vout": 1.8, "store_a": -3e-6}]
        self.assertAlmostEqual(next_start(points, -2e-5), 1.6, places=6)

    def test_step_along_slope_either_way(self):
        charging = [{"start": 1.0, "vout": 1.0, "store_a": 4e-6}]
        draining = [{"start": 1.0, "vout": 1.0, "store_a": -4e-6}]
        self.assertAlmostEqual(next_start(charging, -2e-5), 1.2, places=6)
        self.assertAlmostEqual(next_start(draining, -2e-5), 0.8, places=6)

    def test_bracket_bisected_when_slow(self):
        # the latest run took off less than half the current, so the bracket is halved
        points = [{"start": 1.8, "vout": 1.8, "store_a": -60e-6},
                  {"start": 1.2, "vout": 1.2, "store_a": 6e-6},
                  {"start": 1.25, "vout": 1.25, "store_a": 5e-6}]
        self.assertAlmostEqual(next_start(points, -2e-5), 1.525, places=6)

    def test_bracket_illinois(self):
        # the far end counts half once the latest run took off most of the current
        points = [{"start": 1.8, "vout": 1.8, "store_a": -6e-6},
                  {"start": 1.2, "vout": 1.2, "store_a": 6e-6},
                  {"start": 1.5, "vout": 1.5, "store_a": 1e-6}]
        self.assertAlmostEqual(next_start(points, -2e-5), 1.575, places=6)

    def test_range_ends(self):
        with self.assertRaises(NoSettledState):
            next_start([{"start": 2.4, "vout": 2.4, "store_a": 1e-6}], -2e-5)
        with self.assertRaises(NoSettledState):
            next_start([{"start": 0.3, "vout": 0.3, "store_a": -1e-6}], -2e-5)


class State(unittest.TestCase):
    def test_share(self):
        self.assertEqual(state({"vout": 1.5, "store_a": 0.14e-6, "load_a": 15e-6, "shunt_a": 0}), "settled")
        self.assertEqual(state({"vout": 1.5, "store_a": -0.14e-6, "load_a": 15e-6, "shunt_a": 0}), "settled")
        self.assertIsNone(state({"vout": 1.5, "store_a": 0.3e-6, "load_a": 15e-6, "shunt_a": 0}))

    def test_clamp_needs_window_and_shunt(self):
        held = {"vout": 1.885, "store_a": 4e-6, "load_a": 3.8e-6, "shunt_a": 5e-6}
        self.assertEqual(state(held), "clamp")
        self.assertIsNone(state(dict(held, shunt_a=3e-6)))
        self.assertIsNone(state(dict(held, vout=1.7)))
        self.assertIsNone(state(dict(held, vout=2.0)))

    def test_no_load_fails(self):
        with self.assertRaises(ValueError):
            state({"vout": 1.5, "store_a": 0, "load_a": -15e-6, "shunt_a": 0})


class Inputs(unittest.TestCase):
    def test_window_known(self):
        waves = read_waveforms(os.path.join(HERE, "cases", "sens_window.tsv"), COLUMNS)
        point = window(waves, 2)
        self.assertAlmostEqual(point["vout"], 1.5, places=9)
        self.assertAlmostEqual(point["store_a"], 0.075e-6, delta=1e-12)
        self.assertAlmostEqual(point["port_w"], 50e-6, delta=1e-12)
        self.assertAlmostEqual(point["load_w"], 22.5e-6, delta=1e-12)
        self.assertAlmostEqual(point["shunt_a"], 2e-6, delta=1e-12)

    def test_waveform_without_shunt_fails(self):
        with self.assertRaises(ValueError):
            read_waveforms(os.path.join(HERE, "cases", "store_settling.tsv"), COLUMNS)

    def test_numbers(self):
        self.assertEqual(spice_number("500k"), 500e3)
        self.assertEqual(spice_number("1meg"), 1e6)
        self.assertEqual(spice_number("-10"), -10)
        self.assertEqual(spice_number("2.5e4"), 25e3)
        for text in ("", "k50", "1,5", "nan", "abc"):
            with self.assertRaises(ValueError):
                spice_number(text)

    def test_guess(self):
        self.assertAlmostEqual(first_guess(-10, 100e3), 1.581, delta=0.001)
        self.assertEqual(first_guess(-10, 500e3), 1.885)


def read_case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class Deck(unittest.TestCase):
    def test_known_fill(self):
        deck = fill_deck(read_case("sens_deck_known.spice"), {"pin": "-5.0", "rload": "500000.0"},
                         ("/kit/header.spice", "/run/cells.spice"), extra=[".ic v(rfp)=0"]).splitlines()
        self.assertEqual(deck[:4], ["sens: a small deck to fill", ".include /kit/header.spice",
                                    ".include /run/cells.spice",
                                    ".include %s" % os.path.join(ROOT, "spice", "isarectifier.spice")])
        self.assertIn(".param pin=-5.0", deck)
        self.assertIn(".param rload=500000.0", deck)
        self.assertIn(".param keep=3", deck)
        self.assertNotIn(".param pin=-10", deck)
        self.assertEqual(deck.index(".ic v(rfp)=0") + 1, deck.index(".control"))

    def test_missing_param_fails(self):
        with self.assertRaises(ValueError) as raised:
            fill_deck(read_case("sens_deck_known.spice"), {"pin": "-5", "vstart": "1.5"}, ())
        self.assertIn("vstart", str(raised.exception))

    def test_untitled_deck_fails(self):
        with self.assertRaises(ValueError):
            fill_deck(read_case("sens_deck_untitled.spice"), {"pin": "-5"}, ())

    def test_bench_deck_takes_every_value(self):
        environment = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
        with mock.patch.dict(os.environ, environment):
            bench = Bench("/run", -5.0, 50e3, "91.27f", "940e6")
            first = bench.deck(1.25, 540).splitlines()
            bench.ratios = {"bp": 1.0, "bn": -0.1, "gp1": 0.6, "gp2": 0.5}
            later = bench.deck(1.25, 90).splitlines()
        for line in (".param pin=-5.0", ".param rload=50000.0", ".param cmatch=91.27f", ".param freq=940e6",
                     ".param vstart=1.250000"):
            self.assertIn(line, first)
        stop = [line for line in first if line.startswith(".param stop=")]
        self.assertEqual(len(stop), 1)
        # 540 cycles of the carrier after the 0.1 us start
        self.assertAlmostEqual(float(stop[0].split("=")[1]), 0.1e-6 + 540 / 940e6, delta=1e-15)
        self.assertFalse(any(line.startswith(".ic v(xdut.xrect") for line in first))
        self.assertIn(".ic v(xdut.xrect.BP)=1.250000 v(xdut.xrect.BN)=-0.125000 v(xdut.xrect.GP1)=0.750000"
                      " v(xdut.xrect.GP2)=0.625000", later)


class FalseStart(unittest.TestCase):
    """Bench runs on canned ngspice logs, each run handing back the window case as its waveforms."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        environment = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
        patcher = mock.patch.dict(os.environ, environment)
        patcher.start()
        self.addCleanup(patcher.stop)
        self.bench = Bench(self.folder, -10.0, 100e3)
        self.logs = []
        self.decks = []
        patcher = mock.patch("sens_search.subprocess.run", side_effect=self.ngspice)
        patcher.start()
        self.addCleanup(patcher.stop)

    def ngspice(self, command, cwd, stdout, stderr):
        with open(command[-1]) as handle:
            self.decks.append(handle.read().splitlines())
        stdout.write(read_case(self.logs.pop(0)))
        shutil.copy(os.path.join(HERE, "cases", "sens_window.tsv"), os.path.join(cwd, WAVES))
        return subprocess.CompletedProcess(command, 0)

    def hints(self, deck):
        return [line for line in deck if line.startswith(".ic v(xdut.xsense")]

    def test_sound_start_is_kept(self):
        self.logs = ["sens_op_sound.txt"]
        waves = self.bench.simulate(1.5, 90)
        self.assertEqual(len(self.decks), 1)
        self.assertEqual(self.hints(self.decks[0]), [])
        self.assertAlmostEqual(self.bench.reference["xdut.xsense.mid"], 0.5 / 1.5)
        self.assertIn("v_dd", waves)
        self.assertFalse(os.path.exists(os.path.join(self.folder, WAVES)))

    def test_false_start_is_made_again_with_its_block_held(self):
        self.logs = ["sens_op_sound.txt", "sens_op_false.txt", "sens_op_sound.txt"]
        self.bench.simulate(1.5, 90)
        self.bench.simulate(1.2, 90)
        self.assertEqual(len(self.decks), 3)
        self.assertEqual(self.hints(self.decks[1]), [])
        # every node of the sense string at its share of the domain in the first start
        self.assertEqual(self.hints(self.decks[2]),
                         [".ic v(xdut.xsense.mid)=0.400000 v(xdut.xsense.top6)=0.480000 "
                          "v(xdut.xsense.upper2)=0.416000 v(xdut.xsense.xrbot.x0.t2)=0.000037 "
                          "v(xdut.xsense.xru2.x0.t1)=0.416000"])
        self.assertEqual(self.bench.count, 2)

    def test_first_start_false_fails(self):
        self.logs = ["sens_op_false.txt"]
        with self.assertRaises(SimulationFailed) as raised:
            self.bench.simulate(1.5, 540)
        self.assertIn("no sound start", str(raised.exception))
        self.assertFalse(os.path.exists(os.path.join(self.folder, WAVES)))

    def test_still_false_after_the_retries_fails(self):
        self.logs = ["sens_op_sound.txt"] + ["sens_op_false.txt"] * 3
        self.bench.simulate(1.5, 90)
        with self.assertRaises(SimulationFailed) as raised:
            self.bench.simulate(1.5, 90)
        self.assertIn("after 3 runs", str(raised.exception))
        self.assertEqual(self.logs, [])
        self.assertFalse(os.path.exists(os.path.join(self.folder, WAVES)))

    def test_log_without_a_solution_fails(self):
        self.logs = ["sens_op_no_solution.txt"]
        with self.assertRaises(SimulationFailed) as raised:
            self.bench.simulate(1.5, 90)
        self.assertIn("no initial transient solution", str(raised.exception))

    def test_bench_deck_keeps_the_solution_printed(self):
        with open(os.path.join(ROOT, "benches", "sens.spice")) as handle:
            lines = [line.lower() for line in handle if not line.startswith("*")]
        self.assertFalse(any("noinit" in line for line in lines))


if __name__ == "__main__":
    unittest.main()
