# ==============================================================================
# fit.py               block fits for the loop model
# ==============================================================================

import math

import numpy as np

from measure import MeasureError, crossings

COUNT = 1 / 384          # one count of the band search (2W edges, W = 192)
KEEP_COUNTS = 2          # a bit is kept at 2W - 2 counts or more


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("empty series or a value that is not finite")


# ------------------------------------------------------------------------------
# Phasors
# ------------------------------------------------------------------------------

def phasor(t, v, frequency, start, stop):
    """Complex amplitude P of the component at frequency, v ~ Re(P exp(j w t)), over whole periods."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D series")
    _finite(t, v)
    if not frequency > 0:
        raise MeasureError("frequency must be positive")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1 or start < t[0] or start + cycles / frequency > t[-1] * (1 + 1e-12):
        raise MeasureError("no whole period inside the run")
    points = 256 * cycles
    grid = start + np.arange(points) / (256 * frequency)
    samples = np.interp(grid, t, v)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def oscillation(t, v, start, stop):
    """Frequency from the rising zero crossings and the amplitude of the fundamental."""
    edges = crossings(t, v, 0.0, "rise", start, stop)
    if len(edges) < 4:
        raise MeasureError(f"only {len(edges)} rising crossings in the window")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    return frequency, abs(phasor(t, v, frequency, edges[0], edges[-1]))


def capacitance(voltage, current, frequency):
    """Capacitance from a voltage phasor and the current phasor into the node."""
    if voltage == 0 or not frequency > 0:
        raise MeasureError("no voltage or no frequency")
    return float((current / voltage).imag / (2 * np.pi * frequency))


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def coil_inductance(frequency, admittance):
    """Parallel inductance per side from the coil's admittance, end capacitance and loss included."""
    frequency, admittance = np.asarray(frequency, dtype=float), np.asarray(admittance, dtype=complex)
    _finite(frequency, admittance.real, admittance.imag)
    if np.any(admittance.imag >= 0):
        raise MeasureError("the coil is not inductive over the sweep")
    return -1 / (2 * np.pi * frequency * admittance.imag)


def coupling_load(c_ccp, cores=4, step=None):
    """Load of the coupling ring on one side, 2 Ccp (1 - cos step), the +-45 degree modes by default."""
    step = math.pi / cores if step is None else step
    return 2 * c_ccp * (1 - math.cos(step))


def coupling_from_modes(c_45, c_135):
    """Ccp from the tank capacitance in the 45 and 135 degree patterns."""
    return (c_135 - c_45) / (2 * (math.cos(math.pi / 4) - math.cos(3 * math.pi / 4)))


def formula_frequency(frequency, inductance, c_side, c_ccp):
    """Frequency at which 1/(w^2 L(w)) equals Cside + 2 Ccp (1 - cos pi/4), with L tabulated against f."""
    frequency, inductance = np.asarray(frequency, dtype=float), np.asarray(inductance, dtype=float)
    _finite(frequency, inductance)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the inductance table needs rising frequencies")
    total = c_side + coupling_load(c_ccp)
    if not total > 0:
        raise MeasureError("tank capacitance is not positive")
    excess = 1 / ((2 * np.pi * frequency) ** 2 * inductance) - total
    change = np.nonzero(np.diff(excess > 0))[0]
    if len(change) != 1:
        raise MeasureError("the formula has no single solution inside the inductance table")
    low, high = change[0], change[0] + 1
    return float(frequency[low] + excess[low] / (excess[low] - excess[high]) * (frequency[high] - frequency[low]))


def side_capacitance(frequency, inductance, c_ccp):
    """Cside that puts the oscillator at frequency (the model's tables, never the formula check)."""
    return 1 / ((2 * np.pi * frequency) ** 2 * inductance) - coupling_load(c_ccp)


def error_pct(predicted, measured):
    return 100 * (predicted / measured - 1)


def largest_abs(values):
    values = np.asarray(list(values), dtype=float)
    _finite(values)
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

# A vctl pulse while the oscillator runs, for its load over the swing. The
# windows sit clear of the edges, and the gate bias's slower share is left out.
LOAD_STEP    = 0.02
LOAD_EDGES   = (4e-9, 5.8e-9)
LOAD_RISE    = 50e-12
LOAD_STOP    = 7.5e-9
LOAD_WINDOWS = ((2.8e-9, 3.95e-9), (4.6e-9, 5.75e-9), (6.4e-9, 7.5e-9))


def load_pulse():
    """The pulse of a source in series with vctl's own, from 0 V."""
    width = LOAD_EDGES[1] - LOAD_EDGES[0] - LOAD_RISE
    return f"pulse(0 {LOAD_STEP:g} {LOAD_EDGES[0]:g} {LOAD_RISE:g} {LOAD_RISE:g} {width:g} 1)"


def period_mean(t, v, period, start, stop):
    """Mean of v over the whole periods that fit from start towards stop, and their centre."""
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1 or start < t[0] or start + count * period > t[-1] * (1 + 1e-12):
        raise MeasureError("no whole period inside the window")
    grid = start + (np.arange(256 * count) + 0.5) * period / 256
    return float(np.mean(np.interp(grid, t, v))), start + count * period / 2


def swing_capacitance(t, vctl, current, period, windows):
    """Capacitance of a node from a pulse on it while the oscillator runs.

    current flows into the node. Its charge and the node voltage are averaged over
    whole oscillator periods in three windows (before, on and after the pulse), so
    the ripple drops out, and the plateau is compared with the straight line between
    the other two, so a leakage current or a slow drift of the swing cancels."""
    t, vctl, current = (np.asarray(a, dtype=float) for a in (t, vctl, current))
    if t.shape != vctl.shape or t.shape != current.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time, voltage and current must be equal 1-D series")
    _finite(t, vctl, current)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not period > 0 or len(windows) != 3:
        raise MeasureError("a positive period and three windows are needed")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    levels = [(period_mean(t, charge, period, *window), period_mean(t, vctl, period, *window)[0])
              for window in windows]
    (q0, c0), (q1, c1), (q2, c2) = (level[0] for level in levels)
    v0, v1, v2 = (level[1] for level in levels)
    if not c0 < c1 < c2:
        raise MeasureError("the windows must follow one another")
    weight = (c1 - c0) / (c2 - c0)
    dq = q1 - ((1 - weight) * q0 + weight * q2)
    dv = v1 - ((1 - weight) * v0 + weight * v2)
    if abs(dv) < 1e-4:
        raise MeasureError("the pulse does not move the node")
    capacitance = dq / dv
    if not capacitance > 0:
        raise MeasureError(f"the node takes {capacitance * 1e12:.3g} pF, not a capacitive load")
    return float(capacitance)


def filter_model(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def _filter_given_c2(omega, admittance, c2):
    # The series R-C1 branch is what is left once s C2 is taken off.
    branch = 1 / (admittance - 1j * omega * c2)
    r = float(np.mean(branch.real))
    c1 = float(np.sum(1 / omega ** 2) / np.sum(-branch.imag / omega))
    return r, c1


def fit_filter(frequency, impedance):
    """R, C1 and C2 of (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))) fitted to an impedance, and the rms error."""
    frequency, impedance = np.asarray(frequency, dtype=float), np.asarray(impedance, dtype=complex)
    _finite(frequency, impedance.real, impedance.imag)
    if len(frequency) < 6 or np.any(impedance == 0):
        raise MeasureError("too few impedance points")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance

    def error(c2):
        r, c1 = _filter_given_c2(omega, admittance, c2)
        if not (r > 0 and c1 > 0):
            return np.inf
        model = filter_model(frequency, r, c1, c2)
        return float(np.sqrt(np.mean(np.abs(model / impedance - 1) ** 2)))

    top = float(np.max(admittance.imag / omega))
    if not top > 0:
        raise MeasureError("the impedance is not capacitive")
    grid = np.geomspace(top * 1e-5, top, 401)
    errors = np.array([error(c2) for c2 in grid])
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(80):
        a, b = low + (high - low) * 0.382, low + (high - low) * 0.618
        if error(a) < error(b):
            high = b
        else:
            low = a
    c2 = (low + high) / 2
    r, c1 = _filter_given_c2(omega, admittance, c2)
    rms = error(c2)
    if not np.isfinite(rms):
        raise MeasureError("no filter fits the impedance")
    return {"r": r, "c1": c1, "c2": c2, "rms": rms}


# ------------------------------------------------------------------------------
# Band search and lock points
# ------------------------------------------------------------------------------

def bands_left(f_vmid, target):
    """Codes that the band search can leave for a target: the largest code still at or above
    2W - 2 counts, and the next code when one count of quantisation could keep it too."""
    f_vmid = np.asarray(f_vmid, dtype=float)
    _finite(f_vmid)
    if np.any(np.diff(f_vmid) >= 0):
        raise MeasureError("band frequencies must fall with the code")
    kept = np.nonzero(f_vmid >= target * (1 - KEEP_COUNTS * COUNT))[0]
    if len(kept) == 0:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz at vmid")
    codes = [int(kept[-1])]
    following = codes[0] + 1
    if following < len(f_vmid) and f_vmid[following] > target * (1 - (KEEP_COUNTS + 1) * COUNT):
        codes.append(following)
    return codes


def tuning_point(vctl, frequency, target):
    """vctl at which a band's tuning curve reaches target, and the gain there.

    Only the rising part of the curve up to its highest frequency counts, because the
    loop cannot hold a lock point where the gain has turned negative."""
    vctl, frequency = np.asarray(vctl, dtype=float), np.asarray(frequency, dtype=float)
    _finite(vctl, frequency)
    if vctl.shape != frequency.shape or len(vctl) < 3:
        raise MeasureError("a tuning curve needs three points or more")
    order = np.argsort(vctl)
    vctl, frequency = vctl[order], frequency[order]
    if np.any(np.diff(vctl) <= 0):
        raise MeasureError("two points of the tuning curve at one vctl")
    top = int(np.argmax(frequency)) + 1
    vctl, frequency = vctl[:top], frequency[:top]
    if len(vctl) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise with vctl up to the top of the curve")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside the rising curve, {frequency[0] / 1e9:.4f} "
                           f"to {frequency[-1] / 1e9:.4f} GHz")
    point = float(np.interp(target, frequency, vctl))
    # quadratic through the three points nearest the lock point
    nearest = np.sort(np.argsort(np.abs(vctl - point))[:3])
    x, y = vctl[nearest], frequency[nearest]
    slope = np.polyfit(x - point, y, 2)[1]
    return point, float(slope)


def trim_code(amplitude, trip, start=15):
    """Tail code that the amplitude trim leaves: from the start code down while the swing is above
    the trip, ending two codes above the first code rejected (1 if code 0 passes). None if the
    start code is rejected."""
    amplitude = np.asarray(amplitude, dtype=float)
    _finite(amplitude)
    if not amplitude[start] > trip:
        return None
    for code in range(start, -1, -1):
        if not amplitude[code] > trip:
            return min(code + 2, start)
    return 1


def worst_in_window(values, low, high):
    """The value nearest to leaving the window low..high (or furthest outside it)."""
    values = np.asarray(list(values), dtype=float)
    _finite(values)
    margins = np.minimum(values - low, high - values)
    return float(values[np.argmin(margins)])


def worst_low(values):
    values = np.asarray(list(values), dtype=float)
    _finite(values)
    return float(values.min())


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def stage_delay(t, source, output, level_source, level_output, start):
    """Mean time from the last rising source crossing to each rising output crossing, and the source period.

    A delay longer than the source period reads one period short. The feedback edge then
    lands at the same time after an oscillator edge one cycle later, which is all that a
    phase model of the divider needs."""
    inputs = crossings(t, source, level_source, "rise", start)
    outputs = crossings(t, output, level_output, "rise", start)
    outputs = outputs[outputs > inputs[0]] if len(inputs) else outputs
    if len(inputs) < 2 or len(outputs) < 1:
        raise MeasureError("too few edges for a delay")
    before = inputs[np.searchsorted(inputs, outputs) - 1]
    delays = outputs - before
    period = float(np.median(np.diff(inputs)))
    if np.ptp(delays) > 0.2 * period:
        raise MeasureError(f"stage delays spread over {np.ptp(delays) * 1e12:.0f} ps")
    return float(np.mean(delays)), period


def high_widths(t, v, level, start=None):
    """Widths of the high pulses of v that begin and end inside the run."""
    rises = crossings(t, v, level, "rise", start)
    falls = crossings(t, v, level, "fall", start)
    widths = []
    for edge in rises:
        after = falls[falls > edge]
        if len(after):
            widths.append(after[0] - edge)
    return np.array(widths)


def level_at(x, y, target):
    """x at which the piecewise-linear y(x) crosses target once."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    _finite(x, y)
    change = np.nonzero(np.diff(np.sign(y - target)))[0]
    if len(change) != 1:
        raise MeasureError(f"{len(change)} crossings of {target:g}, not one")
    i = change[0]
    return float(x[i] + (target - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
