# ==============================================================================
# test_resistance.py   known answers for the wiring resistance check
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "resistance"


def to_plate(name):
    network = wiring.read_network(CASES / name)
    return wiring.port_ohm(network, "a")["X0:0"]


# ------------------------------------------------------------------------------
# Reader and solver
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, ohm", [("series.spice", 60.0), ("parallel.spice", 10.0), ("bridge.spice", 2.0)])
def test_port_to_plate(name, ohm):
    assert to_plate(name) == pytest.approx(ohm, rel=1e-9)


def test_reader_divides_by_the_scale():
    network = wiring.read_network(CASES / "series.spice", scale=100)
    assert sum(item.ohm for item in network.resistors) == pytest.approx(0.6)


def test_zero_resistor_ties_its_nodes():
    values = wiring.resistances([("a", "b", 0.0), ("b", "c", 5.0), ("a", "c", 5.0)], {"a"}, ["b", "c"])
    assert values["b"] == 0.0
    assert values["c"] == pytest.approx(2.5)


def test_tied_sources_act_as_one_node():
    values = wiring.resistances([("a", "m", 4.0), ("b", "m", 4.0)], {"a", "b"}, ["m"])
    assert values["m"] == pytest.approx(2.0)


@pytest.mark.parametrize("name", ["garbled.spice", "stray.spice", "absent.spice"])
def test_garbled_unknown_or_missing_input_fails(name):
    with pytest.raises(WiringError):
        wiring.read_network(CASES / name)


def test_continuation_with_nothing_before_it_fails():
    with pytest.raises(WiringError):
        wiring.parse_network("+ a b 1\n")


def test_negative_resistor_fails():
    with pytest.raises(WiringError):
        wiring.parse_network(".subckt x a\nR0 a b -1\n.ends\n")


def test_plate_out_of_reach_fails():
    with pytest.raises(WiringError):
        to_plate("open.spice")


def test_missing_port_fails():
    network = wiring.read_network(CASES / "series.spice")
    with pytest.raises(WiringError):
        wiring.port_ohm(network, "b")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_bias_resistor_on_a_tank_net_is_not_a_tank_terminal():
    text = (CASES / "series.spice").read_text().replace(
        ".ends", "R3 a.n1 a.t9 500\nX1 a.t9 cm vss sky130_fd_pr__res_xhigh_po_0p35 l=15\n.ends")
    values = wiring.port_ohm(wiring.parse_network(text), "a")
    assert values == {"X0:0": pytest.approx(60.0)}


FINGERS = """\
.subckt fingers xp0 xn0 xp1
R0 xp0 xp0.t1 10
R1 xp0 xp0.t2 10
R2 xp0 xp0.t3 3
R3 xp0 xp0.t4 7
X0 xp0.t1 xn0.t1 tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X1 xp0.t2 xn0.t2 tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X2 xp0.t3 xp1.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 xp0.t4 g1p sky130_fd_pr__cap_mim_m3_1 l=7 w=7
R4 xn0 xn0.t1 1
R5 xn0 xn0.t2 1
R6 xp1 xp1.t1 1
.ends
"""


def test_fingers_of_one_transistor_are_one_device_and_links_are_left_out():
    values = wiring.port_ohm(wiring.parse_network(FINGERS), "xp0")
    assert values == {"nfet_01v8_lvt channel, gate xn0, channel xp0 tail": pytest.approx(5.0),
                      "X3:0": pytest.approx(7.0)}


def test_farthest_device_in_either_order():
    assert wiring.farthest({"X1:0": 0.12, "X2:1": 0.31}) == ("X2:1", 0.31)
    assert wiring.farthest({"X2:1": 0.31, "X1:0": 0.12}) == ("X2:1", 0.31)


def test_farthest_of_nothing_fails():
    with pytest.raises(WiringError):
        wiring.farthest({})


def test_spread_in_either_order():
    assert wiring.spread_pct([10.0, 12.0, 11.0]) == pytest.approx(20.0)
    assert wiring.spread_pct([12.0, 11.0, 10.0]) == pytest.approx(20.0)
    assert wiring.spread_pct([17.45, 22.63]) == pytest.approx(29.68, abs=0.01)


@pytest.mark.parametrize("values", [[], [10.0], [10.0, 0.0], [10.0, float("nan")]])
def test_spread_of_bad_links_fails(values):
    with pytest.raises(WiringError):
        wiring.spread_pct(values)


def test_link_adds_both_sides_of_the_mim():
    network = wiring.read_network(CASES / "links.spice")
    assert wiring.link_ohm(network, "xp0", "xp1") == ("X0", pytest.approx(7.0))
    assert wiring.link_ohm(network, "xp3", "xn0") == ("X1", pytest.approx(11.0))
    with pytest.raises(WiringError):
        wiring.link_ohm(network, "xp1", "xp3")


def test_gate_takes_a_third_of_the_channel_from_one_end_and_a_twelfth_from_two():
    network = wiring.read_network(CASES / "gates.spice")
    values = wiring.gate_ohm(network, sheet=48.0)
    assert values[("xn0", "xp0")] == pytest.approx((100 + 1600 / 3, 1, 100 + 1600 / 3, 1))
    assert values[("xn1", "xp1")] == pytest.approx(((50 + 1600 / 12) / 2, 2, 50 + 1600 / 12, 2))


def test_gate_with_less_than_its_channel_fails():
    text = (CASES / "gates.spice").read_text().replace("R1 xn0.n1 xn0.t1 800", "R1 xn0.n1 xn0.t1 100")
    with pytest.raises(WiringError):
        wiring.gate_ohm(wiring.parse_network(text), sheet=48.0)


# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

def kit_tables(value, tc1):
    magic = {name: 1000.0 for name in wiring.KIT}
    kit = {param: value for param, _ in wiring.KIT.values()}
    coefficients = {}
    for _, tc in wiring.KIT.values():
        coefficients[f"tc1{tc}"], coefficients[f"tc2{tc}"] = tc1, 0.0
    return magic, kit, coefficients


def test_corner_factor_is_the_kit_value_at_temperature_over_magic():
    magic, kit, coefficients = kit_tables(1.2, 3.5e-3)
    magic["(allm5)/metal5"] = 29.0
    kit["rm5"] = 0.0336
    factors = wiring.scale_factors(magic, kit, coefficients, 130.0)
    assert factors["(allm5)/metal5"] == pytest.approx(33.6 * 1.35 / 29.0)
    assert factors["mcon"] == pytest.approx(1.2 * 1.35)


def test_factor_is_exact_at_tnom():
    factors = wiring.scale_factors(*kit_tables(1.0, 3.5e-3), wiring.TNOM)
    assert set(factors.values()) == {1.0}


def test_missing_kit_value_fails():
    magic, kit, coefficients = kit_tables(1.0, 0.0)
    del kit["rm5"]
    with pytest.raises(WiringError):
        wiring.scale_factors(magic, kit, coefficients, 27.0)


def tech_text():
    lines = ["tech", " sky130A", "end", "extract", " style ngspice variants (),(hrhc)", "variants (),(orig),(si)"]
    lines += [f" {'resist' if '/' in name else 'contact'} {name} 1000" for name in wiring.KIT]
    lines += ["variants (hrhc)"] + [f" resist {name} 1300" for name in wiring.KIT if "/" in name]
    return "\n".join(lines + ["variants *", "end"]) + "\n"


def test_corner_tech_scales_the_default_table_only():
    factors = {name: 1.0 for name in wiring.KIT}
    factors["(allm5)/metal5"] = 1.5
    text = wiring.corner_tech(tech_text(), factors, zero={"pc,xpc"})
    lines = text.splitlines()
    assert " resist (allm5)/metal5 150000" in lines
    assert " contact pc,xpc 0" in lines
    assert " contact mcon 100000" in lines
    assert " resist (allm5)/metal5 1300" in lines


def test_tech_without_a_default_table_fails():
    with pytest.raises(WiringError):
        wiring.tech_values("extract\n style ngspice\nend\n")


def test_kit_parameters_with_continuation_lines(tmp_path):
    path = tmp_path / "corner.spice"
    path.write_text(".param\n+ rm5=0.03361\n+ rcvia4=0.7377 rl1=14.02\n.param tc1rm5= 3.500e-3\n")
    assert wiring.read_params(path) == {"rm5": 0.03361, "rcvia4": 0.7377, "rl1": 14.02, "tc1rm5": 3.5e-3}


def test_corner_res_from_the_limits_file():
    assert wiring.corner_res("tt_27C_1v80") == "typical"
    assert wiring.corner_res("ss_125C_1v71") == "high"
    assert wiring.corner_res("ff_n40C_1v89") == "low"
    with pytest.raises(WiringError):
        wiring.corner_res("tt_0C_1v80")
