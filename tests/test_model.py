# ==============================================================================
# test_model.py        parameter file, oscillator, pump and assertions of the model
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
MODEL   = ROOT / "build" / "model" / "kotep_model"
TYPICAL = ROOT / "tests" / "cases" / "logic" / "typical.params"


def close(expected, rel=1e-6):
    """pytest.approx without its absolute floor of 1e-12, which would pass any charge."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def model():
    if not MODEL.is_file():
        pytest.fail(f"{MODEL.relative_to(ROOT)} is missing; make model builds it (make test does so first)")
    return MODEL


def run(model, params, *arguments):
    result = subprocess.run([str(model), f"+params={params}", *arguments], capture_output=True, text=True,
                            timeout=60, cwd=ROOT)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return result.returncode, figures, result.stdout + result.stderr


def edited(tmp_path, change):
    """typical.params with change applied to its list of lines."""
    lines = TYPICAL.read_text().splitlines()
    path = tmp_path / "edited.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_typical_set_is_read(model):
    code, figures, text = run(model, TYPICAL, "+case=tune", "+band=6", "+vctl0=0.9")
    assert code == 0, text
    assert "f_osc_hz" in figures


def test_missing_file_fails(model, tmp_path):
    code, figures, text = run(model, tmp_path / "none.params", "+case=lock")
    assert code != 0
    assert "cannot open parameter file" in text
    assert "lock_us" not in figures


def test_garbled_line_fails(model, tmp_path):
    params = edited(tmp_path, lambda lines: [re.sub(r"^c1 .*", "c1           24p", line) for line in lines])
    code, _, text = run(model, params, "+case=lock")
    assert code != 0
    assert "not parsed: c1" in text


def test_line_with_two_values_fails(model, tmp_path):
    params = edited(tmp_path, lambda lines: lines + ["vmid 0.9 0.85"])
    code, _, text = run(model, params, "+case=lock")
    assert code != 0
    assert "not parsed" in text


def test_missing_key_fails(model, tmp_path):
    params = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("r_preset")])
    code, _, text = run(model, params, "+case=lock")
    assert code != 0
    assert "missing key r_preset" in text


def test_repeated_key_fails(model, tmp_path):
    params = edited(tmp_path, lambda lines: lines + ["i_up 171e-6"])
    code, _, text = run(model, params, "+case=lock")
    assert code != 0
    assert "repeats key i_up" in text


def test_extra_key_is_taken(model, tmp_path):
    params = edited(tmp_path, lambda lines: lines + ["kvco 160e6"])
    code, figures, text = run(model, params, "+case=tune", "+band=6", "+vctl0=0.9")
    assert code == 0, text
    assert float(figures["f_osc_hz"]) == pytest.approx(BAND6_45, rel=1e-4)


def test_band_table_that_falls_fails(model, tmp_path):
    params = edited(tmp_path, lambda lines: [re.sub(r"^c_band_7 .*", "c_band_7 200e-15", line) for line in lines])
    code, _, text = run(model, params, "+case=lock")
    assert code != 0
    assert "c_band_7 does not rise" in text


# ------------------------------------------------------------------------------
# Oscillator and divider
# ------------------------------------------------------------------------------

# Band 6 at vmid in typical.params: c_fixed 348.5 fF, c_band_6 242.2 fF and
# c_var 60.0 fF per side, L 1.8 nH, Ccp 400 fF. By hand, 2Ccp(1 - cos 45) is
# 234.31 fF, so 885.01 fF in all and 3.98757 GHz, and 2Ccp(1 - cos 135) is
# 1365.69 fF, so 2016.39 fF and 2.64178 GHz.
BAND6_45  = 3.98757e9
BAND6_135 = 2.64178e9


def test_frequency_of_the_45_degree_mode(model):
    c_total = (348.5 + 242.2 + 60.0 + 2 * 400 * (1 - math.cos(math.pi / 4))) * 1e-15
    assert 1 / (2 * math.pi * math.sqrt(1.8e-9 * c_total)) == pytest.approx(BAND6_45, rel=1e-5)
    code, figures, text = run(model, TYPICAL, "+case=tune", "+band=6", "+vctl0=0.9")
    assert code == 0, text
    assert figures["mode"] == "45"
    assert float(figures["f_osc_hz"]) == pytest.approx(BAND6_45, rel=1e-4)


def test_frequency_of_the_135_degree_mode(model):
    code, figures, text = run(model, TYPICAL, "+case=tune", "+band=6", "+vctl0=0.9", "+mode_start=135")
    assert code == 0, text
    assert figures["mode"] == "135"
    assert float(figures["f_osc_hz"]) == pytest.approx(BAND6_135, rel=1e-4)


def test_more_vctl_is_faster(model):
    low = float(run(model, TYPICAL, "+case=tune", "+band=6", "+vctl0=0.8")[1]["f_osc_hz"])
    high = float(run(model, TYPICAL, "+case=tune", "+band=6", "+vctl0=1.0")[1]["f_osc_hz"])
    # c_var falls 14.07 fF over the 0.2 V (70.3 fF/V), which is 159 MHz/V at band 6
    assert (high - low) / 0.2 == pytest.approx(159e6, rel=0.03)


# ------------------------------------------------------------------------------
# Detector and pump
# ------------------------------------------------------------------------------

# A feedback edge 1 ns late gives an up pulse 1 ns longer than the down pulse,
# so 170 uA x 1 ns = 170 fC into the filter; 1 ns early takes the same out.

def test_late_feedback_pumps_up(model, tmp_path):
    code, figures, text = run(model, TYPICAL, "+case=step", "+band=6", "+vctl0=0.9", "+phase0_s=1e-9",
                              "+cycles=20", f"+out={tmp_path / 'step.csv'}")
    assert code == 0, text
    assert float(figures["charge_first_c"]) == close(170e-15, rel=0.01)


def test_early_feedback_pumps_down(model, tmp_path):
    code, figures, text = run(model, TYPICAL, "+case=step", "+band=6", "+vctl0=0.9", "+phase0_s=-1e-9",
                              "+cycles=20", f"+out={tmp_path / 'step.csv'}")
    assert code == 0, text
    assert float(figures["charge_first_c"]) == close(-170e-15, rel=0.01)


def test_step_offsets_start_at_the_step_and_settle(model, tmp_path):
    out = tmp_path / "step.csv"
    code, _, text = run(model, TYPICAL, "+case=step", "+band=6", "+vctl0=0.928", "+phase0_s=1e-9",
                        "+cycles=200", f"+out={out}")
    assert code == 0, text
    lines = out.read_text().splitlines()
    assert lines[0] == "cycle,feedback_minus_reference_s"
    offsets = [float(line.split(",")[1]) for line in lines[1:]]
    assert len(offsets) == 200
    assert offsets[0] == pytest.approx(1e-9, abs=1e-12)
    assert abs(offsets[-1]) < 5e-12


# ------------------------------------------------------------------------------
# Assertions
# ------------------------------------------------------------------------------

def test_vctl_beyond_the_supply_fires(model):
    code, _, text = run(model, TYPICAL, "+case=run", "+kick_v=2.5", "+kick_us=1", "+stop_us=30")
    assert code != 0
    assert re.search(r"Assertion failed.*vctl 2\.5000 V outside 0 and vdd", text)


def test_false_lock_fires_the_phase_error_assertion(model, tmp_path):
    # Flags out of reach leave only the running count, which takes a loop
    # railed 0.2 % fast for locked; the phase error then gives it away.
    params = edited(tmp_path, lambda lines: [re.sub(r"^vlo .*", "vlo 1e-9", line) for line in lines])
    code, figures, text = run(model, params, "+case=run", "+rail_fast=0.002", "+stop_us=40")
    assert code != 0
    assert re.search(r"Assertion failed.*locked with a phase error of [-\d.]+ ps at the detector", text)
    assert "locks" not in figures
