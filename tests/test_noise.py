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


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any charge or density."""
    return pytest.approx(expected, rel=rel, abs=0)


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
    assert np.trapezoid(i, t) == close(20e-15, rel=1e-6)
    assert t[np.argmax(i)] == pytest.approx(1e-9)


def test_common_source_puts_the_charge_into_both_nodes():
    tank = [f"t{k}" for k in range(8)]
    lines = noise.common_source(tank, [1e-9, 2e-9, 3e-9], 30e-15)
    assert [line.split()[:3] for line in lines] == [["ikcmp", "0", "t0"], ["ikcmn", "0", "t4"]]
    for line in lines:
        numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])]
        assert np.trapezoid(numbers[1::2], numbers[0::2]) == close(90e-15)


def test_probes_take_half_the_difference_or_half_the_sum():
    assert noise.probe("n", "va", "vb") == ["hna n_half 0 va 0.5", "hnb n n_half vb -0.5"]
    assert noise.probe("n", "va", "vb", 1) == ["hna n_half 0 va 0.5", "hnb n n_half vb 0.5"]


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
    assert density == close([4e-24, 1e-24, 1e-24])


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


# ------------------------------------------------------------------------------
# Divider, detector and buffer edges
# ------------------------------------------------------------------------------

def ramp(t, start, edge=50e-12, high=1.8):
    return np.clip((t - start) / edge, 0, 1) * high


def test_edge_windows_chain_back_from_the_last_stage():
    t = np.arange(0, 2e-9, 1e-12)
    first, second, third = ramp(t, 0.3e-9), ramp(t, 0.5e-9), ramp(t, 0.9e-9)
    windows = noise.edge_windows(t, [(first, 0.9, second, 0.9), (second, 0.9, third, 0.9)], 0)
    assert windows[0] == pytest.approx((0.325e-9, 0.525e-9), abs=2e-12)
    assert windows[1] == pytest.approx((0.525e-9, 0.925e-9), abs=2e-12)


def test_edge_windows_without_an_output_edge_fail():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        noise.edge_windows(t, [(ramp(t, 0.3e-9), 0.9, np.zeros_like(t), 0.9)], 0)


def test_switching_nodes_keep_the_window_and_the_swing():
    t = np.arange(0, 2e-9, 1e-12)
    waves = {"inside": ramp(t, 0.5e-9), "falling": 1.8 - ramp(t, 0.6e-9, 100e-12),
             "early": ramp(t, 0.1e-9), "small": ramp(t, 0.5e-9, high=0.1)}
    found = {row[0]: row for row in noise.switching_nodes(t, waves, (0.4e-9, 0.8e-9))}
    assert set(found) == {"inside", "falling"}
    assert found["inside"][1] == pytest.approx(0.525e-9, abs=2e-12)
    assert found["inside"][3] == pytest.approx(1.8 / 50e-12, rel=0.05)
    assert found["falling"][3] == pytest.approx(-1.8 / 100e-12, rel=0.05)
    assert found["falling"][2] == pytest.approx(0.9)


def test_node_capacitance_of_a_resistor_and_capacitor():
    f = np.logspace(8, 11, 31)
    admittance = np.abs(1e-3 + 2j * np.pi * f * 5e-15)
    assert noise.node_capacitance(f, admittance) == close(5e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.node_capacitance(f, np.full_like(f, 1e-3))
    with pytest.raises(MeasureError):
        noise.node_capacitance(f[:5], admittance[:5])


def test_edge_jitter_has_the_known_value_and_scaling():
    # 1e-23 A^2/Hz over 25 ps, 10 fF at 36 V/ns: sqrt(1e-23 * 25e-12 / 2) / 360e-6
    value = noise.edge_jitter(1e-23, 10e-15, 36e9, 1.8)
    assert value == close(math.sqrt(1e-23 * 25e-12 / 2) / 360e-6, rel=1e-9)
    assert noise.edge_jitter(1e-23, 10e-15, -36e9, 1.8) == close(value)
    assert noise.edge_jitter(4e-23, 10e-15, 36e9, 1.8) == close(2 * value)
    assert noise.edge_jitter(1e-23, 20e-15, 36e9, 1.8) == close(value / 2)
    with pytest.raises(MeasureError):
        noise.edge_jitter(0.0, 10e-15, 36e9, 1.8)


def test_detector_floor_of_the_old_assumption():
    assert noise.detector_floor(0.142e-12, 125e6) == pytest.approx(-160.0, abs=0.05)
    assert noise.detector_floor(0.284e-12, 125e6) == pytest.approx(-160.0 + 6.02, abs=0.05)
    with pytest.raises(MeasureError):
        noise.detector_floor(float("nan"), 125e6)


F_REF = 125e6


def one_over_f(f, white, corner):
    return white * (1 + corner / np.asarray(f, dtype=float))


def flicker_timing(white, corner, window, low, high, f_ref=F_REF, top=noise.EDGE_WHITE):
    """Timing variance (s^2 times (C slew)^2) from low to high of white plus 1/f current over a window.

    The white level is read at top, so the excess is white corner (1/f - 1/top).
    """
    read = white * (1 + corner / top)
    in_band = window ** 2 * white * corner * (math.log(high / low) - (high - low) / top)
    folded = window ** 2 * white * corner * (math.log(top / (f_ref / 2)) - (top - f_ref / 2) / top)
    return in_band + (read * window / 2 + folded) * 2 / f_ref * (high - low)


def test_edge_timing_density_integrates_to_the_closed_form():
    f = np.logspace(3, math.log10(2e10), 300)
    capacitance, slew, swing = 10e-15, 5e9, 1.0      # a window of 100 ps
    offsets = np.logspace(4, math.log10(40e6), 2000)
    # at 100 MHz the in-band, folded and white parts are each a tenth of the sum or more
    for corner in (1e6, 100e6):
        density = noise.edge_timing_density(f, one_over_f(f, 1e-23, corner), capacitance, slew, swing, F_REF, offsets)
        variance = np.trapezoid(density, offsets) * (capacitance * slew) ** 2
        assert variance == close(flicker_timing(1e-23, corner, 100e-12, 1e4, 40e6), rel=0.01)


def test_edge_timing_density_is_a_slow_current_at_low_offsets_and_white_above():
    f = np.logspace(3, math.log10(2e10), 300)
    capacitance, slew, swing = 10e-15, -20e9, 0.8
    low = noise.edge_timing_density(f, one_over_f(f, 1e-23, 100e6), capacitance, slew, swing, F_REF, [1e4])[0]
    slow = (20e-12) ** 2 * 1e-23 * 100e6 * (1 / 1e4 - 1 / 1e9)
    flat = flicker_timing(1e-23, 100e6, 20e-12, 1e4, 1e4 + 1, top=1e9) - (20e-12) ** 2 * 1e-23 * 100e6 * math.log1p(1e-4)
    assert low * (capacitance * 20e9) ** 2 == close(slow + flat, rel=0.01)
    assert slow > 20 * flat
    white = noise.edge_timing_density(f, np.full_like(f, 1e-23), capacitance, slew, swing, F_REF, [1e4, 1e7])
    assert white * (capacitance * 20e9) ** 2 == close([1e-23 * 20e-12 / F_REF] * 2, rel=1e-6)
    twice = noise.edge_timing_density(f, np.full_like(f, 1e-23), 2 * capacitance, slew, swing, F_REF, [1e4])
    assert twice[0] == close(white[0] / 4, rel=1e-6)


def test_edge_timing_density_of_white_noise_is_the_detector_floor():
    f = np.logspace(3, math.log10(2e10), 100)
    density = noise.edge_timing_density(f, np.full_like(f, 1e-23), 10e-15, 36e9, 1.8, F_REF, [1e5])
    sigma = noise.edge_jitter(1e-23, 10e-15, 36e9, 1.8)
    level = 10 * math.log10(noise.detector_phase_noise(density, F_REF)[0])
    assert level == pytest.approx(noise.detector_floor(sigma, F_REF), abs=0.01)


def test_edge_timing_density_refuses_a_short_sweep_and_a_bad_density():
    f = np.logspace(8, math.log10(2e10), 30)
    with pytest.raises(MeasureError):
        noise.edge_timing_density(f, np.full_like(f, 1e-23), 10e-15, 20e9, 0.8, F_REF, [1e4])
    f = np.logspace(3, 8.5, 30)
    with pytest.raises(MeasureError):
        noise.edge_timing_density(f, np.full_like(f, 1e-23), 10e-15, 20e9, 0.8, F_REF, [1e4])
    f = np.logspace(3, math.log10(2e10), 30)
    garbled = np.full_like(f, 1e-23)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        noise.edge_timing_density(f, garbled, 10e-15, 20e9, 0.8, F_REF, [1e4])
    with pytest.raises(MeasureError):
        noise.edge_timing_density(f, np.full_like(f, 1e-23), 10e-15, 20e9, 0.8, F_REF, [80e6])


def test_flicker_corner_of_a_one_over_f_density():
    f = np.logspace(3, math.log10(2e10), 300)
    assert noise.flicker_corner(f, one_over_f(f, 1e-23, 10e6)) == pytest.approx(10e6 / 1.02, rel=0.02)
    assert noise.flicker_corner(f, np.full_like(f, 1e-23)) is None
    with pytest.raises(MeasureError):
        noise.flicker_corner(f[f < 5e8], one_over_f(f[f < 5e8], 1e-23, 10e6))


def write_edge_noise(path, f, density, capacitance):
    current = np.sqrt(density)
    admittance = 2 * np.pi * f * capacitance
    rows = [" frequency onoise_spectrum frequency inoise_spectrum"]
    rows += [f" {x:.9e} {i:.9e} {x:.9e} {i / y:.9e}" for x, i, y in zip(f, current, admittance)]
    path.write_text("\n".join(rows) + "\n")


def test_edge_budget_adds_the_edges_and_fails_on_a_missing_or_short_file(tmp_path):
    f = np.logspace(3, math.log10(2e10), 37)
    edges = [{"path": "feedback", "stage": "x1", "node": "x1.a", "slew": 20e9, "swing": 0.8},
             {"path": "reference", "stage": "x2", "node": "x2.b", "slew": -10e9, "swing": 1.6}]
    write_edge_noise(tmp_path / "edge_noise_0.txt", f, one_over_f(f, 1e-23, 20e6), 5e-15)
    write_edge_noise(tmp_path / "edge_noise_1.txt", f, one_over_f(f, 4e-23, 1e6), 10e-15)
    sigma, paths, offsets, total, rows = noise.edge_budget(tmp_path, edges, F_REF)
    expected = sum(noise.edge_timing_density(f, one_over_f(f, white, corner), c, edge["slew"], edge["swing"],
                                             F_REF, offsets)
                   for edge, white, corner, c in zip(edges, (1e-23, 4e-23), (20e6, 1e6), (5e-15, 10e-15)))
    assert total == close(expected, rel=1e-3)
    assert paths["feedback"] == close(noise.edge_jitter(1e-23 * 1.02, 5e-15, 20e9, 0.8), rel=1e-3)
    assert sigma == close(math.hypot(paths["feedback"], paths["reference"]))
    assert rows[0][8] == pytest.approx(20e6 / 1.04, rel=0.03)
    assert (tmp_path / "edge_noise.csv").read_text().count("\n") == 3

    write_edge_noise(tmp_path / "edge_noise_1.txt", f[f >= 1e8], one_over_f(f[f >= 1e8], 4e-23, 1e6), 10e-15)
    with pytest.raises(BenchError):
        noise.edge_budget(tmp_path, edges, F_REF)
    (tmp_path / "edge_noise_1.txt").write_text(" frequency onoise_spectrum\n 1e3 x\n 1e4 2\n 1e5 3\n")
    with pytest.raises(BenchError):
        noise.edge_budget(tmp_path, edges, F_REF)
    (tmp_path / "edge_noise_1.txt").unlink()
    with pytest.raises(BenchError):
        noise.edge_budget(tmp_path, edges, F_REF)


def test_wide_table_reads_and_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) xb.c#\n 0 1 2\n 1 3 4\n 2 5 6\n")
    data = noise.read_wide(good)
    assert data["xb.c#"] == pytest.approx([2, 4, 6])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1 x\n 2 5\n")
    with pytest.raises(BenchError):
        noise.read_wide(bad)
    with pytest.raises(BenchError):
        noise.read_wide(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Core against the ring
# ------------------------------------------------------------------------------

def test_core_phases_follow_each_core():
    t = np.arange(0, 6e-9, STEP)
    reference = ring(t, lambda t: 0 * t)
    kicked = ring(t, lambda t: 0 * t)
    kicked[2] = (t, np.sin(2 * np.pi * F0 * t - np.pi / 2 + 0.01))
    moments, phases = noise.core_phases(kicked, reference, F0, 1e-9, 5e-9)
    assert phases[2] == pytest.approx(np.full(len(moments), 0.01), abs=1e-4)
    assert phases[0] == pytest.approx(np.zeros(len(moments)), abs=1e-4)


def test_deviation_rate_of_a_known_decay():
    period = 1 / F0
    kicks = 2e-9 + np.arange(6) * 8.03 * period
    t = np.arange(1e-9, kicks[-1] + 8 * period, period / 2)
    deviation = np.zeros_like(t)
    for index, kick in enumerate(kicks):
        deviation += np.where(t > kick, (-1) ** index * (1 + index) * 1e-3 * np.exp(-2 * np.pi * 50e6 * (t - kick)), 0)
    rate, unfitted = noise.deviation_rate(t, deviation, kicks, period)
    assert rate / (2 * np.pi) == pytest.approx(50e6, rel=0.03)
    assert unfitted < 0.01
    slow = np.where(t > kicks[0], np.exp(-2 * np.pi * 5e6 * (t - kicks[0])), 0) * 1e-3
    assert noise.deviation_rate(t, slow, kicks, period)[0] / (2 * np.pi) == pytest.approx(5e6, rel=0.05)


def test_deviation_rate_without_any_deviation_fails():
    period = 1 / F0
    kicks = 2e-9 + np.arange(3) * 8 * period
    t = np.arange(1e-9, 9e-9, period / 2)
    with pytest.raises(MeasureError):
        noise.deviation_rate(t, np.zeros_like(t), kicks, period)
