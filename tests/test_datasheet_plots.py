import pytest

from pislew import datasheet_plots

SPREAD = """| corner | calibrated codes N/P | calibrated rise | calibrated fall | held rise | held fall |
|---|---|---|---|---|---|
| tt | 10/4 | 1.15-1.2 | 1.34-1.34 | 1.15-1.2 | 1.34-1.34 |
| ss_hot | 15/11 | 1.23-1.25 | 0.96-0.963 | 0.84-0.854 | 0.798-0.803 |
| ss_cold | 14/15 | 1.02-1.07 | 1.2-1.21 | 0.56-0.583 | 0.988-1.05 |
| ff_cold | 3/1 | 1.24-1.29 | 1.4-1.4 | 1.63-1.69 | 2.01-2.01 |
| ff_hot | 7/0 | 1.3-1.34 | 1.37-1.38 | 1.83-1.89 | 1.57-1.58 |
"""


def test_spread_table_read_in_order(tmp_path):
    path = tmp_path / "spread.md"
    path.write_text(SPREAD)
    table = datasheet_plots.read_spread(path)
    assert table["ss_cold"][2] == (0.56, 0.583)
    assert table["ff_cold"][3] == (2.01, 2.01)
    assert table["ss_hot"][1] == (0.96, 0.963)


def test_spread_table_garbled_or_short_fails(tmp_path):
    path = tmp_path / "spread.md"
    path.write_text(SPREAD.replace("0.56-0.583", "0.56 to 0.583"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_spread(path)
    path.write_text("\n".join(SPREAD.splitlines()[:-1]))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_spread(path)


def test_model_log_needs_every_code(tmp_path):
    lines = [f"{mode} mode code {code:2d}: rise 1.{code:03d} (model 1.{code + 1:03d}), fall 0.9{code:02d} "
             f"(model 0.8{code:02d}) V/ns" for mode in ("33", "18") for code in range(16)]
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\nslew_err_pct = 1.0\n")
    table = datasheet_plots.read_model_log(path)
    assert table[("18", 7)] == (1.007, 1.008, 0.907, 0.807)
    path.write_text("\n".join(lines[:-1]))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_model_log(path)


def test_codes_from_post_logs(tmp_path):
    for k, corner in enumerate(datasheet_plots.CORNERS):
        folder = tmp_path / "top33" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"bits compared: 50\ncode_n = {k}\ncode_p = {15 - k}\n")
    codes = datasheet_plots.read_codes(tmp_path, "top33")
    assert codes["ss_cold"] == (0, 15) and codes["ff_cold"] == (4, 11)
    (tmp_path / "top33" / "tt" / "post.log").write_text("code_n = 3\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_codes(tmp_path, "top33")


def test_values_table_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nduty33_mc,tt sample 1,49.1,%,schematic\n")
    assert datasheet_plots.read_values(path) == {"duty33_mc": [("tt sample 1", 49.1)]}
    path.write_text("row,where,value,unit,netlist\nduty33_mc,tt sample 1,high,%,schematic\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_values(path)
