import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak pad voltage, ND | at most 7 | 5.39 | V | ss temp=125 | 4.87 | 5.39 | met on the schematic |
| Shifter delay | at most 100 | 3.6 | ns | ss | 2.3 | 3.6 | met on the schematic |
"""

CONFIG = """
[[spec]]
name = "hbm_nd_peak"
figure = "hbm_nd.peak_v"
about = "Peak pad voltage, ND"

[[spec]]
name = "level_shifter_delay"
figure = "level_shifter.ls_delay_ns"
about = "Shifter delay"
"""


def setup(tmp_path, table=TABLE):
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "rows.toml").write_text(CONFIG)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nTail.\n")
    return ["--run", "run X", "--config", str(tmp_path / "rows.toml"), "--datasheet", str(sheet),
            str(tmp_path / "table.md")], sheet


def test_rows_get_their_source_and_verdict(tmp_path):
    arguments, sheet = setup(tmp_path)
    assert datasheet_table.main(arguments) == 0
    text = sheet.read_text()
    assert "old" not in text and text.endswith("Tail.\n")
    assert "| Peak pad voltage, ND | at most 7 | 5.39 | V | ss temp=125 | extracted core | met on the schematic |" in text
    assert "| Shifter delay | at most 100 | 3.6 | ns | ss | schematic | met on the schematic |" in text
    assert "Figures of run X." in text


def test_a_row_in_no_configuration_fails(tmp_path):
    arguments, _ = setup(tmp_path, TABLE + "| Unknown | at most 1 | 0 | V | tt | 0 | 0 | met |\n")
    assert datasheet_table.main(arguments) == 1


def test_a_garbled_table_fails(tmp_path):
    arguments, _ = setup(tmp_path, TABLE.replace("| ss | 2.3 | 3.6 |", "| ss |"))
    assert datasheet_table.main(arguments) == 1


def test_a_missing_table_fails(tmp_path):
    arguments, _ = setup(tmp_path)
    arguments[-1] = str(tmp_path / "none.md")
    assert datasheet_table.main(arguments) == 1


def test_a_datasheet_without_markers_fails(tmp_path):
    arguments, sheet = setup(tmp_path)
    sheet.write_text("# Sheet\n")
    assert datasheet_table.main(arguments) == 1
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table_rows(tmp_path / "rows.toml")
