import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import post  # noqa: E402
import results  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ring(f0=1.23e6, q=7.0, amp=0.02, final=0.0, t_end=12e-6, n=24000, sign=1):
    t = np.linspace(0, t_end, n)
    w0 = 2 * math.pi * f0
    alpha = w0 / (2 * q)
    wd = math.sqrt(w0 ** 2 - alpha ** 2)
    return t, final + sign * amp * np.exp(-alpha * t) * np.sin(wd * t)


# ringdown

def test_ringdown_known_answer():
    t, v = ring()
    f0, q = measure.ringdown(t, v, 0, t[-1], final=0.0)
    assert f0 == pytest.approx(1.23e6, rel=2e-3)
    assert q == pytest.approx(7.0, rel=2e-2)


def test_ringdown_other_answer_and_offset():
    # another Q and an offset: Q = 20 must not read as 10 or 40, f0 = 0.5 MHz not 1 MHz
    t, v = ring(f0=0.5e6, q=20.0, final=0.3, t_end=40e-6, n=40000)
    f0, q = measure.ringdown(t, v, 0, t[-1])
    assert f0 == pytest.approx(0.5e6, rel=2e-3)
    assert q == pytest.approx(20.0, rel=3e-2)


def test_ringdown_sign_does_not_matter_but_growth_fails():
    t, v = ring(sign=-1)
    assert measure.ringdown(t, v, 0, t[-1], final=0.0)[1] == pytest.approx(7.0, rel=2e-2)
    w = 2 * math.pi * 1e6
    growing = 0.01 * np.exp(w / 20 * t) * np.sin(w * t)
    with pytest.raises(measure.MeasureError):
        measure.ringdown(t, growing, 0, t[-1], final=0.0)


def test_ringdown_stops_at_the_settling_noise():
    t, v = ring(q=1.7, t_end=30e-6, n=30001)
    noise = 1e-12 * np.random.default_rng(1).choice([-1.0, 1.0], size=len(t))
    f0, q = measure.ringdown(t, v + noise, 0.0, t[-1], final=0.0, floor=0.01)
    assert f0 == pytest.approx(1.23e6, rel=2e-2)
    assert q == pytest.approx(1.7, rel=5e-2)


def test_ringdown_refuses_bad_input():
    t, v = ring()
    with pytest.raises(measure.MeasureError):
        measure.ringdown(t, np.zeros_like(t) + 0.1, 0, t[-1])  # no ringing
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ringdown(t, bad, 0, t[-1])
    with pytest.raises(measure.MeasureError):
        measure.ringdown(t[::-1], v, 0, t[-1])  # time running backwards
    with pytest.raises(measure.MeasureError):
        measure.ringdown(t[:5], v[:5], 0, t[-1])


# THD

def test_thd_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    w = 2 * math.pi * 1e6
    v = 0.15 * np.sin(w * t) + 0.0015 * np.sin(3 * w * t + 0.3) + 0.00075 * np.cos(2 * w * t)
    pct, pp = measure.thd(t, v, 1e6, 10)
    assert pct == pytest.approx(100 * math.hypot(0.0015, 0.00075) / 0.15, rel=1e-3)
    assert pp == pytest.approx(0.3, rel=2e-2)


def test_thd_counts_ninth_but_not_tenth():
    t = np.linspace(0, 20e-6, 40001)
    w = 2 * math.pi * 1e6
    v9 = np.sin(w * t) + 0.02 * np.sin(9 * w * t)
    v10 = np.sin(w * t) + 0.02 * np.sin(10 * w * t)
    assert measure.thd(t, v9, 1e6, 10)[0] == pytest.approx(2.0, rel=1e-3)
    assert measure.thd(t, v10, 1e6, 10)[0] < 0.01


def test_thd_refuses_short_record():
    t = np.linspace(0, 5e-6, 5001)
    with pytest.raises(measure.MeasureError):
        measure.thd(t, np.sin(2 * math.pi * 1e6 * t), 1e6, 10)


# worst-of

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 2.0, 1.0], [2.0, 1.0, -3.0]])
def test_worst_picks_largest_magnitude_in_any_order(values):
    assert measure.worst(values) == -3.0


def test_worst_with_other_key_both_orders():
    assert measure.worst([5.0, 9.0], key=lambda x: -x) == 5.0
    assert measure.worst([9.0, 5.0], key=lambda x: -x) == 5.0


def test_worst_refuses_empty_or_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# files and the post script

def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", ["time", "vbp"])
    (tmp_path / "a.dat").write_text("time vbp\n0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "a.dat", ["time", "vbp"])
    (tmp_path / "b.dat").write_text("time vlp\n0 1\n1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "b.dat", ["time", "vbp"])


def run_post(kind, folder):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "post.py"), kind, str(folder)],
                          capture_output=True, text=True)


def figures(text):
    """Every "name = number" line; a value that is not a finite number, or a name printed twice, fails."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) =(.*)$", text):
        try:
            number = float(value)
        except ValueError:
            pytest.fail(f"{name}: unparsed value {value!r}")
        if not math.isfinite(number) or name in found:
            pytest.fail(f"{name}: {value!r} is not a finite number, or printed twice")
        found[name] = number
    return found


def test_post_ring_known_answer_and_lp_sign(tmp_path):
    t = np.linspace(0, 30e-6, 30001)
    step = 10e-6
    _, bp = ring(t_end=20e-6, n=20001)
    vbp = np.concatenate([np.zeros(10000), bp[:20001]])[: len(t)]
    vin = np.where(t < step, 0.0, 0.02)
    for lp_sign in (1, -1):
        vlp = lp_sign * vin * (1 - np.exp(-(t - step).clip(0) / 1e-6))
        write(tmp_path / "ring.dat", ["time", "vbp", "vlp", "vin", "vlpi"], np.column_stack([t, vbp, 0.9 * vlp, vin, vlp]))
        done = run_post("ring", tmp_path)
        assert done.returncode == 0, done.stderr
        got = figures(done.stdout)
        assert got["f0_mhz"] == pytest.approx(1.23, rel=3e-3)
        assert got["q"] == pytest.approx(7.0, rel=3e-2)
        assert got["lp_gain"] == pytest.approx(lp_sign, rel=1e-2)
        assert got["lp_out_gain"] == pytest.approx(0.9 * lp_sign, rel=1e-2)


def test_post_tuned_released_ring_at_low_q(tmp_path):
    t = np.linspace(0, 30e-6, 30001)
    step = 10e-6
    vin = np.where(t < step, 0.0, 0.02)
    _, bp = ring(t_end=20e-6, n=20001)
    vbp = np.concatenate([np.zeros(10000), bp[:20001]])[: len(t)]
    write(tmp_path / "ring.dat", ["time", "vbp", "vlp", "vin", "vlpi"], np.column_stack([t, vbp, vin, vin, vin]))
    _, low = ring(q=1.8, t_end=20e-6, n=20001)
    released = np.concatenate([np.zeros(10000), low[:20001]])[: len(t)]
    write(tmp_path / "released.dat", ["time", "vbp"], np.column_stack([t, released]))
    done = run_post("tuned", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["q"] == pytest.approx(7.0, rel=3e-2)
    assert got["q_released"] == pytest.approx(1.8, rel=5e-2)
    assert got["f0_released_mhz"] == pytest.approx(1.23, rel=2e-2)
    (tmp_path / "released.dat").unlink()
    assert run_post("tuned", tmp_path).returncode != 0


def test_post_offset_worse_of_both_orders(tmp_path):
    t = np.linspace(50e-6, 60e-6, 101)
    for bp, lp, worst in ((0.004, -0.009, 9.0), (-0.009, 0.004, 9.0), (0.012, 0.003, 12.0)):
        write(tmp_path / "offset.dat", ["time", "vbp", "vlp"], np.column_stack([t, bp + 0 * t, lp + 0 * t]))
        done = run_post("offset", tmp_path)
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["offset_mv"] == pytest.approx(worst, rel=1e-6)


def test_post_integ_known_answer_and_wrong_column(tmp_path):
    t = np.linspace(0, 40e-6, 40001)
    w = 2 * math.pi * 1e6
    v = 0.15 * np.sin(w * t) + 0.0006 * np.sin(3 * w * t)
    write(tmp_path / "out.dat", ["time", "vout"], np.column_stack([t, v]))
    done = run_post("integ", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["thd_pct"] == pytest.approx(0.4, rel=1e-3)
    assert got["vout_mvpp"] == pytest.approx(300, rel=2e-2)
    write(tmp_path / "out.dat", ["time", "vbp"], np.column_stack([t, v]))
    assert run_post("integ", tmp_path).returncode != 0


@pytest.mark.parametrize("kind", ["ring", "tuned", "thd", "integ", "offset", "noise", "im3"])
def test_post_fails_on_missing_input(tmp_path, kind):
    done = run_post(kind, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_fails_on_garbled_noise(tmp_path):
    f = np.logspace(4, 7, 301)
    write(tmp_path / "spectrum.dat", ["frequency", "onoise_spectrum"], np.column_stack([f, 20e-9 + 0 * f]))
    (tmp_path / "noise.raw").write_text("Variables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\tgarbage\n")
    assert run_post("noise", tmp_path).returncode != 0
    (tmp_path / "noise.raw").write_text("Variables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t1.2e-5\n")
    (tmp_path / "spectrum.dat").write_text("frequency onoise_spectrum\n1e4 2e-8\n2e4 nan\n")
    assert run_post("noise", tmp_path).returncode != 0


def test_post_noise_refuses_totals_that_disagree(tmp_path):
    f = np.logspace(4, 7, 3001)
    write(tmp_path / "spectrum.dat", ["frequency", "onoise_spectrum"], np.column_stack([f, 20e-9 + 0 * f]))
    fine = 20e-9 * math.sqrt(1e7 - 1e4)
    for total, ok in ((fine * 1.003, True), (fine * 1.05, False)):
        (tmp_path / "noise.raw").write_text(f"Variables:\n\t0\tv(onoise_total)\tvoltage\nValues:\n 0\t{total}\n")
        done = run_post("noise", tmp_path)
        assert (done.returncode == 0) == ok, done.stderr
    assert figures(done.stdout) == {} and "differ" in done.stderr


# im3

def two_tones(t, a_low=0.075, a_high=0.075, p_low=75e-6, p_high=23.7e-6):
    w = 2 * math.pi
    return (a_low * np.sin(w * 0.98e6 * t) + a_high * np.sin(w * 1.02e6 * t + 0.4)
            + p_low * np.sin(w * 0.94e6 * t + 1.1) + p_high * np.cos(w * 1.06e6 * t))


def test_im3_known_answer_either_side_and_tone_order():
    t = np.linspace(0, 100e-6, 200001)
    for p_low, p_high in ((75e-6, 23.7e-6), (23.7e-6, 75e-6)):
        v = two_tones(t, p_low=p_low, p_high=p_high)
        for f1, f2 in ((0.98e6, 1.02e6), (1.02e6, 0.98e6)):
            dbc, pp = measure.im3(t, v, f1, f2, 50e-6)
            assert dbc == pytest.approx(-60.0, abs=0.01)
            assert pp == pytest.approx(0.30, rel=1e-2)
    # -40 dBc is not -46 or -34: a factor of 2 in the product shows
    v = two_tones(t, p_low=750e-6, p_high=0)
    assert measure.im3(t, v, 0.98e6, 1.02e6, 50e-6)[0] == pytest.approx(-40.0, abs=0.01)
    # unequal tones: the product is taken against their mean
    v = two_tones(t, a_low=0.1, a_high=0.05, p_low=75e-6, p_high=0)
    assert measure.im3(t, v, 0.98e6, 1.02e6, 50e-6)[0] == pytest.approx(20 * math.log10(75e-6 / 0.075), abs=0.01)


def test_im3_refuses_bad_windows_and_input():
    t = np.linspace(0, 100e-6, 200001)
    v = two_tones(t)
    with pytest.raises(measure.MeasureError):
        measure.im3(t, v, 0.98e6, 1.02e6, 47e-6)  # no whole number of periods
    with pytest.raises(measure.MeasureError):
        measure.im3(t[:1000], v[:1000], 0.98e6, 1.02e6, 50e-6)  # record too short
    with pytest.raises(measure.MeasureError):
        measure.im3(t, v, 1e6, 1e6, 50e-6)
    bad = v.copy()
    bad[5] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.im3(t, bad, 0.98e6, 1.02e6, 50e-6)


def test_post_im3_known_and_garbled(tmp_path):
    t = np.linspace(0, 100e-6, 20001)
    write(tmp_path / "two.dat", ["time", "vbp"], np.column_stack([t, two_tones(t, p_low=0, p_high=237e-6)]))
    done = run_post("im3", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["im3_dbc"] == pytest.approx(-50.0, abs=0.05)
    (tmp_path / "two.dat").write_text("time vbp\n0 0.1\n1e-6 zz\n")
    assert run_post("im3", tmp_path).returncode != 0


# the ngspice control snippets, on ideal circuits with known answers

def ngspice(case, folder, may_fail=()):
    """Runs a case deck; any error, on either stream, fails, except a failed measure named in may_fail."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the snippets cannot be tested")
    text = (CASES / case).read_text().replace("../../benches/lib/", str(ROOT / "benches" / "lib") + "/")
    (folder / case).write_text(text)
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    errors = [line for line in (done.stdout + "\n" + done.stderr).splitlines() if line.startswith("Error")
              and not ((m := re.match(r"Error: measure\s+(\w+)\s", line)) and m[1] in may_fail)]
    assert not errors, errors
    return figures(done.stdout)


def test_ac_f0q_and_search_f0(tmp_path):
    got = ngspice("rlc_ac.sp", tmp_path)
    assert got["known_f0"] == pytest.approx(1.23e6, rel=1e-3)
    assert got["known_q"] == pytest.approx(7.0, rel=1e-2)
    assert got["search_vc"] == pytest.approx(1.0, abs=1e-3)
    assert got["search_f0"] == pytest.approx(1e6, rel=1e-4)
    # f0 is linear in vc_set here: two bisections, then the interpolation lands
    assert got["search_steps"] <= 4


def test_search_q(tmp_path):
    got = ngspice("rlc_q.sp", tmp_path)
    assert got["vp_for_q5"] == pytest.approx(0.5, abs=2e-3)
    assert got["vp_for_q20"] == pytest.approx(2.0, abs=5e-3)
    assert got["q_found5"] == pytest.approx(5.0, rel=1e-2)
    assert got["q_found20"] == pytest.approx(20.0, rel=1e-2)
    # bisection alone takes 14 steps; the interpolation must stop well before
    assert got["steps_q5"] <= 10
    assert got["steps_q20"] <= 10


def test_loopgain_known_loop(tmp_path):
    got = ngspice("loopgain_known.sp", tmp_path)
    assert got["ugf_hz"] == pytest.approx(0.9576e6, rel=1e-2)
    assert got["pm_deg"] == pytest.approx(73.3, abs=0.5)


def test_loopgain_wrong_sign_fails(tmp_path):
    got = ngspice("loopgain_flipped.sp", tmp_path)
    # the same magnitude as the known loop, so the crossing exists; only the sign is wrong
    assert got["ugf_hz"] == pytest.approx(0.9576e6, rel=1e-2)
    assert got["pm_deg"] == -1000


def test_pm_takes_the_worse_of_two_crossings_in_either_order(tmp_path):
    got = ngspice("pm_two_crossings.sp", tmp_path)
    # the last crossing worse: 54.98 degrees at 6.5009 MHz, not 127.01 at 114.42 kHz
    assert got["last_ugf1"] == pytest.approx(114.42e3, rel=2e-3)
    assert got["last_ugf"] == pytest.approx(6.5009e6, rel=2e-3)
    assert got["last_pm"] == pytest.approx(54.98, abs=0.2)
    # the first crossing worse: 59.51 degrees at 109.89 kHz, not 101.49 at 14.264 MHz
    assert got["first_ugf1"] == pytest.approx(109.89e3, rel=2e-3)
    assert got["first_ugf"] == pytest.approx(14.264e6, rel=2e-3)
    assert got["first_pm"] == pytest.approx(59.51, abs=0.2)


def test_pm_without_a_falling_crossing_leaves_the_sentinel(tmp_path):
    got = ngspice("pm_no_crossing.sp", tmp_path, may_fail=("m_ugf", "m_ugf1"))
    for case in ("below", "above"):
        assert got[f"{case}_pm"] == -1000
        assert got[f"{case}_ugf"] == -1
    # the failed measures are errors unless the bench lets them fail, as cmloop and biasloop do
    with pytest.raises(AssertionError):
        ngspice("pm_no_crossing.sp", tmp_path)


def test_pick_min_pm_in_any_order_with_its_ugf(tmp_path):
    got = ngspice("pick_min_pm.sp", tmp_path)
    for case, ugf in (("first", 1e6), ("last", 3e6), ("middle", 2e6)):
        assert got[f"{case}_pm"] == 40
        assert got[f"{case}_ugf"] == ugf
        assert got[f"{case}_runs"] == 3
    # of equal margins the first stays, with its ugf
    assert (got["equal_pm"], got["equal_ugf"]) == (40, 1e6)
    # a loop with no crossing among real ones, either side
    assert (got["nocross_first_pm"], got["nocross_first_ugf"]) == (-1000, -1)
    assert (got["nocross_last_pm"], got["nocross_last_ugf"]) == (-1000, 5e6)


def test_pick_min_pm_of_each_loop_then_of_both(tmp_path):
    # as cmloop: each loop's series, then a series of the two; the smaller in loop 1, then in loop 2
    got = ngspice("pick_min_pm.sp", tmp_path)
    assert (got["loops_one_pm1"], got["loops_one_pm2"]) == (62, 70)
    assert (got["loops_one_pm"], got["loops_one_ugf"]) == (62, 2e6)
    assert (got["loops_two_pm1"], got["loops_two_pm2"]) == (75, 64)
    assert (got["loops_two_pm"], got["loops_two_ugf"]) == (64, 4e6)


def test_pick_max_q_in_any_order_and_a_missing_peak(tmp_path):
    got = ngspice("pick_max_q.sp", tmp_path)
    for case in ("first", "last", "middle"):
        assert got[f"{case}_q"] == 28.6
        assert got[f"{case}_runs"] == 3
    for case in ("missing_first", "missing_last"):
        assert got[f"{case}_q"] == 1000
        assert got[f"{case}_runs"] == 3


def test_picks_fed_no_run_or_a_bad_run_leave_their_sentinels(tmp_path):
    got = ngspice("pick_min_pm.sp", tmp_path)
    assert (got["none_pm"], got["none_ugf"], got["none_runs"]) == (-1000, -1, 0)
    got = ngspice("pick_max_q.sp", tmp_path)
    assert (got["none_q"], got["none_runs"]) == (1000, 0)
    got = ngspice("pick_missing.sp", tmp_path)
    for bad in ("missing", "nan"):
        for side in ("first", "last"):
            assert got[f"{bad}_{side}_pm"] == -1000
            assert got[f"{bad}_{side}_q"] == 1000


def test_the_sentinels_fail_their_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    rows = {row["figure"]: row for row in results.rows_of("signoff/biquad.toml")}
    for figure, sentinel in (("cmloop.pm_deg", -1000), ("biasloop.pm_deg", -1000), ("tune.q_vpmax", 1000)):
        row = rows[figure]
        assert "min" in row or "max" in row, figure
        assert sentinel < row.get("min", -math.inf) or sentinel > row.get("max", math.inf), figure


def test_figures_refuse_an_unparsed_line():
    assert figures("pm_deg = 64.8154\nm_ugf1              =  3.0e+06\n") == {"pm_deg": 64.8154}
    for text in ("pm_deg = \n", "pm_deg =\n", "pm_deg = 6x\n", "pm_deg = nan\n", "pm_deg = 1\npm_deg = 2\n"):
        with pytest.raises(pytest.fail.Exception):
            figures(text)


def test_noise_of_an_rc(tmp_path):
    ngspice("rc_noise.sp", tmp_path)
    done = run_post("noise", tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    k, temp, r, c = 1.380649e-23, 300.15, 1e4, 1e-11
    fc = 1 / (2 * math.pi * r * c)
    known = math.sqrt(4 * k * temp * r * fc * (math.atan(1e7 / fc) - math.atan(1e4 / fc)))
    assert got["vn_uvrms"] == pytest.approx(known * 1e6, rel=2e-3)
    assert got["vn_flicker_uvrms"] == pytest.approx(0.0, abs=1e-3)
    assert got["share_bench_pct"] == pytest.approx(100, rel=1e-2)


def test_noise_integral_known_answer():
    f = np.logspace(4, 7, 3001)
    white = np.full_like(f, 20e-9)
    assert measure.integrated_noise(f, white) == pytest.approx(20e-9 * math.sqrt(1e7 - 1e4), rel=1e-9)
    pink = 20e-9 * np.sqrt(1e6 / f)
    assert measure.integrated_noise(f, pink) == pytest.approx(20e-9 * math.sqrt(1e6 * math.log(1e3)), rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(f, -white)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(f[::-1], white)


def test_ringdown_on_a_simulated_rlc(tmp_path):
    ngspice("rlc_ring.sp", tmp_path)
    data = measure.read_wrdata(tmp_path / "ring.dat", ["time", "vbp"])
    f0, q = measure.ringdown(data["time"], data["vbp"], 1.05e-6, data["time"][-1], final=0.0)
    assert f0 == pytest.approx(1.23e6, rel=3e-3)
    assert q == pytest.approx(7.0, rel=3e-2)


def test_vc_window_prints_outside_when_no_vc_reaches(tmp_path):
    got = ngspice("rlc_window.sp", tmp_path)
    assert got["vc_inside"] == pytest.approx(0.8, abs=1e-3)
    assert got["err_inside"] < 0.1
    assert got["vc_slow"] == 1.5
    assert got["err_slow"] == pytest.approx(30, abs=0.1)
    assert got["vc_fast"] == 0.3
    assert got["err_fast"] == pytest.approx(20, abs=0.1)


def test_envelope_lands_from_either_side_and_under_compression(tmp_path):
    got = ngspice("tones_envelope.sp", tmp_path)
    for case in (1, 2):
        # the first pass reads 0.62 or 1.48 times the target: one rescale lands on the linear circuit
        assert got[f"landed_{case}"] == 1
        assert 300.5 <= got[f"env_{case}"] <= 303
        assert got[f"va_{case}"] == pytest.approx(0.3015 / 4 / 0.9270, rel=2e-3)
        assert got[f"passes_{case}"] == 2
    assert got["landed_sat"] == 1
    assert 300.5 <= got["env_sat"] <= 303
    # the tanh takes more tone than the linear circuit for the same envelope
    assert got["va_sat"] > 1.1 * got["va_1"]
    # out of passes: the snippet says it did not land, so the deck writes no record
    assert got["landed_short"] == 0
    assert got["passes_short"] == 1
    assert got["env_short"] < 300
    # another aim lands within 1 % above it, not above 300 mVpp
    assert got["landed_half"] == 1
    assert 150.25 <= got["env_half"] <= 151.5
    assert got["va_half"] == pytest.approx(0.15075 / 4 / 0.9270, rel=2e-3)
    assert got["passes_half"] == 2


def test_envelope_without_an_aim_fails(tmp_path):
    text = (CASES / "tones_envelope.sp").read_text().replace("set s_envaim = 300\n", "")
    (tmp_path / "no_aim.sp").write_text(text.replace("../../benches/lib/", str(ROOT / "benches" / "lib") + "/"))
    done = subprocess.run(["ngspice", "-b", "no_aim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "s_envaim: no such variable" in done.stdout + done.stderr


def test_envelope_without_a_pass_count_fails(tmp_path):
    text = (CASES / "tones_envelope.sp").read_text().replace("set s_passes = 4\n", "")
    (tmp_path / "no_count.sp").write_text(text.replace("../../benches/lib/", str(ROOT / "benches" / "lib") + "/"))
    done = subprocess.run(["ngspice", "-b", "no_count.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "s_passes: no such variable" in done.stdout + done.stderr
