# ==============================================================================
# measure.py           edge, count, charge and power measurements
# ==============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D series of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("series holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _window(t, v, start, stop):
    keep = np.ones(len(t), dtype=bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    return t[keep], v[keep]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(t, v, level=0.0, edge="rise", start=None, stop=None):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    t, v = _series(t, v)
    t, v = _window(t, v, start, stop)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level=0.0, start=None, stop=None):
    """Mean frequency from the rising crossings in the window."""
    edges = crossings(t, v, level, "rise", start, stop)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings of {level} in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(t, v, level=0.0, start=None, stop=None):
    """High time over period, from whole periods between rising edges."""
    rises = crossings(t, v, level, "rise", start, stop)
    falls = crossings(t, v, level, "fall", start, stop)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def edge_offsets(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (positive: feedback late)."""
    reference, feedback = np.asarray(reference, dtype=float), np.asarray(feedback, dtype=float)
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasureError("no edges")
    offsets = []
    for place, edge in zip(np.searchsorted(feedback, reference), reference):
        near = feedback[max(place - 1, 0):place + 1] - edge
        offsets.append(near[np.argmin(np.abs(near))])
    return np.array(offsets)


def wander(offsets, last=10):
    """Peak-to-peak of the last offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < last:
        raise MeasureError(f"{len(offsets)} offsets, fewer than {last}")
    tail = offsets[-last:]
    return float(tail.max() - tail.min())


def cycle_counts(fast, slow):
    """Number of fast edges in each interval between consecutive slow edges.

    A divider's output edge follows one of its input edges by a fixed delay,
    which can put it within picoseconds of an input edge. The interval limits
    are therefore moved to the middle of the fast period where they fall, so
    that a count does not depend on which side of an edge a limit lands."""
    fast, slow = np.sort(np.asarray(fast, dtype=float)), np.asarray(slow, dtype=float)
    if len(slow) < 2:
        raise MeasureError("fewer than two slow edges")
    if np.any(np.diff(slow) <= 0):
        raise MeasureError("slow edges out of order")
    if len(fast) < 3:
        raise MeasureError("fewer than three fast edges")
    period = float(np.median(np.diff(fast)))
    place = np.clip(np.searchsorted(fast, slow) - 1, 0, len(fast) - 1)
    fraction = ((slow - fast[place]) / period) % 1.0
    # circular median of where the limits fall within a fast period
    angle = np.angle(np.mean(np.exp(2j * np.pi * fraction))) / (2 * np.pi) % 1.0
    limits = slow + (0.5 - angle) * period
    return np.diff(np.searchsorted(fast, limits))


def count_errors(counts, expected=32, last=10):
    counts = np.asarray(counts)
    if len(counts) < last:
        raise MeasureError(f"{len(counts)} counts, fewer than {last}")
    return int(np.sum(counts[-last:] != expected))


def charge(t, i, start, stop):
    """Integral of a current over the window, in coulombs."""
    t, i = _series(t, i)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("charge window lies outside the run")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def sign_errors(phase_errors, charges, dead=0.0):
    """Cycles whose pump charge has the wrong sign: a late feedback edge (positive error) needs positive charge.

    Errors of no more than dead seconds are too small to judge and are not counted."""
    phase_errors, charges = np.asarray(phase_errors, dtype=float), np.asarray(charges, dtype=float)
    if phase_errors.shape != charges.shape or len(charges) == 0:
        raise MeasureError("one charge for each phase error")
    judged = np.abs(phase_errors) > dead
    return int(np.sum(judged & (np.sign(charges) != np.sign(phase_errors))))


def average_power(t, current, volts, start, stop):
    """Mean of volts times the current drawn from the supply over the window, in watts."""
    t, current = _series(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("power window lies outside the run")
    return abs(charge(t, current, start, stop)) * volts / (stop - start)


# ------------------------------------------------------------------------------
# Oscillator bands
# ------------------------------------------------------------------------------

def band_overlap(f_low, f_high):
    """Least overlap of adjacent bands, with code k+1 the slower band: f_high[k+1] - f_low[k]."""
    f_low, f_high = np.asarray(f_low, dtype=float), np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or len(f_low) < 2 or not np.all(np.isfinite(f_low + f_high)):
        raise MeasureError("one low and one high frequency for each of two bands or more")
    if np.any(f_high <= f_low):
        raise MeasureError("a band whose high end is not above its low end")
    return float(np.min(f_high[1:] - f_low[:-1]))
