"""Tests of the node estimate of Cs (benches/tspc/estimate.py) on a small extracted-style netlist."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "tspc"
sys.path.insert(0, str(ROOT / "benches" / "tspc"))

import estimate  # noqa: E402

BUFFER = CASES / "buffer.spice"
EPSILON_OX = 3.9 * 8.854e-12


def text():
    return BUFFER.read_text()


def changed(old, new):
    assert old in text()
    return text().replace(old, new)


def test_rail_capacitance_counts_supply_to_ground_pieces():
    # C0 1.5f (VPWR to VGND), C1 2e-15 (VPB to VNB) and C2 3.25e-16 (VPWR to VNB); C3 joins VPB to
    # VPWR and C7 joins A to VGND, so neither counts
    assert estimate.rail_ff(text(), "buffer.spice") == pytest.approx(1.5 + 2.0 + 0.325)


def test_net_capacitance_of_the_output():
    # C4 0.5 fF and C6 1.2 fF leave the net, C5 joins two pieces of it; X2's drain is an nfet_01v8
    # junction (ad 0.3, pd 2.5) and X3's source a pfet_01v8_hvt one (as 0.4, ps 2.8)
    wires = 0.5 + 1.2
    drain = 1e15 * (1.340e-3 * 0.3e-12 + 3.674e-11 * 2.5e-6)
    source = 1e15 * (7.433e-4 * 0.4e-12 + 9.508e-11 * 2.8e-6)
    assert estimate.net_ff(text(), "buffer.spice", "X") == pytest.approx(wires + drain + source)


def test_net_capacitance_counts_gates_on_the_net():
    # A drives X0 (nfet_01v8, w 0.42) and X1 (pfet_01v8_hvt, w 1), and C7 0.8 fF leaves it
    nfet = 1e15 * (EPSILON_OX / 4.148e-9 * 0.42e-6 * 0.15e-6 + 2 * 2.449e-10 * 0.42e-6)
    pfet = 1e15 * (EPSILON_OX / 4.23e-9 * 1e-6 * 0.15e-6 + 2 * 5.932e-11 * 1e-6)
    assert estimate.net_ff(text(), "buffer.spice", "a") == pytest.approx(0.8 + nfet + pfet)


def test_gate_of_one_device():
    device = estimate.Device("Y", "A", "VGND", "nfet_01v8", 0.84, 0.15, 0.2436, 2.26, 0.0882, 1.05)
    cox = 3.9 * 8.854e-12 / 4.148e-9
    overlap = 2.449e-10
    expected_f = cox * 0.84e-6 * 0.15e-6 + 2 * overlap * 0.84e-6
    assert estimate.gate_ff(device) == pytest.approx(expected_f * 1e15)


def test_devices_are_read_with_their_sizes():
    devices = estimate.devices_of(text(), "buffer.spice")
    assert len(devices) == 4
    assert devices[3] == estimate.Device(
        "VPWR__label2xt6", "a_27_47__a_27_47t4", "X__label6xt9", "pfet_01v8_hvt", 3.0, 0.15, 0.5, 3.0, 0.4, 2.8)


def test_capacitor_with_no_value_is_refused():
    netlist = changed("C4 X__label6xt8 VGND 5e-16", "C4 X__label6xt8 VGND")
    with pytest.raises(ValueError, match="line 13: capacitor C4 has no value"):
        estimate.rail_ff(netlist, "buffer.spice")


@pytest.mark.parametrize("value", ["5e-16x", "abc", "1.5fF"])
def test_capacitor_with_a_garbled_value_is_refused(value):
    netlist = changed("C4 X__label6xt8 VGND 5e-16", f"C4 X__label6xt8 VGND {value}")
    with pytest.raises(ValueError, match=f"line 13: '{value}' is not a number"):
        estimate.net_ff(netlist, "buffer.spice", "X")


def test_device_with_no_ad_is_refused():
    netlist = changed("ad=0.3 pd=2.5", "pd=2.5")
    with pytest.raises(ValueError, match="line 5: X2 has no ad"):
        estimate.net_ff(netlist, "buffer.spice", "X")


def test_device_with_a_size_in_other_units_is_refused():
    netlist = changed("w=1.26 l=0.15", "w=1.26u l=0.15u")
    with pytest.raises(ValueError, match=r"line 5: X2 has w=1\.26u, not a plain number"):
        estimate.net_ff(netlist, "buffer.spice", "X")


def test_m_device_is_refused():
    netlist = changed("X2 ", "M2 ")
    with pytest.raises(ValueError, match="line 5: M2 is an M device"):
        estimate.net_ff(netlist, "buffer.spice", "X")


def test_unknown_device_kind_is_refused():
    netlist = changed("VNB__label8xt2 sky130_fd_pr__nfet_01v8 ", "VNB__label8xt2 sky130_fd_pr__nfet_g5v0d10v5 ")
    with pytest.raises(ValueError, match="no capacitances for the device kind sky130_fd_pr__nfet_g5v0d10v5"):
        estimate.net_ff(netlist, "buffer.spice", "X")


def test_piece_names_reduce_to_their_net():
    assert estimate.base("VPWR__label2xt5") == "VPWR"
    assert estimate.base("X__label6xt8") == "X"
    assert estimate.base("a_27_47__a_27_47t1") == "A_27_47"
    assert estimate.base("VNB") == "VNB"
