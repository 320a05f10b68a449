import math
import pathlib

import numpy as np


class MeasureError(Exception):
    """The waveform cannot give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: {name: array}.

    names lists the columns wanted (the first column is the scale, e.g. 'time'); each must be in the header.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such file (did the simulation run?)")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or any(name not in header for name in names):
        raise MeasureError(f"{path.name}: header {header[:6]} lacks {[n for n in names if n not in header]}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path.name}: empty, or rows of unequal length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name}: holds nan or inf")
    return {name: table[:, header.index(name)] for name in names}


def _check(t, v, least):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < least:
        raise MeasureError(f"needs two equal 1-D arrays of at least {least} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    return t, v


def crossings(t, v, level=0.0):
    """Times where v crosses level, rising and falling alike, by linear interpolation."""
    t, v = _check(t, v, 2)
    d = v - level
    found = []
    for i in np.nonzero((d[:-1] < 0) != (d[1:] < 0))[0]:
        found.append(t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i]))
    return np.array(found)


def ringdown(t, v, start, stop, final=None, floor=0.02):
    """f0 (Hz) and Q of a decaying second-order ring in v between start and stop.

    The ring is v - final (the settled value: the mean of the last fifth of the window unless given). Its
    zero crossings give the damped frequency f_d, the logarithm of its peak magnitudes between crossings
    falls linearly with time at the rate alpha; then w0 = sqrt(w_d^2 + alpha^2) and Q = w0 / (2 alpha).
    """
    t, v = _check(t, v, 20)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    if len(t) < 20:
        raise MeasureError("fewer than 20 samples in the window")
    if final is None:
        final = float(np.mean(v[int(len(v) * 0.8):]))
    ring = v - final
    zeros = crossings(t, ring)
    if len(zeros) < 6:
        raise MeasureError(f"only {len(zeros)} zero crossings in the window: no ringing to measure")
    # half periods until the ring falls below a fraction floor of its first peak, into the settling noise
    peaks, times = [], []
    for a, b in zip(zeros[:-1], zeros[1:]):
        part = (t >= a) & (t <= b)
        if np.any(part) and peaks and np.max(np.abs(ring[part])) <= floor * peaks[0]:
            break
        if np.count_nonzero(part) < 3:
            raise MeasureError("too few samples per half period")
        k = np.argmax(np.abs(ring[part]))
        peaks.append(abs(ring[part][k]))
        times.append(t[part][k])
    peaks, times = np.array(peaks), np.array(times)
    keep = peaks > floor * peaks[0]
    if np.count_nonzero(keep) < 4:
        raise MeasureError("the ring dies out within four half periods")
    used = zeros[: np.count_nonzero(keep) + 1]
    half = np.diff(used)
    w_d = math.pi / float(np.mean(half))
    slope = np.polyfit(times[keep], np.log(peaks[keep]), 1)[0]
    if slope >= 0:
        raise MeasureError("the ring does not decay (growing or undamped)")
    alpha = -slope
    w0 = math.sqrt(w_d ** 2 + alpha ** 2)
    return w0 / (2 * math.pi), w0 / (2 * alpha)


def harmonics(t, v, f0, periods, start=None, count=9):
    """Amplitudes of harmonics 1..count of f0 over the last whole `periods` periods (or from start).

    A sampled DFT at each harmonic over a whole number of periods of a uniformly resampled copy.
    """
    t, v = _check(t, v, 16)
    if f0 <= 0 or periods < 1:
        raise MeasureError("needs a positive frequency and at least one period")
    span = periods / f0
    begin = t[-1] - span if start is None else start
    if begin < t[0] - 1e-15 or begin + span > t[-1] + 1e-12:
        raise MeasureError("the record is shorter than the periods asked for")
    n = max(64 * periods, 32 * count * periods)
    grid = begin + np.arange(n) * span / n
    u = np.interp(grid, t, v)
    phase = 2 * math.pi * f0 * (grid - begin)
    amps = []
    for k in range(1, count + 1):
        c = 2 / n * np.sum(u * np.exp(-1j * k * phase))
        amps.append(abs(c))
    return np.array(amps), float(np.max(u) - np.min(u))


def thd(t, v, f0, periods, count=9):
    """THD in percent to the count-th harmonic, and the peak-to-peak swing, over the last whole periods."""
    amps, pp = harmonics(t, v, f0, periods, count=count)
    if amps[0] <= 0:
        raise MeasureError("no fundamental")
    return 100 * math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0], pp


def worst(values, key=abs):
    """The value of largest key (default: magnitude) among several; every value must be a finite number."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise MeasureError(f"a value is not a finite number: {values}")
    return max(values, key=key)


def tones(t, v, freqs, span):
    """Amplitudes of the given frequencies over the last `span` seconds, which must hold a whole number of
    periods of each; a DFT of a uniformly resampled copy, so the tones do not leak into one another."""
    t, v = _check(t, v, 16)
    freqs = [float(f) for f in freqs]
    if span <= 0 or not freqs or min(freqs) <= 0:
        raise MeasureError("needs positive frequencies and a positive span")
    for f in freqs:
        cycles = f * span
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasureError(f"{span * 1e6:.3f} us is no whole number of periods of {f:.6g} Hz")
    begin = t[-1] - span
    if begin < t[0] - 1e-15:
        raise MeasureError("the record is shorter than the span asked for")
    n = int(math.ceil(64 * max(freqs) * span))
    grid = begin + np.arange(n) * span / n
    u = np.interp(grid, t, v)
    return np.array([abs(2 / n * np.sum(u * np.exp(-2j * math.pi * f * (grid - begin)))) for f in freqs]), \
        float(np.max(u) - np.min(u))


def im3(t, v, f1, f2, span):
    """Third-order intermodulation of two tones f1 and f2 in dBc: the larger of the products at 2 f1 - f2 and
    2 f2 - f1 against the mean amplitude of the two tones; and the envelope's peak-to-peak swing."""
    if not 0 < f1 != f2 > 0 or 2 * min(f1, f2) <= max(f1, f2):
        raise MeasureError("needs two distinct tones close enough for both products to be positive")
    low, high = sorted((f1, f2))
    amps, pp = tones(t, v, [low, high, 2 * low - high, 2 * high - low], span)
    carrier = (amps[0] + amps[1]) / 2
    if carrier <= 0:
        raise MeasureError("no tones")
    product = worst([float(amps[2]), float(amps[3])])
    if product <= 0:
        raise MeasureError("no intermodulation at all: the record is not a circuit's")
    return 20 * math.log10(product / carrier), pp


def integrated_noise(f, density):
    """RMS noise from a spectral density in V/sqrt(Hz) against frequency: the trapezoid rule on the density
    squared, which the sweep's grid must make fine enough."""
    f, density = _check(f, density, 10)
    if np.any(density < 0) or f[0] <= 0:
        raise MeasureError("a negative density or a frequency not above zero")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(f))))
