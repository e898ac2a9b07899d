"""Noise contributors of the core and the bias grouped by their nets."""

import fnmatch
import importlib.util
from pathlib import Path

import pytest

from measure import netlist

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches/noise.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

FILES = ["core", "transconductor", "bleed", "quad", "lo_buffer", "if_buffer", "bias", "diamble"]
TEXTS = [(ROOT / "spice" / f"{name}.sp").read_text() for name in FILES] + [(ROOT / "benches/fixture.sp").read_text()]

# the schematic's blocks by instance name, as the bench grouped them before the core was drawn,
# with the shorted dummies of the bleed and the loads in a group of their own
BY_NAME = {
    "xtc.xqcb": "cb_branch", "xtc.xrs": "cb_branch", "xtc.xqcbr": "cb_branch",
    "xtc.xrcbr": "cb_branch", "xtc.xrcbf": "cb_branch", "xtc.xccb": "cb_branch",
    "xtc.xre[12]": "r_e",
    "xtc.xqce[12]": "ce_branch", "xtc.xrd[12]": "ce_branch", "xtc.xrds": "ce_branch",
    "xtc.xcds[123]": "ce_branch", "xtc.xcc": "ce_branch",
    "xtc.xqcer": "ce_bias", "xtc.xrcer": "ce_bias", "xtc.xrcex": "ce_bias",
    "xtc.xccx": "ce_bias", "xtc.xrcef": "ce_bias", "xtc.xcdec": "ce_bias",
    "xbleed.xru[1234]": "bleed",
    "xquad.xq[1234]": "quad", "xquad.xrl_[pn]": "quad", "xquad.xc*": "quad",
    "xbleed.xrd[lr]": "dummies", "xquad.xrd_[lr]": "dummies",
}

SCHEMATIC = netlist.cell(TEXTS, "core")
BIAS = netlist.cell(TEXTS, "bias")

# the bias's devices by instance name, as the bench grouped them before the bias was drawn
BIAS_BY_NAME = {
    "xmpcb": "bias_frontend", "xmpce": "bias_frontend", "xmpref": "bias_frontend", "xmpd": "bias_frontend",
    "xcp[123]": "bias_frontend",
    "xmref": "bias", "xmtail": "bias", "xmsp": "bias", "xmsn": "bias", "xcn[123]": "bias",
    "xminv[np]": "power_down", "xmoff*": "power_down",
}


def by_name(device):
    local = device.path[len(SCHEMATIC.path) + 1:]
    found = {block for pattern, block in BY_NAME.items() if fnmatch.fnmatchcase(local, pattern)}
    assert len(found) == 1, local
    return found.pop()


def contributor(device):
    # the kit's devices name their noise after an element inside them
    inner = {"npn13g2": "qnpn13g2", "rppd": "nr1", "rsil": "nr1", "cap_cmim": "r1",
             "sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}[device.model]
    return f"{inner[0]}.{device.path}.{inner}"


def flat_core():
    """The same core in the extracted form: one subcircuit, devices renumbered, wiring added."""
    lines = [f"X{n} {' '.join(one.nets)} {one.model}" for n, one in enumerate(reversed(SCHEMATIC.devices))]
    lines += ["Cw0 gnd tc_n 4e-15", "Rfloat0 net_3_1 0 1e15", "Cw1 net_3_1 tc_n 1e-16"]
    return "\n".join([f".subckt core {' '.join(SCHEMATIC.ports)}", *lines, ".ends core", ""])


@pytest.mark.parametrize("device", SCHEMATIC.devices, ids=lambda one: one.path)
def test_schematic_device_keeps_its_block(device):
    assert BENCH._block(contributor(device), [SCHEMATIC]) == by_name(device)


def test_flat_core_gives_the_same_blocks():
    flat = netlist.cell([flat_core(), *TEXTS], "core")
    count = len(SCHEMATIC.devices)
    for n, one in enumerate(reversed(SCHEMATIC.devices)):
        twin = next(other for other in flat.devices if other.path == f"xdut.xcore.x{n}")
        assert twin.nets == one.nets
        assert BENCH._block(contributor(twin), [flat]) == by_name(one), one.path
    print(f"{count} devices grouped alike on both views")
    assert BENCH._block("r.xdut.xcore.rfloat0", [flat]) == "wiring"


def test_outer_blocks_keep_their_names():
    assert BENCH._block("q.xdut.xif.xqp.qnpn13g2", [SCHEMATIC, BIAS]) == "if_buffer"
    assert BENCH._block("rsrc", [SCHEMATIC, BIAS]) == "source"


def test_core_device_in_no_block_fails():
    flat = netlist.cell([flat_core().replace("Cw0", "X99 vcc xtc_ce_b gnd rppd\nCw0"), *TEXTS], "core")
    with pytest.raises(ValueError, match="0 core blocks"):
        BENCH._block("n.xdut.xcore.x99.nr1", [flat])


def test_core_device_in_two_blocks_fails(monkeypatch):
    monkeypatch.setitem(BENCH.CORE_BLOCKS, "decoupling", ({"ib_ce"}, {"gnd"}))
    flat = netlist.cell([flat_core().replace("Cw0", "X99 ib_ce gnd gnd rppd\nCw0"), *TEXTS], "core")
    with pytest.raises(ValueError, match="2 core blocks"):
        BENCH._block("n.xdut.xcore.x99.nr1", [flat])


def test_unknown_contributor_fails():
    with pytest.raises(ValueError, match="no device"):
        BENCH._block("n.xdut.xcore.xtc.xnothing.nr1", [SCHEMATIC])


@pytest.mark.parametrize("device", BIAS.devices, ids=lambda one: one.path)
def test_bias_device_keeps_its_block(device):
    local = device.path[len(BIAS.path) + 1:]
    expected = {block for pattern, block in BIAS_BY_NAME.items() if fnmatch.fnmatchcase(local, pattern)}
    assert len(expected) == 1, local
    assert BENCH._block(contributor(device), [SCHEMATIC, BIAS]) == expected.pop()


def test_flat_bias_gives_the_same_blocks_and_its_dummies_their_own():
    lines = [f"X{n} {' '.join(one.nets)} {one.model}" for n, one in enumerate(BIAS.devices)]
    count = len(lines)
    lines += [f"X{count} gnd gnd gnd gnd sg13_hv_nmos", f"X{count + 1} vcc vcc vcc vcc sg13_hv_pmos"]
    flat = netlist.cell([f".subckt bias {' '.join(BIAS.ports)}\n" + "\n".join(lines) + "\n.ends bias\n", *TEXTS],
                        "bias")
    for n, one in enumerate(BIAS.devices):
        twin = next(other for other in flat.devices if other.path == f"xdut.xbias.x{n}")
        assert BENCH._block(contributor(twin), [flat]) == BENCH._block(contributor(one), [BIAS]), one.path
    for n in (count, count + 1):
        twin = next(other for other in flat.devices if other.path == f"xdut.xbias.x{n}")
        assert BENCH._block(contributor(twin), [flat]) == "dummies"
