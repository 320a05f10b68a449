import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model_bench as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# decks and files

def test_inline_writes_out_an_include():
    lines = mb.inline(CASES / "model_deck_top.sp")
    assert "op" in lines and not any(line.startswith(".include") for line in lines)
    assert lines.index("op") < lines.index(".endc")


def test_inline_missing_snippet_fails():
    with pytest.raises(MeasureError):
        mb.inline(CASES / "model_deck_missing.sp")


def test_read_table(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" 1 2 3\n 4 5 6\n")
    assert mb.read_table(good, 3)[1, 2] == 6
    for text in (" 1 2 3\n 4 5\n", " 1 2 x\n", " 1 nan 3\n", ""):
        bad = tmp_path / "bad.dat"
        bad.write_text(text)
        with pytest.raises(MeasureError):
            mb.read_table(bad, 3)
    with pytest.raises(MeasureError):
        mb.read_table(tmp_path / "none.dat", 3)


def test_points_known_and_garbled():
    text = "x\npoint 0.5 0.85 516855 15.08\npoint 0.9 0.85 1.09572e+06 9.34\n"
    assert mb.points(text) == [(0.5, 0.85, 516855.0, 15.08), (0.9, 0.85, 1095720.0, 9.34)]
    for bad in ("nothing here", "point 0.5 0.85 -1 10", "point 0.5 0.85 1e6", "point 0.5 x 1e6 10"):
        with pytest.raises(MeasureError):
            mb.points(bad)


def test_spice_number_and_wiring():
    assert mb.spice_number("60f") == pytest.approx(60e-15)
    assert mb.spice_number("2meg") == pytest.approx(2e6)
    assert mb.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert mb.wiring("cw_bp_p bp_p vss 60f\ncw_lp_p lp_p vss 40f\n", "cw_lp_p") == pytest.approx(40e-15)
    with pytest.raises(MeasureError):
        mb.wiring("cw_bp_p bp_p vss 60f\n", "cw_lp_p")
    with pytest.raises(MeasureError):
        mb.spice_number("sixty")


# parameters

def test_bias_table_must_rise():
    table = np.array([[0.4, 2e-6], [0.9, 17e-6], [1.4, 32e-6]])
    assert mb.bias_table(table)[1, 1] == 17e-6
    with pytest.raises(MeasureError):
        mb.bias_table(table[::-1])
    with pytest.raises(MeasureError):
        mb.bias_table(np.array([[0.4, 32e-6], [0.9, 17e-6], [1.4, 2e-6]]))


def test_transconductance_known_answer():
    # a fifth-order transfer: the fit over +-0.2 V gives K3 and K5 back; a single point at 0.1 V read as a
    # cubic would give K3 + K5 0.1^2 = -0.2, not -0.45
    v = np.arange(-0.6, 0.6001, 0.05)
    g, k3, k5 = 60e-6, -0.45, 25.0
    i = g * v * (1 - k3 * v ** 2 - k5 * v ** 4)
    found = mb.transconductance(v, i, g)
    assert found[0] == pytest.approx(k3, abs=1e-6)
    assert found[1] == pytest.approx(k5, rel=1e-6)
    assert found[2] == pytest.approx((np.max(i) - np.min(i)) / 2, rel=1e-9)
    # the other signs, and a transfer that saturates: K3 from the tanh's own third order, (g / imax)^2 / 3
    found = mb.transconductance(v, g * v * (1 - 1.5 * v ** 2 + 10 * v ** 4), g)
    assert found[0] == pytest.approx(1.5, abs=1e-6) and found[1] == pytest.approx(-10, rel=1e-6)
    sat = 40e-6 * np.tanh(g * v / 40e-6)
    assert mb.transconductance(v, sat, g)[0] == pytest.approx((g / 40e-6) ** 2 / 3, rel=0.05)


def test_transconductance_refuses_a_gain_it_does_not_see():
    # a g twice the static slope, or half of it, is a wrong reading and fails rather than turn into a K3
    v = np.arange(-0.6, 0.6001, 0.05)
    i = 60e-6 * v * (1 + 0.3 * v ** 2)
    assert mb.transconductance(v, i, 63e-6)[0] == pytest.approx(-0.3, abs=1e-6)
    for g in (120e-6, 30e-6):
        with pytest.raises(MeasureError):
            mb.transconductance(v, i, g)


def test_transconductance_sign_and_range():
    v = np.arange(-0.6, 0.6001, 0.05)
    with pytest.raises(MeasureError):
        mb.transconductance(v, -60e-6 * v, 60e-6)
    with pytest.raises(MeasureError):
        mb.transconductance(v, 60e-6 * v, -60e-6)
    with pytest.raises(MeasureError):
        mb.transconductance(v[v < 0.05], 60e-6 * v[v < 0.05], 60e-6)
    # too few points inside the span
    coarse = np.arange(-0.6, 0.6001, 0.15)
    with pytest.raises(MeasureError):
        mb.transconductance(coarse, 60e-6 * coarse, 60e-6)


def test_small_signal_known_answer():
    w = 2 * math.pi * 1e6
    g, tau = mb.small_signal(60e-6 / (1 + 1j * w * 2e-9))
    assert g == pytest.approx(60e-6, rel=1e-9)
    assert tau == pytest.approx(2e-9, rel=1e-3)


def test_lag_sign():
    assert mb.lag(60e-6 * np.exp(-1j * 0.0137)) == pytest.approx(0.0137 / (2 * math.pi * 1e6))
    assert mb.lag(60e-6 * np.exp(1j * 0.0137)) < 0
    with pytest.raises(MeasureError):
        mb.lag(-60e-6 + 1e-7j)


def test_noise_fit_known_answer():
    f = np.logspace(4, 7, 31)
    sw, fc = mb.noise_fit(f, 1e-23 * (1 + 8e4 / f))
    assert sw == pytest.approx(1e-23, rel=1e-6)
    assert fc == pytest.approx(8e4, rel=1e-6)
    with pytest.raises(MeasureError):
        mb.noise_fit(f, -1e-23 * np.ones_like(f))


def test_impedance_fit_known_answer():
    f = np.logspace(5, 7, 41)
    w = 2 * math.pi * f
    g, cp, c, r = 4e-8, 6e-13, 1.01e-11, 566.0
    z = 1 / (g + 1j * w * cp + 1 / (r + 1 / (1j * w * c)))
    found = mb.impedance_fit(f, z)
    for got, want in zip(found, (g, cp, c, r)):
        assert got == pytest.approx(want, rel=1e-4)


def test_impedance_fit_other_answer_and_garbled():
    f = np.logspace(5, 7, 41)
    w = 2 * math.pi * f
    z = 1 / (1e-8 + 1j * w * 2e-13 + 1 / (5000 + 1 / (1j * w * 5e-12)))
    assert mb.impedance_fit(f, z)[3] == pytest.approx(5000, rel=1e-4)
    with pytest.raises(MeasureError):
        mb.impedance_fit(f, 1 / (1j * w * 1e-11) * (1 + 0.2 * np.sin(f / 3e5)))
    with pytest.raises(MeasureError):
        mb.impedance_fit(f[:4], z[:4])


def test_write_params_layout(tmp_path):
    path = tmp_path / "model.par"
    mb.write_params(path, {"c": 1e-11, "mp": np.array([[0.0, 5000.0], [1.8, 190.0]])})
    lines = path.read_text().split("\n")
    assert lines[0].startswith("#")
    assert lines[1].split() == ["c", "1.000000000e-11"]
    assert lines[3].split()[0] == "mp" and float(lines[3].split()[2]) == 190.0


# measurements on the model's records

def test_psd_white_and_tone():
    rng = np.random.default_rng(1)
    dt, sigma = 1e-9, 1e-3
    t = np.arange(400000) * dt
    f, density = mb.psd(t, sigma * rng.standard_normal(len(t)), 100e-6)
    # white: one-sided density 2 sigma^2 dt over 10 kHz..10 MHz
    assert mb.band_rms(f, density, 1e4, 1e7) == pytest.approx(math.sqrt(2 * sigma ** 2 * dt * (1e7 - 1e4)), rel=0.03)
    f, density = mb.psd(t, 0.2 * np.sin(2 * math.pi * 1e6 * t), 100e-6)
    assert mb.band_rms(f, density, 1e4, 1e7) == pytest.approx(0.2 / math.sqrt(2), rel=0.02)
    # a tone outside the band reads as nothing
    assert mb.band_rms(f, density, 2e6, 1e7) < 0.01 * 0.2


def test_psd_garbled():
    t = np.arange(1000) * 1e-9
    with pytest.raises(MeasureError):
        mb.psd(t, np.ones(1000), 100e-6)
    t2 = t.copy()
    t2[500:] += 0.5e-9
    with pytest.raises(MeasureError):
        mb.psd(t2, np.ones(1000), 100e-9)


def test_search_amplitude_known_answer():
    # thd = 1 % at 5 mV: the search must not land at 2.5 or 10 mV
    amp, reached = mb.search_amplitude(lambda a: 100 * (a / 0.05) ** 2, 1e-3, 0.3)
    assert reached and 5e-3 / 1.006 <= amp < 5e-3
    amp, reached = mb.search_amplitude(lambda a: 100 * (a / 0.05) ** 2, 1e-3, 0.3, rounds=6, split=3)
    assert reached and 5e-3 / 1.009 <= amp < 5e-3
    # a jump from 0.6 % to 1.3 % at 20 mV: the answer lies just below it
    amp, reached = mb.search_amplitude(lambda a: 0.6 if a < 0.02 else 1.3, 1e-3, 0.3)
    assert reached and 0.02 / 1.006 <= amp < 0.02
    # THD that crosses 1 % twice: the first crossing, not the second
    amp, reached = mb.search_amplitude(lambda a: 1.5 if 0.01 <= a < 0.1 else 0.5, 1e-3, 0.3)
    assert reached and 0.01 / 1.006 <= amp < 0.01
    # compression first: THD stays below 1 % up to the top of the range
    assert mb.search_amplitude(lambda a: 0.5 * a / 0.3, 1e-3, 0.3) == (0.3, False)
    with pytest.raises(MeasureError):
        mb.search_amplitude(lambda a: 100 * (0.05 / a) ** 2, 1e-3, 0.3)
    with pytest.raises(MeasureError):
        mb.search_amplitude(lambda a: 1.0, 0.3, 1e-3)


def test_main_refuses_unknown_arguments_and_no_signoff(monkeypatch):
    with pytest.raises(MeasureError, match="unknown arguments"):
        mb.main(["x"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        mb.main([])


def test_vc_for_known_answer_and_order():
    vcs = [0.5, 0.9, 1.3]
    f0s = [1e6 * (0.2 + 0.9 * v - 0.05 * v * v) for v in vcs]
    want = [x for x in np.roots([-0.05, 0.9, 0.2 - 1]) if 0.5 <= x <= 1.3][0]
    assert mb.vc_for(vcs, f0s) == pytest.approx(want, rel=1e-9)
    with pytest.raises(MeasureError):
        mb.vc_for(vcs[::-1], f0s[::-1])
    with pytest.raises(MeasureError):
        mb.vc_for(vcs, [2e6, 3e6, 4e6])


def test_relative_error_sign_and_worst_in_both_orders():
    assert mb.relative_error(1.02, 1.0) == pytest.approx(2.0)
    assert mb.relative_error(0.97, 1.0) == pytest.approx(-3.0)
    errors = [mb.relative_error(1.02, 1.0), mb.relative_error(0.97, 1.0)]
    assert abs(measure.worst(errors)) == pytest.approx(3.0)
    assert abs(measure.worst(errors[::-1])) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        mb.relative_error(1.0, -1.0)


def test_run_ngspice_lets_only_an_edge_measure_fail(tmp_path):
    for name in ("model_meas_edge", "model_meas_other"):
        (tmp_path / f"{name}.sp").write_text((CASES / f"{name}.sp").read_text())
    assert "done" in mb.run_ngspice(tmp_path, "model_meas_edge")
    with pytest.raises(MeasureError, match="measure m_x failed"):
        mb.run_ngspice(tmp_path, "model_meas_other")
