"""Threshold crossings, delays, slews and charges on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossing(time, values, level, edge):
    """Time of the last crossing of level in the edge's direction ('rise' or 'fall'), linearly interpolated.

    We take the last crossing, so a glitch early in a run cannot stand in for the real edge.
    """
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) < 2:
        raise MeasureError(f"waveform has {len(time)} samples, too few to find level {level:g}")
    before, after = values[:-1] - level, values[1:] - level
    if edge == "rise":
        found = np.nonzero((before < 0) & (after >= 0))[0]
    elif edge == "fall":
        found = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise ValueError(f"edge is {edge!r}, not rise or fall")
    if not len(found):
        raise MeasureError(f"waveform never crosses {level:g} on a {edge} "
                           f"(it runs from {values[0]:g} to {values[-1]:g}, {values.min():g} to {values.max():g})")
    k = found[-1]
    share = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + share * (time[k + 1] - time[k])


def level(low, high, percent):
    """Voltage at a threshold given in percent of the swing, counted from the low rail for either edge."""
    return low + (high - low) * percent / 100.0


def delay(time, source, target, source_edge, target_edge, low, high, thresholds):
    """Target crossing less source crossing, at the input and output thresholds of their edges."""
    trigger = crossing(time, source, level(low, high, thresholds[f"input_threshold_pct_{source_edge}"]), source_edge)
    arrival = crossing(time, target, level(low, high, thresholds[f"output_threshold_pct_{target_edge}"]), target_edge)
    return arrival - trigger


def slew(time, values, edge, low, high, thresholds, derate):
    """Time between the lower and upper slew thresholds, divided by the library's slew derate."""
    lower = level(low, high, thresholds[f"slew_lower_threshold_pct_{edge}"])
    upper = level(low, high, thresholds[f"slew_upper_threshold_pct_{edge}"])
    if edge == "rise":
        first, last = crossing(time, values, lower, edge), crossing(time, values, upper, edge)
    else:
        first, last = crossing(time, values, upper, edge), crossing(time, values, lower, edge)
    if last < first:
        raise MeasureError(f"{edge} reaches its far slew threshold before its near one")
    return (last - first) / derate


def settled(values, target, swing, share=0.01):
    """Whether the last sample lies within share of the swing from target."""
    return abs(float(values[-1]) - target) <= share * abs(swing)


def charge(time, current, start=None, end=None):
    """Trapezoidal integral of a current over [start, end]."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    start = time[0] if start is None else start
    end = time[-1] if end is None else end
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} lies outside the run {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
