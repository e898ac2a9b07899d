"""Current density of wires and via stacks, and the branch currents of the core."""

import math

import pytest

from layout import currents
from layout.density import DensityError, check_stack, check_wire, stack_capacity, wire_capacity


def test_undersized_stack_is_refused():
    with pytest.raises(DensityError) as error:
        check_stack("xrds ground", "Metal2", "Metal3", 2, 2, 1.88)
    print(error.value)
    assert "xrds ground" in str(error.value)
    assert "1.88 mA" in str(error.value) and "1.6 mA" in str(error.value)


def test_undersized_wire_is_refused():
    with pytest.raises(DensityError) as error:
        check_wire("xrds stub", "Metal2", 0.9, 1.88)
    print(error.value)
    assert "xrds stub" in str(error.value)
    assert "1.88 mA" in str(error.value) and "1.8 mA" in str(error.value)


def test_adequate_stack_and_wire_pass():
    assert check_stack("xrds ground", "Metal2", "Metal3", 3, 2, 1.88) == pytest.approx(2.4)
    assert check_wire("xrds stub", "Metal2", 1.5, 1.88) == pytest.approx(3.0)


def test_metal1_at_its_boundary():
    assert check_wire("strap", "Metal1", 1.0, 1.0) == pytest.approx(1.0)
    assert check_wire("strap", "Metal1", 0.5, 0.5) == pytest.approx(0.5)
    with pytest.raises(DensityError):
        check_wire("strap", "Metal1", 1.0, 1.01)
    with pytest.raises(DensityError):
        check_wire("strap", "Metal1", 0.5, 0.51)


def test_narrow_lines_take_their_own_rating():
    # lines up to 0.36 um of Metal1 and 0.3 um of Metal2 to Metal5 have a fixed rating
    assert wire_capacity("Metal1", 0.3) == pytest.approx(0.36)
    assert wire_capacity("Metal1", 0.37) == pytest.approx(0.37)
    assert wire_capacity("Metal3", 0.2) == pytest.approx(0.6)
    assert wire_capacity("Metal3", 0.4) == pytest.approx(0.8)
    assert wire_capacity("Metal2", 0.1) == 0.0
    with pytest.raises(DensityError):
        check_wire("pin", "Metal1", 0.3, 0.37)
    assert check_wire("pin", "Metal1", 0.3, 0.0) == pytest.approx(0.36)


def test_densities_of_each_layer():
    assert wire_capacity("Metal2", 1.5) == pytest.approx(3.0)
    assert wire_capacity("Metal5", 1.5) == pytest.approx(3.0)
    assert wire_capacity("TopMetal1", 2.0) == pytest.approx(30.0)
    assert stack_capacity("Activ", "Metal1", 2, 2) == (pytest.approx(1.2), "Cont")
    assert stack_capacity("Metal1", "Metal2", 8, 1) == (pytest.approx(3.2), "Via1")


def test_topvia1_at_its_boundary():
    assert check_stack("plate", "Metal5", "TopMetal1", 1, 1, 1.4) == pytest.approx(1.4)
    with pytest.raises(DensityError) as error:
        check_stack("plate", "Metal5", "TopMetal1", 1, 1, 1.41)
    assert "TopVia1" in str(error.value)


def test_weakest_level_sets_the_stack():
    # the PCell draws vt1 TopVia1 and columns x rows of every other cut
    assert stack_capacity("Metal4", "TopMetal1", 2, 2) == (pytest.approx(1.4), "TopVia1")
    assert stack_capacity("Metal4", "TopMetal1", 2, 2, vt1=(2, 1)) == (pytest.approx(1.6), "Via4")
    assert stack_capacity("Metal2", "Metal4", 3, 3) == (pytest.approx(3.6), "Via2")
    with pytest.raises(DensityError):
        check_stack("plate", "Metal3", "TopMetal1", 3, 3, 2.0)
    assert check_stack("plate", "Metal3", "TopMetal1", 3, 3, 2.0, vt1=(2, 1)) == pytest.approx(2.8)


@pytest.mark.parametrize("call", [
    lambda: check_wire("w", "Metal6", 1.0, 0.1),
    lambda: check_wire("w", "metal2", 1.0, 0.1),
    lambda: check_wire("w", "Metal2", 1.0, -0.1),
    lambda: check_wire("w", "Metal2", 1.0, math.nan),
    lambda: check_wire("w", "Metal2", 1.0, "1.0"),
    lambda: check_wire("w", "Metal2", 0.0, 0.1),
    lambda: check_wire("w", "Metal2", -1.0, 0.1),
    lambda: check_stack("s", "Metal2", "Metal3", 0, 2, 0.1),
    lambda: check_stack("s", "Metal2", "Metal3", 2, 0, 0.1),
    lambda: check_stack("s", "Metal3", "TopMetal1", 2, 2, 0.1, vt1=(0, 1)),
    lambda: check_stack("s", "Metal2", "Metal3", 2.5, 2, 0.1),
    lambda: check_stack("s", "Metal3", "Metal2", 2, 2, 0.1),
    lambda: check_stack("s", "Metal2", "Metal2", 2, 2, 0.1),
    lambda: check_stack("s", "Metal2", "Via2", 2, 2, 0.1),
    lambda: check_stack("s", "Metal2", "Metal3", 2, 2, -1.0),
])
def test_garbled_input_fails(call):
    with pytest.raises(DensityError) as error:
        call()
    print(error.value)


@pytest.mark.parametrize("cell", currents.CELLS)
def test_every_branch_names_its_figure_and_a_current(cell):
    branches, paths = currents.CELLS[cell]
    assert branches, cell
    for name, branch in branches.items():
        print(f"{cell} {name}: {branch.ma} mA from {branch.figure}")
        assert branch.figure.strip(), name
        assert branch.path.strip(), name
        assert isinstance(branch.ma, float) and branch.ma > 0, name
    for name, shares in paths.items():
        assert all(branch in branches and share > 0 for branch, share in shares.items()), (cell, name)
    assert currents.current("signal", cell) == 0.0 and currents.current("base", cell) == 0.0
    assert set(currents.table(cell)) == set(branches) | set(paths)


def test_cell_paths_add_up_their_branches():
    assert currents.current("vcc", "if_buffer") == pytest.approx(2 * currents.current("follower_p", "if_buffer"))
    assert currents.current("half", "lo_buffer") == pytest.approx(currents.current("tail", "lo_buffer") / 2)
    ma = {name: branch.ma for name, branch in currents.BIAS_BRANCHES.items()}
    assert currents.current("gnd", "bias") == pytest.approx(
        ma["reference"] + ma["pmos_ref"] + ma["tail"] + ma["sink_p"] + ma["sink_n"])
    assert currents.current("vcc", "bias") == pytest.approx(ma["pmos_ref"] + ma["cb"] + ma["ce"])
    with pytest.raises(KeyError):
        currents.current("tail", "core")


def test_paths_add_up_their_branches():
    for name, shares in currents.PATHS.items():
        assert all(branch in currents.BRANCHES and share > 0 for branch, share in shares.items()), name
    ma = {name: branch.ma for name, branch in currents.BRANCHES.items()}
    assert currents.current("gnd") == pytest.approx(ma["cb"] + ma["ce"] + ma["cb_replica"] + ma["ce_replica"])
    assert currents.current("vcc") == pytest.approx(2 * ma["load"] + ma["bleed"])
    assert currents.current("re_unit") == pytest.approx(ma["cb"] / 2)
    assert currents.current("bleed_unit") == pytest.approx(ma["bleed"] / 2)
    assert currents.current("signal") == 0.0 and currents.current("base") == 0.0
    assert set(currents.table()) == set(currents.BRANCHES) | set(currents.PATHS)
    with pytest.raises(KeyError):
        currents.current("tc_n")
