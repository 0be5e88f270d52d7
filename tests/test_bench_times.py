# ==============================================================================
# test_bench_times.py  wall and CPU minutes of the bench runs
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from bench_times import TimesError, collect, markdown, read_times  # noqa: E402

CASES = ROOT / "tests" / "cases" / "times"


def test_a_log_gives_its_cpu_and_wall_minutes():
    assert read_times(CASES / "good.log") == {"cpu_min": 12.5, "wall_min": 13.1}


@pytest.mark.parametrize("name", ["garbled.log", "no_wall.log", "absent.log"])
def test_a_garbled_short_or_missing_log_fails(name):
    with pytest.raises(TimesError):
        read_times(CASES / name)


def test_samples_add_up_into_their_corner_and_benches_stay_apart(tmp_path):
    for point in ("tt_27C_1v80_sample_1", "tt_27C_1v80_sample_2"):
        (tmp_path / "spine" / point).mkdir(parents=True)
        shutil.copy(CASES / "good.log", tmp_path / "spine" / point / "command.log")
    (tmp_path / "loop" / "ss_125C_1v71").mkdir(parents=True)
    shutil.copy(CASES / "good.log", tmp_path / "loop" / "ss_125C_1v71" / "command.log")
    table = collect([tmp_path])
    assert table[("spine", "tt_27C_1v80")] == pytest.approx((25.0, 26.2))
    assert table[("loop", "ss_125C_1v71")] == pytest.approx((12.5, 13.1))
    text = markdown(table)
    assert "| spine | - | 25.0 / 26.2 | 25.0 |" in text
    assert "| all benches |  |  | 37.5 |" in text


def test_no_runs_fail(tmp_path):
    with pytest.raises(TimesError):
        collect([tmp_path])


def test_a_faults_rerun_is_kept_apart_from_the_bench(tmp_path):
    spec = tmp_path / "kotep" / "spec" / "spine" / "tt_27C_1v80_sample_1"
    fault = tmp_path / "kotep" / "faults" / "spine_buffer_units" / "run" / "spec" / "spine" / "tt_27C_1v80_sample_1"
    for folder in (spec, fault):
        folder.mkdir(parents=True)
        shutil.copy(CASES / "good.log", folder / "command.log")
    table = collect([tmp_path / "kotep" / "spec", tmp_path / "kotep" / "faults" / "spine_buffer_units" / "run" / "spec"])
    assert table[("spine", "tt_27C_1v80")] == pytest.approx((12.5, 13.1))
    assert table[("spine, fault spine_buffer_units", "tt_27C_1v80")] == pytest.approx((12.5, 13.1))
    assert "| all benches |  | 25.0 |" in markdown(table)
