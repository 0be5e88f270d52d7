# ==============================================================================
# test_jitter.py       known answers for the phase noise and jitter budget
# ==============================================================================

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("jitter_model", Path(__file__).resolve().parent.parent / "model" / "jitter.py")
jitter = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(jitter)

CASES = Path(__file__).resolve().parent / "cases" / "noise"
BOLTZMANN = 1.380649e-23


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any phase noise or jitter."""
    return pytest.approx(expected, rel=rel, abs=0)


def inputs(name="inputs.json"):
    return json.loads((CASES / name).read_text())


def oscillator(isf, density, f=(1e3, 1e6, 2e8, 1e10), cores=1, q_max=3e-13, coil=0.0):
    """Oscillator inputs with the ISF (rad/C) sampled at 64 phases and density[phase][f] at two bias points."""
    phase = np.arange(64) / 64
    return {"cores": cores, "q_max": q_max, "f_osc": 4e9, "f_plateau": 2e8,
            "isf_phase": phase.tolist(), "isf": [isf(p) for p in phase],
            "noise_phase": [0.0, 0.5], "f": list(f), "density": [list(row) for row in density],
            "coil_white": coil}


# ------------------------------------------------------------------------------
# Jitter from phase noise
# ------------------------------------------------------------------------------

def test_white_plateau_integrates_to_its_known_jitter():
    offsets = jitter.band_grid()
    level = 1e-12                                   # -120 dBc/Hz
    expected = math.sqrt(2 * level * (40e6 - 10e3)) / (2 * math.pi * 4e9)
    assert jitter.rms_jitter(offsets, np.full_like(offsets, level), 4e9) == close(expected, rel=1e-6)
    assert expected == close(0.3559e-12, rel=1e-3)


def test_jitter_needs_rising_offsets():
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter([2e6, 1e6], [1e-12, 1e-12], 4e9)


# ------------------------------------------------------------------------------
# Impulse sensitivity and oscillator phase noise
# ------------------------------------------------------------------------------

def test_sine_isf_has_the_known_rms_and_no_dc():
    grid = (np.arange(360) + 0.5) / 360
    phase = np.arange(48) / 48
    gamma = jitter.periodic(phase, np.sin(2 * np.pi * phase), grid)
    assert jitter.gamma_rms(gamma) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert abs(jitter.gamma_dc(gamma)) < 1e-9


def test_periodic_interpolation_wraps_and_keeps_the_order():
    grid = np.array([0.95, 0.05, 0.3])
    values = jitter.periodic([0.9, 0.1, 0.5], [1.0, 3.0, 5.0], grid)
    assert values == pytest.approx([1.5, 2.5, 4.0])


def test_tank_resistor_noise_gives_leesons_answer():
    # A single LC tank of C and parallel R, swing V: Hajimiri with a sine ISF and
    # 4kT/R must equal Leeson's tank-only figure kT / (R C^2 V^2 dw^2).
    r, c, v, temp, offset = 500.0, 1e-12, 0.3, 300.0, 1e6
    q_max = c * v
    white = 4 * BOLTZMANN * temp / r
    table = oscillator(lambda p: math.sin(2 * math.pi * p) / q_max, [[white] * 4] * 2, q_max=q_max)
    value, figures = jitter.oscillator_noise(np.array([offset]), table)
    leeson = BOLTZMANN * temp / (r * c ** 2 * v ** 2 * (2 * math.pi * offset) ** 2)
    assert 10 * math.log10(value[0]) == pytest.approx(10 * math.log10(leeson), abs=0.05)
    assert figures["gamma_rms"] == pytest.approx(1 / math.sqrt(2), rel=2e-3)


def test_twice_the_noise_current_adds_six_db():
    def sine(p):
        return math.sin(2 * math.pi * p) / 3e-13

    low, _ = jitter.oscillator_noise(np.array([3e6]), oscillator(sine, [[1e-24] * 4] * 2))
    high, _ = jitter.oscillator_noise(np.array([3e6]), oscillator(sine, [[4e-24] * 4] * 2))
    assert 10 * math.log10(high[0] / low[0]) == pytest.approx(6.0206, abs=0.01)


def test_four_cores_add_six_db_over_one():
    def sine(p):
        return math.sin(2 * math.pi * p) / 3e-13

    one, _ = jitter.oscillator_noise(np.array([3e6]), oscillator(sine, [[1e-24] * 4] * 2, cores=1))
    four, _ = jitter.oscillator_noise(np.array([3e6]), oscillator(sine, [[1e-24] * 4] * 2, cores=4))
    assert 10 * math.log10(four[0] / one[0]) == pytest.approx(6.0206, abs=0.01)


def test_noise_where_the_isf_is_zero_counts_less_than_where_it_peaks():
    # Noise at the zero crossing (phase 0, where this ISF peaks) against noise at
    # the top of the swing. Interpolated between four bias points, each spreads
    # over a triangle of half a cycle, which weights cos^2 by (1 +- (2/pi)^2) / 2.
    def cosine(p):
        return math.cos(2 * math.pi * p) / 3e-13

    quiet, loud = [1e-30] * 4, [1e-24] * 4
    crossing = oscillator(cosine, [loud, quiet, quiet, quiet])
    top = oscillator(cosine, [quiet, loud, quiet, quiet])
    for table in (crossing, top):
        table["noise_phase"] = [0.0, 0.25, 0.5, 0.75]
    at_crossing, _ = jitter.oscillator_noise(np.array([3e6]), crossing)
    at_top, _ = jitter.oscillator_noise(np.array([3e6]), top)
    weight = (2 / math.pi) ** 2
    assert at_crossing[0] / at_top[0] == pytest.approx((1 + weight) / (1 - weight), rel=0.01)


def test_flicker_corner_follows_gamma_dc_over_gamma_rms():
    corner_1f = 1e6
    white = 1e-24
    f = np.logspace(3, 10, 71)
    density = white * (1 + corner_1f / f)

    def offset_sine(p):
        return (0.5 * math.sin(2 * math.pi * p) + 0.1) / 3e-13

    table = oscillator(offset_sine, [density, density], f=f)
    expected = jitter.flicker_corner(corner_1f, 0.1, math.sqrt(0.125 + 0.01))
    assert expected == pytest.approx(74.07e3, rel=1e-3)
    total, figures = jitter.oscillator_noise(np.array([expected, 100 * expected]), table)
    white_only = jitter.white_phase_noise(np.array([expected, 100 * expected]), figures["gamma_rms_eff"], 3e-13,
                                          figures["peak_white"])
    assert total[0] / white_only[0] == pytest.approx(2.0, rel=0.03)
    assert total[1] / white_only[1] == pytest.approx(1.0, abs=0.03)


def test_a_sine_isf_upconverts_no_flicker():
    f = np.logspace(3, 10, 71)
    density = 1e-24 * (1 + 1e7 / f)

    def sine(p):
        return math.sin(2 * math.pi * p) / 3e-13

    total, figures = jitter.oscillator_noise(np.array([1e4]), oscillator(sine, [density, density], f=f))
    white_only = jitter.white_phase_noise(np.array([1e4]), figures["gamma_rms_eff"], 3e-13, figures["peak_white"])
    assert total[0] == close(white_only[0], rel=1e-3)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_reference_is_raised_by_n_squared_in_band():
    result, _, _ = jitter.source_noise(np.array([1e4]), inputs())
    assert 10 * math.log10(result["reference"][0]) == pytest.approx(-150 + 20 * math.log10(32), abs=0.1)


def test_oscillator_passes_outside_the_loop_and_is_held_inside():
    result, free, _ = jitter.source_noise(np.array([1e4, 40e6]), inputs())
    assert result["oscillator"][1] == close(free[1], rel=0.1)
    assert result["oscillator"][0] < free[0] * 1e-4


def test_pump_in_band_has_the_known_level():
    values = inputs()
    values["pump"] = {"f": [1e3, 1e10], "density": [1e-24, 1e-24], "f_white": 5e8, "duty": 0.1}
    result, _, _ = jitter.source_noise(np.array([1e4]), values)
    icp = 140e-6
    expected = 0.1 * 1e-24 * (2 * math.pi / icp) ** 2 / 2 * 32 ** 2
    assert result["pump"][0] == close(expected, rel=0.01)


def test_filter_voltage_outside_the_loop_is_kvco_over_f():
    result, _, _ = jitter.source_noise(np.array([40e6]), inputs())
    expected = 1e-16 * (240e6 / 40e6) ** 2 / 2
    assert 10 * math.log10(result["filter"][0]) == pytest.approx(10 * math.log10(expected), abs=0.5)


def test_switched_source_keeps_duty_of_white_and_duty_squared_of_flicker():
    f = np.array([1e3, 1e6, 5e8])
    density = np.array([101e-24, 1e-24, 1e-24])
    value = jitter.switched_density(f, density, 0.1, 5e8)
    assert value == close([0.1e-24 + 0.01 * 100e-24, 0.1e-24, 0.1e-24])


def test_the_larger_source_takes_the_larger_share_in_both_orders():
    quiet, loud = inputs(), inputs()
    loud["reference"]["dbc"] = [-140, -140]
    quiet["divider"]["dbc"] = [-140, -140]
    assert jitter.budget(loud)["shares"]["reference"] > jitter.budget(loud)["shares"]["divider"]
    assert jitter.budget(quiet)["shares"]["divider"] > jitter.budget(quiet)["shares"]["reference"]


# ------------------------------------------------------------------------------
# Inputs and figures
# ------------------------------------------------------------------------------

def test_good_inputs_print_every_figure_as_an_estimate(capsys):
    jitter.main([str(CASES / "inputs.json")])
    text = capsys.readouterr().out
    assert "estimate from simulated sensitivities and device noise" in text
    for name in ("jitter_ps", "pn_3mhz_dbc", "share_oscillator_pct", "share_pump_pct", "share_filter_pct",
                 "share_divider_pct", "share_reference_pct"):
        assert f"\n{name} = " in text


def test_curves_file_has_every_source(tmp_path):
    result = jitter.budget(inputs())
    path = tmp_path / "curves.csv"
    jitter.write_curves(path, result)
    lines = path.read_text().splitlines()
    assert lines[1].split(",") == ["offset_hz", "free_running", *jitter.SOURCES, "total"]
    assert len(lines) == 2 + jitter.GRID_POINTS


@pytest.mark.parametrize("name", ["inputs_no_pump.json", "inputs_garbled.json", "inputs_short_filter.json",
                                  "inputs_cut.json", "no_such_file.json"])
def test_bad_inputs_fail(name):
    with pytest.raises(jitter.JitterError):
        jitter.budget(jitter.read_inputs(CASES / name))


def test_negative_density_fails():
    values = inputs()
    values["filter"]["density"] = [1e-16, -1e-16]
    with pytest.raises(jitter.JitterError):
        jitter.budget(values)


def test_density_of_the_wrong_shape_fails():
    values = copy.deepcopy(inputs())
    values["oscillator"]["density"] = values["oscillator"]["density"][:1]
    with pytest.raises(jitter.JitterError):
        jitter.budget(values)


# ------------------------------------------------------------------------------
# Spine buffer
# ------------------------------------------------------------------------------

def test_white_buffer_noise_folds_its_whole_variance_over_the_edge_slope():
    buffer = {"f": [1e3, 1e10], "density": [1e-17, 1e-17], "slope": 0.3, "f_osc": 4e9, "f_plateau": 2e8}
    value = jitter.additive_phase_noise(np.array([1e5, 1e7]), buffer)
    expected = 1e-17 * (1e10 - 1e3) / 4e9 / (2 * 0.3 ** 2)
    assert value == close([expected, expected], rel=1e-6)


def test_twice_the_edge_slope_takes_six_db_off_the_buffer():
    buffer = {"f": [1e3, 1e10], "density": [1e-17, 1e-17], "slope": 0.3, "f_osc": 4e9, "f_plateau": 2e8}
    steep = dict(buffer, slope=0.6)
    ratio = jitter.additive_phase_noise(np.array([1e6]), buffer) / jitter.additive_phase_noise(np.array([1e6]), steep)
    assert 10 * math.log10(ratio[0]) == pytest.approx(6.0206, abs=1e-3)


# ------------------------------------------------------------------------------
# Core against the ring
# ------------------------------------------------------------------------------

def test_core_deviation_is_three_rings_above_its_corner_and_high_passed_below():
    offsets = np.array([1e5, 1e9])
    free = np.array([1e-10, 1e-18])
    value = jitter.core_phase_noise(offsets, free, 4, 1e7)
    assert value[1] == close(3e-18, rel=1e-3)
    assert value[0] == close(3e-10 * 1e10 / (1e10 + 1e14), rel=1e-6)


def test_a_wider_core_corner_leaves_less_deviation_in_both_orders():
    offsets = np.array([1e6])
    narrow = jitter.core_phase_noise(offsets, [1e-12], 4, 1e7)
    wide = jitter.core_phase_noise(offsets, [1e-12], 4, 1e8)
    assert wide[0] < narrow[0] / 50
    assert jitter.core_phase_noise(offsets, [1e-12], 2, 1e7)[0] == close(narrow[0] / 3)


@pytest.mark.parametrize("cores, corner", [(1, 1e7), (4, 0.0), (4, -1e7), (4, "wide")])
def test_bad_core_inputs_fail(cores, corner):
    with pytest.raises(jitter.JitterError):
        jitter.core_phase_noise(np.array([1e6]), [1e-12], cores, corner)


def test_budget_without_a_core_entry_fails():
    values = inputs()
    del values["core"]
    with pytest.raises(jitter.JitterError):
        jitter.budget(values)


# ------------------------------------------------------------------------------
# Tank common mode
# ------------------------------------------------------------------------------

def test_common_mode_with_the_differential_isf_and_noise_equals_the_oscillator():
    values = inputs()
    values["common"] = copy.deepcopy(values["oscillator"])
    offsets = np.array([1e5, 3e6, 40e6])
    result, free, _ = jitter.source_noise(offsets, values)
    assert result["common"] == close(result["oscillator"], rel=1e-9)
    assert free == close(2 * result["oscillator"] / np.abs(1 / (1 + jitter.open_loop_gain(
        offsets, jitter.loop_values(values)))) ** 2, rel=1e-9)


def test_half_the_common_mode_isf_takes_six_db_off_its_share():
    values = inputs()
    half = copy.deepcopy(values)
    half["common"]["isf"] = [value / 2 for value in values["common"]["isf"]]
    offsets = np.array([1e5, 3e6])
    full, _, _ = jitter.source_noise(offsets, values)
    halved, _, _ = jitter.source_noise(offsets, half)
    assert 10 * np.log10(full["common"] / halved["common"]) == pytest.approx([6.0206, 6.0206], abs=1e-3)
    assert halved["oscillator"] == close(full["oscillator"], rel=1e-12)


def test_budget_without_a_common_mode_entry_fails():
    values = inputs()
    del values["common"]
    with pytest.raises(jitter.JitterError):
        jitter.budget(values)
