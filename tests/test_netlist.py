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


# A core in both views: hierarchical, and flat with renamed devices and wiring
HIERARCHICAL = """
.subckt branch in out gnd
Xq out b e gnd npn13G2 Nx=2
Xr e in gnd rppd w=8u l=0.78u
.ends branch
.subckt core rf tc_p vcc gnd
Xtc rf tc_p gnd branch
Xrl vcc tc_p gnd rsil w=3u l=114u
.ends core
.subckt top rf vcc gnd
Xcore rf mid vcc gnd core
.ends top
Xdut rf vcc 0 top
"""

FLAT = """
.subckt core rf tc_p vcc gnd
X7 vcc tc_p gnd rsil w=3u l=114u
Xtc_xq tc_p xtc_b xtc_e gnd npn13g2 nx=2
X17 xtc_e rf gnd rppd w=8u l=0.78u
Cw0 gnd tc_p 2e-15
Rfloat0 net_1_2 0 1e15
.ends core
"""


def test_cell_names_nets_alike_in_both_views():
    hierarchical = netlist.cell([HIERARCHICAL], "core")
    flat = netlist.cell([FLAT, HIERARCHICAL], "core")
    assert sorted(one.nets for one in hierarchical.devices) == sorted(
        one.nets for one in flat.devices if one.model != "c" and not one.path.endswith("rfloat0"))
    assert hierarchical.node("xtc_e") == "xdut.xcore.xtc.e"
    assert flat.node("xtc_e") == "xdut.xcore.xtc_e"
    assert hierarchical.node("tc_p") == flat.node("tc_p") == "xdut.mid"
    assert flat.node("gnd") == "0"


def test_first_definition_is_kept():
    flat = netlist.cell([FLAT, HIERARCHICAL], "core")
    assert [one.path for one in flat.devices][:3] == ["xdut.xcore.x7", "xdut.xcore.xtc_xq", "xdut.xcore.x17"]
    assert ("xdut.xcore.rfloat0", "r", ("xdut.xcore.net_1_2", "0"), ("net_1_2", "gnd")) in [
        (one.path, one.model, one.nodes, one.nets) for one in flat.devices]


def test_gnd_is_node_0_even_as_a_port():
    devices, _ = netlist.flatten([".subckt half a gnd\nR1 a gnd 1k\n.ends half\nXh n q half\n"])
    assert devices[0].nodes == ("n", "0")


def test_net_that_no_device_touches_fails():
    with pytest.raises(ValueError, match="touches the net xtc_c"):
        netlist.cell([HIERARCHICAL], "core").node("xtc_c")


def test_two_instances_fail():
    with pytest.raises(ValueError, match="2 instances of core"):
        netlist.cell([HIERARCHICAL, "Xsecond rf vcc 0 top\n"], "core")


@pytest.mark.parametrize("contributor, device", [
    ("n.xdut.xcore.x17.nr1", "xdut.xcore.x17"),
    ("r.xdut.xcore.x7.nr1", "xdut.xcore.x7"),
    ("q.xdut.xcore.xtc_xq.qnpn13g2", "xdut.xcore.xtc_xq"),
    ("r.xdut.xcore.rfloat0", "xdut.xcore.rfloat0"),
])
def test_owner_of_a_noise_contributor(contributor, device):
    devices, _ = netlist.flatten([FLAT, HIERARCHICAL])
    assert netlist.owner(contributor, devices).path == device


def test_owner_at_top_level():
    devices, _ = netlist.flatten(["Rsrc src rfp 50 dtemp=-10\n"])
    assert netlist.owner("rsrc", devices).path == "rsrc"


def test_contributor_of_no_device_fails():
    devices, _ = netlist.flatten([FLAT, HIERARCHICAL])
    with pytest.raises(ValueError, match="no device"):
        netlist.owner("n.xdut.xcore.x1.nr1", devices)


RULES = {
    "branch": ({"xtc_*"}, {"rf", "tc_p", "gnd"}),
    "load": ({"vcc"}, {"tc_p", "gnd"}),
}


@pytest.mark.parametrize("nets, blocks", [
    (("tc_p", "xtc_b", "xtc_e", "gnd"), ["branch"]),
    (("xtc_e", "rf", "gnd"), ["branch"]),
    (("vcc", "tc_p", "gnd"), ["load"]),
    (("vcc", "xtc_e"), []),
    (("rf", "gnd"), []),
])
def test_blocks_by_nets(nets, blocks):
    assert netlist.blocks_of(nets, RULES) == blocks


def test_device_in_two_blocks_is_reported():
    rules = RULES | {"supply": ({"vcc"}, {"gnd", "tc_p"})}
    assert netlist.blocks_of(("vcc", "tc_p"), rules) == ["load", "supply"]


TOP = """
* top level
.subckt top rf lo if vcc gnd
Xcore rf mid lb if vcc gnd core
Xlo lo lb vcc gnd lo_buffer
+ nx=2
Xwlb lb gnd cparasitic c=10f
Rbias mid vcc 10k
.ends top
.subckt other a gnd
Vbad a gnd 1
.ends other
"""


def test_subcircuit_keeps_parameters_and_order():
    ports, elements = netlist.subcircuit(TOP, "top")
    assert ports == ("rf", "lo", "if", "vcc", "gnd")
    assert [one.name for one in elements] == ["xcore", "xlo", "xwlb", "rbias"]
    assert [one.cell for one in elements] == ["core", "lo_buffer", "cparasitic", None]
    nets = {"gnd": "0", "lb": "lbx"}
    assert [one.line(nets) for one in elements] == [
        "xcore rf mid lbx if vcc 0 core",
        "xlo lo lbx vcc 0 lo_buffer nx=2",
        "xwlb lbx 0 cparasitic c=10f",
        "rbias mid vcc 10k",
    ]


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit diamble"):
        netlist.subcircuit(TOP, "diamble")


@pytest.mark.parametrize("line", [
    "Vdc mid 0 1",
    ".param c=10f",
    "Xwlb lb gnd cparasitic c = 10f",
    "Xwlb lb gnd cparasitic c= 10f",
    "Rbias mid",
    "Xlonely core",
])
def test_unreadable_line_in_the_subcircuit_fails(line):
    with pytest.raises(ValueError, match="cannot read"):
        netlist.subcircuit(TOP.replace("Rbias mid vcc 10k", line), "top")


def test_unreadable_line_elsewhere_is_left_alone():
    assert len(netlist.subcircuit(TOP, "top")[1]) == 4


def test_unclosed_or_nested_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        netlist.subcircuit(TOP.split(".ends top")[0], "top")
    with pytest.raises(ValueError, match="inside top"):
        netlist.subcircuit(TOP.replace("Rbias mid vcc 10k", ".subckt inner a\n.ends inner"), "top")
