# ==============================================================================
# test_loop.py         known answers for the loop bench helpers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from spicelib import BenchError  # noqa: E402


def test_reference_delay_keeps_whole_periods_out():
    assert loop.reference_delay(40e-9) == pytest.approx(0.0, abs=1e-15)
    assert loop.reference_delay(41.5e-9) == pytest.approx(1.5e-9)
    assert loop.reference_delay(47.9e-9) == pytest.approx(7.9e-9)


def test_predicted_edges_interpolate_between_runs():
    low = np.array([10e-9, 18e-9, 26e-9])
    high = np.array([10e-9, 17.9e-9, 25.8e-9])
    edges = loop.predicted_edges(((0.8, low), (0.9, high)), 0.85)
    assert np.allclose(edges, [10e-9, 17.95e-9, 25.9e-9])
    edges = loop.predicted_edges(((0.9, high), (0.8, low)), 0.85)
    assert np.allclose(edges, [10e-9, 17.95e-9, 25.9e-9])


def synthetic_pump(sign):
    """A 170 uA pump pulse of 0.5 ns after each reference edge, of the given sign."""
    t = np.linspace(0, 90e-9, 90001)
    reference = np.arange(1, 12) * 8e-9
    since = t - reference[np.clip(np.searchsorted(reference, t, side="right") - 1, 0, None)]
    pulse = np.where((t >= reference[0]) & (since >= 0) & (since < 0.5e-9), sign * 170e-6, 0.0)
    return {"time": t, "pump": pulse}, reference


def test_sign_check_counts_wrong_corrections():
    offsets = np.full(11, 1e-9)
    data, reference = synthetic_pump(+1)
    errors, charges = loop.sign_check(data, reference, offsets, 0.0, 10)
    assert errors == 0
    assert np.allclose(charges, 170e-6 * 0.5e-9, rtol=0.02)
    data, reference = synthetic_pump(-1)
    assert loop.sign_check(data, reference, offsets, 0.0, 10)[0] == 10
    assert loop.sign_check(data, reference, -offsets, 0.0, 10)[0] == 0


def test_sign_check_judges_from_the_locked_offset():
    data, reference = synthetic_pump(+1)
    offsets = np.full(11, -20e-12)
    assert loop.sign_check(data, reference, offsets, -50e-12, 10)[0] == 0
    assert loop.sign_check(data, reference, offsets, 10e-12, 10)[0] == 10


def test_sign_check_needs_the_pump_current():
    data, reference = synthetic_pump(+1)
    del data["pump"]
    with pytest.raises(BenchError):
        loop.sign_check(data, reference, np.full(11, 1e-9), 0.0, 10)
