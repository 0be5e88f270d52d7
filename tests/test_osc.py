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
