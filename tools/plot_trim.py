"""Rising threshold before and after trim, from the figures that the trim bench prints.

usage: python3 tools/plot_trim.py OUT.png RUN_FOLDER/command.log ...

Each run's corner is the start of its folder's name (as signoff names it, CORNER_temp_T...). The spread at each
corner is printed as a table.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(vth_untrimmed|vth_rise|code) = (\S+)$")
CORNERS = ("tt", "ss", "ff")


def read_run(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if "vth_untrimmed" not in values or "vth_rise" not in values:
        raise SystemExit("%s lacks vth_untrimmed or vth_rise" % path)
    return values


def corner_of(path):
    folder = os.path.basename(os.path.dirname(os.path.abspath(path)))
    return folder.split("_temp")[0]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    runs = {}
    for path in argv[2:]:
        runs.setdefault(corner_of(path), []).append(read_run(path))
    order = [name for name in CORNERS if name in runs] + sorted(set(runs) - set(CORNERS))

    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    print("corner runs untrimmed_min untrimmed_max trimmed_min trimmed_max")
    for index, name in enumerate(order):
        before = [run["vth_untrimmed"] for run in runs[name]]
        after = [run["vth_rise"] for run in runs[name]]
        axis.scatter([index - 0.12] * len(before), before, facecolors="none", edgecolors="tab:gray",
                     label="untrimmed" if index == 0 else None)
        axis.scatter([index + 0.12] * len(after), after, color="tab:blue",
                     label="trimmed" if index == 0 else None)
        print("%s %d %.4f %.4f %.4f %.4f" % (name, len(before), min(before), max(before), min(after), max(after)))
    axis.axhspan(1.72, 1.78, color="tab:green", alpha=0.1)
    axis.set_xticks(range(len(order)))
    axis.set_xticklabels(order)
    axis.set_ylabel("rising threshold (V)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv)
