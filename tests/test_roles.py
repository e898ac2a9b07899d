"""npn13G2 roles by their nets."""

import pytest

from measure import roles

BLOCKS = """
.subckt transconductor rf tc_p tc_n ib_cb ib_ce gnd
xqcb tc_p cb_b cb_e gnd npn13G2 Nx=2
xrs rf cb_e gnd rppd w=8u l=0.78u
xqcbr ib_cb ib_cb cbr_e gnd npn13G2 Nx=1
xqce2 tc_n ce_b ce_e2 gnd npn13G2 Nx=4
xqce1 tc_n ce_b ce_e1 gnd npn13G2 Nx=4
xqcer ib_ce cer_b cer_e gnd npn13G2 Nx=1
.ends transconductor
.subckt quad tc_p tc_n lb_p lb_n ifc_p ifc_n gnd
xq1 ifc_p lb_p tc_p gnd npn13G2 Nx=2
xq2 ifc_n lb_n tc_p gnd npn13G2 Nx=2
xq3 ifc_n lb_p tc_n gnd npn13G2 Nx=2
xq4 ifc_p lb_n tc_n gnd npn13G2 Nx=2
.ends quad
.subckt core rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd
xtc rf tc_p tc_n ib_cb ib_ce gnd transconductor
xquad tc_p tc_n lb_p lb_n ifc_p ifc_n gnd quad
.ends core
"""

# extracted form: renamed where not alone on its nets, in Magic's order
FLAT = """
.subckt core rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd
X3 ifc_n lb_n tc_p gnd npn13g2 nx=2
Xtc_xqce1 tc_n xtc_ce_b xtc_ce_e1 gnd npn13g2 nx=4
Xquad_xq4 ifc_p lb_n tc_n gnd npn13g2 nx=2
X0 rf xtc_cb_e gnd rppd w=8u l=0.78u
Xtc_xqcer ib_ce xtc_cer_b xtc_cer_e gnd npn13g2 nx=1
Xquad_xq1 ifc_p lb_p tc_p gnd npn13g2 nx=2
X8 tc_n xtc_ce_b xtc_ce_e2 gnd npn13g2 nx=4
Xtc_xqcb tc_p xtc_cb_b xtc_cb_e gnd npn13g2 nx=2
Xquad_xq3 ifc_n lb_p tc_n gnd npn13g2 nx=2
Xtc_xqcbr ib_cb ib_cb xtc_cbr_e gnd npn13g2 nx=1
Cw0 gnd tc_n 4e-15
.ends core
"""

TOP = """
.subckt lo_buffer lo_p lo_n lb_p lb_n tail gnd
xq1 lb_n lo_p tail gnd npn13G2 Nx=1
xq2 lb_p lo_n tail gnd npn13G2 Nx=1
.ends lo_buffer
.subckt if_buffer ifc_p ifc_n if_p if_n gnd
xqp vcc ifc_p if_p gnd npn13G2 Nx=1
xqn vcc ifc_n if_n gnd npn13G2 Nx=1
.ends if_buffer
.subckt diamble rf lo_p lo_n if_p if_n vcc gnd
xcore rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd core
xlo lo_p lo_n lb_p lb_n tail gnd lo_buffer
xif ifc_p ifc_n if_p if_n gnd if_buffer
.ends diamble
xdut rf lo_p lo_n if_p if_n vcc 0 diamble
"""

EXPECTED = [
    ("CB", ("tc_p", "xtc_cb_b", "xtc_cb_e")),
    ("CB replica", ("ib_cb", "ib_cb", "xtc_cbr_e")),
    ("CE cell 1", ("tc_n", "xtc_ce_b", "xtc_ce_e1")),
    ("CE cell 2", ("tc_n", "xtc_ce_b", "xtc_ce_e2")),
    ("CE replica", ("ib_ce", "xtc_cer_b", "xtc_cer_e")),
    ("quad 1", ("ifc_p", "lb_p", "tc_p")),
    ("quad 2", ("ifc_n", "lb_n", "tc_p")),
    ("quad 3", ("ifc_n", "lb_p", "tc_n")),
    ("quad 4", ("ifc_p", "lb_n", "tc_n")),
    ("LO pair p", ("lb_n", "lo_p", "tail")),
    ("LO pair n", ("lb_p", "lo_n", "tail")),
    ("IF follower p", ("vcc", "ifc_p", "if_p")),
    ("IF follower n", ("vcc", "ifc_n", "if_n")),
]


@pytest.mark.parametrize("texts", [[BLOCKS, TOP], [FLAT, BLOCKS, TOP]], ids=["schematic", "flat"])
def test_roles_by_nets(texts):
    found = roles.npn_roles(texts)
    for role, one in found:
        print(f"{role}: {one.path}")
    assert [(role, one.nets[:3]) for role, one in found] == EXPECTED


def test_views_probe_their_own_devices():
    schematic = dict(roles.npn_roles([BLOCKS, TOP]))
    flat = dict(roles.npn_roles([FLAT, BLOCKS, TOP]))
    assert schematic["quad 2"].path == "xdut.xcore.xquad.xq2"
    assert flat["quad 2"].path == "xdut.xcore.x3"
    assert schematic["CE cell 2"].nodes[2] == "xdut.xcore.xtc.ce_e2"
    assert flat["CE cell 2"].nodes[2] == "xdut.xcore.xtc_ce_e2"


def test_pick_a_group():
    found = roles.npn_roles([FLAT, BLOCKS, TOP])
    assert [one.nets[2] for one in roles.pick(found, "CE cell")] == ["xtc_ce_e1", "xtc_ce_e2"]
    assert [one.path for one in roles.pick(found, "CB")] == ["xdut.xcore.xtc_xqcb"]
    assert len(roles.pick(found, "quad")) == 4


@pytest.mark.parametrize("line, message", [
    ("Xodd vcc lb_p xtc_x gnd npn13g2 nx=1", "has no role in the core"),
    ("Xodd ifc_p ib_cb tc_n gnd npn13g2 nx=1", "has no role in the core"),
])
def test_core_npn_without_role_fails(line, message):
    flat = FLAT.replace("Cw0", f"{line}\nCw0")
    with pytest.raises(ValueError, match=message):
        roles.npn_roles([flat, BLOCKS, TOP])


def test_npn_outside_known_cells_fails():
    top = TOP.replace("xdut rf", "xstray vcc rf 0 0 npn13G2 Nx=1\nxdut rf")
    with pytest.raises(ValueError, match="no role for xstray"):
        roles.npn_roles([BLOCKS, top])


def test_missing_core_fails():
    with pytest.raises(ValueError, match="no instance of core"):
        roles.npn_roles([BLOCKS, TOP.replace("xcore ", "* xcore ")])
