"""Trim bench: the SAR search at 27 C, then the trimmed thresholds at the row's temperature."""

import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LSB = 0.008
V_TARGET = 1.750
V_FORCE = V_TARGET + LSB / 2
TRIM_TEMP = 27.0
NOMINAL_CODE = 8

# The decision reads pg one period after the trial. At half an lsb of overdrive, after a step of
# eight lsb across the threshold, tap and comparator take up to 0.9 us (ss, 27 C).
CLOCK_PERIOD = 4e-6

# the limiter tap's 8 pF bypass settles to the string's ratio about 5 us after the supply rises
CLOCK_START = 40e-6
SEARCH_CLOCKS = 13

RAMP_LOW = 1.55
RAMP_HIGH = 1.90
RAMP_RATE = 1e3
RAMP_HOLD = 20e-6

# A lost field takes the domain down at up to 140 mV/us (ff), set by the load on the store. The
# fast fall starts from the slow rise, so the taps have settled to the string's ratio.
FAST_RATE = 1.4e5

# The fast fall is given as 50 collinear pieces, since each corner of the tester's PWL is a time step
# break point. With the 0.1 us step alone the edge came 3 mV high (ff, 85 C).
FAST_PIECES = 50

# Both decks start from an unpowered part with every node at 0 V (uic), because a solved
# operating point can land on a false branch of res_xhigh_po even at zero supply.
SUPPLY_RISE = 2e-6


class MeasureError(Exception):
    pass


class FalsePointError(MeasureError):
    pass


def read_table(path, columns):
    """Reads an ngspice wrdata file of `columns` vectors into lists (time, then each vector)."""
    if not os.path.exists(path):
        raise MeasureError("no data file %s" % path)
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError("%s line %d: %d fields, %d expected" % (path, number, len(fields), 2 * columns))
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError("%s line %d: not a number" % (path, number))
            if any(value != value or abs(value) == float("inf") for value in row):
                raise MeasureError("%s line %d: not finite" % (path, number))
            times.append(row[0])
            for index in range(columns):
                values[index].append(row[2 * index + 1])
    if len(times) < 2:
        raise MeasureError("%s holds fewer than two points" % path)
    return times, values


def edge_supply(times, supply, output, start, stop, rising):
    """Supply voltage where the output first crosses half the supply inside [start, stop]."""
    previous = None
    for index in range(len(times)):
        if times[index] < start:
            continue
        if times[index] > stop:
            break
        level = output[index] - supply[index] / 2
        if previous is not None:
            before = previous[1]
            if (rising and before < 0 <= level) or (not rising and before > 0 >= level):
                share = before / (before - level)
                j = previous[0]
                return supply[j] + share * (supply[index] - supply[j])
        previous = (index, level)
    raise MeasureError("no %s edge of the output between %g and %g s" % ("rising" if rising else "falling", start, stop))


def final_code(times, bits, done):
    """The code on bits (msb first) at the last point, once done is high there."""
    if done[-1] < 0.9:
        raise MeasureError("the search never finished")
    code = 0
    for bit in bits:
        code = 2 * code + (1 if bit[-1] > 0.9 else 0)
    return code


def ramp_plan():
    """Break points of the measuring ramps at the code: slow rise, fast fall and fast return, slow
    fall, then a slow rise again at code 8."""
    span = (RAMP_HIGH - RAMP_LOW) / RAMP_RATE
    fast_span = (RAMP_HIGH - RAMP_LOW) / FAST_RATE
    rise_start = RAMP_HOLD
    rise_stop = rise_start + span
    drop_start = rise_stop + RAMP_HOLD
    drop_stop = drop_start + fast_span
    return_stop = drop_stop + fast_span
    fall_start = return_stop + RAMP_HOLD
    fall_stop = fall_start + span
    second_start = fall_stop + RAMP_HOLD
    second_stop = second_start + span
    return {
        "rise": (rise_start, rise_stop),
        "drop": (drop_start, drop_stop),
        "return": (drop_stop, return_stop),
        "fall": (fall_start, fall_stop),
        "untrimmed": (second_start, second_stop),
        "switch": fall_stop + RAMP_HOLD / 2,
        "end": second_stop + RAMP_HOLD / 2,
    }


def ramp_points(plan):
    """PWL points of the forced domain along the plan, from an unpowered part."""
    start, stop = plan["drop"]
    drop = [(start + (stop - start) * piece / FAST_PIECES, RAMP_HIGH - (RAMP_HIGH - RAMP_LOW) * piece / FAST_PIECES)
            for piece in range(FAST_PIECES + 1)]
    return ([(0.0, 0.0), (SUPPLY_RISE, RAMP_LOW), (plan["rise"][0], RAMP_LOW), (plan["rise"][1], RAMP_HIGH)] + drop
            + [(plan["return"][1], RAMP_HIGH), (plan["fall"][0], RAMP_HIGH), (plan["fall"][1], RAMP_LOW),
               (plan["untrimmed"][0], RAMP_LOW), (plan["untrimmed"][1], RAMP_HIGH)])


def falling_delay(v_slow, v_fast, rate):
    """Comparator delay on a falling domain from the slow and the fast ramp's edges, in seconds."""
    if rate <= 0:
        raise MeasureError("ramp rate %g is not positive" % rate)
    return (v_slow - v_fast) / rate


def check_string(times, supply, taps, low, high, longest=1e-6):
    """Fails on a tap outside [low, high] of the supply for longer than `longest`, the mark of a
    false operating point. Shorter excursions are the switches' charge at a code change."""
    for tap in taps:
        began = None
        for index, level in enumerate(supply):
            if level > 1.0 and not low * level <= tap[index] <= high * level:
                if began is None:
                    began = index
                if times[index] - times[began] > longest or index == len(supply) - 1:
                    raise FalsePointError("string tap at %.3f V with the supply at %.3f V"
                                          % (tap[index], level))
            else:
                began = None


def pwl(points):
    return " ".join("%.9g %.9g" % point for point in points)


def deck(phase, header, netlist, vvp, temp, fuse_points, test_points, tester_points, stop, data, options):
    fuse_lines = []
    for bit in range(4):
        fuse_lines.append("vfuse%d fuse%d 0 PWL(%s)" % (bit, bit, pwl(fuse_points[bit])))
    return """* trim bench, {phase}
.include {header}
.include {netlist}
.include {root}/benches/board.spice
.param pi=3.141592653589793
.temp {temp}

* board
xtester VDD 0 isar_tester vforce={force}
xvref VDD 0 VREF isar_vref vref={{vref}}
xbias VDD 0 IBIAS isar_ibias ibias={{ibias}}

* string, comparator and the limiter's bias mirror
xsense VDD 0 TAPC TAPL T0 T1 T2 T3 HYST isar_sense
xlim VDD 0 TAPL VREF IBIAS IBC 0 isar_limiter
xpg VDD 0 TAPC VREF IBC TEST PG HYST isar_pgcomp

* every point of the string is checked for the false branch of res_xhigh_po
{options}

* wire loads as in the top level
cwtapc TAPC 0 5f
cwtapl TAPL 0 5f
cwvref VREF 0 10f
cwibc IBC 0 5f
cwhyst HYST 0 5f
cwpg PG 0 10f

* tester pins
vclock clock 0 PULSE(0 1.8 {clock_start} 1n 1n {clock_high} {clock_period})
* reset asserted by an edge, because the logic sees no edge in its inputs' first values
vreset reset 0 PWL(0 1.8 0.5u 1.8 0.502u 0 2u 0 2.002u 1.8)
vtest testsource 0 PWL({test})
rtest testsource TEST 1k
{fuses}

* search logic in Icarus
ain [clock reset TEST PG fuse3 fuse2 fuse1 fuse0] [dclock dreset dtest dpg dfuse3 dfuse2 dfuse1 dfuse0] inbridge
.model inbridge adc_bridge in_low=0.87 in_high=0.88 rise_delay=0.3n fall_delay=0.3n
asar [dclock dreset dtest dpg dfuse3 dfuse2 dfuse1 dfuse0] [dtrim3 dtrim2 dtrim1 dtrim0 dcode3 dcode2 dcode1 dcode0 ddone] sar
.model sar d_cosim simulation="ivlng" sim_args=["{vvp}"]
aout [dtrim3 dtrim2 dtrim1 dtrim0 dcode3 dcode2 dcode1 dcode0 ddone] [trim3 trim2 trim1 trim0 code3 code2 code1 code0 done] outbridge
.model outbridge dac_bridge out_low=0 out_high=1.8 t_rise=0.3n t_fall=0.3n
rcode3 code3 0 1meg
rcode2 code2 0 1meg
rcode1 code1 0 1meg
rcode0 code0 0 1meg
rdone done 0 1meg

* trim outputs, two kit inverters each on the domain
xdrive3 trim3 T3 VDD 0 trimdrive
xdrive2 trim2 T2 VDD 0 trimdrive
xdrive1 trim1 T1 VDD 0 trimdrive
xdrive0 trim0 T0 VDD 0 trimdrive
.subckt trimdrive A Y VDD VSS
xn1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xp1 B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xp2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
.ends trimdrive

.control
set num_threads=1
{alter}
tran 0.1u {stop} 0 0.1u uic
wrdata {data} v(VDD) v(PG) v(code3) v(code2) v(code1) v(code0) v(done) v(TAPC) v(TAPL)
.endc
.end
""".format(
        phase=phase, header=header, netlist=netlist, root=ROOT, temp=temp, force=V_FORCE,
        clock_start=CLOCK_START, clock_high=CLOCK_PERIOD / 2 - 1e-9, clock_period=CLOCK_PERIOD,
        test=pwl(test_points), fuses="\n".join(fuse_lines), vvp=vvp,
        alter="alter @v.xtester.vf[pwl] = [ %s ]" % pwl(tester_points) if tester_points else "",
        stop=stop, options=options, data=data)


def simulate(directory, name, text):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(directory, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    for marker in ("fatal error", "Error on line", "simulation(s) aborted", "Timestep too small",
                   "can not be reused", "mismatched XSPICE/co-simulator"):
        if marker in text:
            raise MeasureError("%s: %s (see %s)" % (name, marker, log))
    if result.returncode != 0:
        raise MeasureError("%s: ngspice exited with %d (see %s)" % (name, result.returncode, log))


def run_checked(directory, name, make, data):
    """Runs a deck and reads its taps. A run that jumped onto the string's false branch at a fast
    edge is repeated once with gear integration and a tighter tolerance."""
    for options in ("", ".options method=gear reltol=1e-4"):
        simulate(directory, name, make(options))
        times, values = read_table(data, 9)
        try:
            check_string(times, values[0], values[7:9], 0.1, 0.8)
            return times, values
        except FalsePointError as error:
            failure = error
            print("%s: %s with options '%s'" % (name, error, options), file=sys.stderr)
    raise failure


def fuse_steps(first, changes):
    """PWL points for each fuse bit: the first code from t = 0, then each (time, code)."""
    points = [[(0.0, 1.8 if (first >> bit) & 1 else 0.0)] for bit in range(4)]
    for when, code in changes:
        for bit in range(4):
            level = 1.8 if (code >> bit) & 1 else 0.0
            points[bit].append((when, points[bit][-1][1]))
            points[bit].append((when + 1e-9, level))
    return points


def main():
    began = time.time()
    directory = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    forced = os.environ.get("ISAR_TRIM_CODE", "auto").strip().lower()

    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    # ngspice lowercases the path in a d_cosim line, so the decks name the logic relative to the
    # run folder, where they are run
    vvp = "isar_trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(directory, vvp), os.path.join(ROOT, "rtl", "isar_trim.sv")],
                   check=True)

    # search at 27 c with the domain forced half an lsb above the target
    if forced in ("", "auto"):
        stop = CLOCK_START + (SEARCH_CLOCKS + 1) * CLOCK_PERIOD
        data = os.path.join(directory, "search.txt")
        times, values = run_checked(directory, "search", lambda options: deck(
            "search", header, netlist, vvp, TRIM_TEMP, fuse_steps(0, []),
            [(0.0, 0.0), (1e-6, 0.0), (1.002e-6, 1.8)], [(0.0, 0.0), (SUPPLY_RISE, V_FORCE)], stop, data,
            options), data)
        code = final_code(times, values[2:6], values[6])
    else:
        code = int(forced)
        if not 0 <= code <= 15:
            raise MeasureError("ISAR_TRIM_CODE %d is outside 0 to 15" % code)

    # thresholds at the row's temperature, fuses at the code, then at code 8
    plan = ramp_plan()
    tester = ramp_points(plan)
    data = os.path.join(directory, "ramps.txt")
    times, values = run_checked(directory, "ramps", lambda options: deck(
        "ramps", header, netlist, vvp, temp, fuse_steps(code, [(plan["switch"], NOMINAL_CODE)]),
        [(0.0, 0.0), (1e-6, 0.0)], tester, plan["end"], data, options), data)
    supply, output = values[0], values[1]
    vth_rise = edge_supply(times, supply, output, plan["rise"][0], plan["rise"][1], True)
    v_fall = edge_supply(times, supply, output, plan["fall"][0], plan["fall"][1], False)
    vdd_pg_fall = edge_supply(times, supply, output, plan["drop"][0], plan["drop"][1], False)
    vth_untrimmed = edge_supply(times, supply, output, plan["untrimmed"][0], plan["untrimmed"][1], True)

    print("code = %d" % code)
    print("vth_rise = %.5f" % vth_rise)
    print("v_fall = %.5f" % v_fall)
    print("hyst_mv = %.2f" % (1000 * (vth_rise - v_fall)))
    print("vth_untrimmed = %.5f" % vth_untrimmed)
    print("vdd_pg_fall = %.5f" % vdd_pg_fall)
    print("fall_delay_us = %.4f" % (1e6 * falling_delay(v_fall, vdd_pg_fall, FAST_RATE)))
    print("run_s = %.1f" % (time.time() - began))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, KeyError) as error:
        print("trim bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
