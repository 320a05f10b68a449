import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
QS = [5, 10, 20]
NOISE_BAND = (1e4, 1e7)


def run_folder(runs, bench, corner):
    """The folder that `signoff sim signoff/biquad.toml BENCH --corner CORNER` leaves for one corner."""
    folder = pathlib.Path(runs) / f"biquad.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such run folder (signoff sim signoff/biquad.toml {bench} "
                                   f"--corner {corner})")
    return folder


def netlist_of(folder):
    """What a run simulated, from its own deck and cells: its conditions ('tt, 1.8 V, 27 C') and 'extracted' or
    'schematic' for the integrator."""
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise measure.MeasureError(f"{folder.name}/{path.name}: no such file")
    match = re.match(r"\* run at ([a-z]{2}, [^\n]+)", deck.read_text())
    if not match:
        raise measure.MeasureError(f"{folder.name}/run.sp: no corner on its first line")
    text = cells.read_text()
    if not re.search(r"(?m)^\.subckt integ ", text):
        raise measure.MeasureError(f"{folder.name}/cells.spice: no integ subcircuit")
    return match.group(1).strip(), "extracted" if re.search(r"(?m)^\* integ, extracted\b", text) else "schematic"


def source_line(folders, bench):
    """The caption naming a figure's source: 'transistors, extracted integrator, tt, 1.8 V, 27 C; run ds_q_vp', or
    the number of corners where there are several."""
    found = [netlist_of(folder) for folder in folders]
    kinds = {kind for _, kind in found}
    if len(kinds) != 1:
        raise measure.MeasureError(f"{bench}: the corners ran different integrators ({sorted(kinds)})")
    where = found[0][0] if len(found) == 1 else f"{len(found)} corners"
    return f"transistors, {kinds.pop()} integrator, {where}; run {bench}"


def deck_params(folder):
    """The .param values of a run's deck that are plain numbers, such as vc_nom and vp_nom."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise measure.MeasureError(f"{folder.name}/run.sp: no such file")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", deck.read_text())}


def deck_param(folder, name):
    value = deck_params(folder).get(name)
    if value is None:
        raise measure.MeasureError(f"{folder.name}/run.sp: no .param {name}")
    return value


def printed(folder):
    """The figures a run printed as 'name = number' in its log; a name printed twice keeps its last value."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{folder.name}/run.log: no such file")
    return {name: float(value) for name, value in
            re.findall(r"(?m)^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log.read_text())}


def bandpass_peak(f, db):
    """f0 and Q of a bandpass magnitude in dB against frequency.

    The peak is the vertex of a parabola through the largest sample and its neighbours on a log-frequency axis;
    the -3 dB edges are interpolated linearly in log f on each side, and Q = f0 / (f_upper - f_lower).
    """
    f, db = np.asarray(f, float), np.asarray(db, float)
    if f.ndim != 1 or f.shape != db.shape or len(f) < 5:
        raise measure.MeasureError("needs two equal 1-D arrays of at least 5 samples")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(db))) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise measure.MeasureError("frequencies must be positive and rise, and every value finite")
    x = np.log10(f)
    k = int(np.argmax(db))
    if k == 0 or k == len(f) - 1:
        raise measure.MeasureError("the largest sample is at an end of the sweep: no peak inside it")
    a, b, c = np.polyfit(x[k - 1:k + 2] - x[k], db[k - 1:k + 2], 2)
    vertex, peak = (-b / (2 * a), c - b * b / (4 * a)) if a < 0 else (0.0, db[k])
    level = peak - 3
    below = np.nonzero(db[:k] < level)[0]
    above = np.nonzero(db[k + 1:] < level)[0]
    if not len(below) or not len(above):
        raise measure.MeasureError("a -3 dB edge lies outside the sweep")
    i, j = below[-1], k + 1 + above[0]
    lower = x[i] + (level - db[i]) * (x[i + 1] - x[i]) / (db[i + 1] - db[i])
    upper = x[j - 1] + (level - db[j - 1]) * (x[j] - x[j - 1]) / (db[j] - db[j - 1])
    f0 = 10 ** (x[k] + vertex)
    return f0, f0 / (10 ** upper - 10 ** lower)


def sweep(path, scale):
    """A datasheet sweep written by wrdata (scale, f0_hz, q); every point must have a peak and both edges."""
    data = measure.read_wrdata(path, [scale, "f0_hz", "q"])
    missing = (data["f0_hz"] <= 0) | (data["q"] <= 0)
    if missing.any():
        raise measure.MeasureError(f"{pathlib.Path(path).name}: no peak or -3 dB edge at {scale} = "
                                   f"{data[scale][missing].tolist()}")
    return data


def noise_spectrum(path, band=NOISE_BAND):
    """Output noise density (V/sqrt(Hz)) and its integral over the band, which the file must cover."""
    data = measure.read_wrdata(path, ["frequency", "onoise_spectrum"])
    f, density = data["frequency"], data["onoise_spectrum"]
    if f[0] > band[0] * 1.001 or f[-1] < band[1] * 0.999:
        raise measure.MeasureError(f"{pathlib.Path(path).name}: covers {f[0]:.4g}..{f[-1]:.4g} Hz, not "
                                   f"{band[0]:.4g}..{band[1]:.4g} Hz")
    inside = (f >= band[0] * 0.999) & (f <= band[1] * 1.001)
    return f, density, measure.integrated_noise(f[inside], density[inside])


def response(runs):
    """BP and LP magnitude at each Q; the Q read from the plotted BP curve must be the one the search found,
    and that one the target."""
    folder = run_folder(runs, "ds_response", "tt")
    figures = printed(folder)
    curves = []
    for target in QS:
        data = measure.read_wrdata(folder / f"response_q{target}.dat", ["frequency", "bp_db", "lp_db"])
        f0, q = bandpass_peak(data["frequency"], data["bp_db"])
        for name in (f"q{target}", f"vp_q{target}"):
            if name not in figures:
                raise measure.MeasureError(f"ds_response: the run printed no {name}")
        if abs(figures[f"q{target}"] / target - 1) > 0.01:
            raise measure.MeasureError(f"ds_response: the search for Q = {target} ended at {figures[f'q{target}']}")
        if abs(q / figures[f"q{target}"] - 1) > 0.01:
            raise measure.MeasureError(f"ds_response: the curve for Q = {target} reads Q = {q:.4g}, the search "
                                       f"{figures[f'q{target}']:.4g}")
        curves.append({"f0": f0, "q": q, "vp": figures[f"vp_q{target}"], **data})
    return {"source": source_line([folder], "ds_response"), "vc": deck_param(folder, "vc_nom"), "curves": curves}


def f0_vc(runs):
    folders = [run_folder(runs, "ds_f0_vc", corner) for corner in CORNERS]
    vp = {deck_param(folder, "vp_nom") for folder in folders}
    if len(vp) != 1:
        raise measure.MeasureError(f"ds_f0_vc: vp_nom differs between corners ({sorted(vp)})")
    curves = {}
    for corner, folder in zip(CORNERS, folders):
        supply_and_temperature = ", ".join(netlist_of(folder)[0].split(", ")[1:3])
        curves[f"{corner} ({supply_and_temperature})"] = sweep(folder / "f0_vc.dat", "vc_v")
    return {"source": source_line(folders, "ds_f0_vc"), "vp": vp.pop(), "corners": curves}


def q_vp(runs):
    folder = run_folder(runs, "ds_q_vp", "tt")
    return {"source": source_line([folder], "ds_q_vp"), "vc": deck_param(folder, "vc_nom"),
            "vp_nom": deck_param(folder, "vp_nom"), "data": sweep(folder / "q_vp.dat", "vp_v")}


def noise(runs):
    folder = run_folder(runs, "noise", "tt")
    f, density, total = noise_spectrum(folder / "spectrum.dat")
    return {"source": source_line([folder], "noise"), "f": f, "density": density, "total": total}


def figure(title, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2})
    fig = plt.figure(figsize=(6.4, 4.2), dpi=100)
    fig.suptitle(title, fontsize=10, y=0.985)
    fig.text(0.5, 0.925, source, ha="center", fontsize=7, color="0.35")
    return plt, fig


def mhz_axis(ax):
    from matplotlib.ticker import FuncFormatter
    ax.set_xscale("log")
    ax.xaxis.set_major_formatter(FuncFormatter(lambda v, _: f"{v / 1e6:g}"))
    ax.grid(True, which="both", color="0.88", linewidth=0.5)


def save(plt, fig, path):
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
    return path


def plot_response(data, out):
    plt, fig = figure(f"BP and LP magnitude at Q = 5, 10 and 20, V_C = {data['vc']:.3f} V", data["source"])
    axes = fig.subplots(1, 2, sharey=True)
    fig.subplots_adjust(left=0.09, right=0.98, bottom=0.12, top=0.86, wspace=0.08)
    for ax, key, name in zip(axes, ("bp_db", "lp_db"), ("BP (bpp - bpn)", "LP (lpp - lpn)")):
        for curve in data["curves"]:
            ax.plot(curve["frequency"], curve[key],
                    label=f"Q = {curve['q']:.2f}, V_P = {curve['vp']:.3f} V")
        mhz_axis(ax)
        ax.set_xlim(1e5, 1e7)
        ax.set_ylim(-50, 35)
        ax.set_title(name)
        ax.set_xlabel("frequency (MHz)")
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(loc="lower center")
    return save(plt, fig, out / "fig_response.png")


def plot_f0_vc(data, out):
    plt, fig = figure(f"f0 against V_C, V_P = {data['vp']:.3f} V", data["source"])
    ax = fig.subplots()
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.12, top=0.87)
    for corner, sweep_data in data["corners"].items():
        ax.plot(sweep_data["vc_v"], sweep_data["f0_hz"] / 1e6, marker=".", markersize=3, label=corner)
    ax.axhline(1.0, color="0.5", linewidth=0.6, linestyle=":")
    ax.set_xlim(0.4, 1.4)
    ax.set_xlabel("V_C (V)")
    ax.set_ylabel("f0 (MHz)")
    ax.grid(True, color="0.88", linewidth=0.5)
    ax.legend(loc="upper left")
    return save(plt, fig, out / "fig_f0_vc.png")


def plot_q_vp(data, out):
    plt, fig = figure(f"Q against V_P, V_C = {data['vc']:.3f} V", data["source"])
    ax = fig.subplots()
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.12, top=0.87)
    ax.plot(data["data"]["vp_v"], data["data"]["q"], marker=".", markersize=3, color="C0")
    for q in QS:
        ax.axhline(q, color="0.5", linewidth=0.6, linestyle=":")
    ax.axvline(data["vp_nom"], color="0.5", linewidth=0.6, linestyle="--")
    ax.annotate(f"vp_nom = {data['vp_nom']:.3f} V", (data["vp_nom"], 0.97), xycoords=("data", "axes fraction"),
                xytext=(4, 0), textcoords="offset points", va="top", fontsize=7, color="0.35")
    ax.set_xlim(0, data["data"]["vp_v"][-1])
    ax.set_ylim(0, None)
    ax.set_xlabel("V_P (V)")
    ax.set_ylabel("Q")
    ax.grid(True, color="0.88", linewidth=0.5)
    return save(plt, fig, out / "fig_q_vp.png")


def plot_noise(data, out):
    plt, fig = figure("Output noise density, BP differential", data["source"])
    ax = fig.subplots()
    fig.subplots_adjust(left=0.1, right=0.97, bottom=0.12, top=0.87)
    band = f"{NOISE_BAND[0] / 1e3:g} kHz..{NOISE_BAND[1] / 1e6:g} MHz"
    ax.plot(data["f"], data["density"] * 1e9, label=f"{data['total'] * 1e6:.1f} µV rms in {band}")
    mhz_axis(ax)
    ax.set_yscale("log")
    ax.set_xlim(*NOISE_BAND)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("noise density (nV/√Hz)")
    ax.legend(loc="upper right")
    return save(plt, fig, out / "fig_noise.png")


def key_figures(response_data, f0_data, q_data, noise_data):
    lines = [f"response: Q = {c['q']:.3f} at V_P = {c['vp']:.4f} V, f0 = {c['f0'] / 1e6:.4f} MHz"
             for c in response_data["curves"]]
    for corner, d in f0_data["corners"].items():
        lines.append(f"f0_vc {corner}: {d['f0_hz'][0] / 1e6:.4f}..{d['f0_hz'][-1] / 1e6:.4f} MHz over "
                     f"V_C = {d['vc_v'][0]:g}..{d['vc_v'][-1]:g} V")
    d = q_data["data"]
    lines.append(f"q_vp: Q = {d['q'][0]:.3f} at V_P = 0, {d['q'][-1]:.3f} at V_P = {d['vp_v'][-1]:g} V")
    lines.append(f"noise: {noise_data['total'] * 1e6:.2f} uVrms, 10 kHz..10 MHz")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("--runs", default="build/signoff", help="the folder holding biquad.sim.BENCH/")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv[1:])
    out = pathlib.Path(args.out)
    try:
        data = [response(args.runs), f0_vc(args.runs), q_vp(args.runs), noise(args.runs)]
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for plot, item in zip((plot_response, plot_f0_vc, plot_q_vp, plot_noise), data):
        print(f"wrote {plot(item, out)}")
    for line in key_figures(*data):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
