"""Reduction of a PCE sweep: peak, the 0.9-of-peak band and its range."""

import math

RATING_V = 1.95
BAND = 0.9
CEILING_V = 2.4
DROP_POINTS = 1.0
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


def _rating_edge(last_rated, first_past):
    share = (RATING_V - last_rated["vout"]) / (first_past["vout"] - last_rated["vout"])
    return last_rated["pin_dbm"] + share * (first_past["pin_dbm"] - last_rated["pin_dbm"])


def reduce_sweep(points):
    """Figures of a sweep given as dicts of pin_dbm, pce_pct, vout, v_rf_max, in rising power.

    The level is 0.9 of the highest PCE of every point. The band is the run of rated points about
    the best rated point, closed above by its crossing of the level or by the rating, whichever
    comes first. A band that does not reach the level, or whose edges the sweep does not reach,
    has a range of zero and range_top "none".
    """
    rows = _checked(points)
    rated = []
    for row in rows:
        if row["vout"] > RATING_V:
            break
        rated.append(row)
    if not rated:
        raise ValueError("no point of the sweep lies within the %.2f V rating" % RATING_V)
    past = rows[len(rated)] if len(rated) < len(rows) else None

    peak_index = max(range(len(rated)), key=lambda index: rated[index]["pce_pct"])
    peak = rated[peak_index]
    level = BAND * max(row["pce_pct"] for row in rows)

    figures = {
        "pce_peak_pct": peak["pce_pct"],
        "p_peak_dbm": peak["pin_dbm"],
        "vout_peak": peak["vout"],
        "v_rf_max": max(row["v_rf_max"] for row in rated),
        "rated_points": len(rated),
        "level_pct": level,
        "range_x": 0.0,
        "range_top": "none",
        "band_edges_found": 0,
    }
    if peak["pce_pct"] < level:
        return figures

    low = None
    for index in range(peak_index - 1, -1, -1):
        if rated[index]["pce_pct"] < level:
            low = {key: _crossing(rated[index + 1], rated[index], level, key)
                   for key in ("pin_dbm", "vout")}
            break

    # the first point past the rating still bounds the crossing, which the rating may undercut
    reach = rated + ([past] if past else [])
    high = None
    for index in range(peak_index + 1, len(reach)):
        if reach[index]["pce_pct"] < level:
            high = {key: _crossing(reach[index - 1], reach[index], level, key)
                    for key in ("pin_dbm", "vout")}
            high["top"] = "crossing"
            break
    if past:
        p_rating = _rating_edge(rated[-1], past)
        if high is None or p_rating < high["pin_dbm"]:
            high = {"pin_dbm": p_rating, "vout": RATING_V, "top": "rating"}

    figures["band_edges_found"] = (low is not None) + (high is not None)
    if low is None or high is None:
        return figures
    figures["range_x"] = 10 ** ((high["pin_dbm"] - low["pin_dbm"]) / 10)
    figures["range_top"] = high["top"]
    figures["p_low_dbm"] = low["pin_dbm"]
    figures["p_high_dbm"] = high["pin_dbm"]
    figures["vout_low"] = low["vout"]
    figures["vout_high"] = high["vout"]
    return figures


def band_below(points):
    """True when the lowest point is rated and at or above the level, so the band's lower edge lies
    below the sweep."""
    rows = _checked(points)
    level = BAND * max(row["pce_pct"] for row in rows)
    return rows[0]["vout"] <= RATING_V and rows[0]["pce_pct"] >= level


def sweep_done(rows, drop_points=DROP_POINTS, ceiling_v=CEILING_V):
    """Why the sweep stops after its latest settled row, or None while it goes on.

    rows are the settled rows so far, in rising power. It stops once the output passes the
    ceiling, or once PCE has fallen at least drop_points below the best so far with the band's
    top in hand: past the rating, or below the level of the best so far.
    """
    latest = rows[-1]
    if latest["vout"] > ceiling_v:
        return "ceiling"
    best = max(row["pce_pct"] for row in rows)
    if latest["pce_pct"] <= best - drop_points:
        if latest["vout"] > RATING_V or latest["pce_pct"] < BAND * best:
            return "fallen"
    return None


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
