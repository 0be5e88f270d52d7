# ==============================================================================
# test_pump.py         known answers for the pump spur measurement
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

FREF = 125e6
KVCO = 110e6


def ripple(amplitude, frequency=FREF, cycles=12, points=400, offset=0.85, drift=0.0):
    t = np.linspace(0, cycles / FREF, cycles * points + 1)
    return t, offset + drift * t + amplitude * np.sin(2 * np.pi * frequency * t + 0.7)


# ------------------------------------------------------------------------------
# Fundamental and spur
# ------------------------------------------------------------------------------

def test_known_sine_gives_known_spur():
    t, v = ripple(1e-3)
    amplitude = pump.fundamental(t, v, FREF, 2 / FREF, 10)
    expected = 20 * np.log10(KVCO * 1e-3 / (2 * FREF))
    assert pump.spur_dbc(amplitude, KVCO, FREF) == pytest.approx(expected, abs=0.1)


def test_doubled_ripple_reads_6_db_higher():
    t, single = ripple(1e-3)
    _, double = ripple(2e-3)
    low = pump.spur_dbc(pump.fundamental(t, single, FREF, 0, 10), KVCO, FREF)
    high = pump.spur_dbc(pump.fundamental(t, double, FREF, 0, 10), KVCO, FREF)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.1)
    assert low == pytest.approx(-67.13, abs=0.1)


def test_second_harmonic_is_not_the_fundamental():
    t, v = ripple(1e-3, frequency=2 * FREF)
    assert pump.fundamental(t, v, FREF, 0, 10) < 1e-6


def test_drift_is_removed():
    t, v = ripple(1e-3, drift=2e5)
    assert pump.fundamental(t, v, FREF, 0, 10) == pytest.approx(1e-3, rel=0.01)


def test_unequal_time_steps():
    t = np.sort(np.concatenate([np.linspace(0, 12 / FREF, 3001), np.linspace(1e-9, 2e-9, 77)]))
    t = np.unique(t)
    v = 0.5e-3 * np.sin(2 * np.pi * FREF * t)
    assert pump.fundamental(t, v, FREF, 1 / FREF, 10) == pytest.approx(0.5e-3, rel=0.005)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_window_beyond_run_raises():
    t, v = ripple(1e-3, cycles=5)
    with pytest.raises(MeasureError):
        pump.fundamental(t, v, FREF, 0, 10)


def test_garbled_series_raises():
    t, v = ripple(1e-3)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        pump.fundamental(t, v, FREF, 0, 10)
    with pytest.raises(MeasureError):
        pump.fundamental(t[:-1], v, FREF, 0, 10)
    with pytest.raises(MeasureError):
        pump.fundamental(t[::-1], v, FREF, 0, 10)


def test_fractional_cycles_raise():
    t, v = ripple(1e-3)
    with pytest.raises(MeasureError):
        pump.fundamental(t, v, FREF, 0, 9.5)


def test_spur_without_ripple_raises():
    with pytest.raises(MeasureError):
        pump.spur_dbc(0.0, KVCO, FREF)
    with pytest.raises(MeasureError):
        pump.spur_dbc(float("nan"), KVCO, FREF)
