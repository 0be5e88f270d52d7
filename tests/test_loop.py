# ==============================================================================
# test_loop.py         known answers for the loop bench helpers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
from spicelib import BenchError  # noqa: E402


def test_reference_delay_keeps_whole_periods_out():
    assert loop.reference_delay(40e-9) == pytest.approx(0.0, abs=1e-15)
    assert loop.reference_delay(41.5e-9) == pytest.approx(1.5e-9, rel=1e-9, abs=0)
    assert loop.reference_delay(47.9e-9) == pytest.approx(7.9e-9, rel=1e-9, abs=0)


def test_predicted_edges_interpolate_between_runs():
    low = np.array([10e-9, 18e-9, 26e-9])
    high = np.array([10e-9, 17.9e-9, 25.8e-9])
    edges = loop.predicted_edges(((0.8, low), (0.9, high)), 0.85)
    assert np.allclose(edges, [10e-9, 17.95e-9, 25.9e-9], rtol=0, atol=1e-15)
    edges = loop.predicted_edges(((0.9, high), (0.8, low)), 0.85)
    assert np.allclose(edges, [10e-9, 17.95e-9, 25.9e-9], rtol=0, atol=1e-15)


def test_predicted_edges_keep_the_nearer_runs_divider_state():
    # The two runs' dividers started 12 oscillator cycles apart.
    vmid = np.array([5.29e-9, 13.34e-9, 21.39e-9, 29.44e-9])
    above = np.array([2.27e-9, 10.29e-9, 18.31e-9, 26.33e-9, 34.35e-9])
    edges = loop.predicted_edges(((0.8925, vmid), (0.9925, above)), 1.0025)
    assert np.allclose(edges, above - np.arange(5) * 0.003e-9, rtol=0, atol=1e-15)
    edges = loop.predicted_edges(((0.9925, above), (0.8925, vmid)), 0.9025)
    assert np.allclose(edges, vmid - np.arange(4) * 0.003e-9, rtol=0, atol=1e-15)


def test_predicted_edges_from_a_run_of_one_edge_or_one_vctl_fail():
    with pytest.raises(loop.BenchError):
        loop.predicted_edges(((0.8, np.array([10e-9])), (0.9, np.array([10e-9, 18e-9]))), 0.85)
    with pytest.raises(loop.BenchError):
        loop.predicted_edges(((0.8, np.array([10e-9, 18e-9])), (0.8, np.array([10e-9, 18e-9]))), 0.85)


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
    assert np.allclose(charges, 170e-6 * 0.5e-9, rtol=0.02, atol=0)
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


# ------------------------------------------------------------------------------
# Band pick
# ------------------------------------------------------------------------------

def tank_frequency(code, share=0.0267, target=4e9, centre=7.3):
    """A tank whose capacitance is linear in the code, on target at code centre."""
    return target / np.sqrt(1 + share * (code - centre))


def test_band_move_lands_on_the_nearest_code():
    for start in (0, 3, 6, 10, 15):
        assert start + loop.band_move(tank_frequency(start), 4e9, 0.0267) == 7
    assert 6 + loop.band_move(tank_frequency(6, centre=9.8), 4e9, 0.0267) == 10


def test_band_move_sign_follows_the_frequency():
    assert loop.band_move(4.2e9, 4e9, 0.0267) > 0
    assert loop.band_move(3.8e9, 4e9, 0.0267) < 0
    assert loop.band_move(4.0e9, 4e9, 0.0267) == 0


def test_band_share_from_two_runs():
    share = loop.band_share(6, tank_frequency(6, 0.03), 9, tank_frequency(9, 0.03), 4e9)
    assert share == pytest.approx(0.03, rel=1e-9)
    assert loop.band_share(9, tank_frequency(9, 0.03), 6, tank_frequency(6, 0.03), 4e9) == pytest.approx(0.03)


def test_band_share_refuses_bad_runs():
    with pytest.raises(BenchError):
        loop.band_share(6, 4.1e9, 6, 4.0e9, 4e9)
    with pytest.raises(BenchError):
        loop.band_share(6, 4.0e9, 9, 4.1e9, 4e9)
    with pytest.raises(BenchError):
        loop.band_move(0.0, 4e9, 0.0267)


# ------------------------------------------------------------------------------
# Filter values and flags
# ------------------------------------------------------------------------------

def test_filter_values_come_from_the_top_level(tmp_path):
    top = tmp_path / "pll.spice"
    top.write_text("xpump up upb dn dnb cp_en vctl vbn vdd vss cpump\n"
                   "xfilter   vctl vint vctl_preset vmid vss  lpf r=16k c1=24p c2=0.1p\n")
    assert loop.filter_values(top) == "r=16k c1=24p c2=0.1p"
    top.write_text("xfilter   vctl vint vctl_preset vmid vss  lpf\n")
    with pytest.raises(BenchError):
        loop.filter_values(top)
    assert loop.filter_values().startswith("r=")


def test_load_over_the_swing_is_read_with_the_pulse_source_sign(tmp_path):
    t = np.arange(0, fit.LOAD_STOP, 2e-12)
    v, slope = np.full_like(t, 0.9), np.zeros_like(t)
    for edge, sign in zip(fit.LOAD_EDGES, (1, -1)):
        v += sign * fit.LOAD_STEP * np.clip((t - edge) / fit.LOAD_RISE, 0, 1)
        slope += sign * fit.LOAD_STEP / fit.LOAD_RISE * ((t >= edge) & (t < edge + fit.LOAD_RISE))
    tank = 0.4 * np.sin(2 * np.pi * 4e9 * t)
    path = tmp_path / "vctl_load.txt"
    np.savetxt(path, np.column_stack([t, 1.8 + tank, 1.8 - tank, v, -2.3e-12 * slope]),
               header="time v(xp0) v(xn0) v(vctl) i(vpulse)", comments="")
    assert loop.swing_load(path) == pytest.approx(2.3e-12, rel=2e-3, abs=0)
    np.savetxt(path, np.column_stack([t, 1.8 + tank, 1.8 - tank, v, 2.3e-12 * slope]),
               header="time v(xp0) v(xn0) v(vctl) i(vpulse)", comments="")
    with pytest.raises(measure.MeasureError):
        loop.swing_load(path)
    with pytest.raises(BenchError):
        loop.swing_load(tmp_path / "missing.txt")


def ramp_and_flag(trip, falling=True, flag_first=False):
    """vint ramps 60 mV over 6 us; the flag rises where it crosses trip."""
    t = np.linspace(0, 6e-6, 6001)
    vint = 0.38 - 10e3 * t if falling else 1.32 + 10e3 * t
    beyond = vint < trip if falling else vint > trip
    flag = np.where(beyond, 1.8, 0.0)
    if flag_first:
        flag[:100] = 1.8
    return t, vint, flag


def test_flag_threshold_known_answer():
    t, vint, flag = ramp_and_flag(0.35)
    assert loop.flag_threshold(t, vint, flag, 0.9, 0, 6e-6) == pytest.approx(0.35, abs=2e-5)
    t, vint, flag = ramp_and_flag(1.35, falling=False)
    assert loop.flag_threshold(t, vint, flag, 0.9, 0, 6e-6) == pytest.approx(1.35, abs=2e-5)


def test_flag_threshold_tells_offsets_apart():
    low = loop.flag_threshold(*ramp_and_flag(0.34), 0.9, 0, 6e-6)
    high = loop.flag_threshold(*ramp_and_flag(0.36), 0.9, 0, 6e-6)
    assert high - low == pytest.approx(0.02, abs=5e-5)


def test_flag_threshold_refuses_a_set_flag_or_no_trip():
    with pytest.raises(BenchError):
        loop.flag_threshold(*ramp_and_flag(0.35, flag_first=True), 0.9, 0, 6e-6)
    t, vint, flag = ramp_and_flag(0.30)
    with pytest.raises(BenchError):
        loop.flag_threshold(t, vint, flag, 0.9, 0, 6e-6)
    t, vint, flag = ramp_and_flag(0.35)
    with pytest.raises(BenchError):
        loop.flag_threshold(t, vint, 1.8 - flag, 0.9, 1e-6, 6e-6)


def test_flag_threshold_refuses_garbled_input():
    t, vint, flag = ramp_and_flag(0.35)
    with pytest.raises(BenchError):
        loop.flag_threshold(t, vint[:-1], flag, 0.9, 0, 6e-6)
    vint[50] = np.nan
    with pytest.raises(BenchError):
        loop.flag_threshold(t, vint, flag, 0.9, 0, 6e-6)
    t, vint, flag = ramp_and_flag(0.35)
    with pytest.raises(BenchError):
        loop.flag_threshold(t, vint, flag, 0.9, 0, 7e-6)


# ------------------------------------------------------------------------------
# Model against the settling run
# ------------------------------------------------------------------------------

def response(cycles=116, step=1e-9, rate=0.08, offset=0.0):
    k = np.arange(cycles)
    return step * np.exp(-rate * k) * np.cos(0.05 * k) + offset


def test_agreement_of_identical_responses_is_zero():
    assert loop.agreement_pct(response(), response(), 1e-9) == 0.0


def test_agreement_of_a_shifted_response():
    assert loop.agreement_pct(response(offset=50e-12), response(), 1e-9) == pytest.approx(5.0)
    assert loop.agreement_pct(response(), response(offset=-30e-12), 1e-9) == pytest.approx(3.0)


def test_agreement_of_a_scaled_response_is_taken_at_its_worst_cycle():
    measured = response()
    assert loop.agreement_pct(1.2 * measured, measured, 1e-9) == pytest.approx(20.0)
    assert loop.agreement_pct(measured, 1.2 * measured, 1e-9) == pytest.approx(20.0)
    assert loop.agreement_pct(measured, 0.5 * measured, 1e-9) == pytest.approx(50.0)


def test_agreement_of_a_late_difference_is_found():
    measured = response()
    model = measured.copy()
    model[100] += 80e-12
    model[10] -= 20e-12
    assert loop.agreement_pct(model, measured, 1e-9) == pytest.approx(8.0)
    assert loop.agreement_pct(measured, model, 2e-9) == pytest.approx(4.0)


def test_agreement_refuses_unequal_or_garbled_responses():
    with pytest.raises(BenchError):
        loop.agreement_pct(response(115), response(116), 1e-9)
    with pytest.raises(BenchError):
        loop.agreement_pct(response(116), response(115), 1e-9)
    broken = response()
    broken[7] = np.nan
    with pytest.raises(BenchError):
        loop.agreement_pct(broken, response(), 1e-9)
    with pytest.raises(BenchError):
        loop.agreement_pct(response(), response(), 0.0)


def write_offsets(path, values, header="cycle,feedback_minus_reference_s"):
    path.write_text(header + "\n" + "".join(f"{k},{value:.6e}\n" for k, value in enumerate(values)))


def test_offsets_file_reads_back(tmp_path):
    path = tmp_path / "model_offsets.csv"
    write_offsets(path, response(20))
    assert np.allclose(loop.read_offsets(path), response(20), rtol=1e-6, atol=0)


def test_offsets_file_refuses_garbled_input(tmp_path):
    path = tmp_path / "model_offsets.csv"
    with pytest.raises(BenchError):
        loop.read_offsets(path)
    write_offsets(path, response(20), header="cycle,offset")
    with pytest.raises(BenchError):
        loop.read_offsets(path)
    path.write_text("cycle,feedback_minus_reference_s\n0,1e-9\n1,nine\n")
    with pytest.raises(BenchError):
        loop.read_offsets(path)
    path.write_text("cycle,feedback_minus_reference_s\n0,1e-9\n2,8e-10\n")
    with pytest.raises(BenchError):
        loop.read_offsets(path)
    path.write_text("cycle,feedback_minus_reference_s\n0,1e-9,3\n1,8e-10,3\n")
    with pytest.raises(BenchError):
        loop.read_offsets(path)


def test_controls_carry_the_trimmed_tail_code(monkeypatch):
    corner = type("Corner", (), {"vdd": 1.8, "name": "tt_27C_1v80"})()
    monkeypatch.setitem(loop.TAIL_CODE, "tt_27C_1v80", 11)
    levels = {}
    for line in loop.controls(corner, 7, staggered=False).splitlines():
        words = line.split()
        levels[words[0]] = float(words[3])
    assert [levels[f"vamp{bit}"] for bit in range(4)] == [1.8, 1.8, 0.0, 1.8]
    assert [levels[f"vband{bit}"] for bit in range(4)] == [1.8, 1.8, 1.8, 0.0]


def test_controls_without_a_trimmed_tail_code_fail():
    corner = type("Corner", (), {"vdd": 1.8, "name": "ss_125C_1v71"})()
    with pytest.raises(BenchError, match="tail code"):
        loop.controls(corner, 4)


def test_model_tank_runs_at_the_fitted_frequency():
    corner = type("Corner", (), {"vdd": 1.8})()
    fitted = {"f0": 4.0e9, "kvco": 160e6, "v0": 0.85, "cload": 0.87e-12, "band": 6}
    blocks = {"i_up": 171e-6, "i_dn": 170e-6, "t_reset": 600e-12, "r": 16e3, "c1": 26e-12, "c2": 0.1e-12}
    params = loop.model_params(corner, fitted, blocks, {"low": 0.35, "high": 1.35})
    vctl = np.array([params[f"vctl_{k}"] for k in range(len(loop.MODEL_VCTL))])
    c_var = np.array([params[f"c_var_{k}"] for k in range(len(loop.MODEL_VCTL))])
    for v, f in ((0.85, 4.0e9), (1.05, 4.032e9), (0.45, 3.936e9)):
        c_side = params["c_fixed"] + params["c_band_6"] + np.interp(v, vctl, c_var)
        total = c_side + 2 * params["c_ccp"] * (1 - np.cos(np.pi / 4))
        assert 1 / (2 * np.pi * np.sqrt(params["l_coil"] * total)) == pytest.approx(f, rel=2e-4)
    assert all(params[f"c_band_{k + 1}"] > params[f"c_band_{k}"] for k in range(15))
    assert params["i_up"] == 171e-6 and params["c_vctl"] == 0.87e-12


def test_detector_starts_with_both_flops_cleared():
    line = loop.detector_cleared("xpll.")
    assert line == ".ic v(xpll.xpfd.qd)=0 v(xpll.xpfd.qu)=0"


def test_pll_power_is_the_supply_power_with_the_logic_allowance():
    f_osc, vdd = 4e9, 1.8
    t = np.arange(0, 100e-9, 1 / f_osc / 50)
    data = {"time": t, "v(xpll.xp0)": np.sin(2 * np.pi * f_osc * t), "v(xpll.xn0)": -np.sin(2 * np.pi * f_osc * t),
            "i(vdd)": np.full_like(t, -20e-3), "i(vspine)": np.full_like(t, -10e-3)}
    reference = 1e-9 + np.arange(12) * 8e-9
    feedback = reference + 0.3e-9
    errors, pll, spine = loop.counts_and_power(type("Corner", (), {"vdd": vdd}), data, feedback, reference, 10)
    assert errors == 0
    assert pll == pytest.approx(36e-3 + loop.LOGIC_ALLOWANCE, rel=1e-6, abs=0)
    assert loop.LOGIC_ALLOWANCE == pytest.approx(1.63e-3, rel=1e-9, abs=0)
    assert spine == pytest.approx(18e-3, rel=1e-6, abs=0)
    with pytest.raises(BenchError):
        loop.counts_and_power(type("Corner", (), {"vdd": vdd}), data, feedback[:5], reference[:5], 10)
