"""Settled output of the macro across its load at one input power, limiter on, at one corner."""

import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from deck import fill_deck  # noqa: E402
from pce_sweep import (BRIDGE_NODES, START_S, SimulationFailed, bridge_ratios, op_hint,  # noqa: E402
                       sound_run)
from steady_state import PERIOD, SETTLED_SHARE, read_waveforms, settle_point, window_mean  # noqa: E402

DECK = os.path.join(ROOT, "benches", "sens.spice")
WAVES = "waves.tsv"

DEFAULT_PIN_DBM = -10.0
DEFAULT_LOAD_OHM = 100e3
# the board's match, passed on as written so that a default run is the board's own
DEFAULT_CMATCH = "80f"
DEFAULT_FREQ = "900e6"
GUESS_EFFICIENCY = 0.25

# search range, and the limiter's window
LOWEST_V = 0.3
HIGHEST_V = 2.4
CLAMP_LOW_V = 1.82
CLAMP_HIGH_V = 1.95
CLAMP_GUESS_V = 1.885

# The first short run starts the bridge from its operating point without rf and needs about
# 0.5 us to settle. The later runs start the bridge nodes from the first run's means.
FIRST_SHORT_CYCLES = 540
SHORT_CYCLES = 90
FINAL_CYCLES = 900
SHORTS = 6
FINALS = 5
CLOSE_SHARE = 0.01
MAX_STEP_V = 0.4

COLUMNS = ("time", "v_rfp", "v_rfn", "i_rfp", "i_rfn", "v_dd", "i_load", "i_store", "i_shunt",
           "v_bp", "v_bn", "v_gp1", "v_gp2")


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class NoSettledState(RuntimeError):
    """The search found no start from which the store settles or the limiter holds the domain."""


def spice_number(text):
    """A SPICE value such as 500k, 1meg or 1e5 as a float; anything else is refused."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*\s*",
                         str(text).lower())
    if not match:
        raise ValueError("%r is not a number" % text)
    value = float(match.group(1)) * SUFFIXES[match.group(2)]
    if not math.isfinite(value):
        raise ValueError("%r is not finite" % text)
    return value


def state(point):
    """'settled', 'clamp' or None for one window.

    point holds the window's means: vout, store_a, load_a and shunt_a. The store is settled when
    it carries at most 1% of the load current. The clamp is a domain inside the limiter's window
    with the shunt carrying at least 1% of the load current and at least the store's current, so
    the limiter takes what the store is left with.
    """
    if point["load_a"] <= 0:
        raise ValueError("the load draws no current (%g A)" % point["load_a"])
    if abs(point["store_a"]) <= SETTLED_SHARE * point["load_a"]:
        return "settled"
    if (CLAMP_LOW_V <= point["vout"] <= CLAMP_HIGH_V and point["shunt_a"] >= SETTLED_SHARE * point["load_a"]
            and point["shunt_a"] >= abs(point["store_a"])):
        return "clamp"
    return None


def first_guess(pin_dbm, load_ohm):
    """Domain at a plain efficiency into the load, no higher than the limiter's set point."""
    volts = math.sqrt(GUESS_EFFICIENCY * 1e-3 * 10 ** (pin_dbm / 10) * load_ohm)
    return min(max(volts, LOWEST_V), CLAMP_GUESS_V)


def local_slope(points):
    """Store current against domain from the two latest points, or None unless it falls."""
    if len(points) < 2:
        return None
    one, two = points[-2:]
    if one["vout"] == two["vout"]:
        return None
    slope = (one["store_a"] - two["store_a"]) / (one["vout"] - two["vout"])
    return slope if slope < 0 else None


def bracket_slope(points):
    """Slope of the store current across the closest bracket of the runs, or None without one."""
    charging = [point for point in points if point["store_a"] > 0]
    draining = [point for point in points if point["store_a"] <= 0]
    if not charging or not draining:
        return None
    low = max(charging, key=lambda point: point["vout"])
    high = min(draining, key=lambda point: point["vout"])
    if high["vout"] <= low["vout"]:
        return None
    return (high["store_a"] - low["store_a"]) / (high["vout"] - low["vout"])


def next_start(points, slope, lowest=LOWEST_V, highest=HIGHEST_V):
    """Start for the next run from the runs made so far.

    Inside a bracket (charging below, draining above) the line through its closest pair. When the
    last two runs fell on the same side, the far end's current counts half (the Illinois step), or
    the bracket is halved where the latest run took off less than half the current, so the bracket
    keeps narrowing where the current bends. Without one, a step along the slope from the run of
    least current, at most MAX_STEP_V. NoSettledState when the store charges at highest or drains
    at lowest.
    """
    charging = [point for point in points if point["store_a"] > 0]
    draining = [point for point in points if point["store_a"] <= 0]
    if draining:
        high = min(draining, key=lambda point: point["vout"])
        charging = [point for point in charging if point["vout"] < high["vout"]]
    if charging and draining:
        low = max(charging, key=lambda point: point["vout"])
        i_low, i_high = low["store_a"], high["store_a"]
        latest, before = points[-1]["store_a"], points[-2]["store_a"] if len(points) > 1 else 0
        if len(points) >= 3 and (latest > 0) == (before > 0):
            if abs(latest) > abs(before) / 2:
                return (low["vout"] + high["vout"]) / 2
            if latest > 0:
                i_high /= 2
            else:
                i_low /= 2
        estimate = settle_point(low["vout"], i_low, high["vout"], i_high)
        return min(max(estimate, lowest), highest)

    nearest = min(points, key=lambda point: abs(point["store_a"]))
    if nearest["store_a"] > 0 and max(point["start"] for point in points) >= highest:
        raise NoSettledState("the store still charges from a start at %.3f V" % highest)
    if nearest["store_a"] <= 0 and min(point["start"] for point in points) <= lowest:
        raise NoSettledState("the store still drains from a start at %.3f V" % lowest)
    step = -nearest["store_a"] / (local_slope(points) or slope)
    step = max(min(step, MAX_STEP_V), -MAX_STEP_V)
    return min(max(nearest["vout"] + step, lowest), highest)


def find_state(short, final, guess, slope, shorts=SHORTS, finals=FINALS,
               lowest=LOWEST_V, highest=HIGHEST_V):
    """Figures of the first final window in which the store is settled or the limiter holds.

    short(volts) and final(volts) run from a store started at volts and return the means of
    their last window (vout, store_a, load_a, shunt_a, and whatever else the caller measures).
    Short runs find the zero of the store current until the next start moves by less than
    CLOSE_SHARE; final runs are then refined from final runs alone, stepping along the slope of
    the short runs' bracket until the finals bracket the zero themselves. Both are limited by count.
    Returns the final figures with their start and state added.
    """
    tried = []
    start = min(max(guess, lowest), highest)
    for _ in range(shorts):
        point = dict(short(start), start=start)
        tried.append(point)
        if state(point) == "clamp":
            start = point["vout"]
            break
        following = next_start(tried, slope, lowest, highest)
        slope = local_slope(tried) or slope
        close = abs(following - point["vout"]) <= CLOSE_SHARE * point["vout"]
        start = following
        if close:
            break
    else:
        if not any(point["store_a"] > 0 for point in tried) or all(point["store_a"] > 0 for point in tried):
            raise NoSettledState("no zero of the store current after %d short runs" % shorts)

    slope = bracket_slope(tried) or slope
    ended = []
    for _ in range(finals):
        point = dict(final(start), start=start)
        kind = state(point)
        if kind:
            point["state"] = kind
            return point
        ended.append(point)
        start = next_start(ended, slope, lowest, highest)
    raise NoSettledState("the store carries %.1f%% of the load current after %d final runs"
                         % (100 * ended[-1]["store_a"] / ended[-1]["load_a"], finals))


def window(waves, cycles, period=PERIOD):
    """Means over the last whole rf cycles of a run."""
    time_axis = waves["time"]
    stop = time_axis[-1]
    begin = stop - cycles * period

    def mean(values):
        return window_mean(time_axis, values, begin, stop)

    port = [vp * ip + vn * iN for vp, ip, vn, iN
            in zip(waves["v_rfp"], waves["i_rfp"], waves["v_rfn"], waves["i_rfn"])]
    load = [v * i for v, i in zip(waves["v_dd"], waves["i_load"])]
    return {
        "vout": mean(waves["v_dd"]),
        "store_a": mean(waves["i_store"]),
        "load_a": mean(waves["i_load"]),
        "shunt_a": mean(waves["i_shunt"]),
        "port_w": mean(port),
        "load_w": mean(load),
    }


class Bench:
    """Runs of the macro at one power and load, each handing its bridge state to the next."""

    def __init__(self, folder, pin, load, cmatch=DEFAULT_CMATCH, freq=DEFAULT_FREQ):
        self.folder = folder
        self.pin = pin
        self.load = load
        self.cmatch = cmatch
        self.freq = freq
        self.period = 1 / spice_number(freq)
        self.ratios = None
        self.reference = {}
        self.count = 0
        with open(DECK) as handle:
            self.template = handle.read()

    def deck(self, vstart, cycles, blocks=()):
        params = {"pin": repr(self.pin), "rload": repr(self.load), "cmatch": self.cmatch, "freq": self.freq,
                  "vstart": "%.6f" % vstart, "stop": repr(START_S + cycles * self.period),
                  "start": repr(START_S - 50e-12)}
        extra = []
        if self.ratios:
            extra.append(".ic" + "".join(" v(xdut.xrect.%s)=%.6f" % (node.upper(), self.ratios[node] * vstart)
                                         for node in BRIDGE_NODES))
        if blocks:
            extra.append(op_hint(self.reference, blocks, vstart))
        includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        return fill_deck(self.template, params, includes, extra=extra)

    def highest_start(self, vstart):
        """Highest voltage that the deck's .ic lines set."""
        if not self.ratios:
            return vstart
        return max([vstart] + [self.ratios[node] * vstart for node in BRIDGE_NODES])

    def simulate(self, vstart, cycles):
        """Waveforms of one run from the store at vstart.

        A start with a node out of range is refused and made again with every node of the
        affected blocks held at its share of the domain in the bench's first sound start, as the
        PCE sweep does. A log without the initial transient solution stops the bench.
        """
        name = "run%d" % self.count
        self.count += 1
        deck = os.path.join(self.folder, name + ".sp")
        log_path = os.path.join(self.folder, name + ".log")
        waves = os.path.join(self.folder, WAVES)

        def attempt(blocks):
            with open(deck, "w") as handle:
                handle.write(self.deck(vstart, cycles, blocks))
            if os.path.exists(waves):
                os.remove(waves)
            with open(log_path, "w") as log:
                result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=log,
                                        stderr=subprocess.STDOUT)
            if result.returncode != 0 or not os.path.exists(waves):
                raise SimulationFailed("ngspice failed on %s (exit %d), see %s.log"
                                       % (deck, result.returncode, name))
            return waves, log_path

        sound_run(attempt, name, "  %s from %.4f V" % (name, vstart), self.highest_start(vstart), self.reference)
        try:
            return read_waveforms(waves, COLUMNS)
        finally:
            os.remove(waves)

    def run(self, vstart, cycles, kind):
        first = self.ratios is None
        waves = self.simulate(vstart, cycles)
        self.ratios = bridge_ratios(waves, extrapolate=first or kind == "final")
        point = window(waves, min(cycles, SHORT_CYCLES) if kind == "short" else cycles, self.period)
        print("  %s from %.4f V: domain %.4f V, store %+.3f uA (%.1f %% of the load), shunt %.3f uA"
              % (kind, vstart, point["vout"], 1e6 * point["store_a"],
                 100 * point["store_a"] / point["load_a"], 1e6 * point["shunt_a"]), flush=True)
        return point

    def short(self, vstart):
        return self.run(vstart, SHORT_CYCLES if self.ratios else FIRST_SHORT_CYCLES, "short")

    def final(self, vstart):
        return self.run(vstart, FINAL_CYCLES, "final")


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    pin = spice_number(os.environ.get("SIGNOFF_PIN", DEFAULT_PIN_DBM))
    load = spice_number(os.environ.get("SIGNOFF_RLOAD", DEFAULT_LOAD_OHM))
    cmatch = os.environ.get("SIGNOFF_CMATCH", DEFAULT_CMATCH).strip()
    freq = os.environ.get("SIGNOFF_FREQ", DEFAULT_FREQ).strip()
    if load <= 0:
        raise ValueError("the load must be positive, got %g ohm" % load)
    if spice_number(cmatch) <= 0 or spice_number(freq) <= 0:
        raise ValueError("the match needs a positive cmatch and freq, got %s and %s" % (cmatch, freq))

    bench = Bench(folder, pin, load, cmatch, freq)
    try:
        point = find_state(bench.short, bench.final, first_guess(pin, load), -2 / load)
    except NoSettledState as reason:
        print("no settled state, so no output is printed: %s" % reason)
        print("runs = %d" % bench.count)
        print("run_s = %.0f" % (time.time() - started))
        return 0

    p_available = 1e-3 * 10 ** (pin / 10)
    if point["port_w"] <= 0:
        raise ValueError("no power enters the port (%g W)" % point["port_w"])
    print("the final window is %s" % ("settled" if point["state"] == "settled" else "held by the limiter"))
    print("v_start = %.4f" % point["start"])
    print("vout = %.4f" % point["vout"])
    print("pce_pct = %.3f" % (100 * point["load_w"] / point["port_w"]))
    print("eff_av_pct = %.3f" % (100 * point["load_w"] / p_available))
    print("store_ua = %.4f" % (1e6 * point["store_a"]))
    print("store_pct = %.3f" % (100 * point["store_a"] / point["load_a"]))
    print("shunt_ua = %.4f" % (1e6 * point["shunt_a"]))
    print("runs = %d" % bench.count)
    print("run_s = %.0f" % (time.time() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print("sens search failed: %s" % failure, file=sys.stderr)
        sys.exit(1)
