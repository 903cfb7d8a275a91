"""PCE and output against input power from the point lines that the pce bench prints.

usage: python3 tools/plot_pce.py OUT.png CORNER=command.log [CORNER=command.log ...]
"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^point\s+(\S+) dBm\s+vout (\S+) V\s+pce (\S+) %")


def points(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            match = POINT.match(line)
            if match:
                rows.append(tuple(float(field) for field in match.groups()))
    if not rows:
        raise SystemExit("%s holds no point line" % path)
    return sorted(rows)


def main(argv):
    if len(argv) < 3 or not all("=" in item for item in argv[2:]):
        raise SystemExit(__doc__)
    figure, (pce_axis, vout_axis) = plt.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for item in argv[2:]:
        corner, path = item.split("=", 1)
        rows = points(path)
        power = [row[0] for row in rows]
        pce_axis.plot(power, [row[2] for row in rows], marker="o", label=corner)
        vout_axis.plot(power, [row[1] for row in rows], marker="o", label=corner)
    pce_axis.set_xlabel("available power (dBm)")
    pce_axis.set_ylabel("PCE into 30 kOhm (%)")
    vout_axis.set_xlabel("available power (dBm)")
    vout_axis.set_ylabel("output on 30 kOhm (V)")
    for axis in (pce_axis, vout_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(argv[1])


if __name__ == "__main__":
    main(sys.argv)
