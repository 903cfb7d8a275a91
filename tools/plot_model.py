"""Datasheet plots from the printed lines of the model's runs.

usage: python3 tools/plot_model.py pce OUT.png MODEL_PCE.log [TRANSISTOR_POINTS.txt]
       python3 tools/plot_model.py startup OUT.png MODEL_STARTUP.log
"""

import re
import sys

MODEL_POINT = re.compile(r"^model point\s+(\S+) dBm\s+vout (\S+) V\s+pce (\S+) %\s+eff_av (\S+) %")
TRANSISTOR_POINT = re.compile(r"^point\s+(\S+) dBm\s+vout (\S+) V\s+pce (\S+) %\s+eff_av (\S+) %")
TRACE = re.compile(r"^model trace (\S+) us\s+vdd (\S+) V\s+pg ([01])\b")


def rows(path, pattern):
    """Every line of a log that matches pattern, as tuples of floats in the file's order."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                found.append(tuple(float(field) for field in match.groups()))
    if not found:
        raise ValueError("%s holds no line of the form %s" % (path, pattern.pattern))
    return found


def pyplot():
    # imported here, so that the line parsing needs no matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_pce(out, model_log, transistor_points=None):
    plt = pyplot()
    model = sorted(rows(model_log, MODEL_POINT))
    spice = sorted(rows(transistor_points, TRANSISTOR_POINT)) if transistor_points else []
    figure, (pce_axis, vout_axis) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for axis, column, label in ((pce_axis, 2, "PCE into 30 kOhm (%)"), (vout_axis, 1, "output on 30 kOhm (V)")):
        axis.plot([row[0] for row in model], [row[column] for row in model], label="model")
        if spice:
            axis.plot([row[0] for row in spice], [row[column] for row in spice], "o", markersize=3,
                      label="extracted core")
        axis.set_xlabel("available power (dBm)")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    pce_axis.plot([row[0] for row in model], [row[3] for row in model], "--", label="model, of available")
    pce_axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_startup(out, startup_log):
    plt = pyplot()
    trace = rows(startup_log, TRACE)
    figure, axis = plt.subplots(figsize=(7.5, 3.0), dpi=100)
    time_us = [row[0] for row in trace]
    axis.plot(time_us, [row[1] for row in trace], label="domain (V)")
    axis.plot(time_us, [1.9 * row[2] for row in trace], drawstyle="steps-post", alpha=0.6,
              label="power-good (high at 1.9)")
    axis.set_xlim(0, 100)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) in (4, 5) and argv[1] == "pce":
        plot_pce(*argv[2:])
    elif len(argv) == 4 and argv[1] == "startup":
        plot_startup(*argv[2:])
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as failure:
        raise SystemExit("plot_model: %s" % failure)
