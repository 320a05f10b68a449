"""Tests of the README's results table, made from the sign-off's own table.md."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

CONFIG = "tests/cases/results_config.toml"
EXTRACTED = "* integ, extracted by Magic\n.subckt integ a b\n.ends integ\n"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run_folder(tmp_path, case="results_table.md"):
    """A sign-off run's spec folder: the table, and one run folder per measured bench."""
    spec = tmp_path / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / case, spec / "table.md")
    shutil.copy(CASES / "results_values.csv", spec / "values.csv")
    for bench, where in (("noise", "tt"), ("tune", "ff_cold"), ("thd", "ff_cold"), ("im3", "ss_cold")):
        folder = spec / bench / where
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run\nxdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad\n")
        (folder / "cells.spice").write_text(EXTRACTED)
    for sample in (1, 11):
        folder = spec / "mc" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("* run\nxdut vdd 0 iref vc vp inp inn bpp bpn lpp lpn vcm biquad_sch\n")
        (folder / "cells.spice").write_text(EXTRACTED)
    return spec / "table.md"


def test_margin_known_answers():
    assert results.margin({"name": "a", "max": 400}, 360) == pytest.approx(10.0)
    assert results.margin({"name": "a", "max": 400}, 440) == pytest.approx(-10.0)
    assert results.margin({"name": "a", "min": 300}, 330) == pytest.approx(10.0)
    assert results.margin({"name": "a", "min": 300}, 270) == pytest.approx(-10.0)
    assert results.margin({"name": "a", "max": -40}, -50) == pytest.approx(25.0)
    assert results.margin({"name": "a", "max": -40}, -30) == pytest.approx(-25.0)


@pytest.mark.parametrize("row", [{"name": "a", "min": 0.5, "max": 1.3}, {"name": "a", "max": 1.3, "min": 0.5}])
def test_margin_picks_the_nearer_limit_in_both_orders(row):
    assert results.margin(row, 1.2) == pytest.approx(100 * 0.1 / 1.3)
    assert results.margin(row, 0.55) == pytest.approx(10.0)
    assert results.margin(row, 1.4) == pytest.approx(-100 * 0.1 / 1.3)
    assert results.margin(row, 0.45) == pytest.approx(-10.0)


@pytest.mark.parametrize("row", [{"name": "q", "min": 4.9, "max": 5.1}, {"name": "q", "max": 5.1, "min": 4.9}])
def test_margin_of_two_as_near_is_the_smaller(row):
    assert results.margin(row, 5.0) == pytest.approx(100 * 0.1 / 5.1)


def test_margin_refuses_no_limit_and_zero():
    with pytest.raises(results.ResultsError):
        results.margin({"name": "a"}, 1.0)
    with pytest.raises(results.ResultsError):
        results.margin({"name": "a", "max": 0}, 1.0)


def test_table_known_answer(tmp_path):
    lines = results.render(CONFIG, run_folder(tmp_path), "run 1").splitlines()
    assert lines[0].startswith("Run: run 1, from ")
    assert "| noise | ≤ 400 uVrms | 360 | tt | 360 | 360 | +10.0 % | schematic leaves, extracted integ |" in lines
    # the sign-off's worst is 0.61 V, nearer its limit in volts; 1.2 V is nearer in percent, at ss_hot
    assert "| vc | 0.5..1.3 V | 1.2 | ss_hot | 0.61 | 1.2 | +7.7 % | schematic leaves, extracted integ |" in lines
    assert "| swing | ≥ 300 mVpp | 304 | ff_cold | 304 | 310 | +1.3 % | schematic leaves, extracted integ |" in lines
    assert "| offset | ≤ 25 mV | 23 | ss_cold sample 11 | 2.1 | 23 | +8.0 % " \
           "| schematic leaves, schematic integ (integ_sch) |" in lines
    assert "| im3 | ≤ -40 dBc | -30 | ss_cold | -38 | -30 | -25.0 % | schematic leaves, extracted integ |" in lines
    assert "| dynamic_range (stretch) | ≥ 60 dB | not measured | | | | | |" in lines
    assert len(lines) == 4 + 6


def test_schematic_integrator(tmp_path):
    table = run_folder(tmp_path)
    (table.parent / "noise" / "tt" / "cells.spice").write_text(".subckt integ a b\n.ends integ\n")
    assert "| noise | ≤ 400 uVrms | 360 | tt | 360 | 360 | +10.0 % | schematic leaves, schematic integ |" in \
        results.render(CONFIG, table, "run 1").splitlines()


def test_refuses_garbled_missing_and_unknown(tmp_path):
    with pytest.raises(results.ResultsError, match="no number"):
        results.render(CONFIG, run_folder(tmp_path / "a", "results_garbled.md"), "run 1")
    with pytest.raises(results.ResultsError, match="no \\[\\[spec\\]\\] rows"):
        results.render(CONFIG, run_folder(tmp_path / "b", "results_unknown.md"), "run 1")
    with pytest.raises(OSError):
        results.render(CONFIG, tmp_path / "none" / "table.md", "run 1")
    empty = tmp_path / "empty.md"
    empty.write_text("")
    with pytest.raises(results.ResultsError, match="not the sign-off's table"):
        results.read_table(empty)


def edited(tmp_path, old, new):
    table = run_folder(tmp_path)
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new))
    return table


@pytest.mark.parametrize("old, new, error", [
    ("| 0.61 | V | ff_cold | 0.61 | 1.2 |", "| 0.7 | V | ff_cold | 0.61 | 1.2 |", "neither the least"),
    ("| 360 | uVrms | tt |", "| 360 | uVrms | |", "no corner"),
    ("| at least 300 |", "| at least 200 |", "not the configuration's"),
    ("missed on the schematic", "met on the schematic", "where the table says"),
    ("|  | dB |  |  |  |", "| 61 | dB | tt | 61 | 61 |", "not measured, yet"),
    ("met on the schematic |\n| the V_C", "passed |\n| the V_C", "unknown status"),
    ("| 360 | 360 | met", "| 360 | met", "cells, not 8"),
])
def test_refuses_a_table_that_contradicts_itself(tmp_path, old, new, error):
    with pytest.raises(results.ResultsError, match=error):
        results.render(CONFIG, edited(tmp_path, old, new), "run 1")


def test_refuses_a_partial_table_and_a_doubled_row(tmp_path):
    line = "| output noise, 10 kHz to 10 MHz | at most 400 | 360 | uVrms | tt | 360 | 360 | met on the schematic |\n"
    with pytest.raises(results.ResultsError, match="not from a whole run: noise"):
        results.render(CONFIG, edited(tmp_path / "a", line, ""), "run 1")
    with pytest.raises(results.ResultsError, match="twice"):
        results.render(CONFIG, edited(tmp_path / "b", line, line + line), "run 1")


def test_refuses_a_corner_missing_from_the_values(tmp_path):
    table = run_folder(tmp_path)
    values = table.parent / "values.csv"
    values.write_text(values.read_text().replace("vc,ss_hot,1.2", "vc,ss_hot,1.27"))
    with pytest.raises(results.ResultsError, match="at 0 places"):
        results.render(CONFIG, table, "run 1")
    values.unlink()
    with pytest.raises(results.ResultsError, match="no such file"):
        results.render(CONFIG, table, "run 1")


def test_least_margin_in_both_orders():
    row = {"name": "vc", "min": 0.5, "max": 1.3}
    assert min(results.margin(row, v) for v in (0.61, 1.2)) == pytest.approx(100 * 0.1 / 1.3)
    assert min(results.margin(row, v) for v in (1.2, 0.61)) == pytest.approx(100 * 0.1 / 1.3)
    assert min(results.margin(row, v) for v in (0.52, 1.2)) == pytest.approx(4.0)


def test_refuses_a_row_without_its_runs(tmp_path):
    table = run_folder(tmp_path)
    shutil.rmtree(table.parent / "im3")
    with pytest.raises(results.ResultsError, match="no run folder of bench im3"):
        results.render(CONFIG, table, "run 1")


def test_splice_between_markers():
    text = f"intro\n{results.BEGIN}\nold table\n{results.END}\nafter\n"
    assert results.splice(text, "new\n") == f"intro\n{results.BEGIN}\nnew\n\n{results.END}\nafter\n"
    for bad in ("intro\n", f"{results.END}\n{results.BEGIN}\n", f"{results.BEGIN}\n{results.BEGIN}\n{results.END}\n"):
        with pytest.raises(results.ResultsError):
            results.splice(bad, "new\n")


def test_main_writes_only_between_the_markers(tmp_path):
    table = run_folder(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nstale\n{results.END}\n\nprose\n")
    assert results.main(["results.py", CONFIG, str(table), str(readme), "run 2"]) == 0
    text = readme.read_text()
    assert text.startswith(f"# title\n\n{results.BEGIN}\nRun: run 2, from ")
    assert text.endswith(f"| dynamic_range (stretch) | ≥ 60 dB | not measured | | | | | |\n\n{results.END}\n\nprose\n")
    assert "stale" not in text
    assert results.main(["results.py", CONFIG, str(tmp_path / "none.md"), str(readme), "run 2"]) == 1
    assert results.main(["results.py", CONFIG, str(table), str(readme), " "]) == 2
    assert results.main(["results.py", CONFIG, str(table), str(readme), "run 2"]) == 0
    assert readme.read_text() == text
