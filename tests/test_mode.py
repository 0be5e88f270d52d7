# ==============================================================================
# test_mode.py         known answers for the mode bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mode  # noqa: E402
from measure import MeasureError  # noqa: E402


def ring(step, frequency=4e9, cycles=20, points=200):
    """Four differential tank voltages, core k lagging core 0 by k x step degrees."""
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, [np.sin(2 * np.pi * frequency * t - np.radians(k * step)) for k in range(4)]


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def test_lag_of_45_degrees():
    t, tanks = ring(45)
    assert mode.lag_degrees(t, tanks[0], tanks[1], 0, t[-1]) == pytest.approx(45, abs=0.5)


def test_lead_reads_negative():
    t, tanks = ring(-45)
    assert mode.lag_degrees(t, tanks[0], tanks[1], 0, t[-1]) == pytest.approx(-45, abs=0.5)


def test_lag_of_135_degrees_wraps_correctly():
    t, tanks = ring(-135, frequency=2.6e9)
    assert mode.lag_degrees(t, tanks[0], tanks[1], 0, t[-1]) == pytest.approx(-135, abs=0.5)


def test_lag_needs_crossings():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        mode.lag_degrees(t, np.ones_like(t), np.ones_like(t), 0, t[-1])


# ------------------------------------------------------------------------------
# Steps round the ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [45, -45, 135, -135])
def test_core_steps_close_the_ring_through_the_inversion(step):
    t, tanks = ring(step, frequency=4e9 if abs(step) == 45 else 2.6e9)
    for measured in mode.core_steps(t, tanks, 0, t[-1]):
        assert measured == pytest.approx(step, abs=0.5)


def test_core_steps_show_a_pulled_core():
    t, tanks = ring(45)
    tanks[1] = np.sin(2 * np.pi * 4e9 * t - np.radians(50))
    steps = mode.core_steps(t, tanks, 0, t[-1])
    assert steps == pytest.approx([50, 40, 45, 45], abs=0.5)


def test_core_steps_need_four_cores():
    t, tanks = ring(45)
    with pytest.raises(MeasureError):
        mode.core_steps(t, tanks[:3], 0, t[-1])


# ------------------------------------------------------------------------------
# Mode names
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, step", [("p45", 45), ("m45", -45), ("p135", 135), ("m135", -135)])
def test_identify_each_mode(name, step):
    assert mode.identify([step + 3, step - 4, step]) == name


def test_mixed_steps_are_no_mode():
    assert mode.identify([45, 45, 80]) is None
    assert mode.identify([78.9, 75.9, 82.5]) is None


def test_identify_wraps_at_180():
    assert mode.identify([135 + 360, 136, 134 - 360]) == "p135"


def test_identify_rejects_garbage():
    with pytest.raises(MeasureError):
        mode.identify([])
    with pytest.raises(MeasureError):
        mode.identify([45, np.nan, 45])


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def test_read_bits_low_then_high():
    t = np.linspace(0, 2e-9, 201)
    v = np.where(t < 1e-9, 0.05, 1.75)
    assert mode.read_bits(t, v, [0.5e-9, 1.5e-9], 1.8) == [0, 1]


def test_read_bits_midrail_is_unresolved():
    t = np.linspace(0, 1e-9, 101)
    assert mode.read_bits(t, np.full_like(t, 0.9), [0.5e-9], 1.8) == [None]


def test_read_bits_outside_run_raises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        mode.read_bits(t, np.zeros_like(t), [2e-9], 1.8)
    with pytest.raises(MeasureError):
        mode.read_bits(t, np.zeros(50), [0.5e-9], 1.8)


def test_misread_catches_wrong_polarity():
    assert not mode.misread([1, 1, 1], 1)
    assert mode.misread([0, 0, 0], 1)
    assert mode.misread([1, None, 1], 1)
    assert mode.misread([1, 1, 0], 1)
    assert mode.misread([0, 1, 1], 1)


def test_misread_rejects_garbage():
    with pytest.raises(MeasureError):
        mode.misread([], 0)
    with pytest.raises(MeasureError):
        mode.misread([0], "low")


# ------------------------------------------------------------------------------
# Decode table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["p45", "m45", "p135", "m135"])
def test_decode_table_matches_ideal_sampling(name):
    """Sampling phases 2 and 1 at the rising crossing of phase 0 gives the expected bits."""
    step, (rot, odd) = mode.MODES[name]
    t, tanks = ring(step, frequency=4e9 if abs(step) == 45 else 2.6e9)
    edge = mode.crossings(t, tanks[0], 0.0, "rise")[5]
    assert int(np.interp(edge, t, tanks[2]) > 0) == rot
    assert int(np.interp(edge, t, tanks[1]) > 0) == odd
