# ==============================================================================
# test_lock_points.py  known answers for the lock points that the loop holds
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import fit  # noqa: E402
from spicelib import BenchError  # noqa: E402

# ------------------------------------------------------------------------------
# Straight tuning curves through vmid
# ------------------------------------------------------------------------------

VMID   = 0.85
SPAN   = 0.02 / 0.55            # share of the vmid frequency a volt
TUNING = np.array([0.3, 0.5, 0.7, 0.85, 1.05, 1.15, 1.25, 1.4])
FLAGS  = (0.33, 1.28)


def bands(seven=4.0e9, eight=None):
    """Band table falling 1.2 % a code, with bands 7 and 8 set apart where given."""
    table = 4.0e9 * 1.012 ** (7 - np.arange(16.0))
    table[7] = seven
    if eight is not None:
        table[8] = eight
    return table


def curves(table, codes=(7, 8), span=SPAN):
    return {code: (TUNING, table[code] * (1 + span * (TUNING - VMID))) for code in codes}


def loop_blocks():
    pump = {"vctl": np.linspace(0.3, 1.4, 12), "up": np.full(12, 170e-6), "dn": np.full(12, 170e-6)}
    vctl = np.array([0.35, 0.6, 0.85, 1.1, 1.35])
    frequency = np.logspace(3, 10, 71)
    impedance = fit.filter_model(frequency, 16e3, 24e-12, 1e-12)
    filters = {"vctl": vctl, "r": np.full(5, 16e3), "c1": np.full(5, 24e-12), "c2": np.full(5, 1e-12),
               "f": frequency, "z": np.array([impedance] * 5)}
    return pump, filters


@pytest.fixture
def one_reference(monkeypatch):
    monkeypatch.setattr(blocks, "REF_GRID", np.array([125e6]))


# ------------------------------------------------------------------------------
# Lock points held and lost
# ------------------------------------------------------------------------------

def test_lock_point_at_vmid_has_the_curve_gain(one_reference):
    table = bands()
    points, missed = blocks.lock_points(table, curves(table), *loop_blocks(), FLAGS)
    assert missed == []
    assert [(point["band"], point["f_ref"]) for point in points] == [(7, 125e6)]
    assert points[0]["vctl"] == pytest.approx(VMID, abs=1e-9)
    assert points[0]["kvco"] == pytest.approx(4.0e9 * SPAN, rel=1e-6)
    assert 1e6 < points[0]["bw"] < 10e6 and 30 < points[0]["pm"] < 90


def test_lock_point_below_the_low_flag_is_lost(one_reference):
    table = bands(seven=4.015e9)
    expected = VMID + (4.0 / 4.015 - 1) / SPAN      # 0.7473 V
    points, missed = blocks.lock_points(table, curves(table), *loop_blocks(), (0.70, 1.28))
    assert missed == [] and points[0]["vctl"] == pytest.approx(expected, abs=1e-6)
    with pytest.raises(BenchError):
        blocks.lock_points(table, curves(table), *loop_blocks(), (0.76, 1.28))


def test_second_band_beyond_the_high_flag_is_counted_apart(one_reference):
    table = bands(seven=4.02e9, eight=3.975e9)
    assert fit.bands_left(table, 4.0e9) == [7, 8]
    high = VMID + (4.0 / 3.975 - 1) / SPAN            # 1.0230 V on band 8
    points, missed = blocks.lock_points(table, curves(table), *loop_blocks(), (0.33, 1.0))
    assert [point["band"] for point in points] == [7]
    assert [(item["band"], item["f_ref"]) for item in missed] == [(8, 125e6)]
    assert f"{high:.3f} V" in missed[0]["why"]
    points, missed = blocks.lock_points(table, curves(table), *loop_blocks(), (0.33, 1.05))
    assert [point["band"] for point in points] == [7, 8] and missed == []


def test_target_above_a_short_curve_is_counted_apart(one_reference):
    table = bands(seven=4.02e9, eight=3.975e9)
    short = curves(table)
    short[8] = (TUNING, table[8] * (1 + 0.002 * (TUNING - VMID)))
    points, missed = blocks.lock_points(table, short, *loop_blocks(), FLAGS)
    assert [point["band"] for point in points] == [7]
    assert [item["band"] for item in missed] == [8] and "outside the rising curve" in missed[0]["why"]


def test_every_reference_and_band_is_counted(monkeypatch):
    monkeypatch.setattr(blocks, "REF_GRID", np.linspace(121.875e6, 128.125e6, 9))
    table = bands()
    flags = (0.75, 0.95)
    points, missed = blocks.lock_points(table, curves(table, codes=range(16)), *loop_blocks(), flags)
    left = [(f_ref, band) for f_ref in blocks.REF_GRID for band in fit.bands_left(table, 32 * f_ref)]
    held = [(f_ref, band) for f_ref, band in left
            if flags[0] < VMID + (32 * f_ref / table[band] - 1) / SPAN < flags[1]]
    assert [(point["f_ref"], point["band"]) for point in points] == held
    assert len(points) == 5 and len(missed) == 7 and len(left) == 12


def test_swapped_flags_or_a_missing_curve_fail(one_reference):
    table = bands(seven=4.02e9, eight=3.975e9)
    with pytest.raises(BenchError):
        blocks.lock_points(table, curves(table), *loop_blocks(), (FLAGS[1], FLAGS[0]))
    with pytest.raises(BenchError):
        blocks.lock_points(table, curves(table, codes=(7,)), *loop_blocks(), FLAGS)
