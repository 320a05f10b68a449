"""Tests of the transistor records' generator, on signoff sim folders made here."""

import csv
import io
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import records_transistor as records  # noqa: E402


def deck(corner, swing=None, envelope=None):
    """A deck as signoff sim writes it: thd's and im3's own defaults, then the value of --at, if any, last."""
    text = f"* run at {corner}, 1.8 V, 27 C\n.param vdd=1.8\n"
    if swing is not None:
        text += f".param swing={swing}\n.param vi_amp=1m swing=0.31\n.csparam swing={{swing}}\n"
    else:
        text += ".param va=1m vb=1m envelope=0.3\n.csparam envelope={envelope}\n"
    text += ".control\n.endc\n"
    if swing is not None:
        text += f".param swing={swing}\n"
    if envelope is not None:
        text += f".param envelope={envelope}\n"
    return text


def make_run(folder, deck_text, log, post):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_text)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)


def thd_run(sim, swing, thd, corner="tt", post=True):
    make_run(sim / "spec" / "ds_thd" / f"{corner}_swing_{swing}", deck(corner, swing),
             f"m_pk = 1.9e+01 at= 1e+06\nvc_v = 0.818\nvp_v = 0.853\nvin_mvpp = {swing * 100:g}\n",
             f"thd_pct = {thd}\nvbp_mvpp = {swing * 1000 + 2:g}\n" if post else None)


def im3_run(sim, dbc=-38.3, envelope=None):
    """The row's bench im3 at its own 300 mVpp, or ds_im3 at the envelope given."""
    where = sim / "spec" / ("im3" if envelope is None else "ds_im3") / ("tt" if envelope is None else f"tt_envelope_{envelope}")
    make_run(where, deck("tt", envelope=envelope), "vc_v = 0.818\nvp_v = 0.853\nvin_mvpp = 31.5\n",
             f"im3_dbc = {dbc}\nvbp_mvpp = {(envelope or 0.3) * 1000 + 1:g}\n")


def rows(text):
    return list(csv.DictReader(io.StringIO(text)))


def test_known_answer(tmp_path):
    thd, im3, ds = tmp_path / "biquad.sim.ds_thd", tmp_path / "biquad.sim.im3", tmp_path / "biquad.sim.ds_im3"
    thd_run(thd, 0.6, 0.9)
    thd_run(thd, 0.15, 0.02)
    im3_run(im3)
    im3_run(ds, -47.5, envelope=0.15)
    text = records.table([im3, thd, ds], "tt", "run 5")
    assert text.splitlines()[0] == "record,amplitude_mvpp,figure,value,unit,run"
    found = {(row["record"], row["amplitude_mvpp"], row["figure"]): (row["value"], row["unit"], row["run"])
             for row in rows(text)}
    assert len(found) == 20
    assert found[("thd", "150", "thd_pct")] == ("0.02", "%", "run 5")
    assert found[("thd", "600", "thd_pct")] == ("0.9", "%", "run 5")
    assert found[("thd", "600", "vbp_mvpp")] == ("602", "mVpp", "run 5")
    assert found[("thd", "150", "vin_mvpp")] == ("15", "mVpp", "run 5")
    assert found[("im3", "300", "im3_dbc")] == ("-38.3", "dBc", "run 5")
    assert found[("im3", "300", "vc_v")] == ("0.818", "V", "run 5")
    assert found[("im3", "150", "im3_dbc")] == ("-47.5", "dBc", "run 5")
    assert found[("im3", "150", "vbp_mvpp")] == ("151", "mVpp", "run 5")
    order = [(row["record"], row["amplitude_mvpp"]) for row in rows(text)]
    assert order == sorted(order, key=lambda item: (item[0], float(item[1])))


def test_swing_and_envelope_are_the_last_ones_given(tmp_path):
    assert records.parameter_of(".param swing=0.3\n.param vi_amp=1m swing=0.31\n.param swing=0.6\n", "swing") == 0.6
    assert records.parameter_of(".param vi_amp=1m swing=0.31\n", "swing") == 0.31
    assert records.parameter_of(deck("tt", envelope=0.15), "envelope") == 0.15
    assert records.parameter_of(deck("tt"), "envelope") == 0.3
    with pytest.raises(records.RecordsError):
        records.parameter_of(".param vi_amp=1m\n.csparam swing={swing}\n", "swing")
    with pytest.raises(records.RecordsError):
        records.parameter_of(deck("tt", swing=0.3), "envelope")


def test_an_envelope_in_two_runs_is_refused(tmp_path):
    # the row's im3 at 300 mVpp and ds_im3 at the same envelope are one record twice
    im3, ds = tmp_path / "im3", tmp_path / "ds"
    im3_run(im3)
    im3_run(ds, envelope=0.3)
    with pytest.raises(records.RecordsError, match="two runs"):
        records.table([im3, ds], "tt", "run 5")


def test_refuses_a_failed_or_missing_run(tmp_path):
    sim = tmp_path / "sim"
    thd_run(sim, 0.3, 0.1, post=False)
    with pytest.raises(records.RecordsError, match="failed or has not finished"):
        records.table([sim], "tt", "run 5")
    with pytest.raises(records.RecordsError, match="no run"):
        records.table([tmp_path / "none"], "tt", "run 5")


@pytest.mark.parametrize("post, error", [
    ("thd_pct = nan\nvbp_mvpp = 300\n", "nan"),
    ("thd_pct = 0.1\nthd_pct = 0.2\nvbp_mvpp = 300\n", "twice"),
    ("thd_pct = abc\nvbp_mvpp = 300\n", "not a number"),
    ("vbp_mvpp = 300\n", "no thd_pct"),
])
def test_refuses_garbled_figures(tmp_path, post, error):
    sim = tmp_path / "sim"
    thd_run(sim, 0.3, 0.1)
    (sim / "spec" / "ds_thd" / "tt_swing_0.3" / "post.log").write_text(post)
    with pytest.raises(records.RecordsError, match=error):
        records.table([sim], "tt", "run 5")


def test_refuses_another_corner_a_doubled_point_and_an_unknown_bench(tmp_path):
    cold = tmp_path / "cold"
    thd_run(cold, 0.3, 0.1, corner="ss_cold")
    with pytest.raises(records.RecordsError, match="not tt"):
        records.table([cold], "tt", "run 5")
    first, second = tmp_path / "first", tmp_path / "second"
    thd_run(first, 0.3, 0.1)
    thd_run(second, 0.3, 0.2)
    with pytest.raises(records.RecordsError, match="two runs"):
        records.table([first, second], "tt", "run 5")
    other = tmp_path / "other"
    make_run(other / "spec" / "noise" / "tt", deck("tt"), "", "")
    with pytest.raises(records.RecordsError, match="makes no record"):
        records.table([other], "tt", "run 5")


def test_main(tmp_path):
    sim, out = tmp_path / "sim", tmp_path / "out.csv"
    im3_run(sim)
    assert records.main(["records", "--corner", "tt", "--run", "run 5", "--out", str(out), str(sim)]) == 0
    assert rows(out.read_text())[0]["run"] == "run 5"
    assert records.main(["records", "--corner", "tt", "--run", "run 5", "--out", str(out), str(tmp_path / "none")]) == 1
    assert records.main(["records", "--corner", "tt", "--run", " ", "--out", str(out), str(sim)]) == 2
