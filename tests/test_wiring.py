# Wiring capacitance tests

import pytest

from gtosc import MeasureError, wiring

NETLIST = """* cell, extracted by Magic
.subckt cell vdd vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 2.0e-15
C1 a b 0.5f
C2 b vdd 3e-16
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_coupling_counts_on_both_nets(tmp_path):
    totals = wiring.read(write(tmp_path, NETLIST))
    assert totals["a"] == pytest.approx(2.5e-15)
    assert totals["b"] == pytest.approx(0.8e-15)
    assert totals["vss"] == pytest.approx(2.0e-15)
    assert totals["vdd"] == pytest.approx(0.3e-15)


def test_devices_add_nothing(tmp_path):
    totals = wiring.read(write(tmp_path, NETLIST.replace("C0 a vss 2.0e-15\n", "")))
    assert totals["a"] == pytest.approx(0.5e-15)


def test_capacitor_to_itself_counts_once(tmp_path):
    totals = wiring.read(write(tmp_path, NETLIST.replace("C2 b vdd 3e-16", "C2 b b 3e-16")))
    assert totals["b"] == pytest.approx(0.8e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        wiring.read(tmp_path / "none.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="line 5"):
        wiring.read(write(tmp_path, NETLIST.replace("2.0e-15", "2.0x-15")))


def test_short_capacitor_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="two nets"):
        wiring.read(write(tmp_path, NETLIST.replace("C1 a b 0.5f", "C1 a 0.5f")))


def test_empty_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no subcircuit"):
        wiring.read(write(tmp_path, "* nothing\n"))


def test_neighbours_of_a_net(tmp_path):
    found = wiring.neighbours(write(tmp_path, NETLIST.replace("C2 b vdd 3e-16", "C2 vdd b 3e-16\nC3 b a 0.25f")), "b")
    assert found == {"a": pytest.approx(0.75e-15), "vdd": pytest.approx(0.3e-15)}


def test_neighbours_of_a_missing_net_fail(tmp_path):
    with pytest.raises(MeasureError):
        wiring.neighbours(write(tmp_path, NETLIST), "nothere")
