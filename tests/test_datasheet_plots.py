import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as ds  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def biquad_db(f, f0, q, gain=1.0, lowpass=False):
    s = 1j * f / f0
    h = (1 if lowpass else s / q) / (s * s + s / q + 1)
    return 20 * np.log10(gain * np.abs(h))


def grid(lo=1e5, hi=1e7, per_decade=1000):
    return np.logspace(math.log10(lo), math.log10(hi), int(round(math.log10(hi / lo) * per_decade)) + 1)


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# f0 and Q of a bandpass curve

def test_bandpass_peak_known_answers():
    # edges 3 dB below the peak, as benches/lib/ac_f0q.inc takes them, read Q 0.24 % above half power's
    f = grid()
    f0, q = ds.bandpass_peak(f, biquad_db(f, 1.23e6, 7.0))
    assert f0 == pytest.approx(1.23e6, rel=1e-3)
    assert q == pytest.approx(7.0, rel=5e-3)
    # Q = 20 must not read as 10 or 40, and a gain of 0.9 must not move it
    f0, q = ds.bandpass_peak(f, biquad_db(f, 0.5e6, 20.0, gain=0.9 * 20))
    assert f0 == pytest.approx(0.5e6, rel=1e-3)
    assert q == pytest.approx(20.0, rel=5e-3)


def test_bandpass_peak_refuses_curves_without_a_peak_or_edge():
    f = grid()
    with pytest.raises(measure.MeasureError):
        ds.bandpass_peak(f, biquad_db(f, 1e6, 0.7, lowpass=True))  # largest at the first sample
    with pytest.raises(measure.MeasureError):
        ds.bandpass_peak(grid(0.95e6, 1.05e6), biquad_db(grid(0.95e6, 1.05e6), 1e6, 5.0))  # edges outside
    bad = biquad_db(f, 1e6, 10.0)
    bad[50] = np.nan
    with pytest.raises(measure.MeasureError):
        ds.bandpass_peak(f, bad)
    with pytest.raises(measure.MeasureError):
        ds.bandpass_peak(f[::-1], biquad_db(f, 1e6, 10.0))


# sweeps and the noise file

def test_sweep_reads_a_table_and_refuses_a_missing_point(tmp_path):
    path = tmp_path / "f0_vc.dat"
    write_table(path, ["vc_v", "f0_hz", "q"], [[0.4, 0.9], [2.8e5, 1.1e6], [19.3, 9.3]])
    data = ds.sweep(path, "vc_v")
    assert data["f0_hz"][1] == pytest.approx(1.1e6)
    assert data["q"][0] == pytest.approx(19.3)
    with pytest.raises(measure.MeasureError, match="0.4"):
        ds.sweep(CASES / "ds_f0_vc_missing.dat", "vc_v")
    with pytest.raises(measure.MeasureError):
        ds.sweep(path, "vp_v")  # wrong scale column
    with pytest.raises(measure.MeasureError):
        ds.sweep(tmp_path / "absent.dat", "vc_v")
    path.write_text(" vc_v f0_hz q\n 0.4 garbled 19\n")
    with pytest.raises(measure.MeasureError):
        ds.sweep(path, "vc_v")


def test_noise_spectrum_known_answers(tmp_path):
    f = grid(1e4, 1e7)
    path = tmp_path / "spectrum.dat"
    write_table(path, ["frequency", "onoise_spectrum"], [f, np.full_like(f, 10e-9)])
    assert ds.noise_spectrum(path)[2] == pytest.approx(10e-9 * math.sqrt(1e7 - 1e4), rel=1e-4)
    # flicker alone: density^2 = k / f integrates to k ln(1000)
    write_table(path, ["frequency", "onoise_spectrum"], [f, np.sqrt(1e-12 / f)])
    assert ds.noise_spectrum(path)[2] == pytest.approx(math.sqrt(1e-12 * math.log(1000)), rel=1e-3)


def test_noise_spectrum_refuses_a_short_band_or_a_bad_file(tmp_path):
    f = grid(1e5, 1e7)
    path = tmp_path / "spectrum.dat"
    write_table(path, ["frequency", "onoise_spectrum"], [f, np.full_like(f, 10e-9)])
    with pytest.raises(measure.MeasureError, match="covers"):
        ds.noise_spectrum(path)
    write_table(path, ["frequency", "inoise_spectrum"], [f, np.full_like(f, 10e-9)])
    with pytest.raises(measure.MeasureError):
        ds.noise_spectrum(path)
    with pytest.raises(measure.MeasureError):
        ds.noise_spectrum(tmp_path / "absent.dat")


# what a run simulated and printed

def test_run_description_params_and_printed_figures(tmp_path):
    folder = CASES / "ds_run"
    assert ds.netlist_of(folder) == ("tt, 1.8 V, 27 C", "extracted")
    assert ds.source_line([folder], "ds_response") == \
        "transistors, extracted integrator, tt, 1.8 V, 27 C; run ds_response"
    assert ds.source_line([folder, folder], "ds_f0_vc") == "transistors, extracted integrator, 2 corners; run ds_f0_vc"
    assert ds.deck_params(folder)["vp_nom"] == pytest.approx(0.8535)
    assert "vc_set" not in ds.deck_params(folder)
    figures = ds.printed(folder)
    assert figures["q20"] == pytest.approx(19.9974)  # the last of two
    assert figures["vp_q5"] == pytest.approx(0.674205)
    assert "m_fu" not in figures

    schematic = tmp_path / "schematic"
    shutil.copytree(folder, schematic)
    cells = schematic / "cells.spice"
    cells.write_text(cells.read_text().replace("* integ, extracted by Magic", "* integ"))
    assert ds.netlist_of(schematic) == ("tt, 1.8 V, 27 C", "schematic")
    with pytest.raises(measure.MeasureError, match="different integrators"):
        ds.source_line([folder, schematic], "ds_f0_vc")


def test_run_description_refuses_missing_or_garbled_files(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "ds_run", folder)
    (folder / "run.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(measure.MeasureError, match="corner"):
        ds.netlist_of(folder)
    with pytest.raises(measure.MeasureError, match="vc_nom"):
        ds.deck_param(folder, "vc_nom")
    (folder / "run.sp").unlink()
    with pytest.raises(measure.MeasureError):
        ds.netlist_of(folder)
    (folder / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        ds.printed(folder)
    with pytest.raises(measure.MeasureError, match="no such run folder"):
        ds.run_folder(tmp_path, "ds_q_vp", "tt")


# the response figure's data from a run folder

def response_run(tmp_path, qs=(5, 10, 20)):
    folder = tmp_path / "biquad.sim.ds_response" / "spec" / "ds_response" / "tt"
    shutil.copytree(CASES / "ds_run", folder)
    f = grid()
    for target, q in zip(ds.QS, qs):
        write_table(folder / f"response_q{target}.dat", ["frequency", "bp_db", "lp_db"],
                    [f, biquad_db(f, 1e6, q, gain=0.9 * q), biquad_db(f, 1e6, q, gain=0.9, lowpass=True)])
    return folder


def test_response_known_answer(tmp_path):
    response_run(tmp_path)
    data = ds.response(tmp_path)
    assert [c["q"] for c in data["curves"]] == pytest.approx([5.0, 10.0, 20.0], rel=5e-3)
    assert data["curves"][2]["vp"] == pytest.approx(1.6443)
    assert data["vc"] == pytest.approx(0.8179)


def test_response_refuses_a_curve_of_another_q_or_a_failed_search(tmp_path):
    folder = response_run(tmp_path, qs=(5, 20, 10))  # the Q = 10 and Q = 20 files swapped
    with pytest.raises(measure.MeasureError, match="reads Q"):
        ds.response(tmp_path)
    response_run(tmp_path / "b")
    log = tmp_path / "b" / "biquad.sim.ds_response" / "spec" / "ds_response" / "tt" / "run.log"
    log.write_text(log.read_text().replace("q20 = 19.9974", "q20 = 17.2"))
    with pytest.raises(measure.MeasureError, match="ended at"):
        ds.response(tmp_path / "b")
    (folder / "response_q5.dat").unlink()
    with pytest.raises(measure.MeasureError):
        ds.response(tmp_path)


def test_main_fails_without_runs_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert ds.main(["datasheet_plots.py", "--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "no such run folder" in capsys.readouterr().err
    assert not out.exists()
