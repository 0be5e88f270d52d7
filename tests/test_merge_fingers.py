# ==============================================================================
# test_merge_fingers.py   known answers for the finger merge of the core
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8_lvt"


def devices(text):
    return [merge_fingers.parse_device(line) for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    text = (".subckt cell d g s vss\n"
            f"X0 d g s vss {NFET} ad=0.6 pd=4.3 as=0.75 ps=5.3 w=5 l=0.15\n"
            f"X1 d g s vss {NFET} ad=0.6 pd=4.3 as=0.0 ps=0.0 w=5 l=0.15\n"
            "C0 d vss 1e-15\n.ends\n")
    [device] = devices(merge_fingers.merge(text))
    assert device["params"]["w"] == pytest.approx(10)
    assert device["params"]["nf"] == 2
    assert device["params"]["ad"] == pytest.approx(1.2)
    assert device["params"]["as"] == pytest.approx(0.75)
    assert device["params"]["ps"] == pytest.approx(5.3)


def test_a_finger_the_other_way_round_brings_its_areas_to_the_right_side():
    text = (f"X0 d g s vss {NFET} ad=1 pd=10 as=2 ps=20 w=5 l=0.15\n"
            f"X1 s g d vss {NFET} ad=3 pd=30 as=4 ps=40 w=5 l=0.15\n")
    [device] = devices(merge_fingers.merge(text))
    assert device["nets"] == ("d", "g", "s", "vss")
    assert (device["params"]["ad"], device["params"]["as"]) == pytest.approx((5, 5))
    assert (device["params"]["pd"], device["params"]["ps"]) == pytest.approx((50, 50))
    reverse = (f"X1 s g d vss {NFET} ad=3 pd=30 as=4 ps=40 w=5 l=0.15\n"
               f"X0 d g s vss {NFET} ad=1 pd=10 as=2 ps=20 w=5 l=0.15\n")
    [device] = devices(merge_fingers.merge(reverse))
    assert device["nets"] == ("s", "g", "d", "vss")
    assert (device["params"]["ad"], device["params"]["as"]) == pytest.approx((5, 5))


def test_devices_that_differ_stay_apart():
    text = (f"X0 d g s vss {NFET} w=5 l=0.15\n"
            f"X1 d h s vss {NFET} w=5 l=0.15\n"
            f"X2 d g s vss {NFET} w=5 l=1\n"
            f"X3 d g t vss {NFET} w=5 l=0.15\n"
            f"X4 d g s vss {NFET} w=4 l=0.15\n")
    assert len(devices(merge_fingers.merge(text))) == 5


def test_every_other_line_is_kept():
    text = (".subckt cell a b vss\n"
            "X0 a b sky130_fd_pr__cap_mim_m3_1 l=7.38 w=7.38\n"
            "X1 a vss vss sky130_fd_pr__res_high_po_0p35 l=60.12\n"
            "Cw0 a b 2.5e-15\nCw1 a vss 1.1e-15\n.ends cell\n")
    assert merge_fingers.merge(text) == text


@pytest.mark.parametrize("line", [f"X0 d g s vss {NFET} w=5 l=zero",
                                  f"X0 d g s vss {NFET} w=5",
                                  f"X0 d g s {NFET} w=5 l=0.15",
                                  f"X0 d g s vss {NFET} w=5 l=0.15 stray"])
def test_garbled_transistor_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(line + "\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(tmp_path / "none.spice", tmp_path / "out.spice")


def test_scale_suffix_is_read():
    [device] = devices(f"X0 d g vss vctl sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.8 as=192.84 ps=1.0428k w=3.5 l=1\n")
    assert device["params"]["ps"] == pytest.approx(1042.8)
    assert merge_fingers.number("2.5meg") == pytest.approx(2.5e6)
    assert merge_fingers.number("3m") == pytest.approx(3e-3)


@pytest.mark.parametrize("text", ["1.2x", "k", "", "1..2"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError):
        merge_fingers.number(text)
