"""PCE of the macro against input power, limiter disabled, into 30 kohm, at one corner."""

import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from pce_reduce import RATING_V, reduce_sweep  # noqa: E402
from steady_state import PERIOD, NotSettled, measure, read_waveforms, settle_point, window_mean  # noqa: E402

LOAD_OHM = 30e3
SHORT_S, SHORT_CYCLES = 0.6e-6, 270
FINAL_S, FINAL_CYCLES = 2e-6, 900
REFINEMENTS = 5
GUESS_EFFICIENCY = 0.35

DECK = """pce point {pin} dBm from {vstart:.4f} V
.include {header}
.include {netlist}
.include {root}/spice/isarectifier.spice
.include {root}/benches/board.spice

xdut RFP RFN VDD 0 VREF IBIAS T0 T1 T2 T3 LIMEN TEST PG isarectifier
xrf RFP RFN 0 isar_rf pin={pin}
xref VDD 0 VREF isar_vref vref={{vref}}
xbias VDD 0 IBIAS isar_ibias ibias={{ibias}}
vload VDD load 0
rl load 0 {load}

* fuse levels at code 8, limiter disabled, mission mode
rt3 T3 VDD 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 T0 0 1k
rlimen LIMEN 0 1k
rtest TEST 0 1k

.ic v(VDD)={vstart:.6f}
.save v(RFP) v(RFN) i(v.xrf.vport) i(v.xrf.vportn) v(VDD) i(vload)
+ @c.xdut.xstore.xc0.c1[i] v(xdut.xrect.BP) v(xdut.xrect.BN)
.options method=gear
.tran 25p {stop} {start} 25p

.control
set num_threads=1
run
let v_rfp = v(RFP)
let v_rfn = v(RFN)
let i_rfp = i(v.xrf.vport)
let i_rfn = i(v.xrf.vportn)
let v_dd = v(VDD)
let i_load = i(vload)
let i_store = @c.xdut.xstore.xc0.c1[i]
let v_bp = v(xdut.xrect.BP)
let v_bn = v(xdut.xrect.BN)
set wr_vecnames
set wr_singlescale
wrdata {waves} v_rfp v_rfn i_rfp i_rfn v_dd i_load i_store v_bp v_bn
.endc
.end
"""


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


def simulate(folder, name, pin, vstart, stop, cycles):
    """One transient; returns its waveforms from the window's start on."""
    deck = os.path.join(folder, name + ".sp")
    waves = os.path.join(folder, name + ".tsv")
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            pin=pin, vstart=vstart, stop=stop, start=stop - cycles * PERIOD - 50e-12,
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
            root=ROOT, load=LOAD_OHM, waves=waves))
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(waves):
        raise SimulationFailed("ngspice failed on %s (exit %d), see %s.log"
                               % (deck, result.returncode, name))
    try:
        return read_waveforms(waves)
    finally:
        os.remove(waves)


def store_current(waves, cycles):
    time_axis = waves["time"]
    return window_mean(time_axis, waves["i_store"], time_axis[-1] - cycles * PERIOD, time_axis[-1])


def expected_output(pin, settled):
    """Output expected at pin: from the nearest settled point below it, else from a plain efficiency."""
    below = [row for row in settled if row["pin_dbm"] < pin]
    if below:
        nearest = max(below, key=lambda row: row["pin_dbm"])
        return max(nearest["vout"], 0.05) * 10 ** ((pin - nearest["pin_dbm"]) / 20)
    return math.sqrt(GUESS_EFFICIENCY * 1e-3 * 10 ** (pin / 10) * LOAD_OHM)


def point(folder, pin, settled):
    """Steady-state figures at one input power.

    Two short runs with the store started by .ic about the expected output give the store current
    there; the line through them gives the settled voltage, and a final run from it is measured over
    its last microsecond. A final run that has not settled adds its own point to the line.
    """
    p_available = 1e-3 * 10 ** (pin / 10)
    guess = expected_output(pin, settled)
    tag = ("%+.2f" % pin).replace("+", "p").replace("-", "m").replace(".", "_")

    tried = []
    for index, vstart in enumerate((0.75 * guess, 1.25 * guess)):
        waves = simulate(folder, "%s_short%d" % (tag, index), pin, vstart, SHORT_S, SHORT_CYCLES)
        tried.append((vstart, store_current(waves, SHORT_CYCLES)))
        print("  %g dBm from %.4f V: store %+.3f uA" % (pin, vstart, 1e6 * tried[-1][1]), flush=True)

    for attempt in range(REFINEMENTS + 1):
        vstart = next_start(tried)
        waves = simulate(folder, "%s_final%d" % (tag, attempt), pin, vstart, FINAL_S, FINAL_CYCLES)
        try:
            figures = measure(waves, p_available, FINAL_CYCLES)
        except NotSettled:
            tried.append((vstart, store_current(waves, FINAL_CYCLES)))
            print("  %g dBm from %.4f V: store %+.3f uA, not settled"
                  % (pin, vstart, 1e6 * tried[-1][1]), flush=True)
            continue
        figures["pin_dbm"] = pin
        figures["v_start"] = vstart
        return figures
    raise SimulationFailed("no settled window at %g dBm after %d refinements" % (pin, REFINEMENTS))


def next_start(tried):
    """Store voltage at which the store current is expected to cross zero.

    Between the closest pair that brackets the crossing when there is one, otherwise on the line
    through the two points of least current, at most a factor of two beyond the points tried.
    """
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
    voltages = [point[0] for point in tried]
    return min(max(estimate, 0.5 * min(voltages), 0.01), 2 * max(voltages), 3.0)


def interpolate(rows, pin, key):
    for left, right in zip(rows, rows[1:]):
        if left["pin_dbm"] <= pin <= right["pin_dbm"]:
            share = (pin - left["pin_dbm"]) / (right["pin_dbm"] - left["pin_dbm"])
            return left[key] + share * (right[key] - left[key])
    raise ValueError("%g dBm lies outside the sweep" % pin)


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    sweep = powers(os.environ.get("PCE_SWEEP", "-20:10:1"))
    jobs = max(1, int(os.environ.get("PCE_JOBS", "4")))

    rows = []
    with ThreadPoolExecutor(jobs) as pool:
        pending = [pool.submit(point, folder, pin, rows) for pin in sweep[:jobs]]
        following = sweep[jobs:]
        while pending:
            row = pending.pop(0).result()
            rows.append(row)
            print("point %+6.2f dBm  vout %.4f V  pce %.2f %%  eff_av %.2f %%  store %.2f %%  v_rf_max %.3f V"
                  % (row["pin_dbm"], row["vout"], row["pce_pct"], row["eff_av_pct"],
                     row["store_pct"], row["v_rf_max"]), flush=True)
            if row["vout"] > RATING_V:
                for later in pending:
                    later.cancel()
                break
            if following:
                pending.append(pool.submit(point, folder, following.pop(0), rows))

    with open(os.path.join(folder, "sweep.tsv"), "w") as handle:
        handle.write("pin_dbm pce_pct vout v_rf_max eff_av_pct store_pct\n")
        for row in rows:
            handle.write("%g %.4f %.5f %.4f %.4f %.4f\n" % tuple(
                row[key] for key in ("pin_dbm", "pce_pct", "vout", "v_rf_max", "eff_av_pct", "store_pct")))

    figures = reduce_sweep(rows)
    rated = [row for row in rows if row["vout"] <= RATING_V]
    peak = next(row for row in rated if row["pin_dbm"] == figures["p_peak_dbm"])
    print("pce_peak_pct = %.4f" % figures["pce_peak_pct"])
    print("p_peak_dbm = %.3f" % figures["p_peak_dbm"])
    print("range_x = %.4f" % figures["range_x"])
    print("vout_peak = %.4f" % figures["vout_peak"])
    print("v_rf_max_peak = %.4f" % peak["v_rf_max"])
    print("eff_av_peak_pct = %.4f" % peak["eff_av_pct"])
    for edge in ("low", "high"):
        key = "p_%s_dbm" % edge
        if key in figures:
            print("p_%s_dbm = %.3f" % (edge, figures[key]))
            print("vout_%s = %.4f" % (edge, figures["vout_" + edge]))
            print("v_rf_max_%s = %.4f" % (edge, interpolate(rated, figures[key], "v_rf_max")))
    print("v_rf_max = %.4f" % figures["v_rf_max"])
    print("run_s = %.0f" % (time.time() - started))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationFailed, ValueError, KeyError, OSError) as failure:
        print("pce sweep failed: %s" % failure, file=sys.stderr)
        sys.exit(1)
