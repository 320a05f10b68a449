import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table as dt  # noqa: E402
from results import ResultsError  # noqa: E402

CONFIG = "tests/cases/results_config.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_spread_in_both_orders():
    assert dt.spread({"tt": [0.8], "ff_cold": [0.61], "ss_hot": [1.2]}) == (0.61, 0.8, 1.2)
    assert dt.spread({"ss_hot": [1.2], "ff_cold": [0.61], "tt": [0.8]}) == (0.61, 0.8, 1.2)
    assert dt.spread({"ss_cold sample 1": [2.1], "ss_cold sample 11": [23.0]}) == (2.1, None, 23.0)
    assert dt.spread({"ss_cold, 3sigma of 30 samples": [-3.0, 19.2]}) == (-3.0, None, 19.2)
    assert dt.spread({"ss_cold, 3sigma of 30 samples": [19.2, -3.0]}) == (-3.0, None, 19.2)
    with pytest.raises(ResultsError):
        dt.spread({})


def test_table_known_answer():
    lines = dt.render([(CONFIG, CASES / "results_values.csv")], "run 1").splitlines()
    assert lines[0].startswith("Run: run 1.")
    assert "| the V_C for 1 MHz | vc | 0.5..1.3 V | 0.61 | 0.8 | 1.2 | tt, ss_hot, ff_cold | transistors, extracted integ |" in lines
    assert "| untrimmed offset, every mismatch sample | offset | ≤ 25 mV | 2.1 |  | 23 | ss_cold, 2 samples " \
           "| transistors, schematic integ |" in lines
    assert "| dynamic range at 1% THD, on the model | dynamic_range | ≥ 60 dB | not measured | | | | |" in lines


def test_statistic_row_keeps_its_band_and_where():
    for values in ("datasheet_statistic_values.csv", "datasheet_statistic_reversed.csv"):
        lines = dt.render([("tests/cases/datasheet_statistic_config.toml", CASES / values)], "run 1").splitlines()
        assert "| offset, mean plus three standard deviations | offset_spread | ≤ 25 mV | -3.027 |  | 19.21 " \
               "| ss_cold, 3sigma of 30 samples | transistors, schematic integ |" in lines


def test_garbled_or_missing_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nvc,tt,x,V,schematic\n")
    with pytest.raises(ResultsError):
        dt.render([(CONFIG, bad)], "run 1")
    with pytest.raises(ResultsError):
        dt.render([(CONFIG, tmp_path / "none.csv")], "run 1")


def test_main_writes_between_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# sheet\n{dt.BEGIN}\nstale\n{dt.END}\nmore\n")
    assert dt.main(["x", str(sheet), "run 2", CONFIG, str(CASES / "results_values.csv")]) == 0
    text = sheet.read_text()
    assert "stale" not in text and text.endswith(f"{dt.END}\nmore\n") and "Run: run 2." in text
    sheet.write_text("# sheet without markers\n")
    assert dt.main(["x", str(sheet), "run 2", CONFIG, str(CASES / "results_values.csv")]) == 1
