"""Tests of the trim array rail measurement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import array_rails  # noqa: E402

# bit 0 with one unit of two fingers, bit 1 with two units of one finger, a dummy
NETLIST = """* trim_array, extracted by Magic
.subckt trim_array VDD vbp vsrc code_b0 code_b1
X0 VDD__a1 vbp__p0 unit_a__s0 VDD sky130_fd_pr__pfet_01v8_lvt ad=11.6 pd=80.58 as=5.8 ps=40.29
+ w=40 l=4
X1 unit_a__s1 vbp VDD__a2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4
X2 vsrc__r0 code_b0__g0 unit_a__s2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X3 VDD__b1 vbp net_b VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4
X4 net_b code_b1 vsrc VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X5 VDD__c1 vbp__p3 net_c VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4
X6 vsrc code_b1__g2 net_c__x VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X7 VDD VDD VDD__d1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4
Rw0 VDD VDD__a1 0.1
.ends trim_array
"""

EXPECTED = {0: 1, 1: 2}


def read(text=NETLIST):
    return array_rails.units(array_rails.subcircuit(text, "trim_array")[1], EXPECTED)


def test_units_by_their_switches():
    bits = read()
    assert bits[0] == [["VDD__a1", "VDD__a2"]]
    assert sorted(bits[1]) == [["VDD__b1"], ["VDD__c1"]]


def test_offsets_known_answer():
    bits = read()
    # bit 0 sees 0.06 mV less than the other units, bit 1 that much more
    volts = {"vdd__a1": 1.79993, "vdd__a2": 1.79995, "vdd__b1": 1.80000, "vdd__c1": 1.80000}
    found = array_rails.offsets(bits, volts)
    assert found[0] == pytest.approx(-0.06, abs=1e-6)
    assert found[1] == pytest.approx(0.06, abs=1e-6)


def test_worst_in_both_orders():
    assert array_rails.worst({0: -0.03, 1: 0.01}) == -0.03
    assert array_rails.worst({0: 0.01, 1: -0.03}) == -0.03
    assert array_rails.worst({0: 0.02, 1: 0.04}) == 0.04


def test_voltages_from_print_lines():
    log = "v(xdut.vdd__a1) = 1.799930000000e+00\nv(xdut.vdd__b1) = 1.8e+00\n"
    assert array_rails.voltages(log) == {"vdd__a1": 1.79993, "vdd__b1": 1.8}


def test_garbled_voltage_fails():
    with pytest.raises(array_rails.Unreadable):
        array_rails.voltages("v(xdut.vdd__a1) = 1.79x\n")


def test_missing_voltage_fails():
    with pytest.raises(array_rails.Unreadable):
        array_rails.offsets(read(), {"vdd__a1": 1.8, "vdd__a2": 1.8, "vdd__b1": 1.8})


def test_missing_switch_fails():
    with pytest.raises(array_rails.Unreadable, match="reaches no switch"):
        read(NETLIST.replace("X4 net_b code_b1 vsrc", "X4 net_x code_b1 vsrc"))


def test_missing_unit_fails():
    with pytest.raises(array_rails.Unreadable, match="units for each bit"):
        read(NETLIST.replace("X5 VDD__c1 vbp__p3 net_c", "X5 VDD__c1 vbp__p3 VDD"))


def test_missing_subcircuit_fails():
    with pytest.raises(array_rails.Unreadable):
        array_rails.subcircuit(NETLIST.replace("trim_array", "other"), "trim_array")
