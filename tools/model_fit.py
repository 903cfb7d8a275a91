"""Model bench: block fits, the SystemVerilog model and the transistors at -10 dBm into 100 kohm."""

import itertools
import math
import os
import queue
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from deck import fill_deck  # noqa: E402
from pce_reduce import RATING_V  # noqa: E402
from pce_sweep import (BRIDGE_NODES, SimulationFailed, bridge_ratios, op_hint,  # noqa: E402
                       sound_run)
from steady_state import (PERIOD, NotSettled, measure, read_waveforms, settle_point,  # noqa: E402
                          store_state, window_mean)

JOBS = int(os.environ.get("MODEL_JOBS", "3"))

# run priorities
FIRST = 0
LATER = 1

PIN_DBM = -10.0
LOAD_OHM = 100e3

# rectifier table
# Powers reach +10 dBm and levels 2.4 V, so that the limiter's clamp and a disabled limiter can
# both be run on the model.
RECT_POWERS_DBM = (-20.0, -15.0, -10.0, -5.0, 0.0, 5.0, 10.0)
RECT_LEVELS_V = (0.6, 1.0, 1.4, 1.6, 1.8, 2.0, 2.4)
# From 1.0 V up the current moves by under 0.04 uA after 0.3 us, except at -20 dBm from 1.4 V where
# about 1 uA still drifts, so those runs end 10 ns after their two windows. At 0.6 V it still falls
# by about 0.1 % each 0.1 us at 1 us, so that level keeps its full run.
RECT_STOP_S = 0.61e-6
RECT_SLOW_LEVELS_V = (0.6,)
RECT_SLOW_STOP_S = 1.0e-6
RECT_CYCLES = 270

# Block staircase through the tester's force line, as (name, volts, seconds held). Each hold is
# measured over its second half. The supply rises from 0 V because a solved operating point can
# land on a false branch of res_xhigh_po.
RISE_S = 2e-6
EDGE_S = 10e-9
HOLD_S = 6e-6
RAMP_RATE = 1e4
IQ_LEVELS = (("iq_0v6", 0.6), ("iq_1v0", 1.0), ("iq_1v4", 1.4), ("iq_1v6", 1.6))
RAMP_LOW = 1.6
RAMP_HIGH = 1.84
IQ_HIGH = ("iq_1v8", 1.8)
STEP_LOW = 1.6
STEP_HIGH = 1.85

# The threshold's step is read from a second ramp at the next code up, T0 set, against the
# ramp at code 8, so that the comparator's delay cancels.
FIT_CODE = 8
STEP_CODE = 9

# The limiter holds the domain within a fraction of a millivolt over its range, so the tester
# forces currents across it and the domain is read. The currents only rise, because after a
# step down the shunt gate recovers over about 10 us, and the first one charges the store.
SHUNT_CURRENTS_A = (10e-6, 100e-6, 1e-3, 2e-3)
SHUNT_CHARGE_S = 44e-6
TAPC_RATIO = 0.343
TAPL_RATIO = 0.318

# macro at the comparison point
MACRO_SPAN_V = 0.1
MACRO_SHORT_CYCLES = 450
MACRO_SHORT_S = 1e-6
MACRO_LEAD_S = 0.1e-6
# half a microsecond after the lead reads the output within 0.1 mV of a whole one
MACRO_FINAL_CYCLES = 450
# Each final starts its bridge from the previous one's means, which moves the store current as much
# as the start does, so a slow secant needs more than two steps (the core with the port capacitors
# drawn too small, at ss, took more than three).
REFINEMENTS = 4

DECKS = os.path.join(ROOT, "benches")
WAVES = "waves.tsv"

FAILURE_MARKERS = ("fatal error", "Error on line", "simulation(s) aborted", "Timestep too small")

# first sound start of the macro's runs, as each node's share of the domain
_sound = {}
_sound_lock = threading.Lock()


class FalseStart(SimulationFailed):
    """A macro run fell on a false operating point before any macro run had a sound one."""

    def __init__(self, message, blocks):
        super().__init__(message)
        self.blocks = blocks


# tables and fits

def read_columns(path, names):
    """Columns of an ngspice wrdata table that must hold time and names."""
    return read_waveforms(path, names)


def cycle_mean(waves, name, cycles, period=PERIOD, before=0):
    """Mean of a column over whole rf cycles, ending `before` cycles ahead of the run's end."""
    time_axis = waves["time"]
    stop = time_axis[-1] - before * period
    return window_mean(time_axis, waves[name], stop - cycles * period, stop)


def interpolate(levels, values, x):
    """Linear between levels, carried on along the end segments outside them."""
    if len(levels) < 2 or len(levels) != len(values):
        raise ValueError("a table needs two levels or more, each with a value")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("table levels must rise")
    index = 0
    while index < len(levels) - 2 and x > levels[index + 1]:
        index += 1
    share = (x - levels[index]) / (levels[index + 1] - levels[index])
    return values[index] + share * (values[index + 1] - values[index])


def rect_current(powers, levels, table, p_dbm, volts):
    """Bilinear in available power (watts) and voltage, the power held to the table's span (as the model does)."""
    if len(table) != len(powers) or any(len(row) != len(levels) for row in table):
        raise ValueError("the current table is %d rows for %d powers" % (len(table), len(powers)))
    p_dbm = min(max(p_dbm, powers[0]), powers[-1])
    watts = [10 ** (power / 10) for power in powers]
    return interpolate(watts, [interpolate(levels, row, volts) for row in table], 10 ** (p_dbm / 10))


def crossing(time_axis, values, level, rising, after=0.0):
    """First time after `after` at which values cross level in the given direction."""
    for index in range(1, len(time_axis)):
        if time_axis[index] <= after:
            continue
        left, right = values[index - 1], values[index]
        if (rising and left < level <= right) or (not rising and left > level >= right):
            share = (level - left) / (right - left)
            instant = time_axis[index - 1] + share * (time_axis[index] - time_axis[index - 1])
            if instant > after:
                return instant
    raise ValueError("no %s crossing of %g after %g s" % ("rising" if rising else "falling", level, after))


def value_at(time_axis, values, instant):
    if not time_axis[0] <= instant <= time_axis[-1]:
        raise ValueError("%g s lies outside the run" % instant)
    for index in range(1, len(time_axis)):
        if time_axis[index] >= instant:
            share = (instant - time_axis[index - 1]) / (time_axis[index] - time_axis[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def fit_line(points):
    """Least-squares slope and intercept through (x, y) points."""
    if len(points) < 2:
        raise ValueError("a line needs two points, got %d" % len(points))
    count = len(points)
    mean_x = sum(point[0] for point in points) / count
    mean_y = sum(point[1] for point in points) / count
    spread = sum((point[0] - mean_x) ** 2 for point in points)
    if spread == 0:
        raise ValueError("the points share one abscissa")
    slope = sum((point[0] - mean_x) * (point[1] - mean_y) for point in points) / spread
    return slope, mean_y - slope * mean_x


def staircase():
    """The block run's force waveform as (time, volts) corners, and its named windows.

    Windows are (start, stop) of a hold's second half, or of a whole ramp; events are the times of
    the two steps across the comparator's thresholds.
    """
    corners = [(0.0, 0.0)]
    windows = {}
    now = 0.0

    def go(volts, seconds):
        nonlocal now
        now += seconds
        corners.append((now, volts))

    def hold(name, volts):
        go(volts, RISE_S if len(corners) == 1 else EDGE_S)
        windows[name] = (now + HOLD_S / 2, now + HOLD_S)
        go(volts, HOLD_S)

    for name, volts in IQ_LEVELS:
        hold(name, volts)
    ramp = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    windows["ramp_up"] = (now, now + ramp)
    go(RAMP_HIGH, ramp)
    hold(*IQ_HIGH)
    go(RAMP_HIGH, EDGE_S)
    windows["ramp_down"] = (now, now + ramp)
    go(RAMP_LOW, ramp)
    hold("step_low", STEP_LOW)
    hold("step_high", STEP_HIGH)
    rise_step = windows["step_high"][0] - HOLD_S / 2 - EDGE_S / 2
    hold("step_back", STEP_LOW)
    fall_step = windows["step_back"][0] - HOLD_S / 2 - EDGE_S / 2
    return corners, windows, {"rise_step": rise_step, "fall_step": fall_step}


def threshold_staircase():
    """A rise to the low step and one ramp up through the rising threshold, as the block run's."""
    ramp = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    corners = [(0.0, 0.0), (RISE_S, RAMP_LOW), (RISE_S + HOLD_S, RAMP_LOW),
               (RISE_S + HOLD_S + ramp, RAMP_HIGH)]
    return corners, {"ramp_up": (RISE_S + HOLD_S, RISE_S + HOLD_S + ramp)}


def fuse_lines(code):
    """Fuse pins tied through 1 kohm to the domain for a set bit, to ground for a clear one."""
    if not 0 <= code <= 15:
        raise ValueError("trim code %r is not 0 to 15" % code)
    return "\n".join("rt%d T%d %s 1k" % (bit, bit, "VDD" if code >> bit & 1 else "0") for bit in (3, 2, 1, 0))


def rise_threshold(waves, window):
    """Domain at which power-good, read at half the domain, rises within a ramp."""
    time_axis = waves["time"]
    pg_half = [pg - v / 2 for pg, v in zip(waves["v_pg"], waves["v_dd"])]
    rise_at = crossing(time_axis, pg_half, 0.0, True, after=window[0])
    if not window[0] < rise_at < window[1]:
        raise ValueError("power-good does not rise within the ramp")
    return value_at(time_axis, waves["v_dd"], rise_at)


def current_staircase():
    """The limiter run's forced current as (time, amperes) corners, and its named windows."""
    corners = [(0.0, 0.0)]
    windows = {}
    for index, amperes in enumerate(SHUNT_CURRENTS_A):
        start = corners[-1][0] + EDGE_S
        stop = start + HOLD_S + (SHUNT_CHARGE_S if index == 0 else 0)
        corners += [(start, amperes), (stop, amperes)]
        windows["shunt_%d" % index] = (stop - HOLD_S / 2, stop)
    return corners, windows


def limiter_figures(waves, windows, iq):
    """Clamp level and transconductance from the domain at forced currents.

    The shunt takes the forced current less the store's and the quiescent current, the latter
    carried on from its two highest levels. The line is fitted as voltage against current, since
    the currents span decades while the domain moves by millivolts.
    """
    time_axis = waves["time"]
    slope, intercept = fit_line(iq[-2:])
    points = []
    for index, forced in enumerate(SHUNT_CURRENTS_A):
        window = windows["shunt_%d" % index]
        volts = window_mean(time_axis, waves["v_dd"], *window)
        if window_mean(time_axis, waves["v_pg"], *window) < volts / 2:
            raise ValueError("power-good is low at %g A forced, so the limiter's tap is not set" % forced)
        shunt = forced - window_mean(time_axis, waves["i_store"], *window) - (intercept + slope * volts)
        points.append((shunt, volts))
    resistance, clamp = fit_line(points)
    if not resistance > 0:
        # The level path can hold the domain flat, or a little lower at high current (ff 85 C), so
        # the limiter is taken as a stiff clamp at its lowest current, over the span it moves.
        currents = [point[0] for point in points]
        volts = [point[1] for point in points]
        span = max(max(volts) - min(volts), 1e-3)
        return {"clamp_v": volts[0], "shunt_gm_s": (max(currents) - min(currents)) / span,
                "shunt_points": points}
    return {"clamp_v": clamp, "shunt_gm_s": 1 / resistance, "shunt_points": points}


def block_figures(waves, windows, events):
    """Store, quiescent current and comparator figures from the block staircase."""
    time_axis = waves["time"]

    def mean(name, window):
        return window_mean(time_axis, waves[name], *windows[window])

    # store from the middle of the two ramps, whose leakage cancels
    def middle(window):
        start, stop = windows[window]
        return start + 0.1 * (stop - start), stop - 0.1 * (stop - start)

    up = window_mean(time_axis, waves["i_store"], *middle("ramp_up"))
    down = window_mean(time_axis, waves["i_store"], *middle("ramp_down"))
    store_f = (up - down) / (2 * RAMP_RATE)
    if not store_f > 0:
        raise ValueError("the store's ramps give no capacitance (%g F)" % store_f)

    # a string on a false branch of res_xhigh_po shows wrong tap ratios
    supply = mean("v_dd", IQ_HIGH[0])
    for name, ratio in (("v_tapc", TAPC_RATIO), ("v_tapl", TAPL_RATIO)):
        share = mean(name, IQ_HIGH[0]) / supply
        if abs(share / ratio - 1) > 0.1:
            raise ValueError("%s is %.3f of the domain, not about %.3f" % (name[2:], share, ratio))

    iq = []
    for name, _ in IQ_LEVELS + (IQ_HIGH,):
        volts = mean("v_dd", name)
        iq.append((volts, mean("i_supply", name) - mean("i_store", name)))
    if any(amperes <= 0 for _, amperes in iq):
        raise ValueError("a block draws no current from the domain: %s" % iq)

    # comparator, pg read at half the domain
    pg_half = [pg - v / 2 for pg, v in zip(waves["v_pg"], waves["v_dd"])]
    ramp_down = windows["ramp_down"]
    rise_v = rise_threshold(waves, windows["ramp_up"])
    fall_at = crossing(time_axis, pg_half, 0.0, False, after=ramp_down[0])
    if not ramp_down[0] < fall_at < ramp_down[1]:
        raise ValueError("power-good does not fall within the ramp down")
    rise_delay = crossing(time_axis, pg_half, 0.0, True, after=events["rise_step"]) - events["rise_step"]
    fall_delay = crossing(time_axis, pg_half, 0.0, False, after=events["fall_step"]) - events["fall_step"]
    return {
        "store_f": store_f,
        "iq": iq,
        "rise_v": rise_v,
        "fall_v": value_at(time_axis, waves["v_dd"], fall_at),
        "rise_delay_s": rise_delay,
        "fall_delay_s": fall_delay,
    }


def sv_list(values):
    return "'{" + ", ".join("%.6e" % value for value in values) + "}"


def parameter_text(corner, powers, levels, table, port_table, blocks):
    """The model's generated include."""
    if len(port_table) != len(powers) or any(len(row) != len(levels) for row in port_table):
        raise ValueError("the port power table is not %d rows of %d levels" % (len(powers), len(levels)))
    iq_levels = [volts for volts, _ in blocks["iq"]]
    iq_currents = [amperes for _, amperes in blocks["iq"]]
    if any(later <= earlier for earlier, later in zip(iq_levels, iq_levels[1:])):
        raise ValueError("the quiescent levels do not rise")
    rows = ",\n    ".join(sv_list(row) for row in table)
    port_rows = ",\n    ".join(sv_list(row) for row in port_table)
    return "\n".join([
        "// generated by tools/model_fit.py in make model CORNER=%s, kept in model/fitted by make model-params CORNER=%s"
        % (corner, corner),
        "",
        "// rectifier output current, domain forced, store and board match attached",
        "localparam int RECT_POWERS = %d;" % len(powers),
        "localparam int RECT_LEVELS = %d;" % len(levels),
        "real rect_power_dbm [0:RECT_POWERS-1] = %s;" % sv_list(powers),
        "real rect_level_v [0:RECT_LEVELS-1] = %s;" % sv_list(levels),
        "real rect_current_a [0:RECT_POWERS-1][0:RECT_LEVELS-1] = '{\n    %s};" % rows,
        "",
        "// rf power into the port at the same points",
        "real port_power_w [0:RECT_POWERS-1][0:RECT_LEVELS-1] = '{\n    %s};" % port_rows,
        "",
        "// string, limiter, comparator and bench bias, pg high at the top level only",
        "localparam int IQ_LEVELS = %d;" % len(iq_levels),
        "real iq_level_v [0:IQ_LEVELS-1] = %s;" % sv_list(iq_levels),
        "real iq_current_a [0:IQ_LEVELS-1] = %s;" % sv_list(iq_currents),
        "",
        "// store from its current on a 10 mV/us ramp",
        "localparam real STORE_F = %.6e;" % blocks["store_f"],
        "",
        "// limiter, line through the domain at forced shunt currents of 10 uA to 2 mA",
        "localparam real CLAMP_V = %.6f;" % blocks["clamp_v"],
        "localparam real SHUNT_GM_S = %.6e;" % blocks["shunt_gm_s"],
        "",
        "// comparator at code 8, thresholds on a 10 mV/us ramp, delays after a step from 1.60 V to 1.85 V and back",
        "localparam real RISE_V = %.6f;" % blocks["rise_v"],
        "localparam real FALL_V = %.6f;" % blocks["fall_v"],

        "localparam real RISE_DELAY_S = %.6e;" % blocks["rise_delay_s"],
        "localparam real FALL_DELAY_S = %.6e;" % blocks["fall_delay_s"],
        "",
        "// rising threshold's step a code, from a second ramp at code %d" % STEP_CODE,
        "localparam real LSB_V = %.6f;" % blocks["lsb_v"],
        "",
    ])


def figure(text, name):
    """The value of a `name = value` line of a run's output."""
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                value = float(fields[1])
            except ValueError:
                raise ValueError("%s is not a number: %r" % (name, fields[1].strip())) from None
            if not math.isfinite(value):
                raise ValueError("%s is not finite" % name)
            return value
    raise ValueError("no %s in the run's output" % name)


# runs

def tag(value):
    return ("%+.2f" % value).replace("+", "p").replace("-", "m").replace(".", "_")


def simulate(folder, name, deck, params, elements=(), extra=()):
    """One ngspice run of a bench deck in its own folder, and the path of the table it wrote."""
    with open(os.path.join(DECKS, deck)) as handle:
        template = handle.read()
    includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    with open(os.path.join(run_folder, deck), "w") as handle:
        handle.write(fill_deck(template, params, includes, elements, extra))
    waves = os.path.join(run_folder, WAVES)
    if os.path.exists(waves):
        os.remove(waves)
    log = os.path.join(run_folder, "ngspice.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise SimulationFailed("%s: %s (see %s/ngspice.log)" % (name, marker, name))
    if result.returncode != 0 or not os.path.exists(waves):
        raise SimulationFailed("ngspice failed on %s (exit %d), see %s/ngspice.log" % (name, result.returncode, name))
    return waves


def rect_point(folder, pin, level):
    """Mean rectifier output current over the last whole cycles, domain forced at level."""
    name = "rect_%s_%s" % (tag(pin), tag(level))
    stop = RECT_SLOW_STOP_S if level in RECT_SLOW_LEVELS_V else RECT_STOP_S
    waves = simulate(folder, name, "model_rect.spice", {"pin": pin, "level": level, "stop": stop})
    table = read_columns(waves, ("v_dd", "i_rect", "p_port"))
    os.remove(waves)
    current = cycle_mean(table, "i_rect", RECT_CYCLES)
    earlier = cycle_mean(table, "i_rect", RECT_CYCLES, before=RECT_CYCLES)
    port = cycle_mean(table, "p_port", RECT_CYCLES)
    # Above the open-circuit level the forced domain drives the bridge backwards, and the port
    # gives power back, so a negative figure is kept.
    if not math.isfinite(port):
        raise ValueError("the port power at %g dBm and %g V is not finite" % (pin, level))
    print("rect %+6.1f dBm at %.2f V: %+9.3f uA (the window before: %+9.3f uA), port %.3f uW"
          % (pin, level, 1e6 * current, 1e6 * earlier, 1e6 * port), flush=True)
    return current, port


def pwl_line(element, nodes, corners):
    return "%s %s PWL(%s)" % (element, nodes, " ".join("%.6g %.6g" % corner for corner in corners))


def staircase_run(folder, name, corners, code):
    """The string, limiter and comparator on the tester's force waveform, fuses at code."""
    elements = [pwl_line("vforce", "force 0", corners)] + fuse_lines(code).split("\n")
    waves = simulate(folder, name, "model_blocks.spice", {"stop": corners[-1][0]}, elements)
    table = read_columns(waves, ("v_dd", "i_supply", "i_store", "v_pg", "v_tapc", "v_tapl"))
    os.remove(waves)
    return table


def block_run(folder):
    corners, windows, events = staircase()
    return block_figures(staircase_run(folder, "blocks", corners, FIT_CODE), windows, events)


def threshold_run(folder, code):
    corners, windows = threshold_staircase()
    table = staircase_run(folder, "threshold_code%d" % code, corners, code)
    return rise_threshold(table, windows["ramp_up"])


def limiter_run(folder):
    corners, windows = current_staircase()
    waves = simulate(folder, "limiter", "model_limiter.spice", {"stop": corners[-1][0]},
                     [pwl_line("iforce", "0 VDD", corners)])
    table = read_columns(waves, ("v_dd", "i_store", "v_pg", "v_tapl"))
    os.remove(waves)
    return table, windows


def macro_run(folder, name, vstart, cycles, ratios=None, sound=None, blocks=()):
    """Waveforms of one macro run from the store at vstart.

    A start with a node out of range is made again with every node of the affected blocks held
    at its share of the domain in sound, the first sound start of the macro's runs, as the PCE
    sweep does. Without one yet, FalseStart carries the blocks to hold.
    """
    sound = _sound if sound is None else sound
    stop = MACRO_LEAD_S + cycles * PERIOD if ratios else MACRO_SHORT_S
    bridge = [".ic" + "".join(" v(xdut.xrect.%s)=%.6f" % (node.upper(), ratios[node] * vstart)
                              for node in sorted(ratios))] if ratios else []
    highest = max([vstart] + [ratios[node] * vstart for node in BRIDGE_NODES]) if ratios else vstart
    params = {"pin": PIN_DBM, "rload": LOAD_OHM, "vstart": "%.6f" % vstart, "stop": stop,
              "start": stop - cycles * PERIOD - 50e-12}

    def attempt(held):
        with _sound_lock:
            hint = [op_hint(sound, held, vstart)] if held and sound else []
        waves = simulate(folder, name, "model_macro.spice", params, extra=bridge + hint)
        return waves, os.path.join(folder, name, "ngspice.log")

    waves = sound_run(attempt, name, "%s from %.4f V" % (name, vstart), highest, sound, _sound_lock, blocks,
                      FalseStart)
    try:
        return read_waveforms(waves)
    finally:
        os.remove(waves)


def macro_guess(levels, currents, iq, load_ohm):
    """Domain voltage at which the rectifier's current at the bench's power meets the load and the
    quiescent current, on the table's row and the block figures."""
    iq_levels = [volts for volts, _ in iq]
    iq_currents = [amperes for _, amperes in iq]

    def excess(volts):
        return interpolate(levels, currents, volts) - volts / load_ohm - interpolate(iq_levels, iq_currents, volts)

    low, high = levels[0], levels[-1]
    if not excess(low) > 0 > excess(high):
        raise ValueError("the rectifier's current does not cross the load's between %g and %g V" % (low, high))
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def macro_output(folder, runs, guess):
    """Settled output of the whole macro, found from two short runs about the guess.

    The final run starts its bridge nodes from the nearer short run's means, so that it settles
    within its lead, and is repeated along the secant while the store carries over 1% of the load.
    """
    levels = (guess - MACRO_SPAN_V, guess + MACRO_SPAN_V)
    shorts = [runs.submit(FIRST, macro_run, folder, "macro_short%d" % index, level, MACRO_SHORT_CYCLES)
              for index, level in enumerate(levels)]
    held = {}
    for index, future in enumerate(shorts):
        try:
            shorts[index] = future.result()
        except FalseStart as failure:
            held[index] = failure.blocks
    # The two shorts run side by side, so one that fell on a false start is made again once the
    # other has given a sound one.
    if len(held) == len(levels):
        raise SimulationFailed("both macro shorts start from false operating points")
    for index, blocks in held.items():
        shorts[index] = runs.submit(FIRST, macro_run, folder, "macro_short%d" % index, levels[index],
                                    MACRO_SHORT_CYCLES, None, None, blocks).result()
    states = [store_state(waves, MACRO_SHORT_CYCLES) for waves in shorts]
    for (volts, amperes) in states:
        print("macro short at %.4f V: store %+.3f uA" % (volts, 1e6 * amperes), flush=True)
    (v_low, i_low), (v_high, i_high) = states
    vstart = settle_point(v_low, i_low, v_high, i_high)
    reference = min(zip(states, shorts), key=lambda item: abs(item[0][0] - vstart))
    ratios = bridge_ratios(reference[1])
    v_ref, i_ref = reference[0]
    p_available = 1e-3 * 10 ** (PIN_DBM / 10)
    for attempt in range(REFINEMENTS + 1):
        if not 0.1 < vstart < RATING_V + 0.5:
            raise SimulationFailed("the macro's settled point %.3f V lies out of reach" % vstart)
        waves = runs.submit(FIRST, macro_run, folder, "macro_final%d" % attempt, vstart, MACRO_FINAL_CYCLES,
                            ratios).result()
        volts, amperes = store_state(waves, MACRO_FINAL_CYCLES)
        try:
            figures = measure(waves, p_available, MACRO_FINAL_CYCLES)
        except NotSettled:
            print("macro final at %.4f V: store %+.3f uA, not settled" % (volts, 1e6 * amperes), flush=True)
            vstart, v_ref, i_ref = settle_point(v_ref, i_ref, volts, amperes), volts, amperes
            ratios = bridge_ratios(waves)
            continue
        print("macro final at %.4f V: store %.2f %% of the load" % (figures["vout"], figures["store_pct"]),
              flush=True)
        return figures
    raise SimulationFailed("the macro has no settled window after %d refinements" % REFINEMENTS)


class Runs:
    """Simulations on a fixed number of workers, the lower priority first, then in order.

    The macro's runs go ahead of the queued table points, so that its search runs alongside
    the table and not after it.
    """

    def __init__(self, workers):
        self.queue = queue.PriorityQueue()
        self.order = itertools.count()
        self.workers = [threading.Thread(target=self.work) for _ in range(workers)]
        for worker in self.workers:
            worker.start()

    def submit(self, priority, function, *args):
        future = Future()
        self.queue.put((priority, next(self.order), future, function, args))
        return future

    def work(self):
        while True:
            _, _, future, function, args = self.queue.get()
            if future is None:
                return
            if not future.set_running_or_notify_cancel():
                continue
            try:
                future.set_result(function(*args))
            except BaseException as failure:
                future.set_exception(failure)

    def close(self):
        """Drops the queued runs, lets the running ones end and stops the workers."""
        while True:
            try:
                _, _, future, _, _ = self.queue.get_nowait()
            except queue.Empty:
                break
            if future is not None:
                future.cancel()
        for _ in self.workers:
            self.queue.put((LATER + 1, next(self.order), None, None, None))
        for worker in self.workers:
            worker.join()


def included_params(deps_path, folder):
    """The parameter file that Icarus read, which must be the one fitted in this run's folder.

    Icarus looks in its working directory ahead of every -I folder, so the model is compiled
    within the run folder, and a committed file elsewhere is never picked up.
    """
    with open(deps_path) as handle:
        names = [line.strip() for line in handle if line.strip().endswith("isar_model_params.svh")]
    if len(names) != 1:
        raise ValueError("the model read %d parameter files: %s" % (len(names), names))
    path = os.path.realpath(os.path.join(folder, names[0]))
    if path != os.path.realpath(os.path.join(folder, "isar_model_params.svh")):
        raise ValueError("the model read %s, not the parameters fitted in %s" % (path, folder))
    return path


def model_output(folder):
    binary = os.path.join(folder, "isar_model_sens.vvp")
    deps = os.path.join(folder, "isar_model_sens.deps")
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", folder, "-Minclude=" + deps, "-o", binary,
         os.path.join(ROOT, "benches", "isar_model_sens.sv"), os.path.join(ROOT, "model", "isar_model.sv")],
        capture_output=True, text=True, cwd=folder)
    if compile_run.returncode != 0:
        raise SimulationFailed("iverilog failed:\n%s" % compile_run.stderr)
    included_params(deps, folder)
    run = subprocess.run(["vvp", "-n", binary, "+pin=%g" % PIN_DBM, "+rload=%g" % LOAD_OHM],
                         capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationFailed("the model run failed, see model.log")
    return figure(run.stdout, "vout_model"), run.stdout


def main():
    started = time.time()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.getcwd())
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    runs = Runs(JOBS)
    try:
        # the bench's own row and the quiescent current first, for the macro's start
        blocks = runs.submit(FIRST, block_run, folder)
        points = {(PIN_DBM, level): runs.submit(FIRST, rect_point, folder, PIN_DBM, level)
                  for level in RECT_LEVELS_V}
        limiter = runs.submit(LATER, limiter_run, folder)
        next_code = runs.submit(LATER, threshold_run, folder, STEP_CODE)
        # the longer runs first, so that the last ones queued are short
        for level in sorted(RECT_LEVELS_V, key=lambda volts: volts not in RECT_SLOW_LEVELS_V):
            for pin in RECT_POWERS_DBM:
                if (pin, level) not in points:
                    points[(pin, level)] = runs.submit(LATER, rect_point, folder, pin, level)

        row = [points[(PIN_DBM, level)].result()[0] for level in RECT_LEVELS_V]
        guess = macro_guess(RECT_LEVELS_V, row, blocks.result()["iq"], LOAD_OHM)
        print("macro search from %.4f V" % guess, flush=True)
        with ThreadPoolExecutor(1) as search:
            spice = search.submit(macro_output, folder, runs, guess)
            vout_model = fit_and_run_model(folder, corner, points, blocks, limiter, next_code)
            spice = spice.result()
    finally:
        runs.close()

    vout_spice = spice["vout"]
    print("vout_model = %.5f" % vout_model)
    print("vout_spice = %.5f" % vout_spice)
    print("vout_err_pct = %.4f" % (100 * abs(vout_model - vout_spice) / vout_spice))
    print("store_pct = %.4f" % spice["store_pct"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))
    print("run_s = %.0f" % (time.time() - started))
    return 0


def fit_and_run_model(folder, corner, points, blocks, limiter, next_code):
    """The model's include from the finished runs, and the model's settled output."""
    table = [[points[(pin, level)].result()[0] for level in RECT_LEVELS_V] for pin in RECT_POWERS_DBM]
    port_table = [[points[(pin, level)].result()[1] for level in RECT_LEVELS_V] for pin in RECT_POWERS_DBM]
    blocks = dict(blocks.result())
    blocks.update(limiter_figures(*limiter.result(), blocks["iq"]))
    blocks["lsb_v"] = (next_code.result() - blocks["rise_v"]) / (STEP_CODE - FIT_CODE)

    include = os.path.join(folder, "isar_model_params.svh")
    with open(include, "w") as handle:
        handle.write(parameter_text(corner, RECT_POWERS_DBM, RECT_LEVELS_V, table, port_table, blocks))
    for volts, amperes in blocks["iq"]:
        print("iq at %.3f V: %.3f uA" % (volts, 1e6 * amperes))
    print("limiter: clamp %.4f V, gm %.4g S from %s" % (blocks["clamp_v"], blocks["shunt_gm_s"],
          ", ".join("%.3f mA at %.5f V" % (1e3 * i, v) for i, v in blocks["shunt_points"])))
    print("comparator: rise %.4f V, fall %.4f V, delays %.3f us and %.3f us"
          % (blocks["rise_v"], blocks["fall_v"], 1e6 * blocks["rise_delay_s"], 1e6 * blocks["fall_delay_s"]))
    print("trim step: %.3f mV a code (code %d against code %d)" % (1e3 * blocks["lsb_v"], STEP_CODE, FIT_CODE))
    print("store: %.1f pF" % (1e12 * blocks["store_f"]), flush=True)

    vout_model, model_text = model_output(folder)
    print(model_text.strip(), flush=True)
    return vout_model


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print("model bench failed: %s" % failure, file=sys.stderr)
        sys.exit(1)
