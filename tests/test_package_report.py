"""Package report: the sweep's figures and the strap table read back from their files."""

import pytest

from tools import package_report


def write_sweep(folder, corner, lines):
    log = folder / "beside_rf" / corner / "spec" / "ground_sweep" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")


def test_sweep_reads_each_point(tmp_path, monkeypatch):
    monkeypatch.setattr(package_report, "SWEEP_RUNS", tmp_path)
    write_sweep(tmp_path, "tt", ["package: 0.000 nH on each gnd bond", "s11_0ph_db = -25.5", "s11_500ph_db = -12",
                                 "s11_1500ph_db = -8", "gnd_bond_max_nh = 1.1"])
    points, largest, _ = package_report.sweep("beside_rf", "tt")
    assert points == {0.0: -25.5, 0.5: -12.0, 1.5: -8.0}
    assert largest == 1.1


def test_sweep_without_its_largest_inductance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(package_report, "SWEEP_RUNS", tmp_path)
    write_sweep(tmp_path, "tt", ["s11_0ph_db = -25.5", "s11_500ph_db = -12"])
    with pytest.raises(SystemExit, match="no largest inductance"):
        package_report.sweep("beside_rf", "tt")


def test_missing_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(package_report, "SWEEP_RUNS", tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        package_report.sweep("beside_rf", "tt")


def test_strap_table_from_the_include(tmp_path, monkeypatch):
    include = tmp_path / "straps.sp"
    include.write_text("* Drawn path from each block's own supply to each pin, um\n"
                       "*   beside_rf gnd of core: gnd_right1 96.5 um, gnd_top 368.3 um\n"
                       "*   top_edge gnd of core: gnd_top 280.3 um\n")
    monkeypatch.setattr(package_report, "STRAPS", include)
    table = package_report.straps_block()
    print(table)
    assert "| gnd pins beside rf | core | 96.5 | 368.3 |" in table
    assert "| top-edge gnd pin alone | core |  | 280.3 |" in table


def test_include_without_lengths_fails(tmp_path, monkeypatch):
    include = tmp_path / "straps.sp"
    include.write_text(".subckt beside_rf_gnd gnd_core pin_gnd_top\n.ends\n")
    monkeypatch.setattr(package_report, "STRAPS", include)
    with pytest.raises(SystemExit, match="no strap lengths"):
        package_report.straps_block()
