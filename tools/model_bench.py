import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
F_AC = 1e6
COMPARE_VC = (0.5, 0.9, 1.3)
DT = 1e-9
# simulations run at once within one corner's bench
WORKERS = 3
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!: measure)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open|^Undefined parameter|no such vector", re.M)
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
# the edges of a bandpass peak that a search step may miss, which the snippets read as -1
MAY_FAIL = {"m_fa", "m_fb", "m_fl", "m_fu"}


def inline(path, seen=()):
    """The deck at path with every .include of a project file written out, relative to the including file."""
    path = pathlib.Path(path)
    if path in seen:
        raise MeasureError(f"{path.name} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck or snippet")
    lines = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines += inline(path.parent / words[1].strip("\"'"), (*seen, path))
        else:
            lines.append(line)
    return lines


def write_deck(folder, name, header, netlist, params=None):
    """A run deck: the sign-off's header and netlist, then the block deck, its .params overridden."""
    body = inline(DECKS / f"{name}.sp")
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".end"]
    if not ends:
        raise MeasureError(f"{name}.sp has no .end")
    body = body[1:ends[-1]]
    extra = [f".param {key}={value:.9g}" for key, value in (params or {}).items()]
    text = [f"* model bench: {name}", f'.include "{header}"', f'.include "{netlist}"', *body, *extra, ".end", ""]
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(text))
    return deck


def run_ngspice(folder, name):
    """Run a deck written by write_deck in folder; its log, which must hold no error."""
    log = pathlib.Path(folder) / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    found = ERRORS.search(text)
    failed = sorted({a or b for a, b in FAILED_MEASURE.findall(text)} - MAY_FAIL)
    if done.returncode != 0 or found or failed:
        what = found[0] if found else f"measure {failed[0]} failed" if failed else "see the log"
        raise MeasureError(f"ngspice {name}.sp failed (exit {done.returncode}): {what}")
    return done.stdout


def read_table(path, columns):
    """Rows of a wrdata file without header: an array of the given number of columns, all finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file (did the simulation run?)")
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().split("\n") if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None
    if not rows or any(len(row) != columns for row in rows):
        raise MeasureError(f"{path.name}: empty, or rows not of {columns} columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: holds nan or inf")
    return table


def bias_table(table):
    """(V_C, IB) rows from the bias deck's sweep (columns vc, ib, ...): IB must rise with V_C."""
    vc, ib = table[:, 0], table[:, 1]
    if np.any(np.diff(vc) <= 0):
        raise MeasureError("the bias sweep's V_C does not rise")
    if np.any(np.diff(ib) <= 0) or ib[-1] <= 0:
        raise MeasureError("IB does not rise with V_C")
    return np.column_stack([vc, ib])


def transconductance(v, i, g, span=0.25):
    """K3, K5 and IMAX of a static transfer i(v): K3 and K5 from a least-squares fit of its odd part over the
    sweep's points in 0 < v <= span by i = g0 v (1 - K3 v^2 - K5 v^4), relative to the fit's own slope g0, so
    that the small-signal transconductance g (from AC) enters only as a check that g0 is the same gain (within
    20 %: the two part by up to 10 % at the lowest IB at the cold corners); IMAX half the span of i. A single
    point read as a cubic would take the fifth order for the third."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    if len(v) < 5 or v.shape != i.shape or np.any(np.diff(v) <= 0) or v[0] > -span or v[-1] < span:
        raise MeasureError(f"the sweep must rise through +-{span} V")
    if not g > 0:
        raise MeasureError(f"a transconductance of {g:g} S: not positive")
    x = v[(v > 0) & (v <= span + 1e-12)]
    if len(x) < 3:
        raise MeasureError(f"the sweep holds {len(x)} points in 0..{span} V, at least 3 are needed")
    odd = (np.interp(x, v, i) - np.interp(-x, v, i)) / 2
    if np.any(odd <= 0):
        raise MeasureError("the transfer does not rise with the input")
    g0, a3, a5 = np.linalg.lstsq(np.column_stack([x, -x ** 3, -x ** 5]), odd, rcond=None)[0]
    if not abs(g0 / g - 1) <= 0.2:
        raise MeasureError(f"the static slope {g0:g} S and the transconductance {g:g} S differ by more than 20 %")
    return a3 / g0, a5 / g0, (np.max(i) - np.min(i)) / 2


def small_signal(y, f=F_AC):
    """G and TAU of a transconductance y = G / (1 + j w TAU) read at f."""
    tau = lag(y, f)
    return abs(y) * math.hypot(1, 2 * math.pi * f * tau), tau


def lag(y, f=F_AC):
    """The lag TAU (s) of a transconductance y = G exp(-j w TAU) at f: positive for a lag."""
    if not np.real(y) > 0:
        raise MeasureError("the transconductance's real part is not positive: wrong sign or no gain")
    return -np.angle(y) / (2 * math.pi * f)


def noise_fit(f, s):
    """SW and FC of a density s (A^2/Hz) = SW (1 + FC / f), by least squares on the relative error."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if len(f) < 4 or np.any(s <= 0) or np.any(f <= 0):
        raise MeasureError("a noise density needs four or more positive points")
    a = np.column_stack([1 / s, 1 / (f * s)])
    (sw, b), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
    if sw <= 0 or b < 0:
        raise MeasureError(f"the density is not white plus flicker (SW {sw:g}, SW FC {b:g})")
    return sw, b / sw


def impedance_fit(f, z):
    """g, Cp, C and r of one side's impedance z(f): Y = g + j w Cp + 1 / (r + 1 / (j w C)), by Gauss-Newton on
    the relative error of Y from a start that takes C from the lowest frequency and r from the real part of Z."""
    f, z = np.asarray(f, float), np.asarray(z, complex)
    if len(f) < 6 or np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(z == 0):
        raise MeasureError("an impedance fit needs six or more points on rising frequencies")
    w, y = 2 * math.pi * f, 1 / z
    scale = np.array([1e-7, 1e-12, 1e-11, 1e3])

    def model(p):
        g, cp, c, r = p * scale
        return g + 1j * w * cp + 1 / (r + 1 / (1j * w * c))

    c0 = np.imag(y[0]) / w[0]
    r0 = max(float(np.real(z[len(z) // 2])), 1.0)
    p = np.array([0.0, 0.0, c0, r0]) / scale
    for _ in range(60):
        e = (model(p) - y) / np.abs(y)
        jac = np.empty((len(f), 4), complex)
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-6 * max(abs(p[k]), 1e-3)
            jac[:, k] = ((model(p + step) - y) / np.abs(y) - e) / step[k]
        a = np.vstack([jac.real, jac.imag])
        b = -np.concatenate([e.real, e.imag])
        dp, *_ = np.linalg.lstsq(a, b, rcond=None)
        p = p + dp
        if np.max(np.abs(dp) / np.maximum(np.abs(p), 1e-3)) < 1e-9:
            break
    else:
        raise MeasureError("the impedance fit did not converge in 60 steps")
    residual = float(np.max(np.abs((model(p) - y) / y)))
    g, cp, c, r = p * scale
    if c <= 0 or r <= 0 or residual > 0.01:
        raise MeasureError(f"the impedance is not that of C in series with r (C {c:g}, r {r:g}, residual {residual:.3g})")
    return g, cp, c, r


def psd(t, v, segment):
    """One-sided power spectral density (V^2/Hz) of a uniformly sampled v by Welch's method: Hann windows of
    `segment` seconds overlapping by half; returns the frequencies and the density."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 16 or not np.all(np.isfinite(v)):
        raise MeasureError("needs two equal 1-D finite arrays")
    dt = np.diff(t)
    if np.any(dt <= 0) or np.max(np.abs(dt - dt[0])) > 1e-6 * dt[0]:
        raise MeasureError("the record is not uniformly sampled")
    n = int(round(segment / dt[0]))
    if n < 16 or n > len(v):
        raise MeasureError("the record is shorter than one segment")
    window = np.hanning(n)
    starts = range(0, len(v) - n + 1, n // 2)
    total = np.zeros(n // 2 + 1)
    for k in starts:
        part = v[k:k + n] - np.mean(v[k:k + n])
        total += np.abs(np.fft.rfft(part * window)) ** 2
    density = 2 * dt[0] * total / len(starts) / np.sum(window ** 2)
    density[0] /= 2
    if n % 2 == 0:
        density[-1] /= 2
    return np.fft.rfftfreq(n, dt[0]), density


def band_rms(f, density, low, high):
    """RMS over low..high of a power density on a uniform frequency grid."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten frequencies inside the band")
    return math.sqrt(float(np.sum(density[inside])) * (f[1] - f[0]))


def spice_number(word):
    """A SPICE number with its scale suffix (60f, 1.5u, 2meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.strip().lower())
    if not found:
        raise MeasureError(f"{word!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(found[1]) * scale.get(found[2], 1.0)


def wiring(text, name):
    """The value of the estimated wiring capacitor `name` in a netlist."""
    found = re.search(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", text)
    if not found:
        raise MeasureError(f"no capacitor {name} in the netlist")
    return spice_number(found[1])


def points(text):
    """(V_C, V_P, f0, Q) of each 'point' line that a whole-circuit deck echoes; f0 or Q of -1 is a missing peak."""
    rows = []
    for line in text.split("\n"):
        if line.startswith("point "):
            words = line.split()
            try:
                rows.append(tuple(float(word) for word in words[1:5]))
            except (ValueError, IndexError):
                raise MeasureError(f"unreadable point line: {line!r}") from None
            if len(words) != 5 or min(rows[-1][2:]) <= 0:
                raise MeasureError(f"a point without f0 or Q: {line!r}")
    if not rows:
        raise MeasureError("the deck echoed no point")
    return rows


def relative_error(model, transistor):
    """Signed error of the model in % of the transistors' figure."""
    if not transistor > 0 or not math.isfinite(model):
        raise MeasureError(f"can't compare {model!r} with {transistor!r}")
    return 100 * (model / transistor - 1)


class Model:
    """The model compiled in Icarus in folder, run with a parameter file."""

    def __init__(self, folder, params):
        self.folder, self.params, self.count = pathlib.Path(folder).resolve(), pathlib.Path(params).resolve(), itertools.count(1)
        sources = [ROOT / "model" / "biquad_rnm.sv", ROOT / "model" / "run_rnm.sv"]
        self.binary = self.folder / "rnm.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-s", "run_rnm", "-o", str(self.binary), *map(str, sources)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")

    def run(self, mode, vc, vp, tstop, **more):
        """Differential BP and LP of one run: time, vbp, vlp."""
        number = next(self.count)
        out = self.folder / f"rnm{number}.dat"
        args = {"params": self.params, "mode": mode, "vc": f"{vc:.6g}", "vp": f"{vp:.6g}", "tstop": f"{tstop:.6g}",
                "dt": f"{DT:.6g}", "out": out} | {key: f"{value:.9g}" if isinstance(value, float) else value for key, value in more.items()}
        done = subprocess.run(["vvp", "-n", str(self.binary), *(f"+{key}={value}" for key, value in args.items())],
                              cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"rnm{number}.log").write_text(" ".join(f"+{k}={v}" for k, v in args.items()) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?i)\b(fatal|error)\b", done.stdout + done.stderr):
            raise MeasureError(f"the model's run {number} failed: {(done.stdout + done.stderr).strip()[-300:]}")
        data = measure.read_wrdata(out, ["time", "vbp", "vlp"])
        return data["time"], data["vbp"], data["vlp"]

    def ring(self, vc, vp):
        """f0 (Hz) and Q of the BP ring after an input step."""
        t, vbp, _ = self.run("step", vc, vp, 60e-6, amp=0.01, tstep_in=1e-6, decim=5)
        return measure.ringdown(t, vbp, 1.5e-6, 60e-6)

    def thd(self, vc, vp, amp, f):
        """THD (%) and the fundamental's amplitude (V) at BP for a tone of amplitude amp (V) at f."""
        t, vbp, _ = self.run("tone", vc, vp, 20e-6 + 10 / f, amp=amp, f1=f, decim=2)
        amps, _ = measure.harmonics(t, vbp, f, 10)
        if amps[0] <= 0:
            raise MeasureError("no fundamental")
        return 100 * math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0], float(amps[0])

    def noise(self, vc, vp, tstop=2e-4, seed=1):
        """The BP's integrated noise (V rms), 10 kHz..10 MHz, from a silent run with the noise on."""
        t, vbp, _ = self.run("silent", vc, vp, tstop, noise=1, seed=seed, hold=4, decim=1)
        keep = t >= 20e-6
        f, density = psd(t[keep], vbp[keep], 100e-6)
        return band_rms(f, density, 1e4, 1e7)


def ota_tables(dc, gm, yo, n1, n2):
    """Rows IB G TAU K3 KT GO IMAX SW FC CO CI K5 for ota and ota_damp from the ota deck's files: dc (vd ib i1 i2),
    gm (f ib vd y1r y1i y2r y2i x1r x1i x2r x2i: y the output current, x the input current), yo (f ib y1r y1i y2r
    y2i) and the two noise files (f ib density). CO and CI are the output and input capacitance of one side."""
    tables = {"ota": [], "damp": []}
    for ib in np.unique(dc[:, 1]):
        for name, k, noise in (("ota", 0, n1), ("damp", 1, n2)):
            rows = dc[:, 1] == ib
            at = {vd: gm[(gm[:, 1] == ib) & (gm[:, 2] == vd)] for vd in (0.0, 0.1)}
            out = yo[yo[:, 1] == ib]
            spectrum = noise[noise[:, 1] == ib]
            if any(len(part) != 1 for part in at.values()) or len(out) != 1 or len(spectrum) < 4:
                raise MeasureError(f"the ota deck's files lack IB = {ib:g} A")
            g, tau = small_signal(complex(*at[0.0][0, 3 + 2 * k:5 + 2 * k]))
            k3, k5, imax = transconductance(dc[rows, 0], dc[rows, 2 + k], g)
            tau1 = lag(complex(*at[0.1][0, 3 + 2 * k:5 + 2 * k]))
            sw, fc = noise_fit(spectrum[:, 0], spectrum[:, 2] ** 2)
            w = 2 * math.pi * F_AC
            tables[name].append([ib, g, tau, k3, (tau1 / tau - 1) / 0.1 ** 2, -out[0, 2 + 2 * k], imax, sw, fc,
                                 -out[0, 3 + 2 * k] / w, at[0.0][0, 8 + 2 * k] / w, k5])
    return {name: np.array(rows) for name, rows in tables.items()}


def drawn_ota(ota, gm):
    """The table of the ota inside the drawn integrator: G, TAU, KT and CI from the integ deck's file (f ib vd yr
    yi xr xi at 1 MHz, outputs held), the static, output and noise columns from the schematic ota's table at the
    same IB."""
    rows = []
    for row in ota:
        at = {vd: gm[(gm[:, 1] == row[0]) & (gm[:, 2] == vd)] for vd in (0.0, 0.1)}
        if any(len(part) != 1 for part in at.values()):
            raise MeasureError(f"the integ deck's file lacks IB = {row[0]:g} A")
        y0, y1 = (complex(*at[vd][0, 3:5]) for vd in (0.0, 0.1))
        g, tau = small_signal(y0)
        new = row.copy()
        new[1], new[2], new[4] = g, tau, (lag(y1) / tau - 1) / 0.1 ** 2
        new[10] = at[0.0][0, 6] / (2 * math.pi * at[0.0][0, 0])
        rows.append(new)
    return np.array(rows)


def output_table(out, ib):
    """Rows VO REM_OTA REM_DAMP: the output current of ota and ota_damp against the differential output
    voltage, input at rest, less its linear part (the slope through +-20 mV), at IB between the deck's grid
    values; from the ota deck's file (vo ib i1 i2)."""
    grid = np.unique(out[:, 1])
    if not grid[0] <= ib <= grid[-1]:
        raise MeasureError(f"IB = {ib:g} A lies outside the output sweep's {grid[0]:g}..{grid[-1]:g} A")
    k = min(int(np.searchsorted(grid, ib)), len(grid) - 1)
    lo, hi = grid[max(k - 1, 0)], grid[k]
    u = 0.0 if hi == lo else (ib - lo) / (hi - lo)
    curves = []
    for at in (lo, hi):
        part = out[out[:, 1] == at]
        vo = part[:, 0]
        if len(vo) < 5 or np.any(np.diff(vo) <= 0) or vo[0] > -0.02 or vo[-1] < 0.02:
            raise MeasureError("the output sweep must rise through +-20 mV")
        rows = []
        for col in (2, 3):
            slope = (np.interp(0.02, vo, part[:, col]) - np.interp(-0.02, vo, part[:, col])) / 0.04
            rows.append(part[:, col] - np.interp(0.0, vo, part[:, col]) - slope * vo)
        curves.append(np.column_stack([vo, *rows]))
    if curves[0].shape != curves[1].shape or np.any(curves[0][:, 0] != curves[1][:, 0]):
        raise MeasureError("the output sweeps differ in their voltages")
    return (1 - u) * curves[0] + u * curves[1]


def mp_table(z):
    """Rows VP R, and the median C, Cp and g, from the integ deck's file (f vp zr zi), one fit for each V_P."""
    rows, fits = [], []
    for vp in np.unique(z[:, 1]):
        part = z[z[:, 1] == vp]
        g, cp, c, r = impedance_fit(part[:, 0], part[:, 2] + 1j * part[:, 3])
        rows.append([vp, r])
        fits.append([g, cp, c])
    fits = np.array(fits)
    if len(rows) < 2:
        raise MeasureError("the integ deck gave fewer than two V_P")
    return np.array(rows), *np.median(fits, axis=0)


def extract(folder, header, netlist, also=()):
    """Simulate the blocks at this corner and return the model's parameters, scalars and tables, and the logs of
    the decks named in `also`, which run beside the block decks."""
    folder = pathlib.Path(folder)
    write_deck(folder, "bias", header, netlist)
    run_ngspice(folder, "bias")
    b = read_table(folder / "bias.dat", 6)
    bias = bias_table(b)
    at = {name: float(np.interp(0.9, b[:, 0], b[:, k])) for name, k in (("ib", 1), ("ibc", 3), ("ibs", 4), ("vcmi", 5))}

    decks = {"ota": {"vcmi_v": at["vcmi"]}, "integ": {"ib": at["ib"], "ibc": at["ibc"], "vcmi_v": at["vcmi"]},
             "integ_ota": {"ib": at["ib"], "ibc": at["ibc"], "vcmi_v": at["vcmi"]},
             "sf": {"ibs": at["ibs"], "vcmi_v": at["vcmi"]}} | {name: {} for name in also}
    for name, values in decks.items():
        write_deck(folder, name, header, netlist, values)
    # the longest first: the whole circuit, the integrator, the ota
    order = [*also, "integ", "ota", "integ_ota", "sf"]
    with ThreadPoolExecutor(WORKERS) as pool:
        logs = dict(zip(order, pool.map(lambda name: run_ngspice(folder, name), order)))

    tables = ota_tables(read_table(folder / "ota_dc.dat", 4), read_table(folder / "ota_gm.dat", 11),
                        read_table(folder / "ota_yo.dat", 6), read_table(folder / "ota_n1.dat", 3),
                        read_table(folder / "ota_n2.dat", 3))
    tables["oout"] = output_table(read_table(folder / "ota_out.dat", 4), at["ib"])
    mp, g_integ, cp_integ, c = mp_table(read_table(folder / "integ_z.dat", 4))
    tables["oint"] = drawn_ota(tables["ota"], read_table(folder / "integ_gm.dat", 7))

    vocm = re.search(r"(?m)^sf_vocm = (\S+)", logs["sf"])
    if not vocm:
        raise MeasureError("the sf deck printed no sf_vocm")
    ac = read_table(folder / "sf_ac.dat", 5)
    h = ac[:, 1] + 1j * ac[:, 2]
    sf_noise = read_table(folder / "sf_noise.dat", 2)
    cin = ac[-1, 4] / (2 * math.pi * ac[-1, 0])

    wires = (ROOT / "spice" / "biquad.spice").read_text()
    # the integrator's own fit at IB(0.9 V) holds its ota's output: the model adds that back at each IB
    own = {key: float(np.interp(at["ib"], tables["oint"][:, 0], tables["oint"][:, col])) for key, col in (("go", 5), ("co", 9))}
    params = {
        "c": c,
        "cp_bp": cp_integ - own["co"] + cin + wiring(wires, "cw_bp_p"),
        "cp_lp": cp_integ - own["co"] + cin + wiring(wires, "cw_lp_p"),
        "gx_bp": g_integ - own["go"],
        "gx_lp": g_integ - own["go"],
        "sf_gain": abs(h[0]),
        "sf_tau": lag(h[-1], ac[-1, 0]),
        "sf_noise": float(np.interp(F_AC, sf_noise[:, 0], sf_noise[:, 1])) ** 2,
        "vocm": float(vocm[1]),
        "bias": bias,
        "ota": tables["ota"],
        "damp": tables["damp"],
        "oint": tables["oint"],
        "oout": tables["oout"],
        "mp": mp,
    }
    return params, {name: logs[name] for name in also}


def write_params(path, params):
    """The model's parameter file: scalars, then each table's rows under its key."""
    lines = ["# written by tools/model_bench.py from the block benches at this corner"]
    for key, value in params.items():
        if np.ndim(value) == 0:
            lines.append(f"{key} {float(value):.9e}")
    for key, value in params.items():
        if np.ndim(value) == 2:
            lines += [f"{key} " + " ".join(f"{x:.9e}" for x in row) for row in value]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def search_amplitude(thd_of, low, high, target=1.0, rounds=5, split=4, each=map):
    """The largest amplitude in low..high below the first at which thd_of(amplitude) (%) reaches target, and
    whether THD reaches it. Each of `rounds` rounds cuts the bracket into `split` parts on a log scale and
    evaluates the points through `each` (map, or a pool's map to run them at once); the first round takes
    both ends too. The bracket shrinks to the part where THD first reaches target. Where no point of the
    first round reaches it, the output compresses first: high and False. THD must be below target at low.
    Where THD jumps past target, as when a resonance's amplitude jumps, the answer lies just below the jump."""
    if not 0 < low < high or split < 2:
        raise MeasureError("needs 0 < low < high and a split of 2 or more")
    for n in range(rounds):
        inner = [low * (high / low) ** (k / split) for k in range(1, split)]
        amps = [low, *inner, high] if n == 0 else inner
        thds = list(each(thd_of, amps))
        if n == 0:
            if not thds[0] < target:
                raise MeasureError(f"THD of {thds[0]:.3g} % at {low:g} is not below {target} %")
            if all(thd < target for thd in thds):
                return high, False
        for amp, thd in zip(amps, thds):
            if thd < target:
                low = amp
            else:
                high = amp
                break
    return low, True


def vc_for(vcs, f0s, target=F_AC):
    """V_C for f0 = target from three or more (V_C, f0) points: a quadratic through them, solved inside their span."""
    vcs, f0s = np.asarray(vcs, float), np.asarray(f0s, float)
    if len(vcs) < 3 or np.any(np.diff(vcs) <= 0) or np.any(np.diff(f0s) <= 0):
        raise MeasureError("needs three or more points with V_C and f0 both rising")
    if not f0s[0] <= target <= f0s[-1]:
        raise MeasureError(f"{target:g} Hz lies outside {f0s[0]:g}..{f0s[-1]:g} Hz")
    a, b, c = np.polyfit(vcs, f0s, 2)
    roots = [x.real for x in np.roots([a, b, c - target]) if abs(x.imag) < 1e-12 and vcs[0] <= x.real <= vcs[-1]]
    if len(roots) != 1:
        raise MeasureError("no single V_C for the target inside the span")
    return roots[0]


def main(argv):
    """The model bench at one corner: `model_bench.py` for f0 against the transistors and the dynamic range,
    `model_bench.py q` for Q against the transistors at the V_P for Q = 5, 10 and 20."""
    if argv not in ([], ["q"]):
        raise MeasureError(f"unknown arguments {argv}: none, or q")
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: the model bench runs under signoff") from None
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not installed")

    # the blocks, and beside them the whole circuit: at v_c = 0.5, 0.9 and 1.3 V with v_p at the published
    # q = 10 setting, or at each v_c and the v_p for q = 5, 10 and 20
    whole = "biquad_q" if argv else "biquad"
    params, logs = extract(folder, header, netlist, [whole])
    write_params(folder / "model.par", params)
    model = Model(folder, folder / "model.par")
    compare = points(logs[whole])
    if [round(row[0], 3) for row in compare] != list(COMPARE_VC) * (3 if argv else 1):
        raise MeasureError(f"the whole-circuit deck gave V_C {[row[0] for row in compare]}")
    with ThreadPoolExecutor(WORKERS) as pool:
        rings = list(pool.map(lambda row: model.ring(row[0], row[1]), compare))

    if argv:
        for n, ((vc, _, _, q), (_, qm)) in enumerate(zip(compare, rings)):
            tag = f"q{(5, 10, 20)[n // 3]}_{vc:.1f}".replace(".", "p")
            print(f"{tag} = {q:.5g}")
            print(f"{tag}_model = {qm:.5g}")
        print(f"q_err_pct = {abs(measure.worst(relative_error(qm, q) for (_, _, _, q), (_, qm) in zip(compare, rings))):.4g}")
        return

    f0_err, q_err, f0_model = [], [], []
    for (vc, vp, f0, q), (f0m, qm) in zip(compare, rings):
        f0_model.append(f0m)
        f0_err.append(relative_error(f0m, f0))
        q_err.append(relative_error(qm, q))
        tag = f"{vc:.1f}".replace(".", "p")
        print(f"f0_{tag}_mhz = {f0 / 1e6:.6g}")
        print(f"f0_{tag}_model_mhz = {f0m / 1e6:.6g}")
        print(f"q_{tag} = {q:.5g}")
        print(f"q_{tag}_model = {qm:.5g}")
    print(f"f0_err_pct = {abs(measure.worst(f0_err)):.4g}")
    print(f"q_err_vpnom_pct = {abs(measure.worst(q_err)):.4g}")

    # dynamic range on the model: v_c for 1 mhz, v_p as published, a 1 mhz tone to 1 % thd, noise 10 khz..10 mhz
    vp = compare[0][1]
    vc = vc_for(COMPARE_VC, f0_model)
    with ThreadPoolExecutor(1) as quiet, ThreadPoolExecutor(WORKERS - 1) as pool:
        noise = quiet.submit(model.noise, vc, vp)
        f0m, qm = model.ring(vc, vp)
        amp, reached = search_amplitude(lambda a: model.thd(vc, vp, a, F_AC)[0], 1e-3, 0.3, rounds=6, split=3,
                                        each=pool.map)
        (thd, a1), (_, small) = pool.map(lambda a: model.thd(vc, vp, a, F_AC), [amp, 1e-3])
        vn = noise.result()
    print(f"dr_vc_v = {vc:.5g}")
    print(f"dr_f0_mhz = {f0m / 1e6:.6g}")
    print(f"dr_q = {qm:.5g}")
    # where THD stays below 1 % up to 0.3 V in, the output compresses first: the range is taken at that swing
    print(f"dr_thd_reached = {int(reached)}")
    print(f"dr_thd_pct = {thd:.4g}")
    print(f"vin_dr_mv = {amp * 1e3:.5g}")
    print(f"vout_dr_mvpp = {2 * a1 * 1e3:.5g}")
    print(f"gain_dr_db = {20 * math.log10(a1 / amp / (small / 1e-3)):.4g}")
    print(f"vn_model_uvrms = {vn * 1e6:.5g}")
    print(f"dr_db = {20 * math.log10(a1 / math.sqrt(2) / vn):.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
