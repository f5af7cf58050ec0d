"""Edge, period and phase measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, by linear interpolation.

    edge is "rise" or "fall". Raises when the arrays are unusable.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, edge="rise"):
    """Mean frequency from the first to the last chosen edge after start."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def ratio(slow_edges, fast_edges):
    """Whole fast cycles per slow period, checked over every slow period.

    Returns the count when every slow period holds the same whole number of
    fast edges, and raises when they differ or the slow clock has too few edges.
    """
    slow = np.asarray(slow_edges, dtype=float)
    fast = np.asarray(fast_edges, dtype=float)
    if slow.size < 3:
        raise MeasureError(f"only {slow.size} divided edges")
    counts = [int(np.count_nonzero((fast >= a) & (fast < b))) for a, b in zip(slow[:-1], slow[1:])]
    if len(set(counts)) != 1:
        raise MeasureError(f"divider counts differ between periods: {counts}")
    return counts[0]


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, one value per reference edge.

    Positive means the feedback lags the reference. A reference edge with no
    feedback edge within half a reference period raises.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("too few edges for a phase error")
    half = 0.5 * float(np.median(np.diff(ref)))
    errors = []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > half:
            raise MeasureError(f"no feedback edge within half a period of {edge:g} s")
        errors.append(nearest - edge)
    return np.array(errors)
