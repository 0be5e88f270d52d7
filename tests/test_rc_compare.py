# ==============================================================================
# test_rc_compare.py   known answers for the wiring comparison's measures
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rc_compare  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Trimmed code
# ------------------------------------------------------------------------------

def test_trim_ends_two_codes_above_the_first_rejected():
    swings = {15: 0.40, 14: 0.37, 13: 0.33, 12: 0.29, 11: 0.26, 10: 0.23}
    assert rc_compare.trimmed_code(swings, 0.28) == 13
    assert rc_compare.trimmed_code(dict(reversed(list(swings.items()))), 0.28) == 13


def test_trim_stops_at_fifteen():
    assert rc_compare.trimmed_code({15: 0.30, 14: 0.27, 13: 0.25}, 0.28) == 15


def test_trim_with_code_fifteen_under_the_trip_fails_the_trim():
    assert rc_compare.trimmed_code({15: 0.25, 14: 0.22}, 0.28) is None


def test_trim_needs_a_rejected_code_and_finite_swings():
    with pytest.raises(MeasureError):
        rc_compare.trimmed_code({15: 0.40, 14: 0.37}, 0.28)
    with pytest.raises(MeasureError):
        rc_compare.trimmed_code({15: np.nan, 14: 0.37}, 0.28)
    with pytest.raises(MeasureError):
        rc_compare.trimmed_code({}, 0.28)


# ------------------------------------------------------------------------------
# Run logs and the summary
# ------------------------------------------------------------------------------

LOG = """\
# code 13: 3.9400 GHz, swing 395.4 mV, steps 44.91 45.07 45.12 44.90 deg
frequency_13_ghz = 3.94
swing_13_mv = 395.4
step0_13_deg = 44.91
step1_13_deg = 45.07
step2_13_deg = 45.12
step3_13_deg = 44.9
"""


def test_figures_of_one_code_are_read():
    found = rc_compare.figures(LOG, 13)
    assert found == {"f": 3.94, "amp": 395.4, "steps": [44.91, 45.07, 45.12, 44.9]}


def test_figures_of_a_code_that_was_not_run_fail():
    with pytest.raises(MeasureError):
        rc_compare.figures(LOG, 12)
    with pytest.raises(MeasureError):
        rc_compare.figures(LOG.replace("swing_13_mv = 395.4\n", ""), 13)


def test_summary_gives_each_view_its_own_trim():
    corner = "tt_27C_1v80"
    results = {}
    for code, c, rc in ((15, 440, 300), (14, 415, 280), (13, 390, 260), (12, 365, 240), (11, 340, 220),
                        (10, 315, 200), (9, 290, 180)):
        results["c", corner, code] = {"f": 3.94, "amp": c, "steps": [45.0] * 4}
        results["rc", corner, code] = {"f": 3.90, "amp": rc, "steps": [45.0] * 4}
    text = rc_compare.table(results, [corner], [15, 14, 13, 12, 11, 10, 9])
    assert "c view: the trim ends at code 11" in text
    assert "rc view: the trim ends at code 15" in text
    assert "| 9 | 3.9400 | 290.0 | 3.9000 | 180.0 |" in text


def test_summary_without_code_fifteen_judges_no_trim():
    corner = "tt_27C_1v80"
    results = {(view, corner, 8): {"f": 3.9, "amp": 200.0, "steps": [45.0] * 4} for view in ("c", "rc")}
    text = rc_compare.table(results, [corner], [8])
    assert "c view: the trim is not judged without code 15" in text
    assert "amp_fail" not in text
