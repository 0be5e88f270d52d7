# ==============================================================================
# test_osc.py          known answers for the oscillator bench measurements
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
from measure import MeasureError  # noqa: E402


def sine(frequency, amplitude=1.0, cycles=20, points=200, phase=0.0, offset=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

def test_swing_is_the_peak_not_peak_to_peak():
    t, v = sine(4e9, amplitude=0.35, offset=1.8)
    assert osc.swing(t, v, 0, t[-1]) == pytest.approx(0.35, rel=1e-3)


def test_swing_sees_only_its_window():
    t, v = sine(4e9, amplitude=0.35)
    v = np.where(t < 2e-9, 2 * v, v)
    assert osc.swing(t, v, 3e-9, t[-1]) == pytest.approx(0.35, rel=1e-3)


def test_swing_needs_points_in_the_window():
    t, v = sine(4e9)
    with pytest.raises(MeasureError):
        osc.swing(t, v, 1.0, 2.0)


def test_swing_refuses_unequal_series():
    t, v = sine(4e9)
    with pytest.raises(MeasureError):
        osc.swing(t, v[:-1], 0, t[-1])


# ------------------------------------------------------------------------------
# Phase between cores
# ------------------------------------------------------------------------------

def test_lagging_core_reads_45_degrees():
    t, lead = sine(4e9)
    _, lag = sine(4e9, phase=-np.pi / 4)
    assert osc.phase_step(t, lead, lag, 0, t[-1]) == pytest.approx(45, abs=0.5)


def test_leading_core_reads_315_degrees():
    t, lead = sine(4e9)
    _, lag = sine(4e9, phase=np.pi / 4)
    assert osc.phase_step(t, lead, lag, 0, t[-1]) == pytest.approx(315, abs=0.5)


def test_135_degree_mode_is_told_apart():
    t, lead = sine(4e9)
    _, lag = sine(4e9, phase=-3 * np.pi / 4)
    assert osc.phase_step(t, lead, lag, 0, t[-1]) == pytest.approx(135, abs=0.5)


def test_phase_needs_edges():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        osc.phase_step(t, np.ones_like(t), np.ones_like(t), 0, 1e-9)


# ------------------------------------------------------------------------------
# Control voltage for a frequency
# ------------------------------------------------------------------------------

def test_level_crossing_interpolates():
    vctl = np.array([0.3, 0.85, 1.4])
    f = np.array([3.9e9, 4.0e9, 4.1e9])
    assert osc.level_crossing(vctl, f, 4.05e9) == pytest.approx(1.125, abs=1e-9)


def test_level_crossing_needs_a_rising_curve():
    with pytest.raises(MeasureError):
        osc.level_crossing([0.3, 0.85, 1.4], [4.1e9, 4.0e9, 3.9e9], 4.0e9)


def test_level_crossing_refuses_a_target_outside():
    with pytest.raises(MeasureError):
        osc.level_crossing([0.3, 1.4], [3.9e9, 3.95e9], 4.0e9)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_largest_in_either_order():
    assert osc.largest([1.2, 0.9]) == 1.2
    assert osc.largest([0.9, 1.2]) == 1.2


def test_largest_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        osc.largest([])
    with pytest.raises(MeasureError):
        osc.largest([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Reach between the vctl flags and band step
# ------------------------------------------------------------------------------

def test_reach_each_side_of_vmid():
    down, up = osc.reach(3.92e9, 4.0e9, 4.1e9)
    assert down == pytest.approx(2.0, abs=1e-9)
    assert up == pytest.approx(2.5, abs=1e-9)


def test_reach_refuses_a_curve_that_does_not_rise():
    with pytest.raises(MeasureError):
        osc.reach(4.1e9, 4.0e9, 3.92e9)
    with pytest.raises(MeasureError):
        osc.reach(4.0e9, 4.0e9, 4.1e9)


def test_reach_refuses_garbled_frequencies():
    with pytest.raises(MeasureError):
        osc.reach(float("nan"), 4.0e9, 4.1e9)
    with pytest.raises(MeasureError):
        osc.reach(-3.9e9, 4.0e9, 4.1e9)


def test_ladder_fractions_at_the_slow_supply():
    levels = osc.ladder(1.71)
    assert levels["low"] == pytest.approx(0.3325)
    assert levels["mid"] == pytest.approx(0.855)
    assert levels["high"] == pytest.approx(1.2825)


def test_band_table_runs_at_the_flags_of_each_supply():
    assert osc.table_vctl(1.71) == (0.3325, 1.2825)
    assert osc.table_vctl(1.8) == (0.35, 1.35)
    assert osc.table_vctl(1.89) == (0.3675, 1.4175)


def test_band_table_deck_names_its_runs_by_the_flags(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    lines = osc.band_control(1.71, netlist)
    runs = [line.split()[1] for line in lines if line.startswith("wrdata band_")]
    assert len(runs) == 2 * len(osc.CODES)
    assert {run.rsplit("_", 1)[1] for run in runs} == {"0.3325.txt", "1.2825.txt"}
    assert "alter vctl dc = 0.3325" in lines and "alter vctl dc = 1.2825" in lines
    assert "alter vctl dc = 0.3" not in lines and "alter vctl dc = 1.4" not in lines


def test_sweep_holds_both_flags_and_the_gain_points():
    points = osc.sweep_points(1.8)
    for vctl in (0.35, 0.85, 0.95, 1.35):
        assert vctl in points
    assert points == sorted(set(points))


def test_band_step_takes_the_larger_neighbour_in_either_order():
    frequencies = {5: 4.06e9, 6: 4.0e9, 7: 3.96e9}
    assert osc.band_step(frequencies, 6) == pytest.approx(1.5, abs=1e-9)
    frequencies = {5: 4.04e9, 6: 4.0e9, 7: 3.94e9}
    assert osc.band_step(frequencies, 6) == pytest.approx(1.5, abs=1e-9)


def test_band_step_at_the_end_of_the_bank():
    assert osc.band_step({0: 4.4e9, 1: 4.334e9}, 0) == pytest.approx(1.5, abs=1e-9)


def test_band_step_needs_the_band_and_a_neighbour():
    with pytest.raises(MeasureError):
        osc.band_step({5: 4.06e9, 7: 3.96e9}, 6)
    with pytest.raises(MeasureError):
        osc.band_step({6: 4.0e9}, 6)


# ------------------------------------------------------------------------------
# Drift of the lock band against the reach
# ------------------------------------------------------------------------------

def test_drift_is_the_spread_over_the_lowest_in_either_order():
    assert osc.drift([3.99e9, 4.0e9, 4.01e9]) == pytest.approx(100 * (4.01 / 3.99 - 1), abs=1e-9)
    assert osc.drift([4.01e9, 4.0e9, 3.99e9]) == pytest.approx(100 * (4.01 / 3.99 - 1), abs=1e-9)


def test_drift_counts_a_middle_temperature_that_sits_outside_the_ends():
    assert osc.drift([4.0e9, 4.02e9, 4.0e9]) == pytest.approx(0.5, abs=1e-9)


def test_drift_refuses_garbled_frequencies():
    for frequencies in ([4.0e9], [], [4.0e9, float("nan")], [4.0e9, -4.0e9], [4.0e9, 0.0]):
        with pytest.raises(MeasureError):
            osc.drift(frequencies)


def test_margins_take_half_a_step_two_counts_and_the_drift():
    # 2.5 - (0.7 + 0.53 + 0.45) and 2.0 - 1.68
    down, up = osc.drift_margins(2.5, 2.0, 1.4, 0.45)
    assert down == pytest.approx(0.82, abs=1e-9)
    assert up == pytest.approx(0.32, abs=1e-9)


def test_margins_keep_their_sides_in_either_order():
    down, up = osc.drift_margins(2.0, 2.5, 1.4, 0.45)
    assert down == pytest.approx(0.32, abs=1e-9)
    assert up == pytest.approx(0.82, abs=1e-9)


def test_short_reach_gives_a_negative_margin():
    down, up = osc.drift_margins(1.5, 1.6, 1.4, 0.45)
    assert down == pytest.approx(-0.18, abs=1e-9)
    assert up == pytest.approx(-0.08, abs=1e-9)


def test_margins_refuse_garbled_input():
    for arguments in ((float("nan"), 2.0, 1.4, 0.45), (2.5, 2.0, float("inf"), 0.45), (-2.5, 2.0, 1.4, 0.45),
                      (2.5, 0.0, 1.4, 0.45), (2.5, 2.0, -1.4, 0.45), (2.5, 2.0, 1.4, -0.45)):
        with pytest.raises(MeasureError):
            osc.drift_margins(*arguments)


def test_least_in_either_order():
    assert osc.least([0.55, -0.05]) == -0.05
    assert osc.least([-0.05, 0.55]) == -0.05


def test_least_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        osc.least([])
    with pytest.raises(MeasureError):
        osc.least([0.5, float("nan")])


def test_temperature_moved_reads_the_bias_shift():
    assert osc.temperature_moved({"vbn_cold": 0.74, "vbn_hot": 0.62}) == pytest.approx(0.12)
    assert osc.temperature_moved({"vbn_cold": 0.62, "vbn_hot": 0.74}) == pytest.approx(0.12)


def test_temperature_that_did_not_reach_the_devices_fails():
    with pytest.raises(osc.BenchError):
        osc.temperature_moved({"vbn_cold": 0.7, "vbn_hot": 0.7001})
    with pytest.raises(osc.BenchError):
        osc.temperature_moved({"vbn_cold": 0.7, "vbn_hot": float("nan")})
    with pytest.raises(osc.BenchError):
        osc.temperature_moved({"vbn_cold": 0.7})


@pytest.mark.parametrize("candidate, runs", [(0, [0, 1, 2]), (8, [6, 7, 8, 9, 10]), (15, [13, 14, 15])])
def test_vmid_runs_take_the_candidate_and_two_neighbours_a_side(tmp_path, candidate, runs):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    lines = osc.lock_control(1.8, netlist, candidate)
    written = [int(line.split()[1][5:-4]) for line in lines if line.startswith("wrdata vmid_")]
    assert written == runs


def test_the_band_deck_names_its_candidate_after_the_table(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    lines = osc.band_control(1.8, netlist)
    assert lines[-2:] == ["echo band_ends = $bestcode", ".endc"]
    assert not any(line.startswith(("wrdata vmid_", "wrdata sweep_", "wrdata amp_")) for line in lines)


def test_drift_runs_come_last_at_both_temperatures(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    lines = osc.lock_control(1.8, netlist, 8)
    temps = [line for line in lines if line.startswith("option temp")]
    assert temps == ["option temp=-40", "option temp=125"]
    first = lines.index(temps[0])
    assert not any(line.startswith("wrdata") and "drift" not in line for line in lines[first:])
    assert sum(line.startswith("wrdata drift_") for line in lines) == 2


# ------------------------------------------------------------------------------
# One run read back from its table
# ------------------------------------------------------------------------------

def write_run(path, envelope, lag=np.pi / 4, frequency=4e9, gates=None):
    t = np.arange(0, 6e-9, 5e-12)
    amplitude = envelope(t)
    vd0 = 2 * amplitude * np.sin(2 * np.pi * frequency * t)
    vd1 = 2 * amplitude * np.sin(2 * np.pi * frequency * t - lag)
    columns = {"time": t, "vd0": vd0, "vd1": vd1, "v(xp0)": 1.8 + vd0 / 2, "v(xn0)": 1.8 - vd0 / 2,
               "tail": np.full_like(t, 1.0), "g1p": 0.6 + vd0 / 4, "g2p": 0.8 + vd0 / 4,
               "g3p": 1.0 + vd0 / 4, "g4p": 1.3 + vd0 / 4, "g5p": 1.6 + vd0 / 4,
               "g5n": 1.6 - vd0 / 4, "ctl": np.full_like(t, 0.3)}
    for bit in range(4):
        columns[f"b{bit}p"] = 1.8 - 0.1 * bit + 0.9 * vd0 / 2
        columns[f"b{bit}n"] = 1.8 - 0.1 * bit - 0.9 * vd0 / 2
    columns.update(gates or {})
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


def test_settled_run_gives_frequency_amplitude_and_stress(tmp_path):
    run = osc.analyse(write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35)))
    assert run["f"] == pytest.approx(4e9, rel=1e-4)
    assert run["amp"] == pytest.approx(0.35, rel=1e-2)
    assert run["peak"] == pytest.approx(2.15, abs=5e-3)
    assert run["pair"] == pytest.approx(1.15, abs=5e-3)
    assert run["oxide"] == pytest.approx(1.6 + 0.175 - 0.3, abs=5e-3)


def test_switch_nodes_give_each_bit_its_lowest_voltage(tmp_path):
    run = osc.analyse(write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35)))
    for bit in range(4):
        assert run["switch"][bit] == pytest.approx(1.8 - 0.1 * bit - 0.9 * 0.35, abs=5e-3)


def test_off_switch_low_counts_only_bits_that_are_off():
    low = {0: {"switch": {0: -0.4, 1: 1.5, 2: 1.2, 3: 1.6}}}
    # code 1 has bit 0 on, so its -0.4 V is an on switch and does not count
    assert osc.off_switch_low([(1, low[0])]) == pytest.approx(1.2)
    assert osc.off_switch_low([(0, low[0])]) == pytest.approx(-0.4)


def test_off_switch_low_takes_the_lowest_run_in_either_order():
    first = {"switch": {0: 1.3, 1: 1.4, 2: 1.5, 3: 1.6}}
    second = {"switch": {0: 1.1, 1: 1.4, 2: 1.5, 3: 1.6}}
    assert osc.off_switch_low([(0, first), (0, second)]) == pytest.approx(1.1)
    assert osc.off_switch_low([(0, second), (0, first)]) == pytest.approx(1.1)


def test_off_switch_low_refuses_all_on_or_unknown_codes():
    run = {"switch": {0: 1.3, 1: 1.4, 2: 1.5, 3: 1.6}}
    with pytest.raises(MeasureError):
        osc.off_switch_low([(15, run)])
    with pytest.raises(MeasureError):
        osc.off_switch_low([(16, run)])
    with pytest.raises(MeasureError):
        osc.off_switch_low([(0, {"switch": {0: float("nan"), 1: 1.4, 2: 1.5, 3: 1.6}})])


def test_oxide_of_a_section_on_vss_counts_its_gate_against_vss(tmp_path):
    t = np.arange(0, 6e-9, 5e-12)
    high = {"g2p": 1.7 + 0.175 * np.sin(2 * np.pi * 4e9 * t), "ctl": np.full_like(t, 1.2)}
    run = osc.analyse(write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35), gates=high))
    assert run["oxide"] == pytest.approx(1.7 + 0.175, abs=5e-3)
    above = {"g4p": 1.7 + 0.175 * np.sin(2 * np.pi * 4e9 * t), "ctl": np.full_like(t, 1.2)}
    run = osc.analyse(write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35), gates=above))
    assert run["oxide"] == pytest.approx(1.0 + 0.175, abs=5e-3)   # g3p against vss, not g4p against vss


def test_missing_gate_column_fails(tmp_path):
    path = write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35))
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("g3p", "gxx")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KeyError):
        osc.analyse(path)


def test_growing_run_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", lambda t: 0.05 + 0.1 * t / 1e-9)
    with pytest.raises(osc.BenchError):
        osc.analyse(path)


def test_dying_run_reads_as_no_oscillation(tmp_path):
    path = write_run(tmp_path / "run.txt", lambda t: 0.4 * np.exp(-t / 2e-9))
    assert osc.analyse(path, dying=True) == {"f": None, "amp": 0.0}
    with pytest.raises(osc.BenchError):
        osc.analyse(path)


def test_135_degree_mode_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", lambda t: np.full_like(t, 0.35), lag=3 * np.pi / 4)
    with pytest.raises(osc.BenchError):
        osc.analyse(path)


# ------------------------------------------------------------------------------
# Nodes inside the core
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt osc_core_cell xp xn vss
m1 xp xn tail vss nfet
.ends osc_core_cell
.subckt osc_core xp0 xn0 vss
xcore0 xp0 xn0 vss osc_core_cell
.ends osc_core
"""

EXTRACTED = """.subckt osc_core xp0 xn0 vss
X0 xp0 xn0 xcore0_tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
C0 xcore0_tail vss 2.1f
.ends
"""


def test_schematic_core_node_is_hierarchical(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    assert osc.core_node(netlist, "tail") == "xvco.xcore.xcore0.tail"


def test_extracted_core_node_is_flat(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert osc.core_node(netlist, "tail") == "xvco.xcore.xcore0_tail"


def test_netlist_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cml_buf a b\n.ends\n")
    with pytest.raises(osc.BenchError):
        osc.core_node(netlist, "tail")


def test_coil_resistance_is_read_from_the_coil():
    assert osc.coil_resistance() == pytest.approx(4.27)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

STRESS_TOP = ("xvco", "xp0 xn0 band0 vdd 0", "vco")


def test_stress_devices_follow_both_levels_to_ngspice_names():
    devices = osc.stress_devices([(CASES / "stress_netlist.spice").read_text()], STRESS_TOP)
    assert devices == [
        ("xvco.xcore.x0", "sky130_fd_pr__nfet_01v8_lvt", "xp0", "xn0", "xvco.xcore.xcore0_tail"),
        ("xvco.xcore.x1", "sky130_fd_pr__nfet_01v8_lvt", "xvco.xcore.xcore0_b0n", "band0", "xvco.xcore.xcore0_b0p"),
        ("xvco.xbandb0_p", "sky130_fd_pr__pfet_01v8", "xvco.bandb0", "band0", "xvco.voff"),
        ("xvco.xbandb0_n", "sky130_fd_pr__nfet_01v8", "xvco.bandb0", "band0", "0"),
    ]
    assert "0" not in osc.stress_nodes(devices)


def test_stress_devices_of_the_schematic_core():
    texts = [(osc.ROOT / "circuits" / name).read_text() for name in ("osc_core.spice", "vco.spice")]
    devices = osc.stress_devices(texts)
    names = {name for name, *_ in devices}
    assert "xvco.xcore.xcore3.xsw_3" in names and "xvco.xbandb2_n" in names
    assert "xvco.xcore.xcore1.xref_b" in names and "xvco.xiref2" in names
    assert len(devices) == 4 * 28 + 8 + 4
    pair = next(device for device in devices if device[0] == "xvco.xcore.xcore0.xpair_p")
    assert pair[2:] == ("xp0", "xn0", "xvco.xcore.xcore0.tail")


def test_stress_devices_refuse_a_garbled_netlist():
    text = (CASES / "stress_netlist.spice").read_text()
    with pytest.raises(osc.BenchError):
        osc.stress_devices([text.replace("+ xcore0_b0p vss", "+ vss")], STRESS_TOP)
    with pytest.raises(osc.BenchError):
        osc.stress_devices([text.replace(".ends vco", "")], STRESS_TOP)
    with pytest.raises(osc.BenchError):
        osc.stress_devices([text], ("xvco", "xp0 xn0 band0 0", "vco"))
    with pytest.raises(osc.BenchError):
        osc.stress_devices([text.replace(".subckt vco", ".subckt vco_old")], STRESS_TOP)


def stressed_switch(drain_peak=1.2, source_peak=1.0):
    t = np.linspace(0, 1e-9, 401)
    wave = np.sin(2 * np.pi * 4e9 * t)
    device = ("x1", "nfet", "d", "g", "s")
    return device, {"d": drain_peak + 0.9 * wave, "g": np.zeros_like(t), "s": source_peak - 0.5 * wave}


def test_stress_is_the_largest_pair_of_a_device():
    device, series = stressed_switch()
    stress = osc.device_stress(series, [device])
    assert stress["v"] == pytest.approx(2.1, abs=1e-3)
    assert stress["pair"] == "vgd"
    assert stress["by_pair"]["vgs"] == pytest.approx(1.5, abs=1e-3)
    assert stress["by_pair"]["vds"] == pytest.approx(1.6, abs=1e-3)


def test_stress_reads_source_and_drain_the_right_way_round():
    device, series = stressed_switch(drain_peak=1.0, source_peak=1.6)
    stress = osc.device_stress(series, [device])
    assert stress["pair"] == "vgs" and stress["v"] == pytest.approx(2.1, abs=1e-3)


def test_stress_counts_ground_as_zero_volts():
    device, series = stressed_switch()
    del series["g"]
    stress = osc.device_stress(series, [("x1", "nfet", "d", "0", "s")])
    assert stress["v"] == pytest.approx(2.1, abs=1e-3)


def test_stress_takes_the_worst_device_in_either_order():
    _, series = stressed_switch()
    series["quiet"] = np.full_like(series["d"], 0.5)
    calm, hard = ("x2", "nfet", "quiet", "g", "quiet"), ("x1", "nfet", "d", "g", "s")
    assert osc.device_stress(series, [calm, hard])["device"] == "x1"
    assert osc.device_stress(series, [hard, calm])["device"] == "x1"


def test_stress_refuses_missing_or_garbled_nodes():
    device, series = stressed_switch()
    with pytest.raises(MeasureError):
        osc.device_stress({"d": series["d"], "g": series["g"]}, [device])
    with pytest.raises(MeasureError):
        osc.device_stress({**series, "s": np.where(series["s"] > 1.2, np.nan, series["s"])}, [device])
    with pytest.raises(MeasureError):
        osc.device_stress({**series, "s": series["s"][:-1]}, [device])
    with pytest.raises(MeasureError):
        osc.device_stress(series, [])


def test_worst_stress_takes_the_worst_run_in_either_order():
    low = {"v": 1.5, "device": "x1", "by_pair": {"vgs": 1.5, "vgd": 1.2, "vds": 0.3}}
    high = {"v": 1.9, "device": "x2", "by_pair": {"vgs": 0.9, "vgd": 1.9, "vds": 1.0}}
    for runs in ([("a", low), ("b", high)], [("b", high), ("a", low)]):
        worst = osc.worst_stress(runs)
        assert (worst["run"], worst["device"], worst["v"]) == ("b", "x2", 1.9)
        assert worst["by_pair"] == {"vgs": 1.5, "vgd": 1.9, "vds": 1.0}


def test_worst_stress_refuses_no_runs_or_garbled_values():
    with pytest.raises(MeasureError):
        osc.worst_stress([])
    with pytest.raises(MeasureError):
        osc.worst_stress([("a", {"v": float("nan"), "by_pair": {"vgs": 1, "vgd": 1, "vds": 1}})])


def test_window_holds_the_flags_and_nothing_beyond():
    assert osc.inside_window(0.35, 1.8) and osc.inside_window(1.35, 1.8)
    assert not osc.inside_window(0.3, 1.8) and not osc.inside_window(1.4, 1.8)
    assert osc.inside_window(1.4, 1.89) and not osc.inside_window(1.4, 1.71)


def test_stress_tables_only_for_runs_inside_the_flags(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    nodes = [f"n{index}" for index in range(40)]
    typical = osc.band_control(1.8, netlist, nodes) + osc.lock_control(1.8, netlist, 8, nodes)
    fast = osc.band_control(1.89, netlist, nodes) + osc.lock_control(1.89, netlist, 8, nodes)
    assert sum(line.startswith("wrdata band_0_0.35_stress") for line in typical) == 3
    assert sum(line.startswith("wrdata band_15_1.35_stress") for line in typical) == 3
    assert sum(line.startswith("wrdata band_0_1.4175_stress") for line in fast) == 3
    assert not any(line.startswith("wrdata band_") and ("_0.3_" in line or "_1.4_" in line) for line in fast)
    assert sum(line.startswith("wrdata amp_15_stress") for line in typical) == 3
    written = [word for line in typical if line.startswith("wrdata amp_15_stress") for word in line.split()[2:]]
    assert sorted(written) == sorted(f"v({node})" for node in nodes)


def write_stress(folder, name, series, t):
    for table, chunk in osc.stress_tables(name, osc.stress_nodes([("x", "m", *series)])):
        columns = {"time": t, **{f"v({node})": series[node] for node in chunk}}
        rows = np.column_stack(list(columns.values()))
        (folder / table).write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_stress_of_a_run_reads_only_the_window(tmp_path):
    t = np.arange(0, 6e-9, 5e-12)
    wave = np.sin(2 * np.pi * 4e9 * t)
    kick = np.where(t < osc.WINDOW[0], 1.0, 0.0)
    series = {"d": 1.2 + 0.9 * wave + kick, "g": np.zeros_like(t), "s": 1.0 - 0.5 * wave}
    write_stress(tmp_path, "run", series, t)
    stress = osc.stress_of(tmp_path / "run.txt", [("x1", "nfet", "d", "g", "s")])
    assert stress["v"] == pytest.approx(2.1, abs=5e-3)


def test_stress_of_a_run_without_its_table_or_column_fails(tmp_path):
    t = np.arange(0, 6e-9, 5e-12)
    series = {"d": np.ones_like(t), "g": np.zeros_like(t), "s": np.ones_like(t)}
    write_stress(tmp_path, "run", series, t)
    with pytest.raises(osc.BenchError):
        osc.stress_of(tmp_path / "run.txt", [("x1", "nfet", "d", "g", "other")])
    (tmp_path / "run_stress0.txt").unlink()
    with pytest.raises(osc.BenchError):
        osc.stress_of(tmp_path / "run.txt", [("x1", "nfet", "d", "g", "s")])


# ------------------------------------------------------------------------------
# Drift and crossing tools
# ------------------------------------------------------------------------------

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
import osc_drift  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "osc"


def test_band_at_vmid_from_the_band_table():
    assert osc_drift.at_vmid(CASES / "bands.csv", 6, 0.9) == pytest.approx(4.00894)
    assert osc_drift.at_vmid(CASES / "bands.csv", 5, 0.9) == pytest.approx(4.06420)


def test_band_missing_at_vmid_fails():
    with pytest.raises(ValueError):
        osc_drift.at_vmid(CASES / "bands.csv", 8, 0.9)
    with pytest.raises(ValueError):
        osc_drift.at_vmid(CASES / "bands.csv", 6, 0.855)


def test_garbled_or_repeated_band_table_fails():
    with pytest.raises(ValueError):
        osc_drift.at_vmid(CASES / "bands_garbled.csv", 6, 0.9)
    with pytest.raises(ValueError):
        osc_drift.at_vmid(CASES / "bands_twice.csv", 6, 0.9)


def test_difference_keeps_its_sign():
    assert osc_drift.difference(4.02, 4.0) == pytest.approx(0.5)
    assert osc_drift.difference(4.0, 4.02) == pytest.approx(100 * (4.0 / 4.02 - 1))


def test_bench_figures_are_read_and_other_lines_skipped():
    found = osc_drift.figures((CASES / "bench_output.txt").read_text())
    assert found == {"band_4g": 6, "f_vmid_ghz": 4.00894, "f_cold_ghz": 3.9981, "f_hot_ghz": 4.0207,
                     "drift_margin_pct": -0.12}


def test_figure_printed_twice_or_garbled_fails():
    with pytest.raises(ValueError):
        osc_drift.figures("drift_pct = 0.4\ndrift_pct = 0.5\n")
    with pytest.raises(ValueError):
        osc_drift.figures("drift_pct = 0.4x\n")


def fake_kit(folder):
    for process in ("ss", "ff", "tt"):
        (folder / "corners" / process).mkdir(parents=True, exist_ok=True)
        (folder / "corners" / f"{process}.spice").write_text("")
        (folder / "corners" / process / "specialized_cells.spice").write_text("")
    (folder / "continuous").mkdir(exist_ok=True)
    (folder / "rescap").mkdir(exist_ok=True)
    for name in ["parameters_fet_ss", "parameters_fet_ff", "parameters_fet_tt"] + \
            [f"parameters_{part}_{level}" for part in ("res", "cap") for level in ("low", "high", "nom")] + \
            [f"models_{part}" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]:
        (folder / "continuous" / f"{name}.spice").write_text("")
    for level in ("low", "high", "typical"):
        (folder / "rescap" / f"res_{level}__cap_{level}.spice").write_text("")
        (folder / "rescap" / f"res_{level}__cap_{level}__lin.spice").write_text("")
    return folder


def test_crossings_put_the_passives_against_the_transistors():
    assert crossings.CROSSINGS["ss_n40C_1v71"] == ("ss", -40, 1.71, "low")
    assert crossings.CROSSINGS["ff_125C_1v71"] == ("ff", 125, 1.71, "high")


def test_header_takes_the_corner_and_its_passives(tmp_path):
    kit = fake_kit(tmp_path)
    text = crossings.header("ss_n40C_1v71", "ss", -40, 1.71, "low", kit=kit)
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "parameters_cap_low.spice" in text and "res_low__cap_low__lin.spice" in text
    assert "high" not in text and "nom" not in text
    assert text.splitlines()[-2:] == [".temp -40", ".param vdd=1.71"]
    text = crossings.header("tt_125C_1v80", "tt", 125, 1.8, "typ", kit=kit)
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_header_fails_on_a_kit_that_lacks_a_file(tmp_path):
    kit = fake_kit(tmp_path)
    (kit / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(FileNotFoundError):
        crossings.header("ff_125C_1v71", "ff", 125, 1.71, "high", kit=kit)
    with pytest.raises(FileNotFoundError):
        crossings.header("nokit", "xx", 27, 1.8, "low", kit=kit)


KIT_CELLS = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cells_cut_only_what_a_cell_uses(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT_CELLS)
    text = ".subckt pfd ref fb vdd vss\nxi ref vss vss vdd vdd fb sky130_fd_sc_hd__inv_1\n.ends\n"
    cut = crossings.kit_cells(text, path)
    assert "sky130_fd_sc_hd__inv_1" in cut and "buf_2" not in cut
    assert crossings.kit_cells(".subckt bias a b\n.ends\n", path) == ""


def test_kit_cell_missing_from_the_kit_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT_CELLS)
    with pytest.raises(FileNotFoundError):
        crossings.kit_cells("xi a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1\n", path)


def test_netlist_takes_a_drawn_cell_from_its_extraction(tmp_path):
    extracted = tmp_path / "osc_core.pex.spice"
    extracted.write_text(EXTRACTED)
    text = crossings.netlist(["osc_core", "bias"], {"osc_core": extracted})
    assert "xcore0_tail" in text and ".subckt bias " in text
    assert "osc_core_cell" not in text


def test_netlist_with_a_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.netlist(["osc_core"], {"osc_core": tmp_path / "osc_core.pex.spice"})
