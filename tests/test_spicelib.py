# ==============================================================================
# test_spicelib.py     ngspice log checks of the command benches
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from spicelib import (SPICEINIT, BenchError, check_operating_point, errors, machine_slot,  # noqa: E402
                      read_operating_point, write_spiceinit)

CASES = Path(__file__).resolve().parent / "cases" / "spicelib"

CONVERGED = "Note: Starting source stepping\nNote: Source stepping completed\nTotal analysis time (seconds) = 12.3\n"
FELL_BACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def test_operating_point_by_source_stepping_passes():
    check_operating_point("mode_p45", CONVERGED)


def test_operating_point_from_the_fallback_fails():
    with pytest.raises(BenchError, match="mode_p45"):
        check_operating_point("mode_p45", FELL_BACK)


def test_fallback_is_not_an_ngspice_error_line():
    # The fallback finishes without an error, so only the explicit check catches it.
    assert errors(FELL_BACK) == []


# ------------------------------------------------------------------------------
# Operating point from a raw file
# ------------------------------------------------------------------------------

def test_raw_operating_point_gives_node_voltages_only():
    values = read_operating_point(CASES / "op_good.txt")
    assert values == {"vdd": 1.71, "xpll.xvco.xcore.tail": 0.8244, "xpll.xp0": 1.7053}


@pytest.mark.parametrize("name", ["op_short.txt", "op_garbled.txt", "op_two_points.txt", "op_absent.txt"])
def test_raw_operating_point_that_is_cut_garbled_swept_or_missing_fails(name):
    with pytest.raises(BenchError):
        read_operating_point(CASES / name)


# ------------------------------------------------------------------------------
# Machine slots
# ------------------------------------------------------------------------------

def test_slots_are_handed_out_once_each(tmp_path):
    with machine_slot(tmp_path, 2) as first, machine_slot(tmp_path, 2) as second:
        assert {first, second} == {0, 1}
    with machine_slot(tmp_path, 2) as again:
        assert again == 0


def test_a_run_waits_while_every_slot_is_held(tmp_path):
    import threading
    import time

    taken = []
    with machine_slot(tmp_path, 1):
        waiting = threading.Thread(target=lambda: taken.append(machine_slot(tmp_path, 1, poll=0.01).__enter__()))
        waiting.start()
        time.sleep(0.2)
        assert taken == []
    waiting.join(2)
    assert taken == [0]


def test_no_slots_fails(tmp_path):
    with pytest.raises(BenchError):
        with machine_slot(tmp_path, 0):
            pass


def test_spiceinit_is_written_whole_and_left_alone_when_it_matches(tmp_path):
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    before = (tmp_path / ".spiceinit").stat().st_mtime_ns
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == before
    (tmp_path / ".spiceinit").write_text("")
    write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == SPICEINIT
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]

