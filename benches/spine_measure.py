# ==============================================================================
# spine_measure.py     phase spacing and duty at the line ends
# ==============================================================================

import numpy as np

from measure import MeasureError, crossings, duty

PHASES = 8
CYCLES = 20


def _check(t, phases, cycles):
    if len(phases) != PHASES:
        raise MeasureError(f"{PHASES} phases, not {len(phases)}")
    if cycles < 1:
        raise MeasureError("at least one cycle")
    t = np.asarray(t, dtype=float)
    return t, [np.asarray(v, dtype=float) for v in phases]


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def spacings(t, phases, start=None, stop=None, cycles=CYCLES):
    """Mean delay in degrees from each rising zero crossing of phase k to the next one of phase k+1.

    The eight values run from phase 0 to 1 up to phase 7 to 0. Phases in time
    order give steps between 0 and 180 degrees that add up to one period; any
    other order raises, so that a reversed spine reads as an error and never as
    a spacing of 315 degrees or its complement."""
    t, phases = _check(t, phases, cycles)
    edges = [crossings(t, v, 0.0, "rise", start, stop) for v in phases]
    steps = []
    for k in range(PHASES):
        first, second = edges[k], edges[(k + 1) % PHASES]
        if len(first) < cycles + 1:
            raise MeasureError(f"phase {k}: {max(len(first) - 1, 0)} whole cycles in the window, fewer than {cycles}")
        period = float(np.mean(np.diff(first)))
        after = np.searchsorted(second, first, side="right")
        usable = after < len(second)
        if usable.sum() < cycles:
            raise MeasureError(f"phase {(k + 1) % PHASES}: too few rising crossings after those of phase {k}")
        delays = (second[after[usable]] - first[usable]) / period
        steps.append(360.0 * float(np.mean(delays)))
    steps = np.array(steps)

    wrong = [k for k in range(PHASES) if not 0.0 < steps[k] < 180.0]
    if wrong:
        k = wrong[0]
        raise MeasureError(f"phase {(k + 1) % PHASES} rises {steps[k]:.1f} degrees after phase {k}, "
                           "so the line ends are not in time order")
    if abs(steps.sum() - 360.0) > 2.0:
        raise MeasureError(f"the steps add up to {steps.sum():.1f} degrees, not one period")
    return steps


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def duties(t, phases, start=None, stop=None, cycles=CYCLES):
    """High time of each differential phase in percent of its period, from whole periods."""
    t, phases = _check(t, phases, cycles)
    values = []
    for k, v in enumerate(phases):
        rises = crossings(t, v, 0.0, "rise", start, stop)
        if len(rises) < cycles + 1:
            raise MeasureError(f"phase {k}: {max(len(rises) - 1, 0)} whole cycles in the window, fewer than {cycles}")
        values.append(100.0 * duty(t, v, 0.0, start, stop))
    return np.array(values)


# ------------------------------------------------------------------------------
# Worst values and settling
# ------------------------------------------------------------------------------

def extremes(values):
    """Least and greatest of the values, which must all be finite."""
    values = np.asarray(list(values), dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or one that is not finite")
    return float(values.min()), float(values.max())


def amplitude_change(t, v, start, stop):
    """Change of half the peak-to-peak from the first half of the window to the second, as a share of the second."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise MeasureError("time and value must be equal finite 1-D series")
    if not start < stop:
        raise MeasureError("window must end after it starts")
    middle = (start + stop) / 2
    halves = [v[(t >= start) & (t <= middle)], v[(t >= middle) & (t <= stop)]]
    if min(len(half) for half in halves) < 2:
        raise MeasureError("fewer than two points in a half of the window")
    early, late = (float(np.ptp(half)) / 2 for half in halves)
    if late <= 0:
        raise MeasureError("no swing in the second half of the window")
    return (late - early) / late


def spacing_drift(t, phases, start, stop, cycles=8):
    """Largest change of any step from the first half of the window to the second, in degrees."""
    if not start < stop:
        raise MeasureError("window must end after it starts")
    middle = (start + stop) / 2
    early = spacings(t, phases, start, middle, cycles)
    late = spacings(t, phases, middle, stop, cycles)
    return float(np.max(np.abs(late - early)))
