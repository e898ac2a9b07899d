"""Netlist flattening."""

import pytest

from measure import netlist

CELLS = """
* two levels
.subckt pair a b tail gnd
Xq1 a in_p tail gnd npn13G2 Nx=2
Xq2 b in_n tail gnd
+ npn13G2 Nx=2
Xr in_p in_n gnd rppd w=2u l=2u
.ends pair
.subckt top out_p out_n gnd
Xp out_p out_n mid gnd pair
Xm mid g gnd gnd sg13_hv_nmos w=1u l=1u
.ends top
"""


def test_finds_every_npn_with_ngspice_names():
    devices = netlist.npn_devices([CELLS, "Xdut op on 0 top\n"])
    assert devices == [
        ("xdut.xp.xq1", "op", "xdut.xp.in_p", "xdut.mid"),
        ("xdut.xp.xq2", "on", "xdut.xp.in_n", "xdut.mid"),
    ]


def test_undefined_subcircuit_fails():
    with pytest.raises(ValueError, match="not defined"):
        netlist.npn_devices([CELLS, "Xdut op on 0 nosuchcell\n"])


def test_wrong_port_count_fails():
    with pytest.raises(ValueError, match="which has 3"):
        netlist.npn_devices([CELLS, "Xdut op on top\n"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.npn_devices([".subckt pair a b\nXq1 a b c 0 npn13G2\n"])
