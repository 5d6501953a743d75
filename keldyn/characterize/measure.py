# Waveform measurements

import numpy


class MeasureError(RuntimeError):
    pass


def crossing(time, value, level, direction, after=0.0, before=None):
    """First time after `after` at which value crosses level rising (+1) or falling (-1), and before
    `before` where that is given."""
    above = value > level
    if direction > 0:
        edges = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = numpy.nonzero(above[:-1] & ~above[1:])[0]
    edges = edges[time[edges + 1] > after]
    if len(edges) == 0:
        sense = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V after {after:.4g} s")
    index = edges[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if before is not None and found > before:
        sense = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")
    return found


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run")
    return float(numpy.interp(at, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.trapezoid(values, points))
