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


def test_spice_numbers():
    assert loop.spice_number("0.55p") == pytest.approx(0.55e-12)
    assert loop.spice_number("25k") == pytest.approx(25e3)
    assert loop.spice_number("1meg") == pytest.approx(1e6)
    assert loop.spice_number("11pF") == pytest.approx(11e-12)
    with pytest.raises(BenchError):
        loop.spice_number("{c1}")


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


def synthetic_loop(sign):
    """Filter voltages that step by sign x 10 mV at each reference edge."""
    t = np.linspace(0, 90e-9, 9001)
    reference = np.arange(1, 12) * 8e-9
    steps = np.searchsorted(reference, t)
    vctl = 0.8 + sign * 0.01 * steps
    return {"time": t, "v(vctl)": vctl, "v(xpll.xfilter.zero)": vctl}, reference


def test_sign_check_counts_wrong_corrections():
    offsets = np.full(11, 1e-9)
    data, reference = synthetic_loop(+1)
    assert loop.sign_check(data, reference, offsets, 0.0, (11e-12, 1e-12), 10) == 0
    data, reference = synthetic_loop(-1)
    assert loop.sign_check(data, reference, offsets, 0.0, (11e-12, 1e-12), 10) == 10
    assert loop.sign_check(data, reference, -offsets, 0.0, (11e-12, 1e-12), 10) == 0


def test_sign_check_judges_from_the_locked_offset():
    data, reference = synthetic_loop(+1)
    offsets = np.full(11, -20e-12)
    assert loop.sign_check(data, reference, offsets, -50e-12, (11e-12, 1e-12), 10) == 0
    assert loop.sign_check(data, reference, offsets, 10e-12, (11e-12, 1e-12), 10) == 10


def test_filter_capacitors_read_from_the_netlists():
    c1, c2 = loop.filter_capacitors(Path(__file__).resolve().parent.parent)
    assert c1 > 1e-12 and c2 > 0
    with pytest.raises(BenchError):
        loop.filter_capacitors(Path(__file__).resolve().parent / "cases" / "missing")
