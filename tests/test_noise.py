# ==============================================================================
# test_noise.py        known answers for the noise bench's measurements
# ==============================================================================

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
_spec = importlib.util.spec_from_file_location("noise_bench", BENCHES / "noise.py")
noise = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise)

from measure import MeasureError  # noqa: E402
from spicelib import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"
F0 = 4e9
STEP = 1 / F0 / 200


def ring(t, phase):
    """Four cores 45 degrees apart, each carrying the extra phase phase(t) in rad."""
    extra = phase(t)
    return [(t, np.sin(2 * np.pi * F0 * t - k * np.pi / 4 + extra)) for k in range(4)]


# ------------------------------------------------------------------------------
# Phase from crossings
# ------------------------------------------------------------------------------

def test_a_late_waveform_has_a_negative_phase_and_an_early_one_a_positive():
    t = np.arange(0, 5e-9, STEP)
    reference = (t, np.sin(2 * np.pi * F0 * t))
    late = (t, np.sin(2 * np.pi * F0 * (t - 1e-12)))
    early = (t, np.sin(2 * np.pi * F0 * (t + 0.5e-12)))
    assert noise.phase_shift(late, reference, F0, 1e-9, 4e-9) == pytest.approx(-2 * np.pi * F0 * 1e-12, rel=1e-3)
    assert noise.phase_shift(early, reference, F0, 1e-9, 4e-9) == pytest.approx(2 * np.pi * F0 * 0.5e-12, rel=1e-3)


def test_a_shift_beyond_a_quarter_period_fails():
    t = np.arange(0, 5e-9, STEP)
    reference = (t, np.sin(2 * np.pi * F0 * t))
    far = (t, np.sin(2 * np.pi * F0 * (t - 70e-12)))
    with pytest.raises(MeasureError):
        noise.phase_shift(far, reference, F0, 1e-9, 4e-9)


def test_kick_phases_are_read_from_the_reference():
    t = np.arange(0, 5e-9, STEP)
    times = 1e-9 + np.array([0.1, 1.35, 2.8]) / F0
    phases, frequency = noise.kick_phases(t, np.sin(2 * np.pi * F0 * t), times)
    assert phases == pytest.approx([0.1, 0.35, 0.8], abs=1e-4)
    assert frequency == pytest.approx(F0, rel=1e-6)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def stepped(times, steps, settle=0.0):
    """Phase that rises by steps[j] at times[j], at once or with the time constant settle."""
    def phase(t):
        total = np.zeros_like(t)
        for moment, step in zip(times, steps):
            after = t >= moment
            rise = 1.0 if settle == 0 else 1 - np.exp(-(t[after] - moment) / settle)
            total[after] += step * rise
        return total
    return phase


def test_isf_returns_each_kicks_step_over_its_charge_in_order():
    spacing = 5.25 / F0
    times = 2e-9 + np.arange(8) * spacing
    steps = 1e-3 * np.array([1.0, -2.0, 0.5, 3.0, -1.5, 0.0, 2.5, -0.5])
    t = np.arange(0, times[-1] + spacing + 1e-9, STEP)
    kicked, reference = ring(t, stepped(times, steps)), ring(t, lambda x: np.zeros_like(x))
    per_charge, unsettled = noise.isf(kicked, reference, times, spacing, 10e-15, F0)
    assert per_charge == pytest.approx(steps / 10e-15, abs=2e-6 / 10e-15)
    assert unsettled < 0.01

    swapped, _ = noise.isf(reference, kicked, times, spacing, 10e-15, F0)
    assert swapped == pytest.approx(-steps / 10e-15, abs=2e-6 / 10e-15)


def test_isf_flags_a_step_that_has_not_settled():
    spacing = 5.25 / F0
    times = 2e-9 + np.arange(4) * spacing
    steps = 1e-3 * np.array([1.0, 2.0, -1.0, 1.5])
    t = np.arange(0, times[-1] + spacing + 1e-9, STEP)
    slow = ring(t, stepped(times, steps, settle=2 / F0))
    _, unsettled = noise.isf(slow, ring(t, lambda x: np.zeros_like(x)), times, spacing, 10e-15, F0)
    # each read ends 4.75 cycles after its kick, the two cycles centred 1 cycle apart
    assert unsettled == pytest.approx(math.exp(-3.25 / 2) - math.exp(-4.25 / 2), abs=0.02)


def test_isf_without_any_step_fails():
    spacing = 5.25 / F0
    times = 2e-9 + np.arange(3) * spacing
    t = np.arange(0, times[-1] + spacing + 1e-9, STEP)
    same = ring(t, lambda x: np.zeros_like(x))
    with pytest.raises(MeasureError):
        noise.isf(same, same, times, spacing, 10e-15, F0)


def test_kick_source_carries_the_charge_at_the_times():
    tank = [f"t{k}" for k in range(8)]
    line = noise.kick_source(tank, [1e-9, 2e-9], 10e-15)[0]
    assert line.startswith("ikisf t4 t0 pwl(")
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(i, t) == pytest.approx(20e-15, rel=1e-6)
    assert t[np.argmax(i)] == pytest.approx(1e-9)


# ------------------------------------------------------------------------------
# Bias points and noise tables
# ------------------------------------------------------------------------------

def test_bias_points_sample_each_node_at_its_phase():
    t = np.arange(0, 2e-9, STEP)
    nodes = [np.sin(2 * np.pi * F0 * t), np.cos(2 * np.pi * F0 * t)]
    phases, values = noise.bias_points(t, nodes, F0, 4, 1e-9)
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75])
    assert values[:, 0] == pytest.approx([0, 1, 0, -1], abs=1e-3)
    assert values[:, 1] == pytest.approx([1, 0, -1, 0], abs=1e-3)


def test_bias_points_beyond_the_run_fail():
    t = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasureError):
        noise.bias_points(t, [np.sin(2 * np.pi * F0 * t)], F0, 4, 1.9e-9)


def test_noise_table_squares_the_spectrum():
    f, density = noise.noise_table(CASES / "noise_good.txt")
    assert f == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([4e-24, 1e-24, 1e-24])


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_no_spectrum.txt", "noise_falling.txt", "missing.txt"])
def test_bad_noise_tables_fail(name):
    with pytest.raises(BenchError):
        noise.noise_table(CASES / name)


def test_reference_assumption_is_the_stated_level():
    table = noise.reference_table()
    f, level = np.array(table["f"]), np.array(table["dbc"])
    assert np.interp(4, np.log10(f), level) == pytest.approx(-140, abs=0.01)
    assert level[-1] == pytest.approx(-155, abs=0.01)


def test_largest_gap_wraps_around_the_cycle():
    assert noise.largest_gap([0.1, 0.4, 0.7]) == pytest.approx(0.4)
    assert noise.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        noise.largest_gap([0.3])


def test_crossing_slope_of_a_sine_is_two_pi_f_a():
    t = np.arange(0, 3e-9, STEP)
    slope = noise.crossing_slope(t, 0.4 * np.sin(2 * np.pi * F0 * t), 0.5e-9)
    assert slope == pytest.approx(2 * np.pi * F0 * 0.4, rel=1e-3)
    falling = noise.crossing_slope(t, -0.4 * np.sin(2 * np.pi * F0 * t), 0.5e-9)
    assert falling == pytest.approx(2 * np.pi * F0 * 0.4, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.crossing_slope(t, np.full_like(t, 0.3), 0.5e-9)
