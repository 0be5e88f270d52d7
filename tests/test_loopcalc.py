# ==============================================================================
# test_loopcalc.py     known answers for the loop calculator
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loopcalc  # noqa: E402


def test_margin_of_a_loop_without_pole_or_delay():
    f = np.logspace(4, 9, 200001)
    gain = loopcalc.open_loop(f, 170e-6, 16e3, 24e-12, 1e-21, 160e6, delay=0.0)
    crossover = f[np.nonzero(np.abs(gain) < 1)[0][0]]
    margin = 180 + math.degrees(np.angle(gain[np.nonzero(np.abs(gain) < 1)[0][0]]))
    assert margin == pytest.approx(math.degrees(math.atan(2 * math.pi * crossover * 16e3 * 24e-12)), abs=0.05)


def test_plan_values_give_the_plan_figures():
    crossover, margin, bandwidth = loopcalc.figures(170e-6, 25e3, 11e-12, 0.55e-12, 110e6)
    assert crossover == pytest.approx(2.25e6, rel=0.02)
    assert margin == pytest.approx(61.8, abs=0.5)
    assert bandwidth == pytest.approx(3.5e6, rel=0.03)


def test_more_gain_moves_the_crossover_up():
    low = loopcalc.figures(170e-6, 16e3, 24e-12, 1e-12, 160e6)[0]
    high = loopcalc.figures(340e-6, 16e3, 24e-12, 1e-12, 160e6)[0]
    assert 1.6 < high / low < 2.1


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(ValueError):
        loopcalc.figures(1.0, 16e3, 24e-12, 1e-12, 1e12)
