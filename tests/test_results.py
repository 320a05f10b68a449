"""Tests of the results table's margin and worst-corner pick."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import results  # noqa: E402


def test_margin_known_answers():
    assert results.margin({"name": "a", "max": 400}, 360) == pytest.approx(10.0)
    assert results.margin({"name": "a", "max": 400}, 440) == pytest.approx(-10.0)
    assert results.margin({"name": "a", "min": 300}, 330) == pytest.approx(10.0)
    assert results.margin({"name": "a", "max": -40}, -50) == pytest.approx(25.0)
    assert results.margin({"name": "a", "max": -40}, -30) == pytest.approx(-25.0)
    assert results.margin({"name": "a", "min": 0.5, "max": 1.3}, 1.2) == pytest.approx(100 * 0.1 / 1.3)
    assert results.margin({"name": "a", "min": 0.5, "max": 1.3}, 0.55) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(order):
    figures = [("tt", 0.8, "schematic"), ("ss_hot", 1.25, "extracted"), ("ff_cold", 0.51, "extracted")]
    if order:
        figures.reverse()
    assert results.worst({"name": "vc", "min": 0.5, "max": 1.3}, figures)[0] == "ff_cold"
    assert results.worst({"name": "vc", "max": 1.3}, figures)[0] == "ss_hot"
    assert results.worst({"name": "vc", "min": 0.5}, figures)[0] == "ff_cold"


def test_refuses_missing_garbled_and_limitless(tmp_path):
    with pytest.raises(results.ResultsError):
        results.worst({"name": "a", "max": 1}, [])
    with pytest.raises(results.ResultsError):
        results.margin({"name": "a"}, 1.0)
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\nnoise,tt,abc,uV,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bad)
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bad)
    with pytest.raises(OSError):
        results.read_values(tmp_path / "none.csv")


def test_integ_source_and_mismatch_deck(tmp_path):
    values = tmp_path / "spec" / "values.csv"
    values.parent.mkdir()
    values.write_text("row,where,value,unit,netlist\n")
    assert results.integ_source(values) == "schematic integ"
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "integ.spice").write_text("* integ, extracted by Magic\n.subckt integ a b\n.ends\n")
    assert results.integ_source(values) == "extracted integ"
    mc = tmp_path / "mc.sp"
    mc.write_text("* mismatch sample\nxdut a b biquad_sch\n")
    thd = tmp_path / "thd.sp"
    thd.write_text("* thd\nxdut a b biquad\n")
    decks = {"mc": str(mc), "thd": str(thd)}
    row_mc, row_thd = {"figure": "mc.q"}, {"figure": "thd.thd_pct"}
    assert results.source(row_mc, "schematic", decks, "extracted integ") == \
        "schematic leaves, schematic integ (integ_sch)"
    assert results.source(row_thd, "schematic", decks, "extracted integ") == "schematic leaves, extracted integ"
