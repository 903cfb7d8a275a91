"""Steady-state figures of a rectifier transient: port power, load power and the store's leftover current."""

import math

PERIOD = 1 / 900e6
SETTLED_SHARE = 0.01
COLUMNS = ("time", "v_rfp", "v_rfn", "i_rfp", "i_rfn", "v_dd", "i_load", "i_store", "v_bp", "v_bn")


class NotSettled(ValueError):
    """The store still carries more than its share of the load current over the window."""


def read_waveforms(path, columns=COLUMNS):
    """Columns of an ngspice wrdata table (wr_vecnames, wr_singlescale) as lists of floats.

    columns are the names the table must hold, time among them.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError("%s holds no waveform" % path)
    header, body = lines[0], lines[1:]
    missing = [name for name in ("time",) + tuple(columns) if name not in header]
    if missing:
        raise ValueError("%s lacks the columns %s" % (path, ", ".join(missing)))
    table = {name: [] for name in header}
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise ValueError("%s line %d has %d fields, the header %d"
                             % (path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError("%s line %d is not numeric" % (path, number)) from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError("%s line %d is not finite" % (path, number))
        for name, value in zip(header, values):
            table[name].append(value)
    time = table["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError("%s: time does not rise from line to line" % path)
    return table


def _value_at(time, values, instant):
    for index in range(1, len(time)):
        if time[index] >= instant:
            share = (instant - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear signal from start to stop (trapezoids on the simulator's own steps)."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %g to %g s lies outside the run (%g to %g s)"
                         % (start, stop, time[0], time[-1]))
    points = [(start, _value_at(time, values, start))]
    points += [(instant, value) for instant, value in zip(time, values) if start < instant < stop]
    points.append((stop, _value_at(time, values, stop)))
    area = sum((right[0] - left[0]) * (left[1] + right[1]) / 2
               for left, right in zip(points, points[1:]))
    return area / (stop - start)


def store_state(waves, cycles, period=PERIOD):
    """Mean domain voltage and mean store current over the last whole rf cycles of a run."""
    time = waves["time"]
    start = time[-1] - cycles * period
    return (window_mean(time, waves["v_dd"], start, time[-1]),
            window_mean(time, waves["i_store"], start, time[-1]))


def settle_point(v_low, i_low, v_high, i_high):
    """Domain voltage where the store current crosses zero, on the line through two short runs."""
    if i_low == i_high:
        raise ValueError("the store current is the same at %g and %g V" % (v_low, v_high))
    return v_low + (v_high - v_low) * i_low / (i_low - i_high)


def measure(waves, p_available, cycles, period=PERIOD):
    """Figures over the last whole rf cycles of a run.

    Port power is the mean of v*i summed over both port lines, load power the mean of v*i of the
    load. The run is refused (NotSettled) when the store's mean current exceeds 1% of the load's.
    """
    time = waves["time"]
    stop = time[-1]
    start = stop - cycles * period

    def mean(values):
        return window_mean(time, values, start, stop)

    port = [vp * ip + vn * iN for vp, ip, vn, iN
            in zip(waves["v_rfp"], waves["i_rfp"], waves["v_rfn"], waves["i_rfn"])]
    load = [v * i for v, i in zip(waves["v_dd"], waves["i_load"])]
    p_port = mean(port)
    p_load = mean(load)
    i_load = mean(waves["i_load"])
    i_store = mean(waves["i_store"])
    if p_port <= 0:
        raise ValueError("no power enters the port (%g W)" % p_port)
    if i_load <= 0:
        raise ValueError("the load draws no current (%g A)" % i_load)
    store_pct = 100 * i_store / i_load
    if abs(store_pct) > 100 * SETTLED_SHARE:
        raise NotSettled("the store carries %.2f%% of the load current" % store_pct)

    inside = [index for index, instant in enumerate(time) if instant >= start]
    v_rf_max = max(max(waves["v_bp"][index], waves["v_bn"][index],
                       waves["v_dd"][index] - waves["v_bp"][index],
                       waves["v_dd"][index] - waves["v_bn"][index]) for index in inside)
    return {
        "vout": mean(waves["v_dd"]),
        "pce_pct": 100 * p_load / p_port,
        "eff_av_pct": 100 * p_load / p_available,
        "p_port_w": p_port,
        "p_load_w": p_load,
        "store_ua": 1e6 * i_store,
        "store_pct": store_pct,
        "v_rf_max": v_rf_max,
    }
