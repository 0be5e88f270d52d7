# ==============================================================================
# test_runcache.py     keys and shared runs of identical decks
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from runcache import CacheError, folder, run_key, shared_run  # noqa: E402

CELLS = """* The cells of bench {bench}
.subckt amp in out vdd vss
x1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
r1 vdd out 10k
.ends
.subckt filt in out vss c1=52p
c1 out vss {{c1}}
r1 in out {r}
.ends
"""

DECK = """* amp bench
.include "{cells}"
.include "levels.spice"
vdd vdd 0 1.8
xamp a b vdd 0 amp
.control
tran 1p 1n
wrdata out.txt v(b)
.endc
.end
"""

LEVELS = ".subckt pair a b vdd vss\nxa a b vdd vss amp\n.ends\n"


def project(path, bench="blocks", r="1k", deck=DECK):
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(CELLS.format(bench=bench, r=r))
    (path / "levels.spice").write_text(LEVELS)
    return deck.format(cells=path / "cells.spice")


# ------------------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------------------

def test_copies_that_differ_in_comments_and_folder_share_a_key(tmp_path):
    one = project(tmp_path / "blocks", "blocks")
    two = project(tmp_path / "pump", "pump")
    assert run_key(tmp_path / "blocks", one)[0] == run_key(tmp_path / "pump", two)[0]


def test_a_cell_that_the_deck_does_not_reach_leaves_the_key(tmp_path):
    one = project(tmp_path / "a", r="1k")
    two = project(tmp_path / "b", r="10k")
    assert run_key(tmp_path / "a", one)[0] == run_key(tmp_path / "b", two)[0]


def test_a_reached_cell_changes_the_key(tmp_path):
    one = project(tmp_path / "a")
    two = project(tmp_path / "b")
    (tmp_path / "b" / "cells.spice").write_text(
        (tmp_path / "b" / "cells.spice").read_text().replace("r1 vdd out 10k", "r1 vdd out 1k"))
    assert run_key(tmp_path / "a", one)[0] != run_key(tmp_path / "b", two)[0]


def test_an_instance_parameter_written_with_spaces_still_reaches_its_cell(tmp_path):
    deck = DECK.replace("xamp a b vdd 0 amp", "xf a b 0 filt c1 = 5p")
    one = project(tmp_path / "a", r="1k", deck=deck)
    two = project(tmp_path / "b", r="10k", deck=deck)
    assert run_key(tmp_path / "a", one)[0] != run_key(tmp_path / "b", two)[0]


def test_an_unknown_cell_brings_every_cell_into_the_key(tmp_path):
    deck = DECK.replace("xamp a b vdd 0 amp", "xamp a b vdd 0 amp\nxodd a 0 mystery")
    one = project(tmp_path / "a", r="1k", deck=deck)
    two = project(tmp_path / "b", r="10k", deck=deck)
    assert run_key(tmp_path / "a", one)[0] != run_key(tmp_path / "b", two)[0]


def test_a_changed_control_line_or_seed_changes_the_key(tmp_path):
    one = project(tmp_path / "a")
    assert run_key(tmp_path / "a", one)[0] != run_key(tmp_path / "a", one.replace("1n", "2n"))[0]
    assert run_key(tmp_path / "a", one, "seed=1")[0] != run_key(tmp_path / "a", one, "seed=2")[0]


def test_a_relative_include_is_read_from_the_run_folder_and_listed(tmp_path):
    deck = project(tmp_path / "a")
    key, relative = run_key(tmp_path / "a", deck)
    assert relative == ["levels.spice"]
    (tmp_path / "a" / "levels.spice").write_text(LEVELS + ".param gain=2\n")
    assert run_key(tmp_path / "a", deck)[0] != key


def test_an_unclosed_subcircuit_fails(tmp_path):
    deck = project(tmp_path / "a")
    (tmp_path / "a" / "levels.spice").write_text(".subckt pair a b\nr1 a b 1\n")
    with pytest.raises(CacheError):
        run_key(tmp_path / "a", deck)


def test_no_cache_is_used_unless_make_names_one():
    assert folder({}) is None
    assert folder({"KOTEP_RUN_CACHE": ""}) is None
    assert folder({"KOTEP_RUN_CACHE": "/tmp/x"}) == Path("/tmp/x")


# ------------------------------------------------------------------------------
# Shared runs
# ------------------------------------------------------------------------------

def test_an_identical_deck_runs_once_and_both_folders_get_its_files(tmp_path):
    calls = []

    def simulate(work):
        calls.append(work)
        assert (work / "levels.spice").read_text() == LEVELS
        (work / "out.txt").write_text("1 2\n")
        return "v = 1.5\n", 0

    one = project(tmp_path / "blocks", "blocks")
    two = project(tmp_path / "pump", "pump")
    first = shared_run(tmp_path / "cache", tmp_path / "blocks", "x.sp", one, "set a\n", simulate)
    second = shared_run(tmp_path / "cache", tmp_path / "pump", "y.sp", two, "set a\n", simulate)
    assert len(calls) == 1
    assert first == ("v = 1.5\n", 0, True) and second == ("v = 1.5\n", 0, False)
    assert (tmp_path / "pump" / "out.txt").read_text() == "1 2\n"
    assert not (tmp_path / "pump" / "x.sp").exists()


def test_another_spiceinit_or_a_failed_run_is_not_shared_wrongly(tmp_path):
    outcomes = iter([("error: no such vector\n", 1), ("ok\n", 0)])
    deck = project(tmp_path / "a")
    first = shared_run(tmp_path / "cache", tmp_path / "a", "x.sp", deck, "set a\n", lambda work: next(outcomes))
    second = shared_run(tmp_path / "cache", tmp_path / "a", "x.sp", deck, "set b\n", lambda work: next(outcomes))
    assert first[:2] == ("error: no such vector\n", 1)
    assert second[:2] == ("ok\n", 0)


def test_a_run_that_raises_is_not_recorded(tmp_path):
    deck = project(tmp_path / "a")

    def timeout(work):
        raise RuntimeError("no result after 1 minutes")

    with pytest.raises(RuntimeError):
        shared_run(tmp_path / "cache", tmp_path / "a", "x.sp", deck, "", timeout)
    assert shared_run(tmp_path / "cache", tmp_path / "a", "x.sp", deck, "", lambda work: ("ok\n", 0))[2]


def test_an_inline_comment_leaves_the_key_but_a_control_variable_does_not(tmp_path):
    base = project(tmp_path / "a")
    commented = base.replace("vdd vdd 0 1.8", "vdd vdd 0 1.8 $ supply")
    assert run_key(tmp_path / "a", base)[0] == run_key(tmp_path / "a", commented)[0]
    one = base.replace("tran 1p 1n", "tran 1p 1n\nif $bestcode = 3\nend")
    two = base.replace("tran 1p 1n", "tran 1p 1n\nif $bestcode = 4\nend")
    assert run_key(tmp_path / "a", one)[0] != run_key(tmp_path / "a", two)[0]
