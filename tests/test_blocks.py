# ==============================================================================
# test_blocks.py       known answers for the block fits
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "blocks"


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance."""
    return pytest.approx(expected, rel=rel, abs=0)


def sine(frequency, amplitude=1.0, phase_deg=0.0, cycles=20, points=256, offset=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + amplitude * np.cos(2 * np.pi * frequency * t + math.radians(phase_deg))


# ------------------------------------------------------------------------------
# Phasors and capacitance
# ------------------------------------------------------------------------------

def test_phasor_of_a_shifted_cosine():
    t, v = sine(4e9, 0.3, 30.0, offset=1.8)
    value = fit.phasor(t, v, 4e9, 0, 10 / 4e9)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(value)) == pytest.approx(30.0, abs=0.05)


def test_phasor_needs_a_whole_period_and_finite_values():
    t, v = sine(4e9, cycles=2)
    with pytest.raises(MeasureError):
        fit.phasor(t, v, 4e9, 0, 0.5 / 4e9)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        fit.phasor(t, v, 4e9, 0, 1 / 4e9)


def test_oscillation_gives_frequency_and_fundamental():
    t, v = sine(3.9e9, 0.35, cycles=30)
    frequency, amplitude = fit.oscillation(t, v, 0, t[-1])
    assert frequency == pytest.approx(3.9e9, rel=1e-6)
    assert amplitude == pytest.approx(0.35, rel=1e-3)


def test_capacitor_current_gives_its_capacitance_and_sign():
    f, c = 4e9, 650e-15
    voltage = 0.3 * np.exp(1j * 0.7)
    current = 2j * np.pi * f * c * voltage
    assert fit.capacitance(voltage, current, f) == close(c, rel=1e-9)
    assert fit.capacitance(voltage, -current, f) == close(-c, rel=1e-9)


def test_eight_nodes_in_the_ring_pattern_give_their_capacitance():
    f, c = 4e9, 880e-15
    for lag in (45, -45):
        phases = blocks.pattern(lag, 45)
        # a source's current flows out of its + pin into the node, so ngspice reads it negative
        currents = [-(2j * np.pi * f * c * np.exp(1j * math.radians(p))) for p in phases]
        mean, spread = blocks.node_capacitance(currents, phases, f)
        assert mean == close(c, rel=1e-9) and spread == pytest.approx(0, abs=1e-20)


def test_ring_pattern_closes_in_anti_phase():
    phases = blocks.pattern(45, 45)
    assert phases[:4] == [0, -45, -90, -135] and phases[4] == 180
    assert (blocks.pattern(45, 135)[3] - 135) % 360 == phases[4] % 360
    assert blocks.pattern(-45, 45)[1] == 45


# ------------------------------------------------------------------------------
# Formula terms
# ------------------------------------------------------------------------------

def test_coil_inductance_keeps_the_series_loss():
    f = np.array([3.5e9, 4.0e9, 4.5e9])
    l, r = 1.8e-9, 4.52
    admittance = 1 / (r + 2j * np.pi * f * l)
    q = 2 * np.pi * f * l / r
    assert fit.coil_inductance(f, admittance) == close(l * (1 + 1 / q ** 2), rel=1e-9)


def test_coil_end_capacitance_raises_the_inductance():
    f = np.array([4e9])
    l, c = 1.8e-9, 30e-15
    admittance = 1 / (2j * np.pi * f * l) + 2j * np.pi * f * c
    expected = l / (1 - (2 * np.pi * f) ** 2 * l * c)
    assert fit.coil_inductance(f, admittance) == close(expected, rel=1e-9)


def test_a_capacitive_coil_fails():
    with pytest.raises(MeasureError):
        fit.coil_inductance([4e9], [1j * 1e-3])


def test_coupling_from_the_two_patterns():
    c_side, c_ccp = 500e-15, 400e-15
    c_45 = c_side + 2 * c_ccp * (1 - math.cos(math.pi / 4))
    c_135 = c_side + 2 * c_ccp * (1 - math.cos(3 * math.pi / 4))
    assert fit.coupling_from_modes(c_45, c_135) == close(c_ccp, rel=1e-9)
    assert fit.coupling_load(c_ccp) == close(234.31e-15, rel=1e-4)


def test_formula_frequency_by_hand():
    f = np.linspace(3e9, 5e9, 201)
    l = np.full_like(f, 1.8e-9)
    c_side, c_ccp = 645e-15, 400e-15
    expected = 1 / (2 * math.pi * math.sqrt(1.8e-9 * (c_side + 2 * c_ccp * (1 - math.cos(math.pi / 4)))))
    assert fit.formula_frequency(f, l, c_side, c_ccp) == pytest.approx(expected, rel=1e-4)


def test_formula_frequency_reads_the_inductance_where_it_lands():
    f = np.linspace(3e9, 5e9, 2001)
    l = 1.8e-9 * (1 + 0.05 * (f - 4e9) / 1e9)
    found = fit.formula_frequency(f, l, 645e-15, 400e-15)
    inductance = float(np.interp(found, f, l))
    assert 1 / (2 * math.pi * math.sqrt(inductance * (645e-15 + fit.coupling_load(400e-15)))) == pytest.approx(found, rel=1e-5)


def test_formula_outside_the_table_fails():
    f = np.linspace(3e9, 5e9, 21)
    with pytest.raises(MeasureError):
        fit.formula_frequency(f, np.full_like(f, 1.8e-9), 5e-12, 400e-15)


def test_side_capacitance_inverts_the_formula():
    c = fit.side_capacitance(4e9, 1.8e-9, 400e-15)
    assert fit.formula_frequency(np.linspace(3e9, 5e9, 201), np.full(201, 1.8e-9), c, 400e-15) == pytest.approx(4e9, rel=1e-4)


@pytest.mark.parametrize("values, worst", [([0.17, -0.4, 0.1], -0.4), ([-0.4, 0.17, 0.1], -0.4), ([0.5, -0.2], 0.5)])
def test_largest_error_in_either_order(values, worst):
    assert fit.largest_abs(values) == worst


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def test_filter_fit_returns_known_values():
    f = np.geomspace(1e5, 1e8, 61)
    z = fit.filter_model(f, 16e3, 24e-12, 1.0e-12)
    found = fit.fit_filter(f, z)
    assert found["r"] == pytest.approx(16e3, rel=1e-3)
    assert found["c1"] == close(24e-12, rel=1e-3)
    assert found["c2"] == close(1.0e-12, rel=1e-3)
    assert found["rms"] < 1e-4


def test_filter_model_is_the_loop_equation():
    f = np.array([3e6])
    s = 2j * np.pi * f
    r, c1, c2 = 16e3, 24e-12, 1e-12
    expected = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    assert fit.filter_model(f, r, c1, c2) == pytest.approx(expected, rel=1e-12)


def test_filter_fit_tells_c1_from_c2():
    f = np.geomspace(1e5, 1e8, 61)
    found = fit.fit_filter(f, fit.filter_model(f, 16e3, 1.0e-12, 24e-12))
    assert found["c1"] == close(1.0e-12, rel=1e-3) and found["c2"] == close(24e-12, rel=1e-3)


@pytest.mark.parametrize("z", [np.full(20, np.nan), np.ones(3)])
def test_filter_fit_of_garbled_input_fails(z):
    with pytest.raises(MeasureError):
        fit.fit_filter(np.geomspace(1e5, 1e8, len(z)), z)


# ------------------------------------------------------------------------------
# vctl load over the swing and the third pole
# ------------------------------------------------------------------------------

F_OSC = 4e9


def pulsed(stop=fit.LOAD_STOP, step=1e-12):
    """vctl with the bench's pulse on it, and its slope."""
    t = np.arange(0, stop, step)
    v, slope = np.full_like(t, 0.9), np.zeros_like(t)
    for edge, sign in zip(fit.LOAD_EDGES, (1, -1)):
        v += sign * fit.LOAD_STEP * np.clip((t - edge) / fit.LOAD_RISE, 0, 1)
        slope += sign * fit.LOAD_STEP / fit.LOAD_RISE * ((t >= edge) & (t < edge + fit.LOAD_RISE))
    return t, v, slope


def varactor_current(t, v, slope, c_fixed=1.0e-12, c_var=1.5e-12, width=0.15, swing=0.6, growth=0.02):
    """Current into vctl of a fixed capacitor and a varactor whose other plate carries a swing
    that grows slowly: q = c_var width tanh((vctl - 0.9 - x) / width)."""
    amplitude = swing * (1 + growth * t / t[-1])
    x = amplitude * np.cos(2 * np.pi * F_OSC * t)
    dx = swing * growth / t[-1] * np.cos(2 * np.pi * F_OSC * t) - amplitude * 2 * np.pi * F_OSC * np.sin(2 * np.pi * F_OSC * t)
    local = c_var / np.cosh((v - 0.9 - x) / width) ** 2
    return (c_fixed + local) * slope - local * dx


def test_swing_capacitance_is_the_cycle_average():
    t, v, slope = pulsed()
    current = varactor_current(t, v, slope)
    found = fit.swing_capacitance(t, v, current, 1 / F_OSC, fit.LOAD_WINDOWS)
    phase = np.linspace(0, 2 * np.pi, 20001)[:-1]
    swing = 0.6 * (1 + 0.02 * 5.2e-9 / t[-1])
    chord = np.mean(np.tanh((fit.LOAD_STEP - swing * np.cos(phase)) / 0.15) - np.tanh(-swing * np.cos(phase) / 0.15))
    expected = 1.0e-12 + 1.5e-12 * 0.15 * chord / fit.LOAD_STEP
    assert found == pytest.approx(expected, rel=3e-3, abs=0)
    # the operating point alone would give 2.5 pF, twice as much
    assert 2.5e-12 / found > 1.8


def test_swing_capacitance_of_a_capacitor_with_ripple_and_leakage():
    t, v, slope = pulsed()
    current = 2.4e-12 * slope + 3e-4 * np.sin(2 * np.pi * 2 * F_OSC * t) + 5e-9
    found = fit.swing_capacitance(t, v, current, 1 / F_OSC, fit.LOAD_WINDOWS)
    assert found == pytest.approx(2.4e-12, rel=2e-3, abs=0)


def test_swing_capacitance_with_the_current_reversed_fails():
    t, v, slope = pulsed()
    with pytest.raises(MeasureError):
        fit.swing_capacitance(t, v, -2.4e-12 * slope, 1 / F_OSC, fit.LOAD_WINDOWS)


def test_swing_capacitance_of_garbled_input_fails():
    t, v, slope = pulsed()
    current = 2.4e-12 * slope
    late = ((3e-9, 4e-9), (4.6e-9, 5.75e-9), (7.2e-9, 8.5e-9))
    unordered = (fit.LOAD_WINDOWS[1], fit.LOAD_WINDOWS[0], fit.LOAD_WINDOWS[2])
    for args in ((t, v, current, 1 / F_OSC, late), (t, v, current, 1 / F_OSC, unordered),
                 (t, np.full_like(t, 0.9), current, 1 / F_OSC, fit.LOAD_WINDOWS),
                 (t, v, current, 0.0, fit.LOAD_WINDOWS), (t, v, current[:-1], 1 / F_OSC, fit.LOAD_WINDOWS),
                 (t, v, np.where(t > 5e-9, np.nan, current), 1 / F_OSC, fit.LOAD_WINDOWS)):
        with pytest.raises(MeasureError):
            fit.swing_capacitance(*args)


def test_load_windows_clear_the_pulse_edges():
    (_, before), (plateau, on), (after, stop) = fit.LOAD_WINDOWS
    first, second = fit.LOAD_EDGES
    assert before < first and first + fit.LOAD_RISE < plateau and on < second
    assert second + fit.LOAD_RISE < after and stop <= fit.LOAD_STOP


def write_load_run(folder, index, capacitance):
    t, v, slope = pulsed(step=2e-12)
    tank = 0.4 * np.cos(2 * np.pi * F_OSC * t)
    # the pulse source's current is read into its + pin, against the current into vctl
    columns = [t, 1.8 + tank, 1.8 - tank, v, -capacitance * slope]
    names = "time v(xp0) v(xn0) v(vctl) i(vpulse)"
    np.savetxt(folder / f"load_{index}.txt", np.column_stack(columns), header=names, comments="")


def test_load_runs_are_read_with_the_pulse_source_sign(tmp_path):
    values = [2.9e-12, 2.6e-12, 2.4e-12, 2.1e-12, 1.9e-12]
    for index, value in enumerate(values):
        write_load_run(tmp_path, index, value)
    log = "\n".join(f"load_ac_{index} = {value * 1.02:.6e}" for index, value in enumerate(values))
    load = blocks.analyse_load(tmp_path, log)
    assert load["swing"] == pytest.approx(values, rel=2e-3, abs=0)
    assert load["ac"] == pytest.approx(np.array(values) * 1.02, rel=1e-6, abs=0)
    with pytest.raises(BenchError):
        blocks.analyse_load(tmp_path, log.replace("load_ac_3", "load_ax_3"))
    (tmp_path / "load_4.txt").unlink()
    with pytest.raises(BenchError):
        blocks.analyse_load(tmp_path, log)


def test_judged_load_takes_the_larger_in_either_order():
    filters = {"c2": np.array([2.5e-12, 2.0e-12])}
    load = {"swing": np.array([2.2e-12, 1.9e-12]), "ac": np.array([2.0e-12, 2.0e-12])}
    assert blocks.judged_load(filters, load) == pytest.approx([2.7e-12, 2.0e-12], abs=0)
    load = {"swing": load["ac"], "ac": load["swing"]}
    assert blocks.judged_load(filters, load) == pytest.approx([2.5e-12, 2.1e-12], abs=0)
    with pytest.raises(BenchError):
        blocks.judged_load({"c2": np.array([2.5e-12])}, load)


def test_c1_ratio_takes_the_least_in_either_order():
    filters = {"c1": np.array([52e-12, 50e-12]), "c2": np.array([2.6e-12, 3.125e-12])}
    assert blocks.c1_ratio(filters) == pytest.approx(16.0, rel=1e-12, abs=0)
    filters = {"c1": filters["c1"][::-1], "c2": filters["c2"][::-1]}
    assert blocks.c1_ratio(filters) == pytest.approx(16.0, rel=1e-12, abs=0)
    filters = {"c1": np.array([52e-12, 52e-12]), "c2": np.array([2.0e-12, 4.0e-12])}
    assert blocks.c1_ratio(filters) == pytest.approx(13.0, rel=1e-12, abs=0)


def test_c1_ratio_of_missing_or_garbled_fits_fails():
    for filters in ({"c1": np.array([52e-12]), "c2": np.array([2e-12, 3e-12])},
                    {"c1": np.array([]), "c2": np.array([])},
                    {"c1": np.array([52e-12]), "c2": np.array([0.0])},
                    {"c1": np.array([52e-12]), "c2": np.array([np.nan])},
                    {"c1": np.array([-52e-12]), "c2": np.array([2e-12])}):
        with pytest.raises(BenchError):
            blocks.c1_ratio(filters)
    with pytest.raises(KeyError):
        blocks.c1_ratio({"c2": np.array([2e-12])})


def test_third_pole_of_a_known_filter():
    # C1 = 15 C2: the pole sits 16 times above the zero
    r, c1, c2 = 10e3, 45e-12, 3e-12
    zero = 1 / (2 * math.pi * r * c1)
    assert blocks.third_pole(r, c1, c2) == pytest.approx(16 * zero, rel=1e-12, abs=0)
    assert blocks.third_pole(r, c1, c2) == pytest.approx(5.66e6, rel=1e-3, abs=0)


# ------------------------------------------------------------------------------
# Band search and lock points
# ------------------------------------------------------------------------------

BANDS = 4.40e9 * (1 - 0.013) ** np.arange(16)


def test_band_search_keeps_the_largest_code_at_two_counts():
    target = BANDS[6] / (1 - 1.5 / 384)
    assert fit.bands_left(BANDS, target) == [6]
    target = BANDS[6] / (1 - 2.5 / 384)
    assert fit.bands_left(BANDS, target) == [5, 6]


def test_band_search_with_no_band_fast_enough_fails():
    with pytest.raises(MeasureError):
        fit.bands_left(BANDS, 4.6e9)


def test_band_table_must_fall_with_the_code():
    with pytest.raises(MeasureError):
        fit.bands_left(BANDS[::-1], 4.0e9)


def test_tuning_point_of_a_straight_curve():
    vctl = np.array([0.3, 0.5, 0.7, 0.9, 1.1])
    frequency = 3.9e9 + 150e6 * (vctl - 0.9)
    point, gain = fit.tuning_point(vctl, frequency, 3.93e9)
    assert point == pytest.approx(1.1, rel=1e-6) and gain == pytest.approx(150e6, rel=1e-6)
    point, gain = fit.tuning_point(vctl[::-1], frequency[::-1], 3.87e9)
    assert point == pytest.approx(0.7, rel=1e-6) and gain == pytest.approx(150e6, rel=1e-6)


def test_tuning_point_slope_of_a_bent_curve():
    vctl = np.linspace(0.3, 1.4, 12)
    frequency = 3.9e9 + 200e6 * vctl - 40e6 * vctl ** 2
    point, gain = fit.tuning_point(vctl, frequency, float(3.9e9 + 200e6 * 0.8 - 40e6 * 0.64))
    assert point == pytest.approx(0.8, abs=2e-3)
    assert gain == pytest.approx(200e6 - 80e6 * 0.8, rel=0.01)


def test_tuning_point_ignores_the_fall_at_the_top_of_the_window():
    vctl = np.array([0.3, 0.5, 0.7, 0.9, 1.1, 1.25, 1.4])
    frequency = 3.9e9 + 150e6 * (vctl - 0.9)
    frequency[-1] = frequency[-2] - 5e6
    point, gain = fit.tuning_point(vctl, frequency, 3.93e9)
    assert point == pytest.approx(1.1, rel=1e-6) and gain == pytest.approx(150e6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.tuning_point(vctl, frequency, frequency[-2] + 1e6)


def test_tuning_point_beyond_the_curve_or_falling_fails():
    vctl = np.array([0.3, 0.9, 1.4])
    with pytest.raises(MeasureError):
        fit.tuning_point(vctl, 3.9e9 + 1e8 * vctl, 4.2e9)
    with pytest.raises(MeasureError):
        fit.tuning_point(vctl, 3.9e9 - 1e8 * vctl, 3.85e9)


def test_trim_ends_two_codes_above_the_first_rejected():
    amplitude = np.linspace(0.0, 0.45, 16)          # 0.03 V a code
    assert fit.trim_code(amplitude, 0.29) == 11     # code 9 at 0.27 V is the first rejected
    assert fit.trim_code(amplitude, 0.425) == 15    # code 14 rejected, capped at 15
    assert fit.trim_code(amplitude + 0.5, 0.29) == 1
    assert fit.trim_code(amplitude, 0.46) is None


@pytest.mark.parametrize("values, worst", [([2.5, 5.9, 3.0], 5.9), ([5.9, 2.5, 3.0], 5.9),
                                           ([2.2, 5.0], 2.2), ([5.0, 2.2], 2.2), ([3.0, 1.9], 1.9), ([6.5, 1.9], 6.5)])
def test_worst_bandwidth_in_either_order(values, worst):
    assert fit.worst_in_window(values, 2.0, 6.0) == worst


@pytest.mark.parametrize("values", [[61.0, 55.5, 70.0], [55.5, 70.0, 61.0]])
def test_worst_margin_in_either_order(values):
    assert fit.worst_low(values) == 55.5


# ------------------------------------------------------------------------------
# Edges and levels
# ------------------------------------------------------------------------------

def square(period, delay=0.0, high=0.5, stop=20e-9, step=1e-12):
    t = np.arange(0, stop, step)
    return t, (((t - delay) % period) < high * period).astype(float) * 1.8


def test_stage_delay_and_its_input_period():
    t, a = square(1e-9)
    _, b = square(2e-9, delay=230e-12)
    delay, period = fit.stage_delay(t, a, b, 0.9, 0.9, 1e-9)
    assert delay == pytest.approx(230e-12, abs=2e-12) and period == pytest.approx(1e-9, rel=1e-3)


def test_stage_delay_beyond_a_period_reads_modulo_the_period():
    t, a = square(1e-9)
    _, b = square(2e-9, delay=1.3e-9)
    assert fit.stage_delay(t, a, b, 0.9, 0.9, 1e-9)[0] == pytest.approx(0.3e-9, abs=2e-12)


def test_stage_delay_of_an_unrelated_output_fails():
    t, a = square(1e-9)
    _, b = square(1.37e-9)
    with pytest.raises(MeasureError):
        fit.stage_delay(t, a, b, 0.9, 0.9, 1e-9)


def test_pulse_widths():
    t, v = square(8e-9, delay=1e-9, high=0.05)
    assert fit.high_widths(t, v, 0.9) == pytest.approx(np.full(3, 0.4e-9), abs=2e-12)


def test_level_crossing_and_a_double_crossing():
    assert fit.level_at([0.2, 0.3, 0.4], [-0.02, 0.01, 0.04], 0.0) == pytest.approx(0.2 + 0.1 * 2 / 3)
    with pytest.raises(MeasureError):
        fit.level_at([0, 1, 2], [-1, 1, -1], 0.0)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def small_design():
    cells = blocks.subckts((CASES / "small_pll.spice").read_text())
    return blocks.Design(cells["pll"], cells["vco"], cells)


def test_seeds_cover_the_oscillator_and_its_taps_only():
    design = small_design()
    values = {"xpll.xvco.xcore.tail": 0.82, "xpll.xvco.xcoil0.midp": 1.7, "xpll.xp0": 1.69, "xpll.xn0": 1.69,
              "xpll.tp0": 1.4, "xpll.tn0": 1.5, "xpll.xtap0.tail": 0.3, "xpll.xpeak.pk": 0.7, "xpll.fb": 0.43,
              "xpll.xvco.xcore.x12.x0#body": 0.0}
    for net in design.tank():
        values.setdefault(f"xpll.{net}", 1.69)
    seeds = blocks.nodesets(values, design)
    assert ".nodeset v(xpll.xvco.xcore.tail)=0.82" in seeds
    assert ".nodeset v(xpll.tn0)=1.5" in seeds
    assert ".nodeset v(xpll.xtap0.tail)=0.3" in seeds
    assert not any("xpeak" in line or "xpll.fb)" in line or "#" in line for line in seeds)


def test_seeds_without_a_tank_voltage_fail():
    design = small_design()
    with pytest.raises(BenchError, match="no voltage"):
        blocks.nodesets({"xpll.xvco.xcore.tail": 0.82}, design)


def test_subcircuits_with_continuations_and_comments():
    design = small_design()
    assert design.pll.ports[-3:] == ["vctl", "vdd", "vss"]
    pump = design.one("cpump")
    assert pump.nodes == ["up", "upb", "dn", "dnb", "cp_en", "vctl", "vbn", "vdd", "vss"]
    assert design.one("lpf").params == ["r=16k", "c1=24p", "c2=0.1p"]


def test_tank_nets_and_comparator_inputs():
    design = small_design()
    assert design.tank() == ["xp0", "xp1", "xp2", "xp3", "xn0", "xn1", "xn2", "xn3"]
    assert blocks.comparator_inputs(design) == {"vlo": "vint", "vhi": "vint"}


def test_divider_chain_from_the_tank_to_the_detector():
    chain = blocks.divider_chain(small_design())
    assert [item.name for item, _, _ in chain] == ["xtap0", "xconv", "xdiv2a", "xdiv2b", "xdiv8"]
    assert chain[0][1] == ("xp0", "xn0") and chain[-1][2] == "fb"


def test_oscillator_part_drops_the_coils_and_keeps_the_tank_loads():
    design = small_design()
    lines = blocks.oscillator_part(design, coils=False)
    assert not any("osc_coil" in line for line in lines)
    assert any(line.startswith("xvco_xcore ") and line.endswith("osc_core") for line in lines)
    assert any(line.startswith("xtap0 ") for line in lines) and not any(line.startswith("xpfd ") for line in lines)
    assert any(line.startswith("xvco ") for line in blocks.oscillator_part(design))


def test_a_missing_block_fails():
    design = small_design()
    with pytest.raises(BenchError):
        design.one("spine_buffer")
    broken = blocks.subckts((CASES / "small_pll.spice").read_text().replace("xdiv8     c1g fb vdd vss   div8", ""))
    with pytest.raises(BenchError):
        blocks.divider_chain(blocks.Design(broken["pll"], broken["vco"], broken))


# ------------------------------------------------------------------------------
# Lock time from the model
# ------------------------------------------------------------------------------

def fake_model(path, text, code=0):
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(0o755)
    return path


def test_lock_time_is_read_at_each_reference(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "MODEL", fake_model(tmp_path / "model", "band = 8\nlock_us = 21.5"))
    assert [value for _, value, locked in blocks.run_model(tmp_path / "params.txt") if locked] == [21.5, 21.5, 21.5]


def test_a_model_that_never_locks_gives_its_limit(tmp_path, monkeypatch):
    text = "lock_us = nan\n%Fatal: never locked in 60 us"
    monkeypatch.setattr(blocks, "MODEL", fake_model(tmp_path / "model", text, 1))
    assert blocks.run_model(tmp_path / "params.txt")[0][1:] == (60.0, False)


@pytest.mark.parametrize("text, code", [("lock_us = 21.5", 1), ("band = 8", 0), ("lock_us = soon", 0),
                                        ("lock_us = nan", 0), ("never locked in 60 us", 0)])
def test_a_failing_or_garbled_model_fails(tmp_path, monkeypatch, text, code):
    monkeypatch.setattr(blocks, "MODEL", fake_model(tmp_path / "model", text, code))
    with pytest.raises(BenchError):
        blocks.run_model(tmp_path / "params.txt")


def test_a_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "MODEL", tmp_path / "no_model")
    with pytest.raises(BenchError):
        blocks.run_model(tmp_path / "params.txt")
