"""Operations on sampled transient waveforms with uneven time steps."""

import numpy as np

from measure.data import MeasureError


def span(time, start, stop=None):
    """Boolean mask of the samples with start <= t <= stop."""
    time = np.asarray(time)
    stop = time[-1] if stop is None else stop
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return mask


def time_mean(time, value, start, stop=None):
    """Mean over time, weighting each sample by its step (trapezoids)."""
    mask = span(time, start, stop)
    t, v = np.asarray(time)[mask], np.asarray(value)[mask]
    return np.trapezoid(v, t) / (t[-1] - t[0])


def worst_deviation(time, value, target, start, stop=None):
    """Largest |value - target| over the span."""
    mask = span(time, start, stop)
    return float(np.max(np.abs(np.asarray(value)[mask] - target)))


def extreme(time, value, start, stop=None):
    """(lowest, highest) value over the span."""
    mask = span(time, start, stop)
    part = np.asarray(value)[mask]
    return float(part.min()), float(part.max())


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    time = np.asarray(time, dtype=float)
    above = (np.asarray(value, dtype=float) - level) * direction > 0
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    result = []
    for index in edges:
        v0, v1 = value[index] - level, value[index + 1] - level
        share = v0 / (v0 - v1)
        result.append(time[index] + share * (time[index + 1] - time[index]))
    return result


def value_at(time, value, when):
    time = np.asarray(time)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s lies outside the waveform")
    return float(np.interp(when, time, value))


def largest_difference(time, nodes, start, stop=None):
    """Largest |V(a) - V(b)| over every pair of the given node waveforms."""
    mask = span(time, start, stop)
    stack = np.array([np.asarray(node)[mask] for node in nodes])
    return float(np.max(stack.max(axis=0) - stack.min(axis=0)))


def moving_mean(time, value, width):
    """Mean of value over the width before each sample, from the first full width on.

    Returns (time, mean). Over one carrier period the ripple of a rectifier
    averages out and slower motion stays.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not width > 0 or time[-1] - time[0] <= width:
        raise MeasureError(f"a moving mean over {width:g} s needs a longer waveform")
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    keep = time >= time[0] + width
    return time[keep], (integral[keep] - np.interp(time[keep] - width, time, integral)) / width


def swing(time, value, start, stop=None):
    """Half the peak-to-peak of value about its least-squares line over the span."""
    mask = span(time, start, stop)
    t = np.asarray(time, dtype=float)[mask]
    v = np.asarray(value, dtype=float)[mask]
    residual = v - np.polyval(np.polyfit(t - t[0], v, 1), t - t[0])
    return 0.5 * float(residual.max() - residual.min())
