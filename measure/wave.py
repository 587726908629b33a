"""Waveforms written by ngspice's wrdata, and threshold crossings."""

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    except ValueError as error:
        raise MeasureError("unparsed line in %s: %s" % (path, error)) from error
    if len(header) < 2:
        raise MeasureError("%s has no vector names" % path)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError("%s: %d names but rows of %d columns" % (path, len(header), rows.shape[1]))
    if not np.all(np.isfinite(rows)):
        raise MeasureError("%s holds a value that is not a number" % path)
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def crossings(time, values, level, edge):
    """Times at which values cross level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be rise or fall")
    above = values > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, edge, start, stop):
    """First crossing in [start, stop]; fails when there is none."""
    found = crossings(time, values, level, edge)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise MeasureError("no %s crossing of %.3g between %.4g and %.4g s" % (edge, level, start, stop))
    return found[0]


def last_crossing(time, values, level, start, stop):
    """Last crossing of either direction in [start, stop], or None when the signal stays on one side."""
    found = np.concatenate([crossings(time, values, level, "rise"), crossings(time, values, level, "fall")])
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        return None
    return found.max()


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError("%.4g s lies outside the waveform" % instant)
    return float(np.interp(instant, time, values))


def window_max(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, values)
    return float(max(values[inside].max(initial=-np.inf), edges.max()))


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("window %.4g to %.4g s lies outside the waveform" % (start, stop))
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(v, t))


def average(time, values, start, stop):
    """Time average over [start, stop], trapezoidal."""
    return integral(time, values, start, stop) / (stop - start)
