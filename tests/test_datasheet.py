"""Datasheet tables."""

import hashlib

import pytest

from tools import datasheet

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
GAIN = {"name": "gain", "figure": "convert.gain_db", "min": 6, "unit": "dB", "about": "conversion gain"}
LEAK = {"name": "lo_leak", "figure": "leak.lo_at_rf_dbm", "max": -50, "unit": "dBm", "about": "LO at rf",
        "samples": 3, "stretch": True}
VCE = {"name": "vce", "figure": "compress.vce_max_v", "max": 1.5, "unit": "V", "about": "largest VCE",
       "at": {"vdd": 2.625}}
IIP3 = {"name": "iip3", "figure": "model.iip3_dbm", "min": -11, "unit": "dBm",
        "about": "IIP3, Verilog-A model with this corner's block parameters"}


class Stub:
    folder = datasheet.Path("stub")

    def __init__(self, rows):
        self.values = [{"row": row, "where": where, "value": value, "unit": "", "netlist": "schematic"}
                       for row, where, value in rows]

    def entries(self, row):
        return [entry for entry in self.values if entry["row"] == row]

    def view(self, row):
        return "extracted core, other blocks schematic"


@pytest.fixture
def pending(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    path.write_text("diamble:spec:iip3         the model bench is not built yet\n"
                    "datasheet                 not written yet\n")
    monkeypatch.setattr(datasheet, "PENDING", path)
    return path


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_corners_give_min_typical_max(pending):
    gains = [15.0, 16.5, 13.5, 14.0, 17.0]
    line = datasheet.characteristic(Stub([("gain", corner, value) for corner, value in zip(CORNERS, gains)]),
                                    GAIN, CORNERS)
    print(line)
    assert cells(line)[2:6] == ["5 corners", "13.5", "15", "17"]


def test_samples_give_their_median(pending):
    line = datasheet.characteristic(Stub([("lo_leak", f"tt sample {n}", value)
                                          for n, value in enumerate([-80.0, -60.0, -90.0], 1)]), LEAK, CORNERS)
    assert cells(line)[0] == "lo_leak (stretch)"
    assert cells(line)[2].startswith("3 mismatch samples at tt")
    assert cells(line)[3:6] == ["-90", "-80", "-60"]


def test_supply_of_the_row_is_named(pending):
    line = datasheet.characteristic(Stub([("vce", f"{corner} vdd=2.625", 1.3) for corner in CORNERS]), VCE, CORNERS)
    assert "vcc = 2.625 V" in cells(line)[2]


def test_row_at_the_corner_supply_fails(pending):
    with pytest.raises(datasheet.DatasheetError, match="2.625"):
        datasheet.characteristic(Stub([("vce", corner, 1.3) for corner in CORNERS]), VCE, CORNERS)


def test_missing_corner_fails(pending):
    with pytest.raises(datasheet.DatasheetError, match="slow_hot"):
        datasheet.characteristic(Stub([("gain", corner, 15.0) for corner in CORNERS if corner != "slow_hot"]),
                                 GAIN, CORNERS)


def test_absent_pending_row_says_so(pending):
    line = datasheet.characteristic(Stub([]), IIP3, CORNERS)
    assert cells(line)[3:6] == ["not measured"] * 3
    assert "the model bench is not built yet" in line


def test_absent_row_not_pending_fails(pending):
    with pytest.raises(datasheet.DatasheetError, match="not on"):
        datasheet.characteristic(Stub([]), GAIN, CORNERS)


def test_model_row_names_the_model(pending):
    line = datasheet.characteristic(Stub([("iip3", corner, -1.0) for corner in CORNERS]), IIP3, CORNERS)
    assert cells(line)[-1].startswith("Verilog-A model")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise: running 64 frozen LO phases\nnf_dsb_db = 6.8\nshare_quad = 0.7x\n")
    with pytest.raises(datasheet.DatasheetError, match="share_quad"):
        datasheet.figures(log)
    log.write_text("noise: running 64 frozen LO phases\n")
    with pytest.raises(datasheet.DatasheetError, match="no figure"):
        datasheet.figures(log)


def test_changed_inputs_are_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "kept.sp").write_text("kept\n")
    (tmp_path / "edited.sp").write_text("edited\n")
    digest = hashlib.sha256(b"kept\n").hexdigest()
    inputs = {"kept.sp": digest, "edited.sp": digest, "gone.sp": digest, "build/gds/core.gds": "0"}
    assert datasheet.changed(inputs, tmp_path / "report.json") == ["edited.sp", "gone.sp"]
    with pytest.raises(datasheet.DatasheetError, match="no inputs"):
        datasheet.changed({}, tmp_path / "report.json")


class FolderRun(Stub):
    """A run whose benches wrote their logs under a folder of the test's own."""

    label = "a stub run"

    def __init__(self, root):
        super().__init__([])
        self.root = root

    def spec(self, bench, corner):
        return self.root / "spec" / bench / corner


def write_power_logs(root, corner, off, on):
    for bench, name, text in (("off", "command.log", off), ("turn_on", "post.log", on)):
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


OFF_LOG = ("off_current_ua = 0.002\nvce_off_max_v = 2.63\nvce_off_ce_cell_1_v = 2.63\nvce_off_quad_1_v = 0.3\n"
           "rbe_off_max_kohm = 9.5\n")
ON_LOG = "turn_on_us = 0.62\nturn_on_delay_ns = 470\nturn_on_tau_ns = 45\n"


def test_power_down_table_names_the_worst_device(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "corner_names", lambda: ["tt"])
    write_power_logs(tmp_path, "tt", OFF_LOG, ON_LOG)
    row = datasheet.power_down(FolderRun(tmp_path)).splitlines()[-1]
    assert cells(row) == ["tt", "0.002", "0.620", "470", "45.0", "ce cell 1 2.63", "9.5", "0.300"]


def test_power_down_without_the_base_resistance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "corner_names", lambda: ["tt"])
    write_power_logs(tmp_path, "tt", OFF_LOG.replace("rbe_off_max_kohm = 9.5\n", ""), ON_LOG)
    with pytest.raises(datasheet.DatasheetError, match="rbe_off_max_kohm"):
        datasheet.power_down(FolderRun(tmp_path))


def test_power_down_missing_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "corner_names", lambda: ["tt", "slow_hot"])
    write_power_logs(tmp_path, "tt", OFF_LOG, ON_LOG)
    with pytest.raises(datasheet.DatasheetError, match="slow_hot"):
        datasheet.power_down(FolderRun(tmp_path))


def test_lo_at_if_needs_its_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "corner_names", lambda: ["tt"])
    folder = tmp_path / "spec" / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gain_db = 15.7\nlo_at_if_mv = 7.27\n")
    assert cells(datasheet.lo_at_if(FolderRun(tmp_path)).splitlines()[-1])[:3] == ["tt", "7.27", "15.70"]
    (folder / "post.log").write_text("gain_db = 15.7\n")
    with pytest.raises(datasheet.DatasheetError, match="lo_at_if_mv"):
        datasheet.lo_at_if(FolderRun(tmp_path))


def test_generated_tables_have_one_column_count(tmp_path, monkeypatch):
    # each table's separator line has as many cells as its header
    monkeypatch.setattr(datasheet, "corner_names", lambda: ["tt"])
    write_power_logs(tmp_path, "tt", OFF_LOG, ON_LOG)
    folder = tmp_path / "spec" / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gain_db = 15.7\nlo_at_if_mv = 7.27\n")
    monkeypatch.setattr(datasheet, "limits", lambda: {
        "corner": [{"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27}], "spec": [GAIN]})
    monkeypatch.setattr(datasheet, "characteristic", lambda run, row, corners: "| gain |" + " |" * 8)
    run = FolderRun(tmp_path)
    for text in (datasheet.power_down(run), datasheet.lo_at_if(run), datasheet.characteristics(run)):
        lines = text.splitlines()
        for index, line in enumerate(lines):
            if line.startswith("|---"):
                assert line.count("---") == len(cells(lines[index - 1])), lines[index - 1]
