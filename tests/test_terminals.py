"""Terminal currents of kit devices and the current into a cell at one net."""

import numpy as np
import pytest

from measure import netlist, terminals

# a drawn bias fragment, with one finger turned round as the extractor may leave it
BLOCK = """
.subckt block iref out tail vcc gnd
X0 out iref gnd gnd sg13_hv_nmos w=10u l=2u
X1 gnd iref out gnd sg13_hv_nmos w=10u l=2u
X2 out pg vcc vcc sg13_hv_pmos w=10u l=2u
X3 vcc top gnd rsil w=2u l=100u
Xq1 top iref tail gnd npn13g2 nx=1
C0 out gnd 1f
X4 out gnd cap_cmim w=10u l=10u
.ends block
Xdut iref out tail vcc 0 block
"""


def block():
    return netlist.cell([BLOCK], "block")


def test_each_kind_reads_its_own_parameter_and_sign():
    cell = block()
    devices = {one.path: one for one in cell.devices}
    assert terminals.into(devices["xdut.x0"], 0) == ("i(@n.xdut.x0.nsg13_hv_nmos[ids])", 1)
    assert terminals.into(devices["xdut.x1"], 2) == ("i(@n.xdut.x1.nsg13_hv_nmos[ids])", 1)
    assert terminals.into(devices["xdut.x1"], 0) == ("i(@n.xdut.x1.nsg13_hv_nmos[ids])", -1)
    assert terminals.into(devices["xdut.x2"], 0) == ("i(@n.xdut.x2.nsg13_hv_pmos[ids])", -1)
    assert terminals.into(devices["xdut.x3"], 0) == ("i(@n.xdut.x3.nr1[ibody])", -1)
    assert terminals.into(devices["xdut.xq1"], 2) == ("i(@q.xdut.xq1.qnpn13g2[ie])", 1)


def test_gates_ties_and_capacitors_carry_nothing():
    cell = block()
    devices = {one.path: one for one in cell.devices}
    assert terminals.into(devices["xdut.x0"], 1) is None
    assert terminals.into(devices["xdut.x0"], 3) is None
    assert terminals.into(devices["xdut.x3"], 2) is None
    assert terminals.into(devices["xdut.xq1"], 3) is None
    assert terminals.into(devices["xdut.c0"], 0) is None
    assert terminals.into(devices["xdut.x4"], 1) is None


def test_port_sums_every_device_on_the_net():
    probes = terminals.port(block(), "out")
    assert sorted(probes) == [("i(@n.xdut.x0.nsg13_hv_nmos[ids])", 1), ("i(@n.xdut.x1.nsg13_hv_nmos[ids])", 1),
                              ("i(@n.xdut.x2.nsg13_hv_pmos[ids])", -1)]
    plot = {"i(@n.xdut.x0.nsg13_hv_nmos[ids])": np.array([50e-6]),
            "i(@n.xdut.x1.nsg13_hv_nmos[ids])": np.array([50e-6]),
            "i(@n.xdut.x2.nsg13_hv_pmos[ids])": np.array([12.5e-6])}
    assert terminals.total(plot, probes)[0] == pytest.approx(87.5e-6)


def test_a_finger_off_every_rail_fails():
    cell = netlist.cell([BLOCK.replace("X1 gnd iref out", "X1 tail iref out")], "block")
    with pytest.raises(ValueError, match="no known direction"):
        terminals.port(cell, "out")


def test_a_net_with_no_current_fails():
    with pytest.raises(ValueError, match="no device"):
        terminals.port(block(), "pg")


def test_an_unknown_device_fails():
    cell = netlist.cell([BLOCK.replace("cap_cmim", "sg13_diode")], "block")
    with pytest.raises(ValueError, match="no current is known"):
        terminals.port(cell, "out")


def test_a_missing_vector_fails():
    with pytest.raises(ValueError, match="not in the plot"):
        terminals.total({}, terminals.port(block(), "tail"))
