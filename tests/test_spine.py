# ==============================================================================
# test_spine.py        known answers for the spine measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spine  # noqa: E402
import spine_measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError  # noqa: E402

CASES     = Path(__file__).resolve().parent / "cases" / "spine"
FREQUENCY = 4e9
PERIOD    = 1 / FREQUENCY


def clock(delays_deg, cycles=24, points=400, high=0.5):
    """Eight trapezoid clocks, phase k rising delays_deg[k] degrees into each period, high for the share high."""
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    edge = 0.05
    phases = []
    for delay in delays_deg:
        position = (t / PERIOD - delay / 360.0) % 1.0
        rising = np.clip(position / edge, 0, 1)
        falling = np.clip((position - high) / edge, 0, 1)
        phases.append(2 * (rising - falling) - 1)
    return t, phases


def ordered(steps):
    return np.concatenate([[0.0], np.cumsum(steps[:-1])])


# ------------------------------------------------------------------------------
# Spacing
# ------------------------------------------------------------------------------

def test_even_phases_read_45_degrees():
    t, phases = clock(45.0 * np.arange(8))
    assert np.allclose(spine_measure.spacings(t, phases), 45.0, atol=0.01)


def test_sines_read_45_degrees():
    t = np.linspace(0, 24 * PERIOD, 24 * 400 + 1)
    phases = [np.sin(2 * np.pi * FREQUENCY * t - np.radians(45.0 * k)) for k in range(8)]
    assert np.allclose(spine_measure.spacings(t, phases), 45.0, atol=0.01)


def test_reversed_order_raises():
    t, phases = clock(-45.0 * np.arange(8))
    with pytest.raises(MeasureError, match="time order"):
        spine_measure.spacings(t, phases)


def test_one_inverted_phase_raises():
    t, phases = clock(45.0 * np.arange(8))
    phases[3] = -phases[3]
    with pytest.raises(MeasureError):
        spine_measure.spacings(t, phases)


def test_phases_at_twice_the_spacing_raise():
    t, phases = clock(90.0 * np.arange(8))
    with pytest.raises(MeasureError, match="one period"):
        spine_measure.spacings(t, phases)


def test_unequal_steps_in_either_order():
    steps = np.array([45, 45, 40, 50, 45, 45, 45, 45], dtype=float)
    for pattern in (steps, steps[::-1]):
        t, phases = clock(ordered(pattern))
        found = spine_measure.spacings(t, phases)
        assert np.allclose(found, pattern, atol=0.01)
        assert spine_measure.extremes(found) == pytest.approx((40.0, 50.0), abs=0.01)


def test_last_step_wraps_from_phase_7_to_0():
    steps = np.array([45, 45, 45, 45, 45, 45, 47, 43], dtype=float)
    t, phases = clock(ordered(steps))
    found = spine_measure.spacings(t, phases)
    assert found[6] == pytest.approx(47.0, abs=0.01)
    assert found[7] == pytest.approx(43.0, abs=0.01)


# ------------------------------------------------------------------------------
# Duty
# ------------------------------------------------------------------------------

def test_duty_reads_40_and_60_where_they_are():
    t, phases = clock(45.0 * np.arange(8))
    _, low = clock([0.0], high=0.4)
    _, high = clock([45.0], high=0.6)
    phases[0], phases[1] = low[0], high[0]
    found = spine_measure.duties(t, phases)
    assert found[0] == pytest.approx(40.0, abs=0.05)
    assert found[1] == pytest.approx(60.0, abs=0.05)
    assert np.allclose(found[2:], 50.0, atol=0.05)
    assert spine_measure.extremes(found) == pytest.approx((40.0, 60.0), abs=0.05)
    assert spine_measure.extremes(found[::-1]) == pytest.approx((40.0, 60.0), abs=0.05)


def test_inverted_phase_has_the_complement_duty():
    t, phases = clock(45.0 * np.arange(8), high=0.48)
    phases[5] = -phases[5]
    found = spine_measure.duties(t, phases)
    assert found[5] == pytest.approx(52.0, abs=0.05)
    assert found[4] == pytest.approx(48.0, abs=0.05)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_growing_swing_reads_its_change():
    t = np.linspace(0, 20 * PERIOD, 20 * 200 + 1)
    envelope = np.where(t < 10 * PERIOD, 0.9, 1.0)
    change = spine_measure.amplitude_change(t, envelope * np.sin(2 * np.pi * FREQUENCY * t), 0, t[-1])
    assert change == pytest.approx(0.1, abs=1e-3)
    change = spine_measure.amplitude_change(t, envelope[::-1] * np.sin(2 * np.pi * FREQUENCY * t), 0, t[-1])
    assert change == pytest.approx(-1 / 9, abs=1e-3)


def drifting_clock(early_step, late_step, cycles=24, points=400):
    """Eight clocks whose step from phase 2 to 3 moves from early_step to late_step halfway through."""
    t_early, early = clock(ordered(np.array([45, 45, early_step, 90 - early_step, 45, 45, 45, 45], dtype=float)),
                           cycles, points)
    _, late = clock(ordered(np.array([45, 45, late_step, 90 - late_step, 45, 45, 45, 45], dtype=float)),
                    cycles, points)
    halfway = t_early >= t_early[-1] / 2
    return t_early, [np.where(halfway, b, a) for a, b in zip(early, late)]


def test_spacing_drift_reads_its_change_in_either_direction():
    t, phases = drifting_clock(44.0, 45.0)
    assert spine_measure.spacing_drift(t, phases, 0, t[-1]) == pytest.approx(1.0, abs=0.01)
    t, phases = drifting_clock(44.5, 44.0)
    assert spine_measure.spacing_drift(t, phases, 0, t[-1]) == pytest.approx(0.5, abs=0.01)


def test_settled_spacing_reads_no_drift():
    t, phases = drifting_clock(43.0, 43.0)
    assert spine_measure.spacing_drift(t, phases, 0, t[-1]) == pytest.approx(0.0, abs=0.01)


def test_spacing_drift_over_too_short_a_window_fails():
    t, phases = drifting_clock(44.0, 44.0, cycles=14)
    with pytest.raises(MeasureError, match="fewer than"):
        spine_measure.spacing_drift(t, phases, 0, t[-1])


def test_core_steps_of_the_wanted_and_the_other_rotation():
    t = np.linspace(0, 24 * PERIOD, 24 * 400 + 1)
    lagging = [np.sin(2 * np.pi * FREQUENCY * t - np.radians(45.0 * k)) for k in range(4)]
    leading = [np.sin(2 * np.pi * FREQUENCY * t + np.radians(45.0 * k)) for k in range(4)]
    assert np.allclose(spine.core_steps(t, lagging, 0, t[-1]), 45.0, atol=0.01)
    assert np.allclose(spine.core_steps(t, leading, 0, t[-1]), 315.0, atol=0.01)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_seven_phases_fail():
    t, phases = clock(45.0 * np.arange(8))
    with pytest.raises(MeasureError):
        spine_measure.spacings(t, phases[:7])
    with pytest.raises(MeasureError):
        spine_measure.duties(t, phases[:7])


def test_too_few_cycles_fail():
    t, phases = clock(45.0 * np.arange(8), cycles=10)
    with pytest.raises(MeasureError, match="fewer than 20"):
        spine_measure.spacings(t, phases)
    with pytest.raises(MeasureError, match="fewer than 20"):
        spine_measure.duties(t, phases)


def test_garbled_series_fail():
    t, phases = clock(45.0 * np.arange(8))
    phases[2] = phases[2].copy()
    phases[2][100] = np.nan
    with pytest.raises(MeasureError):
        spine_measure.spacings(t, phases)
    with pytest.raises(MeasureError):
        spine_measure.duties(t, [phase[:-1] for phase in phases])
    with pytest.raises(MeasureError):
        spine_measure.extremes([])
    with pytest.raises(MeasureError):
        spine_measure.extremes([45.0, np.inf])
    with pytest.raises(MeasureError):
        spine_measure.amplitude_change(t, np.zeros_like(t), 0, t[-1])


def test_core_steps_need_four_running_cores():
    t = np.linspace(0, 24 * PERIOD, 24 * 400 + 1)
    cores = [np.sin(2 * np.pi * FREQUENCY * t - np.radians(45.0 * k)) for k in range(4)]
    with pytest.raises(MeasureError):
        spine.core_steps(t, cores[:3], 0, t[-1])
    cores[2] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        spine.core_steps(t, cores, 0, t[-1])


def test_table_without_a_line_end_fails():
    data = spine.read_table(CASES / "missing_line_end.txt")
    with pytest.raises(BenchError, match="phn7"):
        spine.line_ends(data)


def test_table_with_an_unparsed_line_fails():
    with pytest.raises(BenchError, match="unparsed"):
        spine.read_table(CASES / "garbled.txt")


def test_table_gives_differential_line_ends():
    data = spine.read_table(CASES / "line_ends.txt")
    ends = spine.line_ends(data)
    assert len(ends) == 8
    assert ends[0][0] == pytest.approx(0.3)
    assert ends[7][0] == pytest.approx(-0.2)


# ------------------------------------------------------------------------------
# Amplitude trim
# ------------------------------------------------------------------------------

def swing_passes(first_rejected, asked=None):
    """Trim check of a swing that falls with the code and fails from first_rejected down."""
    def passes(code):
        if asked is not None:
            asked.append(code)
        return code > first_rejected
    return passes


@pytest.mark.parametrize("rejected", [0, 3, 8, 9, 12, 13, 14])
@pytest.mark.parametrize("guess", [1, 9, 11, 15])
def test_trim_ends_two_codes_above_the_first_rejection(rejected, guess):
    assert spine.trimmed_code(swing_passes(rejected), guess) == min(rejected + 2, 15)


def test_trim_from_the_right_guess_asks_two_codes():
    asked = []
    assert spine.trimmed_code(swing_passes(9, asked), 11) == 11
    assert sorted(asked) == [9, 10]


def test_trim_passing_at_code_0_leaves_1():
    assert spine.trimmed_code(lambda code: True, 9) == 1


def test_trim_rejecting_the_start_code_fails():
    with pytest.raises(BenchError, match="code 15"):
        spine.trimmed_code(lambda code: False, 14)


def test_trim_guess_outside_the_codes_fails():
    with pytest.raises(BenchError):
        spine.trimmed_code(swing_passes(9), 16)


def trip_readings(level, gain=0.8, replica=1.02):
    return {**{f"trip_pk{k}": replica + gain * (a - level) for k, a in enumerate(spine.blocks.TRIP_AMPS)},
            **{f"trip_rpk{k}": replica for k in range(len(spine.blocks.TRIP_AMPS))}}


@pytest.mark.parametrize("level", [0.22, 0.302, 0.41])
def test_trip_level_known_answer(level):
    assert spine.trip_level(trip_readings(level)) == pytest.approx(level, abs=1e-9)


def test_trip_level_of_a_detector_that_never_trips_fails():
    readings = {key: (1.2 if "rpk" not in key else 1.0) for key in trip_readings(0.302)}
    with pytest.raises(MeasureError):
        spine.trip_level(readings)


def test_trip_level_missing_reading_fails():
    readings = trip_readings(0.302)
    del readings["trip_rpk3"]
    with pytest.raises(BenchError, match="no detector reading"):
        spine.trip_level(readings)
