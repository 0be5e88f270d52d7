# ==============================================================================
# test_startup.py      known answers for the start-up bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError  # noqa: E402


# ------------------------------------------------------------------------------
# Enable times
# ------------------------------------------------------------------------------

def test_first_start_enables_core_0_first():
    times = startup.enable_times((0, 1, 2, 3))
    assert times == pytest.approx([startup.FIRST_ON + k * startup.CYCLE for k in range(4)])


def test_restart_enables_core_3_first():
    times = startup.enable_times((3, 2, 1, 0))
    assert times[3] == pytest.approx(startup.FIRST_ON)
    assert times[0] == pytest.approx(startup.FIRST_ON + 3 * startup.CYCLE)
    assert times[0] > times[1] > times[2] > times[3]


def test_order_missing_a_core_fails():
    with pytest.raises(BenchError):
        startup.enable_times((0, 1, 1, 3))


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def test_amplitude_of_a_sine():
    t = np.linspace(0, 5e-9, 5001)
    v = 0.3 * np.sin(2 * np.pi * 4e9 * t)
    assert startup.amplitude(t, v, 0, 5e-9) == pytest.approx(0.3, rel=1e-3)


def test_amplitude_reads_only_its_window():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where(t < 2e-9, 0.6, 0.01) * np.sin(2 * np.pi * 4e9 * t)
    assert startup.amplitude(t, v, 2.1e-9, 4e-9) == pytest.approx(0.01, rel=1e-2)
    assert startup.amplitude(t, v, 0, 1.9e-9) == pytest.approx(0.6, rel=1e-2)


def test_amplitude_of_an_empty_window_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        startup.amplitude(t, np.zeros_like(t), 2e-9, 3e-9)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_wanted_mode_read_low_passes():
    assert not startup.verdict("p45", [0, 0, 0], [0, 0, 0])


def test_other_modes_fail():
    assert startup.verdict("m45", [1, 1], [1, 1])
    assert startup.verdict(None, [0, 0], [0, 0])


def test_one_misread_latch_fails():
    assert startup.verdict("p45", [0, 1, 0], [0, 0, 0])
    assert startup.verdict("p45", [0, 0, 0], [0, None, 0])
