# ==============================================================================
# test_loop_model.py   known answers for the loop model
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

# loaded under its own name, because the loop bench is also loop.py
_spec = importlib.util.spec_from_file_location("loop_model", Path(__file__).resolve().parent.parent / "model" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

CASES = Path(__file__).resolve().parent / "cases" / "blocks"

ICP, R, C1, KVCO = 170e-6, 16e3, 24e-12, 160e6


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any capacitance or delay."""
    return pytest.approx(expected, rel=rel, abs=0)


def second_order(icp=ICP, r=R, c1=C1, kvco=KVCO, n=32):
    """Crossover, margin and -3 dB bandwidth of the loop without C2 or delay, by hand."""
    a = icp * kvco / (n * c1)
    tau = r * c1
    w_c = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    w_n = math.sqrt(a)
    zeta = a * tau / (2 * w_n)
    w_3db = w_n * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    return w_c / (2 * math.pi), math.degrees(math.atan(w_c * tau)), w_3db / (2 * math.pi)


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def test_loop_without_pole_or_delay_matches_the_hand_answer():
    crossover, margin, bandwidth = second_order()
    result = loop.figures(ICP, R, C1, 1e-21, KVCO, delay=0.0)
    assert result.crossover == pytest.approx(crossover, rel=1e-4)
    assert result.margin == pytest.approx(margin, abs=0.01)
    assert result.bandwidth == pytest.approx(bandwidth, rel=1e-4)


def test_plan_values_give_the_plan_figures():
    result = loop.figures(170e-6, 25e3, 11e-12, 0.55e-12, 110e6)
    assert result.crossover == pytest.approx(2.25e6, rel=0.02)
    assert result.margin == pytest.approx(61.8, abs=0.5)
    assert result.bandwidth == pytest.approx(3.5e6, rel=0.03)


def test_twice_the_gain_moves_the_crossover_near_twice():
    low = loop.figures(170e-6, 16e3, 24e-12, 1e-12, 160e6).crossover
    high = loop.figures(340e-6, 16e3, 24e-12, 1e-12, 160e6).crossover
    assert 1.6 < high / low < 2.1


def test_c2_and_delay_take_margin():
    bare = loop.figures(ICP, R, C1, 1e-21, KVCO, delay=0.0).margin
    assert loop.figures(ICP, R, C1, 1e-12, KVCO, delay=0.0).margin < bare - 3
    assert loop.figures(ICP, R, C1, 1e-21, KVCO, delay=4e-9).margin < bare - 2


def test_loop_gain_has_two_integrators_at_low_frequency():
    gain = loop.open_loop([1e3, 2e3], ICP, R, C1, 1e-12, KVCO, delay=0.0)
    assert abs(gain[0] / gain[1]) == pytest.approx(4.0, rel=1e-3)
    assert math.degrees(np.angle(gain[0])) == pytest.approx(-180, abs=1.0)


def test_impedance_of_the_filter():
    s = 2j * math.pi * 1e3
    assert abs(loop.filter_impedance(s, R, C1, 1e-12)) == pytest.approx(1 / (2 * math.pi * 1e3 * 25e-12), rel=1e-3)
    s = 2j * math.pi * 1e9
    assert abs(loop.filter_impedance(s, R, C1, 1e-12)) == pytest.approx(1 / (2 * math.pi * 1e9 * 1e-12), rel=0.02)


def test_a_table_of_the_filter_gives_the_same_figures():
    f = np.geomspace(1e3, 1e9, 121)
    table = loop.table_impedance(f, loop.filter_impedance(2j * np.pi * f, R, C1, 1e-12))
    fitted = loop.figures(ICP, R, C1, 1e-12, KVCO)
    measured = loop.figures(ICP, R, C1, 1e-12, KVCO, impedance=table)
    assert measured.margin == pytest.approx(fitted.margin, abs=0.05)
    assert measured.bandwidth == pytest.approx(fitted.bandwidth, rel=2e-3)


def test_a_garbled_impedance_table_fails():
    with pytest.raises(loop.LoopError):
        loop.table_impedance([1e3, 1e3, 1e4], [1, 2, 3])


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(loop.LoopError):
        loop.figures(1.0, 16e3, 24e-12, 1e-12, 1e12)


def test_a_negative_or_missing_value_fails():
    with pytest.raises(loop.LoopError):
        loop.figures(-170e-6, R, C1, 1e-12, KVCO)
    with pytest.raises(loop.LoopError):
        loop.figures(ICP, R, C1, float("nan"), KVCO)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_reads_back(tmp_path):
    values = loop.read_params(CASES / "params_good.txt")
    assert values["r_filter"] == 16e3 and values["i_up"] == pytest.approx(171e-6)
    path = tmp_path / "again.txt"
    loop.write_params(path, values, ["written again"])
    assert loop.read_params(path) == close(values)


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_missing_key.txt", "params_twice.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(loop.LoopError):
        loop.read_params(CASES / name)


def test_command_line_reads_the_parameter_file(capsys):
    loop.main(["--params", str(CASES / "params_good.txt")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    result = loop.figures(170.5e-6, 16e3, 24e-12, 0.1e-12 + 0.9e-12, 160e6, 32, 0.5 / 125e6)
    assert float(printed["bw_mhz"]) == pytest.approx(result.bandwidth / 1e6, rel=1e-3)
    assert float(printed["pm_deg"]) == pytest.approx(result.margin, abs=0.01)
