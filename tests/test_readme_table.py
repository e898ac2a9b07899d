"""The README's results table, cut from signoff's table."""

import pytest

from tools import readme_table

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


def run_folder(tmp_path, rows):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                              "gain,tt,15.7,dB,configured\n")
    return tmp_path


def test_rows_go_by_name_with_their_view(tmp_path, monkeypatch):
    monkeypatch.chdir(readme_table.ROOT)
    about = {row["name"]: row["about"] for row in readme_table.settings.load(readme_table.CONFIG)["spec"]}["gain"]
    lines = [HEADER, "|---|---|---|---|---|---|---|---|",
             f"| {about} | at least 6 | 14.043 | dB | fast_cold | 14.043 | 16.609 | met |"]
    table = readme_table.with_views(run_folder(tmp_path, None), lines).splitlines()
    assert table[0] == "| Row | Limit | Worst | Unit | Where | Status | View |"
    assert table[2].startswith("| gain | at least 6 | 14.043 | dB | fast_cold | met | ")


def test_changed_columns_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(readme_table.ROOT)
    with pytest.raises(SystemExit, match="columns"):
        readme_table.with_views(run_folder(tmp_path, None), [HEADER.replace("Least | ", "")])


def test_rows_of_one_text_go_in_order(tmp_path, monkeypatch):
    monkeypatch.chdir(readme_table.ROOT)
    rows = readme_table.settings.load(readme_table.CONFIG)["spec"]
    about = {row["name"]: row["about"] for row in rows}
    assert about["function_tt"] == about["function"]
    folder = run_folder(tmp_path, None)
    (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\nfunction_tt,tt,83,dB,configured\n"
                                            "function,tt,83,dB,configured\n")
    line = f"| {about['function']} | at least 20 | 83.7 | dB | tt | 83.7 | 83.7 | met |"
    table = readme_table.with_views(folder, [HEADER, "|---|---|---|---|---|---|---|---|", line, line]).splitlines()
    assert [row.split(" | ")[0] for row in table[2:]] == ["| function_tt", "| function"]
    with pytest.raises(SystemExit, match="more often"):
        readme_table.with_views(folder, [HEADER, "|---|---|---|---|---|---|---|---|", line, line, line])
