"""Blocks picked out of a flat top level, as the macro's extraction gives it."""

from collections import Counter
from pathlib import Path

import pytest

from measure import netlist, roles, terminals

ROOT = Path(__file__).resolve().parent.parent
FILES = ["core", "transconductor", "bleed", "quad", "lo_buffer", "if_buffer", "bias", "diamble"]
SCHEMATIC = [(ROOT / "spice" / f"{name}.sp").read_text() for name in FILES]
FIXTURE = (ROOT / "benches/fixture.sp").read_text()
TEXTS = [*SCHEMATIC, FIXTURE]
PORTS = ["rf", "lo_p", "lo_n", "if_p", "if_n", "iref", "en", "vcc", "gnd"]


def flat_macro(rename=None, extra=()):
    """The schematic top level written as one flat subcircuit, as an extractor writes it: devices
    renumbered, nets of the blocks named with their instance prefix (xcore_xtc_cb_e), wiring added."""
    rename = rename or {}
    devices, _ = netlist.flatten(TEXTS)
    outer = {"rf": "rf", "lo_p": "lo_p", "lo_n": "lo_n", "if_p": "if_p", "if_n": "if_n", "iref": "iref",
             "en": "en", "vcc": "vcc", "0": "gnd"}

    def name(node):
        local = outer[node] if node in outer else node.removeprefix("xdut.").replace(".", "_")
        return rename.get(local, local)

    lines = [f"X{n} {' '.join(name(node) for node in one.nodes)} {one.model}"
             for n, one in enumerate(reversed(devices))]
    lines += ["Cw0 lb_p gnd 5e-15", "Cw1 xcore_xtc_ce_b xif_cp 1e-17", "Rfloat0 net_1_2 0 1e15", "Cw2 net_1_2 vcc 1e-16",
              *extra]
    return "\n".join([f".subckt diamble {' '.join(PORTS)}", *lines, ".ends diamble", ""])


def signature(cell):
    return Counter((one.model, one.nets) for one in cell.devices if one.model not in netlist.PLAIN)


@pytest.mark.parametrize("block", netlist.BLOCKS)
def test_each_block_has_the_same_devices_on_the_same_nets(block):
    hierarchical = netlist.cell(TEXTS, block)
    flat = netlist.cell([flat_macro(), *TEXTS], block)
    assert flat.flat_top and not hierarchical.flat_top
    assert signature(flat) == signature(hierarchical)
    assert flat.ports.keys() == hierarchical.ports.keys()


def test_roles_agree_on_both_views():
    flat = {role: one.nets for role, one in roles.npn_roles([flat_macro(), *TEXTS])}
    hierarchical = {role: one.nets for role, one in roles.npn_roles(TEXTS)}
    assert flat == hierarchical


def test_unnamed_nets_join_the_block_of_their_devices():
    # mirror-image CE cells leave the match free to swap their emitter nets, so the extraction names neither
    texts = [flat_macro(rename={"xcore_xtc_ce_e1": "emitter", "xcore_xtc_ce_e2": "emitter_"}), *TEXTS]
    core = netlist.cell(texts, "core")
    cells = roles.pick(roles.npn_roles(texts), "CE cell")
    assert sorted(one.nets[2] for one in cells) == ["emitter", "emitter_"]
    assert {"emitter", "emitter_"} <= {net for one in core.devices for net in one.nets}


def test_shared_loads_and_dummies_go_to_their_own_block():
    core = netlist.cell([flat_macro(), *TEXTS], "core")
    if_buffer = netlist.cell([flat_macro(), *TEXTS], "if_buffer")
    bias = netlist.cell([flat_macro(extra=["X900 gnd gnd gnd gnd sg13_hv_nmos"]), *TEXTS], "bias")
    assert sum(one.model == "rsil" and set(one.nets[:2]) == {"vcc", "ifc_p"} for one in core.devices) == 1
    assert not any(one.model == "rsil" and "ifc_p" in one.nets for one in if_buffer.devices)
    assert any(one.path == "xdut.x900" for one in bias.devices)


def test_wiring_between_blocks_belongs_to_none():
    texts = [flat_macro(), *TEXTS]
    paths = {one.path for block in netlist.BLOCKS for one in netlist.cell(texts, block).devices}
    assert "xdut.cw1" not in paths
    assert "xdut.cw0" in paths


def test_block_currents_read_on_both_views():
    for texts in (TEXTS, [flat_macro(), *TEXTS]):
        bias = netlist.cell(texts, "bias")
        assert len(terminals.port(bias, "gnd")) == len(terminals.port(netlist.cell(TEXTS, "bias"), "gnd"))
        assert terminals.port(netlist.cell(texts, "lo_buffer"), "gnd", none=True) == []


def test_a_device_on_two_blocks_own_nets_fails():
    texts = [flat_macro(extra=["X901 xcore_xtc_ce_b xif_cp gnd rppd"]), *TEXTS]
    with pytest.raises(ValueError, match="x901"):
        netlist.cell(texts, "core")


def test_a_block_that_the_top_level_lacks_fails():
    with pytest.raises(ValueError, match="no block"):
        netlist.cell([flat_macro(), *TEXTS], "transmitter")
