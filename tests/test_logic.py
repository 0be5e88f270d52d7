# ==============================================================================
# test_logic.py        result parsing and expected outcomes of the logic bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

TYPICAL = Path(__file__).resolve().parent / "cases" / "logic" / "typical.params"


@pytest.fixture(scope="module")
def typical():
    return logic.read_params(TYPICAL)


def run(text, code=0):
    return logic.Run(code, logic.parse_figures(text), text)


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_unknown_outputs_is_read():
    assert logic.unknown_outputs("reset_checks = 9774\nunknown_outputs = 0\n") == 0
    assert logic.unknown_outputs("unknown_outputs = 12\n") == 12


def test_missing_unknown_outputs_fails():
    with pytest.raises(LogicError):
        logic.unknown_outputs("reset_checks = 9774\n")


def test_garbled_unknown_outputs_fails():
    for text in ("unknown_outputs = x\n", "unknown_outputs = -1\n", "unknown_outputs = 1.5\n",
                 "unknown_outputs =\n", "unknown_outputs = 0\nunknown_outputs = 0\n"):
        with pytest.raises(LogicError):
            logic.unknown_outputs(text)


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def test_figures_and_nan_are_read():
    figures = logic.parse_figures("lock_us = 20.1600\nband = 6\nlost_us = nan\n"
                                  "- Verilator: $finish at 40us; walltime 0.5 s\n")
    assert figures["lock_us"] == 20.16
    assert figures["band"] == 6
    assert math.isnan(figures["lost_us"])
    assert len(figures) == 3


def test_garbled_figure_fails():
    with pytest.raises(LogicError):
        logic.parse_figures("lock_us = 20.1x\n")


def test_missing_figure_fails():
    with pytest.raises(LogicError):
        run("band = 6\n")["lock_us"]


def test_assertion_and_stop_are_told_apart():
    error = run("[2e7] %Error: kotep_pfd.sv:98: Assertion failed in kotep_model.detector: "
                "locked with a phase error of 12.00 ps at the detector\n", 1)
    stop = run("[6e7] %Fatal: kotep_model.sv:400: Assertion failed in kotep_model: never locked in 60 us\n", 1)
    assert error.assertion == "assertion: locked with a phase error of 12.00 ps at the detector"
    assert stop.assertion == "stopped: never locked in 60 us"
    assert logic.clean(error) == [error.assertion]
    assert logic.clean(run("lock_us = 20\n", 1)) == ["model exited with 1"]
    assert logic.clean(run("lock_us = 20\n")) == []


# ------------------------------------------------------------------------------
# Expected outcomes
# ------------------------------------------------------------------------------

def test_band_count_known_answer(typical):
    # band 6 at vmid runs at 3.98757 GHz, so 384 x 3.98757 / 4.0 edges
    assert logic.band_count(typical, 6, 125e6) == pytest.approx(382.807, abs=0.01)


def test_expected_band_at_125_mhz(typical):
    assert logic.expected_bands(typical, 125e6) == {6}


def test_boundary_reference_allows_both_bands(typical):
    reference = logic.boundary_reference(typical, 6)
    assert logic.band_count(typical, 6, reference) == pytest.approx(381.5)
    assert logic.expected_bands(typical, reference) == {5, 6}


def test_trimmed_amp(typical):
    assert logic.trimmed_amp(typical) == 13
    assert logic.trimmed_amp({**typical, "amp_code_15": 0.29}) is None
    assert logic.trimmed_amp({**typical, "amp_trip": 0.0, "amp_code_0": 0.01}) == 1
    assert logic.trimmed_amp({**typical, "amp_trip": 0.0}) == 2


def test_preset_error_in_counts(typical):
    assert logic.preset_error(typical, 0.0, 125e6) == 0
    # 30 mV at about 160 MHz/V on band 8 is 0.12 %, close to half a count of 1/384
    assert 0.38 < logic.preset_error(typical, 0.03, 125e6) < 0.55
    assert logic.preset_error(typical, -0.03, 125e6) == pytest.approx(logic.preset_error(typical, 0.03, 125e6),
                                                                       rel=0.1)


def test_cold_lock_check_catches_a_wrong_band(typical):
    good = ("lock_us = 20.16\nband = 6\namp = 13\nlocked = 1\nphase_error_ps = 0.0\nmode = 45\n"
            "restarts = 0\nlock_lost = 0\ncount_offset_first = -0.002\n")
    assert logic.cold_lock(run(good), typical, 125e6) == []
    reasons = logic.cold_lock(run(good.replace("band = 6", "band = 5")), typical, 125e6)
    assert reasons == ["band 5, expected [6]"]
    reasons = logic.cold_lock(run(good.replace("lock_us = 20.16", "lock_us = 31.0")), typical, 125e6)
    assert reasons == ["lock at 31.0 us, limit 30.0"]


# ------------------------------------------------------------------------------
# Parameter file and bench start
# ------------------------------------------------------------------------------

def test_params_with_a_garbled_line_fail(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text(TYPICAL.read_text() + "c1 24p\n")
    with pytest.raises(LogicError, match="not parsed"):
        logic.read_params(path)


def test_params_without_a_key_fail(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in TYPICAL.read_text().splitlines() if not line.startswith("l_coil")))
    with pytest.raises(LogicError, match="l_coil"):
        logic.read_params(path)


def test_bench_without_the_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "kotep_model")
    with pytest.raises(LogicError, match="missing"):
        logic.main()


# ------------------------------------------------------------------------------
# Parameter sets against the figures they were derived from
# ------------------------------------------------------------------------------

def test_typical_set_spans_the_measured_bands(typical):
    # osc bench at tt: 3.532 GHz at the bottom and 4.443 GHz at the top
    assert logic.frequency(typical, 15, typical["vlo"]) == pytest.approx(3.532e9, rel=0.002)
    assert logic.frequency(typical, 0, typical["vhi"]) == pytest.approx(4.443e9, rel=0.002)
    gain = (logic.frequency(typical, 6, 0.91) - logic.frequency(typical, 6, 0.89)) / 0.02
    assert gain == pytest.approx(160e6, rel=0.03)


def test_slow_set_has_the_slow_band_step():
    slow = logic.read_params(TYPICAL.parent / "slow.params")
    step = logic.frequency(slow, 5, slow["vmid"]) / logic.frequency(slow, 6, slow["vmid"]) - 1
    assert step == pytest.approx(0.018, abs=0.0005)
