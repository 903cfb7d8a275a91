"""The match's tolerance: the macro's port capacitance, and a table of the sens runs across the match."""

import argparse
import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from deck import fill_deck  # noqa: E402
from sens_search import spice_number  # noqa: E402

PORT_DECK = os.path.join(ROOT, "benches", "port_cap.spice")
CELLS = ("isar_store", "isar_sense", "isar_limiter", "isar_pgcomp")
CORE_NETLIST = os.path.join(ROOT, "build", "extracted", "isar_rect_merged.spice")

# the reference and bias that the macro's configuration supplies at tt
TT_PARAMS = (".temp 27", ".param vref=0.6", ".param ibias=100n")

LIMIT_V = 1.0
NO_OUTPUT = "no output (store feeds the load)"


class RunFailed(RuntimeError):
    pass


# port capacitance

def port_cap(folder, vdd, freq):
    """The port's differential capacitance (fF) and conductance (uS) from one ac run at tt."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunFailed("PDK_ROOT is not set")
    library = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    netlists = [CORE_NETLIST] + [os.path.join(ROOT, "spice", cell + ".spice") for cell in CELLS]
    for path in [library] + netlists:
        if not os.path.exists(path):
            raise RunFailed("%s is missing" % path)
    with open(PORT_DECK) as handle:
        template = handle.read()
    os.makedirs(folder, exist_ok=True)
    deck = fill_deck(template, {"vdd": vdd, "freq": freq}, netlists)
    lines = deck.splitlines()
    deck = "\n".join(lines[:1] + [".lib %s tt" % library] + list(TT_PARAMS) + lines[1:]) + "\n"
    with open(os.path.join(folder, "port_cap.spice"), "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, "port_cap.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "port_cap.spice"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunFailed("ngspice failed on the port deck (exit %d), see %s" % (result.returncode, log))
    figures = {}
    for name in ("c_port_ff", "g_port_us"):
        found = re.findall(r"^%s\s*=\s*(\S+)" % name, text, re.MULTILINE)
        if len(found) != 1:
            raise RunFailed("%s appears %d times in %s" % (name, len(found), log))
        figures[name] = float(found[0])
    return figures


# table of the sens runs

def case_log(folder, name):
    """The sens search's own output in the one run folder that signoff made for a case."""
    logs = glob.glob(os.path.join(folder, name, "spec", "sens", "*", "command.log"))
    if len(logs) != 1:
        raise RunFailed("%s/%s holds %d runs of the sens bench, not one" % (folder, name, len(logs)))
    return logs[0]


def read_case(log):
    """vout and the figures of one sens run's output, or NO_OUTPUT where the search found no state.

    Anything else (a failed search, a crash, a missing log or a run that printed neither) fails.
    """
    if not os.path.exists(log):
        raise RunFailed("%s is missing" % log)
    with open(log) as handle:
        text = handle.read()
    figures = {}
    for name in ("vout", "pce_pct", "store_pct", "runs", "run_s"):
        found = re.findall(r"^\s*%s = (\S+)\s*$" % name, text, re.MULTILINE)
        if len(found) > 1:
            raise RunFailed("%s appears %d times in %s" % (name, len(found), log))
        if found:
            figures[name] = float(found[0])
    settled = "no settled state, so no output is printed" in text
    if "sens search failed" in text or ("vout" in figures) == settled:
        raise RunFailed("%s holds no result of the sens search" % log)
    if settled:
        if "runs" not in figures or "run_s" not in figures:
            raise RunFailed("%s lacks the count of runs" % log)
        figures["vout"] = None
    return figures


def window(points, nominal, limit=LIMIT_V):
    """The range of settings about nominal that keeps the output at or above limit.

    points are (setting, vout) in rising order, vout None for no output. Each edge lies between
    the last passing setting and the first failing one, by the line through their outputs where
    both have one. An edge that the sweep does not reach is None.
    """
    settings = [setting for setting, _ in points]
    index = settings.index(nominal)
    passing = [vout is not None and vout >= limit for _, vout in points]
    if not passing[index]:
        raise ValueError("the nominal setting gives %s, below %.2f V" % (points[index][1], limit))

    def edge(step):
        position = index
        while 0 <= position + step < len(points) and passing[position + step]:
            position += step
        if not 0 <= position + step < len(points):
            return None
        inside, outside = points[position], points[position + step]
        if outside[1] is None:
            return outside[0]
        share = (inside[1] - limit) / (inside[1] - outside[1])
        return inside[0] + share * (outside[0] - inside[0])

    return edge(-1), edge(1)


def cell(value, form):
    return "-" if value is None else form % value


def write_table(folder, port_ff, board_ff, cases):
    """table.md from the runs named in cases, and the window of each sweep.

    cases are (sweep, setting, cmatch_ff, freq_mhz, folder name), sweep 'cap' (% of the port's
    whole capacitance) or 'freq' (MHz).
    """
    rows = []
    sweeps = {"cap": [], "freq": []}
    for sweep, setting, cmatch_ff, freq_mhz, name in sorted(cases, key=lambda case: (case[0] != "cap", case[1])):
        figures = read_case(case_log(folder, name))
        vout = figures["vout"]
        sweeps[sweep].append((setting, vout))
        rows.append("| %s | %s | %.2f | %g | %s | %s | %s | %d | %d |" % (
            sweep, "%+g %%" % setting if sweep == "cap" else "%g MHz" % setting, cmatch_ff, freq_mhz,
            NO_OUTPUT if vout is None else "%.4f" % vout, cell(figures.get("pce_pct"), "%.2f"),
            cell(figures.get("store_pct"), "%.2f"), figures["runs"], figures["run_s"]))
    total = board_ff + port_ff
    lines = ["sens at tt, -10 dBm into 100 kohm, extracted core; board shunt %.1f fF, port %.1f fF, "
             "%.1f fF in all" % (board_ff, port_ff, total), "",
             "| sweep | setting | cmatch (fF) | freq (MHz) | vout (V) | pce (%) | store (%) | runs | run_s |",
             "|---|---|---|---|---|---|---|---|---|"] + rows + [""]

    def bound(value, end, form):
        return form % value if value is not None else "beyond " + form % end

    points = sorted(sweeps["cap"])
    low, high = window(points, 0)
    lines.append("cap window for %.1f V: %s to %s of %.1f fF (cmatch %s to %s fF)" % (
        LIMIT_V, bound(low, points[0][0], "%+.1f %%"), bound(high, points[-1][0], "%+.1f %%"), total,
        bound(None if low is None else board_ff + low / 100 * total, board_ff + points[0][0] / 100 * total, "%.1f"),
        bound(None if high is None else board_ff + high / 100 * total, board_ff + points[-1][0] / 100 * total,
              "%.1f")))
    points = sorted(sweeps["freq"])
    low, high = window(points, 900)
    lines.append("freq window for %.1f V: %s to %s MHz" % (
        LIMIT_V, bound(low, points[0][0], "%.1f"), bound(high, points[-1][0], "%.1f")))
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return lines


def parse_case(text):
    fields = text.split(":")
    if len(fields) != 5:
        raise argparse.ArgumentTypeError("a case is SWEEP:SETTING:CMATCH:FREQ:NAME, got %r" % text)
    sweep, setting, cmatch, freq, name = fields
    if sweep not in ("cap", "freq"):
        raise argparse.ArgumentTypeError("unknown sweep %r" % sweep)
    return sweep, float(setting), spice_number(cmatch) * 1e15, spice_number(freq) / 1e6, name


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    port = commands.add_parser("port-cap")
    port.add_argument("folder")
    port.add_argument("--vdd", default="1.5")
    port.add_argument("--freq", default="900e6")
    table = commands.add_parser("table")
    table.add_argument("folder")
    table.add_argument("--port-cap", required=True, help="the macro's port capacitance, e.g. 32.7f")
    table.add_argument("--board-cmatch", required=True, help="the board's shunt capacitor, e.g. 80f")
    table.add_argument("cases", nargs="+", type=parse_case)
    arguments = parser.parse_args()

    if arguments.command == "port-cap":
        figures = port_cap(arguments.folder, spice_number(arguments.vdd), spice_number(arguments.freq))
        print("port at %s V, %s Hz, tt, no field" % (arguments.vdd, arguments.freq))
        print("port_cap_ff = %.2f" % figures["c_port_ff"])
        print("port_g_us = %.3f" % figures["g_port_us"])
        return 0
    lines = write_table(arguments.folder, spice_number(arguments.port_cap) * 1e15,
                        spice_number(arguments.board_cmatch) * 1e15, arguments.cases)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunFailed, ValueError, OSError) as failure:
        print("match tolerance failed: %s" % failure, file=sys.stderr)
        sys.exit(1)
