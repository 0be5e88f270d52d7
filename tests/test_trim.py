# ==============================================================================
# test_trim.py         tail code that the amplitude trim leaves
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import trim  # noqa: E402
from spicelib import BenchError  # noqa: E402


def fake_runs(monkeypatch, tmp_path, swing, trip):
    """Stand-in decks: the swing at each measured code and the detector's trip."""
    monkeypatch.setattr(blocks, "edges_deck", lambda corner, design, kit: ("", None, None))
    monkeypatch.setattr(blocks, "oscillator_deck", lambda corner, design, runs: "")
    monkeypatch.setattr(blocks, "parallel", lambda jobs: None)
    monkeypatch.setattr(blocks, "analyse_edges", lambda folder, vdd, chain, nets: {"amp_trip": trip})

    def oscillation(path, dying=False):
        code = int(Path(path).stem.split("_")[1])
        return None if swing(code) is None else {"amp": swing(code)}

    monkeypatch.setattr(blocks, "analyse_oscillation", oscillation)
    return type("Corner", (), {"dir": tmp_path, "vdd": 1.8})()


def test_trim_ends_two_codes_above_the_first_rejection(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path, lambda code: 0.02 * code + 0.1, 0.29)
    # 20 mV a code: code 9 gives 0.28 and is the first rejected
    assert trim.tail_code(corner, None, None) == 11


def test_trim_reads_the_interpolated_codes_between_measured_ones(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path, lambda code: 0.02 * code + 0.1, 0.305)
    assert trim.tail_code(corner, None, None) == 12


def test_a_dying_ring_counts_as_no_swing(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path, lambda code: 0.4 if code >= 9 else None, 0.3)
    assert trim.tail_code(corner, None, None) == 10


def test_a_swing_below_the_trip_at_code_15_fails(monkeypatch, tmp_path):
    corner = fake_runs(monkeypatch, tmp_path, lambda code: 0.02 * code, 0.35)
    with pytest.raises(BenchError, match="code 15"):
        trim.tail_code(corner, None, None)
