"""PCE of the macro against input power, limiter disabled, into 30 kohm, at one corner."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from string import Template

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from pce_reduce import CEILING_V, RATING_V, band_below, reduce_sweep, sweep_done  # noqa: E402
from steady_state import (PERIOD, NotSettled, measure, read_waveforms, settle_point,  # noqa: E402
                          store_state, window_mean)

LOAD_OHM = 30e3
DEFAULT_SWEEP = "-12:0:2"
GUESS_EFFICIENCY = 0.15

# Every run after the first starts the bridge nodes near their means under rf, from where the
# bridge, its gate bias and the match settle within 0.1 us. The store current then decays with
# the store's own time constant of about 3 us.
START_S = 0.1e-6
BRIDGE_NODES = ("bp", "bn", "gp1", "gp2")
STATE_CYCLES = 45
SHORT_CYCLES = 90
FIRST_SHORT_CYCLES = 540
CEILING_PROBE_V = CEILING_V + 0.005
FINAL_CYCLES = 300
SHORTS = 4
REFINEMENTS = 4
CLOSE_SHARE = 0.015
BAND_STEP_DB = 1.0
FILL_ROUNDS = 2
LOW_STEP_DB = 2.0
LOW_POINTS = 4
MAX_POINTS = 24

# The kit's high-resistance poly model has false operating points, tens to over a thousand volts
# inside the sense string, which hold through the transient and feed the domain. A run that starts
# from one is made again with every node of its block held by .ic at its share of the domain in
# the sweep's first sound start. A .nodeset there is not enough, since the solver falls back onto
# the false point once it lets the nodes go.
OP_MARGIN_V = 0.5
OP_RETRIES = 2

DECK = os.path.join(ROOT, "benches", "pce.spice")

_reference = {}
_reference_lock = threading.Lock()


class SimulationFailed(RuntimeError):
    pass


def powers(text):
    try:
        start, stop, step = (float(field) for field in text.split(":"))
    except ValueError:
        raise ValueError("PCE_SWEEP must be start:stop:step in dBm, got %r" % text) from None
    if step <= 0 or stop < start:
        raise ValueError("PCE_SWEEP must rise by a positive step, got %r" % text)
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def tag(pin):
    return ("%+.2f" % pin).replace("+", "p").replace("-", "m").replace(".", "_")


def fill_deck(text, params, places):
    """The deck with its .param values replaced and its ${...} places filled.

    Every name in params must stand exactly once on a .param line of the deck.
    """
    for name, value in params.items():
        pattern = r"(?m)^(\.param\b.*?\s%s=)\S+" % re.escape(name)
        text, count = re.subn(pattern, lambda match: match.group(1) + value, text)
        if count != 1:
            raise ValueError("the deck has %d .param values named %s, not one" % (count, name))
    try:
        return Template(text).substitute(places)
    except (KeyError, ValueError) as failure:
        raise ValueError("the deck has a place the sweep does not fill: %s" % failure) from None


def operating_point(path):
    """Node voltages of the initial transient solution in an ngspice log, branch currents left out."""
    with open(path) as handle:
        lines = [line.split() for line in handle]
    starts = [index for index, fields in enumerate(lines)
              if fields == ["Initial", "Transient", "Solution"]]
    if not starts:
        raise SimulationFailed("%s holds no initial transient solution" % path)
    nodes = {}
    for fields in lines[starts[0] + 1:]:
        if not fields or fields == ["Node", "Voltage"] or set(fields[0]) == {"-"}:
            continue
        if len(fields) != 2:
            break
        name, value = fields
        try:
            volts = float(value)
        except ValueError:
            raise SimulationFailed("%s: unparsed operating point line %r" % (path, " ".join(fields))) from None
        if not name.endswith("#branch"):
            nodes[name] = volts
    if "vdd" not in nodes:
        raise SimulationFailed("%s: the initial transient solution lacks vdd" % path)
    return nodes


def false_nodes(nodes, highest):
    """Nodes outside what the domain and the bridge's start can give a circuit without rf."""
    return sorted(name for name, volts in nodes.items()
                  if not -OP_MARGIN_V <= volts <= highest + OP_MARGIN_V)


def block(node):
    parts = node.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else node


def op_hint(reference, blocks, vstart):
    """.ic line for every node of the blocks, at its share of the domain in the reference."""
    chosen = sorted(name for name in reference
                    if any(name == item or name.startswith(item + ".") for item in blocks))
    missing = [item for item in blocks if not any(name == item or name.startswith(item + ".")
                                                  for name in chosen)]
    if missing:
        raise SimulationFailed("the sound start holds no node of %s" % ", ".join(missing))
    return ".ic " + " ".join("v(%s)=%.6f" % (name, reference[name] * vstart) for name in chosen)


def sound_run(attempt, name, label, highest, reference, lock=None, blocks=(), unknown=None):
    """Waveform file of the first run of a deck whose start holds every node in range.

    attempt(blocks) writes and runs the deck with every node of those blocks held at its share
    of the domain in reference, and returns the paths of its waveforms and its log. The first
    sound start fills reference. A start with a node out of range is refused, its waveforms
    removed, and made again with the blocks of those nodes held, at most OP_RETRIES times.
    Without a sound start yet, unknown(message, blocks) gives the error raised.
    """
    lock = lock or threading.Lock()
    blocks = set(blocks)
    for _ in range(OP_RETRIES + 1):
        waves, log_path = attempt(blocks)
        nodes = operating_point(log_path)
        wrong = false_nodes(nodes, highest)
        if not wrong:
            with lock:
                if not reference:
                    reference.update({node: volts / nodes["vdd"] for node, volts in nodes.items()})
            return waves
        os.remove(waves)
        worst = max(wrong, key=lambda node: abs(nodes[node]))
        print("%s: false operating point, %d nodes out of range (%s at %.4g V)"
              % (label, len(wrong), worst, nodes[worst]), flush=True)
        blocks |= {block(node) for node in wrong}
        with lock:
            known = bool(reference)
        if not known:
            message = ("%s starts from a false operating point (%s at %.4g V) and no sound start is known yet"
                       % (name, worst, nodes[worst]))
            if unknown:
                raise unknown(message, blocks)
            raise SimulationFailed(message)
    raise SimulationFailed("%s still starts from a false operating point after %d runs (%s at %.4g V)"
                           % (name, OP_RETRIES + 1, worst, nodes[worst]))


def simulate(folder, name, pin, vstart, cycles, ratios=None):
    """One transient from the store at vstart; returns its waveforms over the last cycles.

    ratios gives the bridge nodes' start as a share of the store voltage. Without it they start
    from the operating point without rf, from where the pumped gates take about 1 us to settle
    at low power, since only their 8.7 Mohm resistors move them while the clamps are off.
    """
    deck = os.path.join(folder, name + ".sp")
    waves = os.path.join(folder, name + ".tsv")
    log_path = os.path.join(folder, name + ".log")
    bridge_ic = ""
    highest = vstart
    if ratios:
        bridge_ic = ".ic " + " ".join("v(xdut.xrect.%s)=%.6f" % (node.upper(), ratios[node] * vstart)
                                      for node in BRIDGE_NODES)
        highest = max([vstart] + [ratios[node] * vstart for node in BRIDGE_NODES])
    params = {"pin": "%g" % pin, "vstart": "%.6f" % vstart, "rload": "%g" % LOAD_OHM,
              "tstart": "%.9g" % (START_S - 50e-12), "tstop": "%.9g" % (START_S + cycles * PERIOD)}
    with open(DECK) as handle:
        template = handle.read()

    def attempt(blocks):
        with _reference_lock:
            hint = op_hint(_reference, blocks, vstart) if blocks else ""
        places = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                  "root": ROOT, "bridge_ic": bridge_ic, "op_hint": hint, "waves": waves}
        with open(deck, "w") as handle:
            handle.write(fill_deck(template, params, places))
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0 or not os.path.exists(waves):
            raise SimulationFailed("ngspice failed on %s (exit %d), see %s.log"
                                   % (deck, result.returncode, name))
        return waves, log_path

    sound_run(attempt, name, "  %g dBm %s" % (pin, name), highest, _reference, _reference_lock)
    try:
        return read_waveforms(waves)
    finally:
        os.remove(waves)


def bridge_ratios(waves, extrapolate=False):
    """Bridge nodes' means at the end of a run, each as a share of the store voltage there.

    With extrapolate, the means over the three thirds of a long run are carried on to where they
    head, taking each node as settling on one exponential.
    """
    time_axis = waves["time"]
    stop = time_axis[-1]
    width = STATE_CYCLES * PERIOD
    if extrapolate:
        width = math.floor((stop - time_axis[0]) / 3 / PERIOD) * PERIOD
    supply = window_mean(time_axis, waves["v_dd"], stop - width, stop)
    ratios = {}
    for node in BRIDGE_NODES:
        values = waves["v_" + node]
        level = window_mean(time_axis, values, stop - width, stop)
        if extrapolate:
            means = [window_mean(time_axis, values, stop - (3 - index) * width, stop - (2 - index) * width)
                     for index in range(3)]
            level = settled_level(*means)
        ratios[node] = level / supply
    return ratios


def settled_level(first, second, third):
    """Where three means over equal, successive windows head if they settle on one exponential."""
    early, late = second - first, third - second
    if early == 0 or not 0 < late / early < 0.9:
        return third
    share = late / early
    return third + late * share / (1 - share)


def first_guess(pin, settled):
    """Store voltage to start a new power from, given (pin_dbm, volts) of the points below it.

    From the last two points the output is carried on at the same growth in dB; from one point it
    grows with the square root of the power; with none it comes from a plain efficiency.
    """
    below = sorted(item for item in settled if item[0] < pin)
    if len(below) >= 2:
        (p_one, v_one), (p_two, v_two) = below[-2:]
        return v_two * (v_two / v_one) ** ((pin - p_two) / (p_two - p_one))
    if below:
        p_one, v_one = below[-1]
        return v_one * 10 ** ((pin - p_one) / 20)
    return math.sqrt(GUESS_EFFICIENCY * 1e-3 * 10 ** (pin / 10) * LOAD_OHM)


def next_start(tried, slope=None):
    """Store voltage at which the store current is expected to cross zero.

    tried holds (volts, amperes) of the runs made at this power. One run is carried along the
    slope in amperes per volt found at the power below; two or more give their own line, between
    the closest pair that brackets the crossing when there is one, otherwise through the two
    points of least current, at most a factor of two beyond the points tried.
    """
    voltages = [point[0] for point in tried]
    if len(tried) == 1:
        (volts, amperes), = tried
        estimate = volts - amperes / slope
    else:
        charging = [point for point in tried if point[1] > 0]
        draining = [point for point in tried if point[1] <= 0]
        if charging and draining:
            low = max(charging)
            high = min(draining)
            estimate = settle_point(low[0], low[1], high[0], high[1])
            if len(tried) > 3:
                # the store current can bend sharply near a block's turn-on, where a straight line
                # keeps landing on one side: move halfway to the middle of the bracket as well
                estimate = (estimate + (low[0] + high[0]) / 2) / 2
            return estimate
        one, two = sorted(tried, key=lambda point: abs(point[1]))[:2]
        estimate = settle_point(one[0], one[1], two[0], two[1])
    return min(max(estimate, 0.5 * min(voltages), 0.01), 2 * max(voltages), 3.0)


def refine(finals, slope, latest=None):
    """Next start from the final runs at one power.

    Between the closest pair that brackets the crossing when there is one. Otherwise a step from
    the latest final along its own slope (latest is its volts, amperes and slope along the run),
    or, without that, along the slope of the short runs from the final of least current: two
    finals can differ by as much through the bridge's own slow settling as through the store
    voltage, so their line is not trusted.
    """
    charging = [point for point in finals if point[1] > 0]
    draining = [point for point in finals if point[1] <= 0]
    if charging and draining:
        low = max(charging)
        high = min(draining)
        return settle_point(low[0], low[1], high[0], high[1])
    if latest:
        volts, amperes, own = latest
        return volts - amperes / own
    volts, amperes = min(finals, key=lambda point: abs(point[1]))
    return volts - amperes / slope


def run_slope(waves):
    """Slope of the store current against the domain along one run, from its last two thirds.

    The store's own time constant is several microseconds, so within one final run the domain and
    the store current move along the same line as between settled points. None when the domain
    hardly moves or the current does not fall as the domain rises.
    """
    time_axis = waves["time"]
    stop = time_axis[-1]
    width = math.floor((stop - time_axis[0]) / 3 / PERIOD) * PERIOD
    middle = (stop - 2 * width, stop - width)
    last = (stop - width, stop)
    v_middle = window_mean(time_axis, waves["v_dd"], *middle)
    v_last = window_mean(time_axis, waves["v_dd"], *last)
    if abs(v_last - v_middle) < 1e-4:
        return None
    i_middle = window_mean(time_axis, waves["i_store"], *middle)
    i_last = window_mean(time_axis, waves["i_store"], *last)
    slope = (i_last - i_middle) / (v_last - v_middle)
    return slope if slope < 0 else None


def local_slope(tried, volts):
    """Slope of the store current against voltage from the two runs closest to volts, or None."""
    if len(tried) < 2:
        return None
    one, two = sorted(tried, key=lambda point: abs(point[0] - volts))[:2]
    if one[0] == two[0] or one[1] == two[1]:
        return None
    slope = (one[1] - two[1]) / (one[0] - two[0])
    return slope if slope < 0 else None


def past_ceiling(volts, amperes):
    """True when a run shows the settled output above the ceiling: above it and still charging."""
    return volts > CEILING_V and amperes > 0


def approach(folder, pin, guess, slope, ratios):
    """Short runs at one power until the next start moves by less than CLOSE_SHARE.

    The first short run of a sweep is longer, so the bridge nodes it hands on are near their
    settled means. A start beyond the ceiling is first tried just above it, where a store still
    charging ends the sweep without a final run. Returns the start for the final runs, the slope
    and bridge ratios found, and whether the point lies past the ceiling.
    """
    tried = []
    vstart = guess
    probed = False
    for index in range(SHORTS):
        cycles = SHORT_CYCLES if ratios else FIRST_SHORT_CYCLES
        waves = simulate(folder, "%s_short%d" % (tag(pin), index), pin, vstart, cycles, ratios)
        volts, amperes = store_state(waves, cycles)
        ratios = bridge_ratios(waves, extrapolate=cycles > SHORT_CYCLES)
        tried.append((volts, amperes))
        print("  %g dBm short at %.4f V: store %+.3f uA" % (pin, volts, 1e6 * amperes), flush=True)
        if past_ceiling(volts, amperes):
            return volts, slope, ratios, True
        slope = local_slope(tried, volts) or slope
        following = next_start(tried, slope)
        if following > CEILING_V and not probed:
            following, probed = CEILING_PROBE_V, True
        elif abs(following - volts) <= CLOSE_SHARE * volts:
            break
        vstart = following
    return following, slope, ratios, False


def settle(folder, pin, vstart, slope, ratios):
    """Final runs of 1 us at one power until one settles.

    Each refinement steps from the final runs alone, since a short window still carries a little
    of the start.
    Returns the figures of the settled window, or the store's state when a run lies past the
    ceiling, since no point beyond the ceiling is refined.
    """
    p_available = 1e-3 * 10 ** (pin / 10)
    tried = []
    for attempt in range(REFINEMENTS + 1):
        waves = simulate(folder, "%s_final%d" % (tag(pin), attempt), pin, vstart, FINAL_CYCLES, ratios)
        volts, amperes = store_state(waves, FINAL_CYCLES)
        try:
            figures = measure(waves, p_available, FINAL_CYCLES)
        except NotSettled:
            print("  %g dBm final at %.4f V: store %+.3f uA, not settled"
                  % (pin, volts, 1e6 * amperes), flush=True)
            if past_ceiling(volts, amperes):
                return {"pin_dbm": pin, "vout": volts, "past_ceiling": True}
            tried.append((volts, amperes))
            ratios = bridge_ratios(waves, extrapolate=True)
            own = run_slope(waves)
            vstart = refine(tried, slope, (volts, amperes, own) if own else None)
            continue
        figures["pin_dbm"] = pin
        figures["v_start"] = vstart
        return figures
    raise SimulationFailed("no settled window at %g dBm after %d refinements" % (pin, REFINEMENTS))


def interpolate(rows, pin, key):
    for left, right in zip(rows, rows[1:]):
        if left["pin_dbm"] <= pin <= right["pin_dbm"]:
            share = (pin - left["pin_dbm"]) / (right["pin_dbm"] - left["pin_dbm"])
            return left[key] + share * (right[key] - left[key])
    raise ValueError("%g dBm lies outside the sweep" % pin)


def report(row):
    print("point %+6.2f dBm  vout %.4f V  pce %.2f %%  eff_av %.2f %%  store %.2f %%  v_rf_max %.3f V"
          % (row["pin_dbm"], row["vout"], row["pce_pct"], row["eff_av_pct"],
             row["store_pct"], row["v_rf_max"]), flush=True)


def take_over(pending):
    """Run here the first pending final that no worker has started; False when there is none."""
    for index, (future, args) in enumerate(pending):
        if future.cancel():
            done = Future()
            try:
                done.set_result(settle(*args))
            except Exception as failure:  # noqa: BLE001 -- raised again where the row is read
                done.set_exception(failure)
            pending[index] = (done, args)
            return True
    return False


def collect(pending, rows, wait):
    """Settled rows from the finals in order, as far as they are done (all with wait).

    While it waits, this thread runs the finals that no worker has started yet.
    Returns why the sweep stops, or None.
    """
    while pending:
        if not pending[0][0].done():
            if not wait:
                return None
            if take_over(pending):
                continue
        row = pending.pop(0)[0].result()
        if row.get("past_ceiling"):
            print("point %+6.2f dBm  past the ceiling, store charging at %.4f V"
                  % (row["pin_dbm"], row["vout"]), flush=True)
            return "ceiling"
        rows.append(row)
        report(row)
        reason = sweep_done(rows)
        if reason:
            return reason
    return None


def band_fill(rows, figures, step=BAND_STEP_DB):
    """Powers to add so that no step wider than step touches the band between its edges."""
    if figures["range_x"] == 0:
        return []
    low, high = figures["p_low_dbm"], figures["p_high_dbm"]
    added = []
    for left, right in zip(rows, rows[1:]):
        width = right["pin_dbm"] - left["pin_dbm"]
        if width <= step + 1e-9 or right["pin_dbm"] <= low or left["pin_dbm"] >= high:
            continue
        parts = int(math.ceil(width / step - 1e-9))
        added += [round(left["pin_dbm"] + index * width / parts, 6) for index in range(1, parts)]
    return added


def fill_point(folder, pin, rows, states):
    """Settled row at a power between two settled points, started from between their outputs."""
    left = max((row for row in rows if row["pin_dbm"] < pin), key=lambda row: row["pin_dbm"])
    right = min((row for row in rows if row["pin_dbm"] > pin), key=lambda row: row["pin_dbm"])
    share = (pin - left["pin_dbm"]) / (right["pin_dbm"] - left["pin_dbm"])
    guess = left["vout"] * (right["vout"] / left["vout"]) ** share
    slope, ratios = states[left["pin_dbm"]]
    vstart, slope, ratios, beyond = approach(folder, pin, guess, slope, ratios)
    if beyond:
        return {"pin_dbm": pin, "vout": vstart, "past_ceiling": True}
    return settle(folder, pin, vstart, slope, ratios)


def low_point(folder, pin, rows, states):
    """Settled row below the sweep's lowest point, started from the output carried down at the
    growth of the two lowest points."""
    first, second = rows[0], rows[1]
    guess = first["vout"] * (first["vout"] / second["vout"]) ** (
        (first["pin_dbm"] - pin) / (second["pin_dbm"] - first["pin_dbm"]))
    slope, ratios = states[first["pin_dbm"]]
    vstart, slope, ratios, _ = approach(folder, pin, guess, slope, ratios)
    row = settle(folder, pin, vstart, slope, ratios)
    if row.get("past_ceiling"):
        raise SimulationFailed("a point below the sweep at %g dBm lies past the ceiling" % pin)
    states[pin] = (slope, ratios)
    return row


def extend_low(folder, rows, states, step=LOW_STEP_DB, limit=LOW_POINTS):
    """Rows with points added below the sweep, one at a time, while the band reaches its bottom.

    A band whose lower edge the sweep does not reach would give no range, so points are added
    step by step below it until one falls under the level, limited by count.
    """
    added = 0
    while len(rows) >= 2 and band_below(rows):
        if added == limit or len(rows) >= MAX_POINTS:
            print("band still reaches %+.2f dBm after %d points below the sweep"
                  % (rows[0]["pin_dbm"], added), flush=True)
            break
        pin = rows[0]["pin_dbm"] - step
        print("band reaches the sweep's lowest point, point added at %g dBm" % pin, flush=True)
        row = low_point(folder, pin, rows, states)
        report(row)
        rows = [row] + rows
        added += 1
    return rows


def sweep_points(folder, sweep, jobs):
    """Settled rows of the sweep, in rising power, and why it stopped.

    The short runs go from power to power in order, each starting from the settled estimate of
    the powers below it, and the final runs go side by side behind them. Past the rating the
    short runs wait for each final, since the stop needs its PCE. Steps wider than 1 dB inside
    the band are then split, the new points all side by side.
    """
    estimates = []
    states = {}
    slope = -2 / LOAD_OHM
    ratios = None
    pending = []
    rows = []
    reason = None
    with ThreadPoolExecutor(max(1, jobs - 1)) as pool:
        for pin in sweep:
            guess = first_guess(pin, estimates)
            vstart, slope, ratios, beyond = approach(folder, pin, guess, slope, ratios)
            if beyond:
                print("point %+6.2f dBm  past the ceiling, store charging at %.4f V"
                      % (pin, vstart), flush=True)
                reason = collect(pending, rows, True) or "ceiling"
                break
            estimates.append((pin, vstart))
            states[pin] = (slope, ratios)
            args = (folder, pin, vstart, slope, ratios)
            pending.append((pool.submit(settle, *args), args))
            reason = collect(pending, rows, vstart > RATING_V or jobs == 1)
            if reason:
                break
        if not reason:
            reason = collect(pending, rows, True)
        for future, _ in pending:
            future.cancel()
    print("sweep stops after %+.2f dBm: %s" % (rows[-1]["pin_dbm"] if rows else sweep[0],
                                           reason or "last power of the sweep"), flush=True)

    rows = extend_low(folder, rows, states)

    for _ in range(FILL_ROUNDS):
        if len(rows) < 2:
            break
        added = band_fill(rows, reduce_sweep(rows))[:max(0, MAX_POINTS - len(rows))]
        if not added:
            break
        print("band points added at %s dBm" % ", ".join("%g" % pin for pin in added), flush=True)
        with ThreadPoolExecutor(jobs) as pool:
            futures = [pool.submit(fill_point, folder, pin, rows, states) for pin in added]
            filled = [future.result() for future in futures]
        for row in filled:
            if row.get("past_ceiling"):
                raise SimulationFailed("a band point at %g dBm lies past the ceiling" % row["pin_dbm"])
            report(row)
        rows = sorted(rows + filled, key=lambda row: row["pin_dbm"])
        for row in filled:
            states[row["pin_dbm"]] = states[max(pin for pin in states if pin < row["pin_dbm"])]
    return rows, reason


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    sweep = powers(os.environ.get("PCE_SWEEP") or DEFAULT_SWEEP)
    jobs = max(1, int(os.environ.get("PCE_JOBS", "2")))

    rows, _ = sweep_points(folder, sweep, jobs)
    with open(os.path.join(folder, "sweep.tsv"), "w") as handle:
        handle.write("pin_dbm pce_pct vout v_rf_max eff_av_pct store_pct v_start\n")
        for row in rows:
            handle.write("%g %.4f %.5f %.4f %.4f %.4f %.5f\n" % tuple(
                row[key] for key in ("pin_dbm", "pce_pct", "vout", "v_rf_max", "eff_av_pct",
                                     "store_pct", "v_start")))

    figures = reduce_sweep(rows)
    peak = next(row for row in rows if row["pin_dbm"] == figures["p_peak_dbm"])
    print("pce_peak_pct = %.4f" % figures["pce_peak_pct"])
    print("p_peak_dbm = %.3f" % figures["p_peak_dbm"])
    print("range_x = %.4f" % figures["range_x"])
    print("range_top = %s" % figures["range_top"])
    print("vout_peak = %.4f" % figures["vout_peak"])
    print("v_rf_max_peak = %.4f" % peak["v_rf_max"])
    print("eff_av_peak_pct = %.4f" % peak["eff_av_pct"])
    print("pce_level_pct = %.4f" % figures["level_pct"])
    for edge in ("low", "high"):
        key = "p_%s_dbm" % edge
        if key in figures:
            print("p_%s_dbm = %.3f" % (edge, figures[key]))
            print("vout_%s = %.4f" % (edge, figures["vout_" + edge]))
            print("v_rf_max_%s = %.4f" % (edge, interpolate(rows, figures[key], "v_rf_max")))
    print("v_rf_max = %.4f" % figures["v_rf_max"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("cpu_s = %.0f" % (usage.ru_utime + usage.ru_stime))
    print("run_s = %.0f" % (time.time() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print("pce sweep failed: %s" % failure, file=sys.stderr)
        sys.exit(1)
