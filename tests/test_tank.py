# ==============================================================================
# test_tank.py         known answers for the tank bench and its view
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tank  # noqa: E402
import tank_view  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicelib import BenchError, read_table  # noqa: E402
from tank_view import ViewError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "tank"

# ring.sp: 400 Ohm, 1.7 nH, 0.9 pF a port, 0.1 pF links, -7.5 mS with tails on
RING_F0  = 1 / (2 * np.pi * np.sqrt(1.7e-9 * (0.9e-12 + 2 * 0.1e-12 * (1 - np.cos(np.pi / 4)))))
SERIES   = 4.27
COIL     = 1.7e-9


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    shutil.copy(CASES / "ring.sp", folder)
    done = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: tank.mode_admittance(read_table(folder / f"ring_{file}"))
             for name, file in (("off", "0"), ("on", "7.5m"))}
    found["table"] = read_table(folder / "ring_0")
    return found


# ------------------------------------------------------------------------------
# Mode, resonance, share and margin
# ------------------------------------------------------------------------------

def test_ring_resonance_and_parallel_resistance(ring):
    f0, conductance = tank.resonance(*ring["off"])
    assert f0 == pytest.approx(RING_F0, rel=2e-4)
    assert 1 / conductance == pytest.approx(400, rel=2e-3)


def test_phases_of_another_mode_give_another_admittance(ring):
    frequency, admittance = ring["off"]
    reversed_ = [(360 - phase) % 360 for phase in tank.PHASES]
    other = tank.mode_admittance(ring["table"], phases=reversed_)[1]
    k = int(np.argmin(np.abs(frequency - RING_F0)))
    assert abs(other[k] - admittance[k]) > 0.5 * abs(admittance[k])


def test_ring_start_up_margin(ring):
    _, off = tank.resonance(*ring["off"])
    _, on = tank.resonance(*ring["on"])
    assert on == pytest.approx(-5e-3, rel=2e-3)
    assert tank.startup_margin(off, on) == pytest.approx(3.0, rel=2e-3)


def test_share_of_the_coils_loss():
    f0 = 4e9
    coil = tank.coil_conductance(f0, SERIES, COIL)
    assert coil == pytest.approx(SERIES / (SERIES ** 2 + (2 * np.pi * f0 * COIL) ** 2))
    assert tank.loss_share(2 * coil, f0, SERIES, COIL) == pytest.approx(100)
    assert tank.loss_share(1.1 * coil, f0, SERIES, COIL) == pytest.approx(10)
    assert tank.loss_share(coil, f0, SERIES, COIL) == pytest.approx(0, abs=1e-9)


def test_ring_share_against_the_coil(ring):
    f0, conductance = tank.resonance(*ring["off"])
    coil = SERIES / (SERIES ** 2 + (2 * np.pi * f0 * COIL) ** 2)
    assert tank.loss_share(conductance, f0, SERIES, COIL) == pytest.approx(100 * (2.5e-3 / coil - 1), rel=2e-2)


def test_margin_sign_and_bad_input():
    assert tank.startup_margin(2e-3, -4e-3) == pytest.approx(3.0)
    assert tank.startup_margin(2e-3, 1e-3) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        tank.startup_margin(-1e-3, -4e-3)
    with pytest.raises(MeasureError):
        tank.startup_margin(float("nan"), 1e-3)


@pytest.mark.parametrize("values, band", [({0: 5.0, 8: 12.0, 15: 3.0}, 8), ({0: 12.0, 8: 5.0, 15: 3.0}, 0),
                                          ({0: 3.0, 8: 5.0, 15: 12.0}, 15)])
def test_worst_band_in_every_order(values, band):
    assert tank.worst(values) == (band, 12.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        tank.worst({})
    with pytest.raises(MeasureError):
        tank.worst({0: 1.0, 8: float("nan")})


def test_resonance_needs_exactly_one_crossing():
    frequency = np.linspace(3e9, 5e9, 21)
    with pytest.raises(MeasureError):
        tank.resonance(frequency, 1e-3 + 1j * np.ones(21) * 1e-3)
    with pytest.raises(MeasureError):
        tank.resonance(frequency[::-1], 1e-3 + 1j * np.linspace(-1, 1, 21))


def test_resonance_finds_a_linear_crossing():
    frequency = np.linspace(3e9, 5e9, 21)
    f0, conductance = tank.resonance(frequency, np.linspace(1e-3, 3e-3, 21) + 1j * (frequency - 4.05e9) * 1e-12)
    assert f0 == pytest.approx(4.05e9)
    assert conductance == pytest.approx(2.05e-3)


# ------------------------------------------------------------------------------
# Tail match and swing at the trim's code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rc, expected", [([1.70, 1.53, 1.72, 1.69], -10.0), ([1.53, 1.70, 1.87, 1.69], 10.0),
                                          ([1.87, 1.70, 1.53, 1.69], 10.0)])
def test_tail_mismatch_keeps_the_sign_of_the_largest(rc, expected):
    assert tank.tail_mismatch([1.7] * 4, rc) == pytest.approx(expected)


def test_tail_mismatch_against_each_core():
    assert tank.tail_mismatch([1.0, 2.0], [1.05, 2.0]) == pytest.approx(5.0)
    assert tank.tail_mismatch([2.0, 1.0], [2.0, 1.05]) == pytest.approx(5.0)


@pytest.mark.parametrize("c, rc", [([1.7, 1.7], [1.7]), ([], []), ([1.7, 0.0], [1.7, 1.7]),
                                   ([1.7, 1.7], [1.7, float("nan")])])
def test_tail_mismatch_bad_input_fails(c, rc):
    with pytest.raises(MeasureError):
        tank.tail_mismatch(c, rc)


def test_swing_scales_with_resistance_and_current():
    assert tank.scaled_swing(0.300, 400.0, 200.0, 1.5e-3, 1.2e-3) == pytest.approx(0.120)
    assert tank.scaled_swing(0.300, 200.0, 400.0, 1.2e-3, 1.5e-3) == pytest.approx(0.750)
    for bad in ([0.0, 400, 200, 1.5, 1.2], [0.3, 400, -200, 1.5, 1.2], [0.3, 400, 200, float("nan"), 1.2]):
        with pytest.raises(MeasureError):
            tank.scaled_swing(*bad)


def test_trip_by_corner_and_an_unknown_corner():
    assert tank.trip("ss_125C_1v71") == pytest.approx(0.265)
    assert tank.trip("tt_27C_1v80") > tank.trip("ss_125C_1v71")
    with pytest.raises(BenchError):
        tank.trip("ss_n40C_1v71")


def test_swing_deck_sets_band_code_and_enables(tmp_path):
    from spicelib import Corner

    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt osc_core a b\n.ends\n")
    corner = Corner("ss_125C_1v71", "ss", 1.71, 125.0, "1", tmp_path, tmp_path / "header.spice", netlist)
    deck = tank.swing_deck(corner)
    assert deck.startswith("* tank swing at band 8, code 13")
    for name, level in (("amp0", 1.71), ("amp1", 0), ("amp2", 1.71), ("amp3", 1.71), ("en3", 1.71),
                        ("band0", 0), ("band2", 0), ("band3", 1.71)):
        assert f"alter v{name} dc = {level:g}" in deck
    assert "tran 5e-12 6e-09" in deck and "swing_13.txt" in deck


# ------------------------------------------------------------------------------
# Garbled and missing inputs
# ------------------------------------------------------------------------------

def test_garbled_or_missing_table_fails():
    with pytest.raises(BenchError):
        read_table(CASES / "garbled_table.txt")
    with pytest.raises(BenchError):
        read_table(CASES / "absent.txt")


def test_table_without_every_port_fails():
    with pytest.raises(MeasureError):
        tank.mode_admittance(read_table(CASES / "short_table.txt"))


def test_coil_values_and_a_coil_without_them():
    text = (Path(tank.ROOT) / "circuits/vco.spice").read_text()
    assert tank.coil_values(text) == (pytest.approx(4.27), pytest.approx(1.7e-9))
    with pytest.raises(BenchError):
        tank.coil_values(".subckt osc_coil a b\nlhalf_p a b 1n\n.ends\n")


# ------------------------------------------------------------------------------
# Settled view
# ------------------------------------------------------------------------------

def test_distributed_gate_one_and_two_ends():
    assert tank_view.distributed(250.0, 300.0, 1) == pytest.approx(200.0)
    assert tank_view.distributed(250.0, 300.0, 2) == pytest.approx(150.0)
    with pytest.raises(ViewError):
        tank_view.distributed(100.0, 300.0, 1)
    with pytest.raises(ViewError):
        tank_view.distributed(250.0, 300.0, 3)


def test_settle_gates_by_contacted_ends():
    netlist = tank_view.read(CASES / "fingers.spice", scale=100)
    changed = {device.name: (ends, after) for device, ends, _, after in tank_view.settle_gates(netlist, 48.0)}
    channel = 48.0 * 4 / 0.5
    assert changed["X0"][0] == 1 and changed["X0"][1] == [pytest.approx(290 - channel / 6)]
    assert changed["X1"][0] == 2 and changed["X1"][1] == [pytest.approx(290 - channel / 3)] * 2


def test_names_from_the_named_extraction():
    names = tank_view.net_names(tank_view.read(CASES / "fingers.spice", 100), tank_view.read(CASES / "named.spice"))
    assert names["g"] == "gate" and names["d"] == "drain" and names["a"] == "top"
    with pytest.raises(ViewError):
        tank_view.net_names(tank_view.read(CASES / "fingers.spice", 100), tank_view.read(CASES / "unnamed.spice"))


def test_build_merges_tiny_resistors_and_grounds_the_bus():
    resistive = tank_view.read(CASES / "fingers.spice", 100)
    names = tank_view.net_names(resistive, tank_view.read(CASES / "named.spice"))
    capacitive = tank_view.read(CASES / "capacitive.spice")
    with pytest.raises(ViewError):
        tank_view.build(resistive, names, capacitive, {})
    text = tank_view.build(resistive, names, capacitive, {}, grounded={"vss.t0"})
    lines = text.splitlines()
    assert lines[0] == ".subckt osc_core gate drain vss"
    assert not any(line.startswith("R6 ") for line in lines)
    assert "X0 drain gate.t1 source.t0 vss" in text and "X1 drain.t1 gate.t2 source.t1 vss" in text
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(6e-15, rel=1e-9, abs=0)


def test_build_keeps_only_the_named_resistors():
    resistive = tank_view.read(CASES / "fingers.spice", 100)
    names = tank_view.net_names(resistive, tank_view.read(CASES / "named.spice"))
    capacitive = tank_view.read(CASES / "capacitive.spice")
    text = tank_view.build(resistive, names, capacitive, {}, grounded={"vss.t0"}, keep={"R0", "R3"})
    kept = [line.split()[0] for line in text.splitlines() if line.startswith("R")]
    assert kept == ["R0", "R3"]
    assert "X1 drain gate source.t1 vss" in text


@pytest.mark.parametrize("name", ["garbled.spice", "absent.spice"])
def test_garbled_or_missing_netlist_fails(name):
    with pytest.raises(ViewError):
        tank_view.read(CASES / name)


def test_rnodes_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ViewError):
        tank_view.read_rnodes(tmp_path / "absent.res.ext")
    (tmp_path / "bad.res.ext").write_text('rnode "a.n0" 0 x 1 2 0\n')
    with pytest.raises(ViewError):
        tank_view.read_rnodes(tmp_path / "bad.res.ext")


def test_vss_nodes_on_its_own_buses_only():
    import klayout.db as db

    bus, plate = db.DPolygon(db.DBox(0, 0, 40, 6)), db.DPolygon(db.DBox(0, 20, 40, 30))
    at = {"vss.n0": (1, 1), "vss.n1": (30, 5), "xp0.n0": (10, 2), "vss.n2": (5, 25), "xp0.n1": (6, 26),
          "xp0.n2": (7, 27), "vss.n3": (50, 50)}
    rnodes = {node: (0.0, x / tank_view.MAGIC_UNIT, y / tank_view.MAGIC_UNIT) for node, (x, y) in at.items()}
    nets = {node: tank_view.base(node) for node in at}
    assert tank_view.on_bus("vss", nets, rnodes, [bus, plate]) == {"vss.n0", "vss.n1"}
