"""Package bench: ground renaming, wiring capacitance, the sweep's largest inductance and the top level."""

import numpy as np
import pytest

from benches import package

NETLIST = """* The cells of bench trial
* core, extracted by Magic
.subckt core rf vcc gnd
X0 rf gnd gnd rppd l=2u w=2u b=0
Cw0 gnd rf 10f
Cw1 rf net_1 2e-15
.ends
* diamble, extracted by Magic
.subckt diamble rf vcc gnd
X0 rf gnd gnd rppd l=2u w=2u b=0
Cw0 gnd rf 2.5e-14
.ends
Vkeep gnd 0 0
"""


def test_own_ground_renames_gnd_inside_subcircuits_only():
    renamed = package.own_ground(NETLIST)
    print(renamed)
    assert ".subckt core rf vcc gnd_own" in renamed
    assert "X0 rf gnd_own gnd_own rppd l=2u w=2u b=0" in renamed
    assert "Vkeep gnd 0 0" in renamed
    assert "* The cells of bench trial" in renamed


def test_own_ground_refuses_a_netlist_that_uses_its_name():
    with pytest.raises(package.PackageError, match="gnd_own"):
        package.own_ground(NETLIST.replace("net_1", "gnd_own"))


def test_port_capacitance_sums_couplings():
    totals = package.port_capacitance(NETLIST, "core")
    assert totals["rf"] == pytest.approx(12e-15)
    assert totals["gnd"] == pytest.approx(10e-15)
    assert totals["vcc"] == 0.0
    assert package.port_capacitance(NETLIST, "diamble")["rf"] == pytest.approx(25e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(package.PackageError, match="Cw1"):
        package.port_capacitance(NETLIST.replace("2e-15", "2x"), "core")


def test_missing_subcircuit_fails():
    with pytest.raises(package.PackageError, match="no subcircuit bias"):
        package.port_capacitance(NETLIST, "bias")


def test_largest_inductance_is_interpolated_at_the_limit():
    inductance = [0.0, 0.5, 1.0, 1.5]
    # the limit lies two thirds of the way from 0.5 to 1.0 nH
    assert package.largest_passing(inductance, [-20.0, -14.0, -8.0, -6.0]) == pytest.approx(0.5 + 0.5 * 4 / 6)
    assert package.largest_passing(inductance, [-30.0, -25.0, -20.0, -15.0]) == 1.5


def test_a_dip_below_the_limit_does_not_hide_the_first_miss():
    assert package.largest_passing([0.0, 1.0, 2.0], [-12.0, -9.0, -11.0]) == pytest.approx(2.0 / 3.0)


def test_first_point_missing_gives_none():
    assert package.largest_passing([0.0, 1.0], [-9.0, -8.0]) is None


@pytest.mark.parametrize("inductance, s11", [([0.0, 1.0], [-20.0]), ([1.0, 0.5], [-20.0, -15.0]),
                                             ([0.0, 1.0], [-20.0, np.nan]), ([0.0], [-20.0])])
def test_garbled_sweep_fails(inductance, s11):
    with pytest.raises(ValueError):
        package.largest_passing(inductance, s11)


def test_top_level_with_other_ports_fails(tmp_path):
    path = tmp_path / "diamble.sp"
    path.write_text(".subckt diamble rf lo_p lo_n if_p if_n iref vcc gnd\n"
                    "Xcore rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc gnd core\n.ends diamble\n")
    with pytest.raises(package.PackageError, match="has the ports"):
        package.top_level(path)


def test_top_level_blocks_each_get_their_own_supply():
    elements = package.top_level()
    text = package.package(elements, "beside_rf", "bonded", 0.0, 0.5, {"rf": (15e-15, "core")})
    print(text)
    assert "xcore rf tc_p tc_n lb_p lb_n ifc_p ifc_n ib_cb ib_ce vcc_core gnd_core core" in text
    assert "Lbond_pin_gnd_right1 pin_gnd_right1 pin_gnd_right1_bond 0.5n" in text
    assert "Cwire_rf rf gnd_core 1.500000e-14" in text
    assert "Cdecap" not in text


def test_ideal_vcc_and_a_bare_ground_bond():
    elements = package.top_level()
    text = package.package(elements, "top_edge", "ideal", 10.0, 0.0, {})
    assert "Xstraps_vcc" not in text and "Lbond_pin_vcc" not in text
    assert "xif ifc_p ifc_n if_p if_n sink_p sink_n vcc gnd_if_buffer if_buffer" in text
    assert "Rbond_pin_gnd_top pin_gnd_top gnd 0.05" in text and "Lbond_pin_gnd_top" not in text
    assert "Cdecap vcc gnd_core 10p" in text


def test_stimulus_needs_the_macro_bench_lines(monkeypatch, tmp_path):
    assert "write match.raw" in package.stimulus("match")
    deck = tmp_path / "match.sp"
    deck.write_text("Diamble match bench\n.include spice/diamble.sp\nVrf src 0 0\n.end\n")
    monkeypatch.setitem(package.BENCHES, "match", deck)
    with pytest.raises(package.PackageError, match="does not include"):
        package.stimulus("match")


@pytest.mark.parametrize("text, value", [("2.5e-14", 2.5e-14), ("10f", 1e-14), ("3MEG", 3e6), ("1.5pF", 1.5e-12),
                                         (".5n", 0.5e-9), ("-2", -2.0)])
def test_spice_values(text, value):
    assert package.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f10", "1e", "nan"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(ValueError):
        package.spice_value(text)
