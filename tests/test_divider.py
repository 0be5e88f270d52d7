# ==============================================================================
# test_divider.py      known answers for the divider bench count
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402


def edges(ratio, frequency=4e9, periods=8, offset=0.3):
    """Input rising edges and output rising edges of an ideal divide-by-ratio."""
    fast = (np.arange(ratio * (periods + 2)) + 0.5) / frequency
    slow = (np.arange(periods + 1) * ratio + 1 + offset) / frequency
    return fast, slow


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------

def test_exact_divide_by_32_has_no_error():
    fast, slow = edges(32)
    wrong, counts = divider.count_errors(fast, slow)
    assert wrong == 0
    assert list(counts) == [32] * 8


def test_count_from_sampled_waveforms():
    t = np.linspace(0, 70 / 4e9, 70 * 50 + 1)
    source = np.sin(2 * np.pi * 4e9 * t)
    output = 1.8 * (np.floor((t * 4e9 + 0.25) / 16) % 2)
    wrong, counts = divider.count_errors(crossings(t, source), crossings(t, output, 0.9), periods=1)
    assert wrong == 0
    assert list(counts) == [32]


def test_one_cycle_off_is_caught_both_ways():
    fast, slow = edges(32)
    late = slow.copy()
    late[4:] += 1 / 4e9
    wrong, counts = divider.count_errors(fast, late)
    assert wrong == 1
    assert sorted(set(counts)) == [32, 33]
    early = slow.copy()
    early[4:] -= 1 / 4e9
    wrong, counts = divider.count_errors(fast, early)
    assert wrong == 1
    assert sorted(set(counts)) == [31, 32]


def test_wrong_ratio_counts_every_period():
    fast, slow = edges(16, periods=16)
    wrong, _ = divider.count_errors(fast, slow)
    assert wrong == 16
    fast, slow = edges(64, periods=4)
    wrong, _ = divider.count_errors(fast, slow)
    assert wrong == 4 + (divider.PERIODS - 4)


def test_output_that_stops_is_caught():
    fast, slow = edges(32)
    wrong, counts = divider.count_errors(fast, slow[:3])
    assert len(counts) == 2
    assert wrong == divider.PERIODS - 2


def test_output_that_never_toggles_is_one_error():
    fast, _ = edges(32)
    assert divider.count_errors(fast, [])[0] == 1
    assert divider.count_errors(fast, [1e-9])[0] == 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_or_garbled_input_raises():
    fast, slow = edges(32)
    with pytest.raises(MeasureError):
        divider.count_errors(fast[:10], slow)
    with pytest.raises(MeasureError):
        divider.count_errors(np.r_[fast[:-1], np.nan], slow)
    with pytest.raises(MeasureError):
        divider.count_errors(fast, slow[::-1])
    with pytest.raises(MeasureError):
        divider.count_errors(fast, np.r_[slow, fast[-1] + 1e-9])


def test_labels_name_each_frequency():
    assert [divider.label(f) for f in divider.FREQUENCIES] == [
        "3p0", "3p5", "3p8", "3p9", "4p0", "4p1", "4p2", "4p3", "4p4", "4p5", "5p0"]


# ------------------------------------------------------------------------------
# Start of the count
# ------------------------------------------------------------------------------

def test_settling_of_an_exponential():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.8 + 0.08 * np.exp(-t / 2e-9)
    assert divider.settling_time(t, v, 2e-3) == pytest.approx(2e-9 * np.log(40), abs=0.03e-9)


def test_settling_ignores_ripple_about_the_final_level():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.8 + 0.08 * np.exp(-t / 2e-9) + 1e-3 * np.sin(2 * np.pi * 4e9 * t)
    assert divider.settling_time(t, v, 3e-3) == pytest.approx(2e-9 * np.log(40), abs=0.1e-9)


def test_settling_sees_a_late_disturbance():
    t = np.linspace(0, 20e-9, 20001)
    v = np.full_like(t, 0.8)
    v[(t > 9e-9) & (t < 10e-9)] += 0.01
    assert divider.settling_time(t, v, 2e-3) == pytest.approx(10e-9, abs=2e-12)
    assert divider.settling_time(t, v, 0.02) == 0.0


def test_settling_refuses_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        divider.settling_time(t, np.r_[np.ones(10), np.nan], 1e-3)
    with pytest.raises(MeasureError):
        divider.settling_time(t[::-1], np.ones(11), 1e-3)
    with pytest.raises(MeasureError):
        divider.settling_time(t, np.ones(10), 1e-3)
    with pytest.raises(MeasureError):
        divider.settling_time(t, np.ones(11), 0)
