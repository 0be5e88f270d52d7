# ==============================================================================
# test_pump.py         known answers for the pump spur measurement
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import pump  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError, Corner  # noqa: E402

FREF  = 125e6
KVCO  = 110e6
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any charge."""
    return pytest.approx(expected, rel=rel, abs=0)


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


def test_doubled_gain_reads_6_db_higher():
    assert pump.spur_dbc(1e-3, 2 * KVCO, FREF) - pump.spur_dbc(1e-3, KVCO, FREF) == pytest.approx(6.02, abs=0.01)


def test_second_harmonic_is_not_the_fundamental():
    t, v = ripple(1e-3, frequency=2 * FREF)
    assert pump.fundamental(t, v, FREF, 0, 10) < 1e-6


def test_half_rate_line_is_read_apart_from_the_fundamental():
    t, v = ripple(1e-3, frequency=FREF / 2, cycles=12, drift=2e5)
    assert pump.fundamental(t, v, FREF / 2, 0, 5) == pytest.approx(1e-3, rel=1e-3)
    assert pump.fundamental(t, v, FREF, 0, 10, 2) < 1e-6
    # period means alternate under the half-rate line, so one-period blocks tilt the drift
    assert pump.fundamental(t, v, FREF, 0, 10) > 1e-5


def test_drift_is_removed():
    t, v = ripple(1e-3, drift=2e5)
    assert pump.fundamental(t, v, FREF, 0, 10) == pytest.approx(1e-3, rel=0.01)


def test_unequal_time_steps():
    t = np.sort(np.concatenate([np.linspace(0, 12 / FREF, 3001), np.linspace(1e-9, 2e-9, 77)]))
    t = np.unique(t)
    v = 0.5e-3 * np.sin(2 * np.pi * FREF * t)
    assert pump.fundamental(t, v, FREF, 1 / FREF, 10) == pytest.approx(0.5e-3, rel=0.005)


# ------------------------------------------------------------------------------
# Drift and the settled offset
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [3e4, -3e4])
def test_drift_of_a_ramp_under_ripple(rate):
    t, v = ripple(2e-3, drift=rate)
    assert pump.drift(t, v, FREF, 1 / FREF, 6) == pytest.approx(rate, rel=1e-3)


def test_drift_in_blocks_of_two_ignores_a_half_rate_line():
    t, v = ripple(2e-3, frequency=FREF / 2, drift=3e4)
    assert pump.drift(t, v, FREF, 0, 6, 2) == pytest.approx(3e4, rel=1e-3)


@pytest.mark.parametrize("cycles, block", [(1, 1), (2, 2), (5, 2), (6, 0)])
def test_drift_needs_two_whole_blocks(cycles, block):
    t, v = ripple(1e-3)
    with pytest.raises(MeasureError):
        pump.drift(t, v, FREF, 0, cycles, block)


@pytest.mark.parametrize("order", [1, -1])
def test_secant_finds_the_delay_where_the_filter_holds(order):
    # 170 uA into 38 pF: 4.47e6 V/s of drift for each second of feedback delay
    slope, settled = 4.47e6, -16.6e-12
    points = [(delay, slope * (delay - settled)) for delay in (-20e-12, 20e-12)][::order]
    delay, found = pump.next_delay(points)
    assert delay == pytest.approx(settled, abs=1e-15)
    assert found == pytest.approx(slope, rel=1e-9)


def test_secant_uses_the_two_runs_nearest_the_settled_offset():
    points = [(-20e-12, -1.0), (20e-12, 5.0), (-5e-12, 0.5), (-12e-12, -0.2)]
    delay, _ = pump.next_delay(points)
    assert delay == pytest.approx(-10e-12, abs=1e-15)


def test_secant_with_the_sign_swapped_fails():
    with pytest.raises(MeasureError):
        pump.next_delay([(-20e-12, 1.0), (20e-12, -1.0)])


@pytest.mark.parametrize("points", [[(0.0, 1.0)], [(1e-12, 1.0), (1e-12, 2.0)], [(0.0, np.nan), (1e-12, 1.0)]])
def test_secant_of_bad_runs_fails(points):
    with pytest.raises(MeasureError):
        pump.next_delay(points)


@pytest.mark.parametrize("first, second, result", [(10e-6, 10.5e-6, True), (10.5e-6, 10e-6, True),
                                                   (10e-6, 13e-6, False), (13e-6, 10e-6, False),
                                                   (0.5e-6, 1.5e-6, True)])
def test_ripple_settled_in_either_order(first, second, result):
    assert pump.settled(first, second) is result


def test_settled_of_garbled_ripple_fails():
    with pytest.raises(MeasureError):
        pump.settled(np.nan, 1e-6)


# ------------------------------------------------------------------------------
# Analysis of a run
# ------------------------------------------------------------------------------

def write_run(path, amplitude=1e-3, offset=-16e-12, rate=2e4, flag=0.0, cycles=16, points=800, width=100e-12,
              hold=(-3e-9, -1e-9)):
    t = np.linspace(0, cycles / FREF, cycles * points + 1)

    def clock(delay):
        return 0.9 + 0.9 * np.tanh(20 * np.sin(2 * np.pi * FREF * (t - delay)))

    # 170 uA up pulses with 50 ps ramps, so that each carries 170 uA x width
    phase = (t - 2e-9) % (1 / FREF)
    pump = 170e-6 * np.clip(np.minimum(phase, width + 50e-12 - phase) / 50e-12, 0, 1)
    vctl = 0.9 + rate * t + amplitude * np.sin(2 * np.pi * FREF * t + 0.3)
    vint = 0.9 + rate * t + 0.2e-3 * np.sign(np.sin(np.pi * FREF * t))
    columns = [t, clock(2e-9), clock(2e-9 + offset), vctl, vint, np.full_like(t, flag), np.zeros_like(t),
               pump, np.full_like(t, hold[0]), np.full_like(t, hold[1])]
    lines = ["time v(ref) v(fb) v(vctl) v(vint) v(vctl_lo) v(vctl_hi) i(vpumpout) i(vhold) i(vholdint)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_run_gives_ripple_charge_and_offset(tmp_path):
    result = pump.analyse_spur(write_run(tmp_path / "run.txt"), 1.8, 5.5 / FREF, 8)
    assert result["ripple"] == pytest.approx(1e-3, rel=1e-3)
    assert result["offset"] == pytest.approx(-16e-12, abs=0.5e-12)
    assert result["half_rate"] < 1e-6 and result["flags"] == [0, 0]
    assert pump.settled(result["first"], result["second"])


def test_charge_is_the_pump_charge_less_the_leakage(tmp_path):
    result = pump.analyse_spur(write_run(tmp_path / "run.txt", width=100e-12), 1.8, 5.5 / FREF, 8)
    assert result["leak"] == close(4e-9, rel=1e-9)
    assert result["charge"] == close(170e-6 * 100e-12 - 4e-9 / FREF, rel=1e-6)
    doubled = pump.analyse_spur(write_run(tmp_path / "run.txt", width=200e-12, hold=(1e-9, 3e-9)), 1.8, 5.5 / FREF, 8)
    assert doubled["leak"] == close(-4e-9, rel=1e-9)
    assert doubled["charge"] == close(170e-6 * 200e-12 + 4e-9 / FREF, rel=1e-6)


def test_run_with_late_feedback_reads_a_positive_offset(tmp_path):
    result = pump.analyse_spur(write_run(tmp_path / "run.txt", offset=30e-12), 1.8, 5.5 / FREF, 8)
    assert result["offset"] == pytest.approx(30e-12, abs=0.5e-12)


def test_run_with_a_flag_set_reports_it(tmp_path):
    result = pump.analyse_spur(write_run(tmp_path / "run.txt", flag=1.8), 1.8, 5.5 / FREF, 8)
    assert result["flags"] == [1, 0]


def test_run_too_short_for_the_window_fails(tmp_path):
    with pytest.raises((BenchError, MeasureError)):
        pump.analyse_spur(write_run(tmp_path / "run.txt", cycles=10), 1.8, 5.5 / FREF, 8)


@pytest.mark.parametrize("name, error", [("spur_garbled.txt", BenchError), ("spur_no_vint.txt", BenchError),
                                         ("missing.txt", BenchError)])
def test_garbled_or_missing_run_fails(name, error):
    with pytest.raises(error):
        pump.analyse_spur(CASES / "pump" / name, 1.8, 0.0, 8)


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
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e-3, -KVCO, FREF)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def small_design():
    cells = blocks.subckts((CASES / "blocks" / "small_pll.spice").read_text())
    return blocks.Design(cells["pll"], cells["vco"], cells)


def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Corner("tt_27C_1v80", "tt", 1.8, 27.0, "1", tmp_path, header, netlist)


def test_loop_part_keeps_the_loop_and_drops_the_feedback_driver():
    names = {line.split()[0] for line in pump.loop_part(small_design())}
    assert {"xpfd", "xpump", "xfilter", "xlocmp", "xhicmp", "xrefbuf"} <= names
    assert not names & {"xdiv8", "xdiv2b", "xvco", "xtap0", "xbias"}


def test_pump_output_reaches_vctl_through_an_ammeter():
    lines = pump.loop_part(small_design())
    assert [line for line in lines if line.startswith("xpump ")][0].split()[6] == "bench_pump_out"
    assert "vpumpout  bench_pump_out vctl 0" in lines
    assert [line for line in lines if line.startswith("xfilter ")][0].split()[1] == "vctl"


def test_spur_deck_drives_feedback_late_by_the_delay_and_holds_the_filter(tmp_path):
    gain = {"band": 6, "tail": 11, "vlock": 0.91, "kvco": 2e8}
    deck, start = pump.spur_deck(corner(tmp_path), small_design(), tmp_path / "kit.spice", gain, 12e-12, 8, "run")
    ref = re.search(r"(?m)^vref\s+\S+\s+0 pulse\(0 1.8 (\S+) ", deck)
    fb = re.search(r"(?m)^vfb\s+\S+\s+0 pulse\(0 1.8 (\S+) ", deck)
    assert float(fb[1]) - float(ref[1]) == pytest.approx(12e-12, abs=1e-16)
    assert re.search(r"(?m)^vhold\s+hold\s+0 0.91$", deck) and "sholdint holdint  vint" in deck
    assert re.search(r"(?m)^xbench_fb .* fb sky130_fd_sc_hd__clkbuf_2$", deck)
    assert re.search(r"(?m)^vband1\s+band1\s+0 1.8$", deck) and re.search(r"(?m)^vband0\s+band0\s+0 0$", deck)
    assert re.search(r"(?m)^vamp3\s+amp3\s+0 1.8$", deck) and re.search(r"(?m)^vamp2\s+amp2\s+0 0$", deck)
    assert "wrdata run.txt" in deck and start > pump.FIRST_EDGE + pump.HOLD * pump.T_REF


def test_corner_file_carries_supply_and_temperature(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text("* kit\n")
    monkeypatch.setattr(pump, "KIT_CELLS", str(kit))
    text = pump.corner_file(corner(tmp_path), tmp_path).read_text()
    assert ".param supply = 1.8" in text and ".temp 27" in text and str(kit) in text


def test_corner_file_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "KIT_CELLS", str(tmp_path / "nokit" / "cells.spice"))
    with pytest.raises(BenchError):
        pump.corner_file(corner(tmp_path), tmp_path)


@pytest.mark.parametrize("name", pump.UNIT_DECKS)
def test_unit_decks_name_no_path(name):
    text = (BENCHES / f"{name}.sp").read_text()
    includes = re.findall(r"(?im)^\s*\.(?:include|lib)\s+(.*)$", text)
    assert includes == ['"corner.inc"']
    assert "/opt" not in text and "../" not in text and not re.search(r"(?im)^\s*\.temp\b", text)
