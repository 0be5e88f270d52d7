# ==============================================================================
# test_core.py         known answers for the core bench's cover margin
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_margin_is_the_low_side_when_that_is_smaller():
    assert core.cover_margin([3.85e9, 4.0e9, 4.3e9]) == pytest.approx(50e6)


def test_margin_is_the_high_side_when_that_is_smaller():
    assert core.cover_margin([4.15e9, 3.7e9, 4.12e9]) == pytest.approx(50e6)


def test_margin_takes_the_extremes_in_either_order():
    frequencies = [3.88e9, 4.12e9, 3.95e9, 4.05e9]
    assert core.cover_margin(frequencies) == core.cover_margin(frequencies[::-1]) == pytest.approx(20e6)


def test_missed_cover_is_negative():
    assert core.cover_margin([3.95e9, 4.2e9]) == pytest.approx(-50e6)
    assert core.cover_margin([3.7e9, 4.06e9]) == pytest.approx(-40e6)


def test_a_ghz_slip_is_not_a_margin():
    assert core.cover_margin([3.7, 4.3]) < -3e9


@pytest.mark.parametrize("frequencies", [[], [4e9], [3.8e9, float("nan")], [3.8e9, -4.2e9]])
def test_bad_input_fails(frequencies):
    with pytest.raises(MeasureError):
        core.cover_margin(frequencies)


@pytest.mark.parametrize("vdd, ends", [(1.71, ("0.3325", "1.2825")), (1.89, ("0.3675", "1.4175"))])
def test_cover_runs_every_band_at_the_flags(tmp_path, vdd, ends):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt osc_core xp0 xn0 vss\nX0 xp0 xn0 xcore0_tail vss nfet w=5 l=0.15\n.ends\n")
    lines = core.osc.band_control(vdd, netlist)
    levels = [line.split("=")[1].strip() for line in lines if line.startswith("alter vctl dc")]
    assert levels == list(ends) * len(core.osc.CODES)
    assert sum(line.startswith("wrdata band_") for line in lines) == 2 * len(core.osc.CODES)
