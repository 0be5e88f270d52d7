# ==============================================================================
# test_measure.py      known answers for the bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any edge offset or charge."""
    return pytest.approx(expected, rel=rel, abs=0)


def sine(frequency, cycles=20, points=200, phase=0.0, offset=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + np.sin(2 * np.pi * frequency * t + phase)


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_crossings_of_a_sine():
    t, v = sine(4e9, cycles=5)
    edges = measure.crossings(t, v, 0.0, "rise")
    assert np.allclose(edges[:4], np.arange(0, 4) / 4e9, atol=1e-15)


def test_falling_edge_is_half_a_period_later():
    t, v = sine(4e9, cycles=5)
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    assert fall[0] == pytest.approx(0.5 / 4e9, abs=1e-15)
    assert rise[1] - fall[0] == pytest.approx(0.5 / 4e9, abs=1e-15)


def test_frequency_tells_4_from_2_ghz():
    t, v = sine(4.0e9, cycles=40)
    assert measure.frequency(t, v) == pytest.approx(4.0e9, rel=1e-6)
    t, v = sine(2.0e9, cycles=40)
    assert measure.frequency(t, v) == pytest.approx(2.0e9, rel=1e-6)


def test_frequency_with_an_offset_level():
    t, v = sine(1e9, cycles=10, offset=1.8)
    assert measure.frequency(t, v, level=1.8) == pytest.approx(1e9, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.frequency(t, v, level=0.0)


def test_duty_of_a_square_wave():
    t = np.linspace(0, 10e-9, 100001)
    v = ((t % 1e-9) < 0.3e-9).astype(float)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.3, abs=1e-3)
    assert measure.duty(t, 1 - v, 0.5) == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("t, v", [([], []), ([0, 1, 2], [0, 1]), ([0, 2, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1])])
def test_garbled_series_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v)


def test_unknown_edge_name_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], edge="up")


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def test_offsets_have_the_sign_of_a_late_feedback():
    reference = np.arange(10) * 8e-9
    assert measure.edge_offsets(reference, reference + 30e-12) == close(30e-12)
    assert measure.edge_offsets(reference, reference - 30e-12) == close(-30e-12)


def test_wander_is_peak_to_peak_of_the_last_cycles():
    offsets = np.r_[np.full(20, 1e-9), np.linspace(-2e-12, 3e-12, 10)]
    assert measure.wander(offsets) == close(5e-12)
    assert measure.wander(offsets[::-1][:10].tolist() + offsets[-10:][::-1].tolist()) == close(5e-12)
    with pytest.raises(MeasureError):
        measure.wander(offsets[:5])


def test_counts_find_one_missing_cycle():
    fast = np.arange(0, 400) * 0.25e-9 + 0.1e-9
    slow = np.arange(0, 12) * 8e-9
    counts = measure.cycle_counts(fast, slow)
    assert np.all(counts[:-1] == 32)
    missing = np.delete(fast, 100)
    assert measure.count_errors(measure.cycle_counts(missing, slow)) == 1
    assert measure.count_errors(measure.cycle_counts(fast, slow * 2), last=5) == 5


def test_counts_with_limits_on_the_fast_edges():
    fast = np.arange(0, 400) * 0.25e-9
    slow = np.arange(0, 12) * 8e-9 + np.tile([1e-13, -1e-13], 6)
    assert np.all(measure.cycle_counts(fast, slow) == 32)
    assert measure.count_errors(measure.cycle_counts(np.delete(fast, 150), slow)) == 1
    assert measure.count_errors(measure.cycle_counts(np.delete(fast, 150), slow + 0.1e-9)) == 1


def test_counts_need_ordered_slow_edges():
    with pytest.raises(MeasureError):
        measure.cycle_counts([1, 2, 3], [2, 1])
    with pytest.raises(MeasureError):
        measure.cycle_counts([1, 2, 3], [1])


def test_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where((t > 2e-9) & (t < 3e-9), 170e-6, 0.0)
    assert measure.charge(t, i, 0, 10e-9) == close(170e-6 * 1e-9, rel=2e-3)
    assert measure.charge(t, -i, 0, 10e-9) == close(-170e-6 * 1e-9, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.charge(t, i, 0, 20e-9)


def test_sign_errors_count_wrong_corrections():
    errors = np.array([1e-9, 0.5e-9, -0.2e-9, 1e-13])
    assert measure.sign_errors(errors, np.array([1, 1, -1, -1]) * 1e-13, dead=1e-12) == 0
    assert measure.sign_errors(errors, -np.array([1, 1, -1, -1]) * 1e-13, dead=1e-12) == 3
    with pytest.raises(MeasureError):
        measure.sign_errors(errors, [1, 2])


def test_power_of_a_constant_current():
    t = np.linspace(0, 1e-6, 1001)
    assert measure.average_power(t, np.full_like(t, -10e-3), 1.8, 0, 1e-6) == pytest.approx(18e-3)
    assert measure.average_power(t, np.full_like(t, 5e-3), 1.8, 0.5e-6, 1e-6) == pytest.approx(9e-3)


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def test_overlap_picks_the_worst_pair_in_either_place():
    low = np.array([4.00, 3.94, 3.88]) * 1e9
    high = np.array([4.12, 4.06, 4.00]) * 1e9
    assert measure.band_overlap(low, high) == pytest.approx(0.06e9)
    high_a = np.array([4.12, 3.95, 4.00]) * 1e9
    high_b = np.array([4.12, 4.06, 3.95]) * 1e9
    assert measure.band_overlap(low, high_a) == pytest.approx(-0.05e9)
    assert measure.band_overlap(low, high_b) == pytest.approx(0.01e9)


def test_overlap_rejects_garbled_bands():
    with pytest.raises(MeasureError):
        measure.band_overlap([4e9], [4.1e9])
    with pytest.raises(MeasureError):
        measure.band_overlap([4e9, 3.9e9], [3.9e9, 4.0e9])
