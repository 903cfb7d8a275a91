"""Reduction of a PCE sweep: peak, the 0.9-of-peak band and its range."""

import math

RATING_V = 1.95
BAND = 0.9
KEYS = ("pin_dbm", "pce_pct", "vout", "v_rf_max")


def _checked(points):
    if len(points) < 2:
        raise ValueError("a sweep needs at least two points, got %d" % len(points))
    rows = []
    for point in points:
        try:
            row = {key: float(point[key]) for key in KEYS}
        except KeyError as missing:
            raise ValueError("a point lacks %s" % missing) from None
        except (TypeError, ValueError):
            raise ValueError("a point has a value that is not a number: %r" % (point,)) from None
        if not all(math.isfinite(value) for value in row.values()):
            raise ValueError("a point has a value that is not finite: %r" % (point,))
        rows.append(row)
    powers = [row["pin_dbm"] for row in rows]
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise ValueError("powers must rise from point to point: %r" % powers)
    return rows


def _crossing(inner, outer, level, key):
    # straight line between two points in dBm, which is log power
    span = inner["pce_pct"] - outer["pce_pct"]
    share = (inner["pce_pct"] - level) / span
    return inner[key] + share * (outer[key] - inner[key])


def reduce_sweep(points):
    """Figures of a sweep given as dicts of pin_dbm, pce_pct, vout, v_rf_max, in rising power.

    Only points within the output rating count. A band edge that the rated points do not reach is
    not met, and the range is then zero.
    """
    rows = _checked(points)
    rated = []
    for row in rows:
        if row["vout"] > RATING_V:
            break
        rated.append(row)
    if not rated:
        raise ValueError("no point of the sweep lies within the %.2f V rating" % RATING_V)

    peak_index = max(range(len(rated)), key=lambda index: rated[index]["pce_pct"])
    peak = rated[peak_index]
    level = BAND * peak["pce_pct"]

    low = None
    for index in range(peak_index - 1, -1, -1):
        if rated[index]["pce_pct"] < level:
            low = {key: _crossing(rated[index + 1], rated[index], level, key)
                   for key in ("pin_dbm", "vout")}
            break
    high = None
    for index in range(peak_index + 1, len(rated)):
        if rated[index]["pce_pct"] < level:
            high = {key: _crossing(rated[index - 1], rated[index], level, key)
                    for key in ("pin_dbm", "vout")}
            break

    figures = {
        "pce_peak_pct": peak["pce_pct"],
        "p_peak_dbm": peak["pin_dbm"],
        "vout_peak": peak["vout"],
        "v_rf_max": max(row["v_rf_max"] for row in rated),
        "rated_points": len(rated),
    }
    if low is None or high is None:
        figures["range_x"] = 0.0
        figures["band_edges_found"] = (low is not None) + (high is not None)
    else:
        figures["range_x"] = 10 ** ((high["pin_dbm"] - low["pin_dbm"]) / 10)
        figures["band_edges_found"] = 2
        figures["p_low_dbm"] = low["pin_dbm"]
        figures["p_high_dbm"] = high["pin_dbm"]
        figures["vout_low"] = low["vout"]
        figures["vout_high"] = high["vout"]
    return figures


def read_table(path):
    """Points from a whitespace table whose first line names the columns."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError("%s is empty" % path)
    header, body = lines[0], lines[1:]
    points = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise ValueError("%s line %d has %d fields, the header %d"
                             % (path, number, len(fields), len(header)))
        points.append(dict(zip(header, fields)))
    return points
