# ==============================================================================
# test_flag.py         known answers for the vctl flag measurement
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flag  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError  # noqa: E402

VDD    = 1.8
PERIOD = 16e-9
DECK   = Path(__file__).resolve().parent.parent / "benches" / "flag_unit.sp"


def clocked(states, sense):
    """Clock, flag and sense waveforms in which cycle k decides states[k] at sense[k]."""
    cycles = len(states) + 1
    t = np.arange(cycles * 160 + 1) * PERIOD / 160
    clock = np.where((t % PERIOD) < PERIOD / 2, 0.0, VDD)
    flag = np.zeros_like(t)
    for k, state in enumerate(states):
        decided = (k + 0.5) * PERIOD + 2e-9
        flag[t >= decided] = VDD if state else 0.0
    level = np.interp(t, (np.arange(cycles) + 0.5) * PERIOD, np.r_[sense, sense[-1]])
    return t, clock, flag, level


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decisions_read_each_cycle_in_order():
    states = [0, 1, 1, 0, 1, 0, 0, 1]
    sense = 0.35 + 1e-3 * np.arange(len(states))
    level, state, made = flag.decisions(*clocked(states, sense), VDD)
    assert list(state[:len(states) - 1]) == [bool(s) for s in states[:-1]]
    assert level[:len(states)] == pytest.approx(sense, abs=1e-5)
    assert np.diff(made) == pytest.approx(PERIOD, rel=0.01)


def test_decisions_refuse_unequal_series():
    t, clock, flag_wave, level = clocked([0, 1, 0, 1], np.full(4, 0.35))
    with pytest.raises(MeasureError):
        flag.decisions(t, clock[:-1], flag_wave, level, VDD)


def test_decisions_refuse_a_missing_value():
    t, clock, flag_wave, level = clocked([0, 1, 0, 1], np.full(4, 0.35))
    level[40] = np.nan
    with pytest.raises(MeasureError):
        flag.decisions(t, clock, flag_wave, level, VDD)


def test_decisions_need_a_running_clock():
    t, _, flag_wave, level = clocked([0, 1, 0, 1], np.full(4, 0.35))
    with pytest.raises(MeasureError):
        flag.decisions(t, np.zeros_like(t), flag_wave, level, VDD)


# ------------------------------------------------------------------------------
# Threshold and band
# ------------------------------------------------------------------------------

def test_clean_flag_has_no_band():
    level = 0.360 - 1e-4 * np.arange(100)
    state = level < 0.355
    threshold, width, changes = flag.band(level, state)
    assert threshold == pytest.approx(level[np.argmax(state)])
    assert width == 0.0
    assert changes == 1


def test_band_spans_first_set_to_last_clear():
    level = 0.360 - 1e-3 * np.arange(20)
    state = np.array([0, 0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    threshold, width, changes = flag.band(level, state)
    assert threshold == pytest.approx(0.357)
    assert width == pytest.approx(4e-3)
    assert changes == 5


def test_band_leaving_the_flag_swaps_set_and_clear():
    level = 0.340 + 1e-3 * np.arange(12)
    state = np.array([1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0], dtype=bool)
    threshold, width, changes = flag.band(level, state, entering=False)
    assert threshold == pytest.approx(0.343)
    assert width == pytest.approx(2e-3)
    assert changes == 3


def test_band_is_the_same_whichever_way_the_level_runs():
    state = np.array([0, 0, 1, 0, 0, 1, 1, 1], dtype=bool)
    falling = 0.36 - 2e-3 * np.arange(8)
    rising = 1.34 + 2e-3 * np.arange(8)
    assert flag.band(falling, state)[1] == pytest.approx(flag.band(rising, state)[1])
    assert flag.band(falling, state)[1] == pytest.approx(4e-3)


def test_band_refuses_a_flag_set_at_the_start():
    with pytest.raises(MeasureError):
        flag.band(np.linspace(0.36, 0.34, 5), np.array([1, 0, 1, 1, 1], dtype=bool))


def test_band_refuses_a_flag_that_never_sets():
    with pytest.raises(MeasureError):
        flag.band(np.linspace(0.36, 0.34, 5), np.zeros(5, dtype=bool))


def test_band_refuses_a_flag_clear_at_the_end():
    with pytest.raises(MeasureError):
        flag.band(np.linspace(0.36, 0.34, 5), np.array([0, 1, 1, 1, 0], dtype=bool))


# ------------------------------------------------------------------------------
# Deck parameters
# ------------------------------------------------------------------------------

def test_ramp_windows_follow_the_deck():
    windows = flag.ramp_windows(DECK.read_text())
    assert windows["low_in"][1] == pytest.approx(windows["low_out"][0])
    assert windows["high_in"][0] > windows["low_out"][1]
    assert windows["high_out"][1] - windows["high_out"][0] == pytest.approx(windows["low_in"][1] - windows["low_in"][0])


def test_ramp_windows_refuse_a_deck_without_them():
    with pytest.raises(BenchError):
        flag.ramp_windows(".param hold = 1u\n")
