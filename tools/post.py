import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def ring(folder):
    """nominal: f0 (MHz) and Q of the BP ring-down after the input step; the LP step gain at the LP node (vlpi,
    inside the followers) and at the LP output (vlp, through its follower)."""
    data = measure.read_wrdata(folder / "ring.dat", ["time", "vbp", "vlp", "vin", "vlpi"])
    t, vin = data["time"], data["vin"]
    step_at = step_time(t, vin)
    f0, q = measure.ringdown(t, data["vbp"], step_at + 0.05e-6, t[-1])
    before = t < step_at
    after = t > t[-1] - 2e-6
    if not before.any() or not after.any():
        raise measure.MeasureError("no settled samples before the step or at the end")
    def step(name):
        return data[name][after].mean() - data[name][before][-50:].mean()

    return {"f0_mhz": f0 / 1e6, "q": q, "lp_gain": step("vlpi") / step("vin"), "lp_out_gain": step("vlp") / step("vin")}


def step_time(t, vin):
    level = vin[0] + (vin[-1] - vin[0]) / 2
    edges = measure.crossings(t, vin, level)
    if abs(vin[-1] - vin[0]) < 1e-4 or len(edges) != 1:
        raise measure.MeasureError("the input holds no single step")
    return float(edges[0])


def tuned(folder):
    """tuned: as nominal, and the Q of the ring-down after V_P was driven to vdd and let go (released.dat, the
    same step)."""
    figures = ring(folder)
    first = measure.read_wrdata(folder / "ring.dat", ["time", "vin"])
    step_at = step_time(first["time"], first["vin"])
    data = measure.read_wrdata(folder / "released.dat", ["time", "vbp"])
    f0, q = measure.ringdown(data["time"], data["vbp"], step_at + 0.05e-6, data["time"][-1], floor=0.01)
    figures.update({"f0_released_mhz": f0 / 1e6, "q_released": q})
    return figures


def thd(folder):
    """thd: THD to the 9th harmonic over the last 10 whole periods of 1 MHz, and the BP swing."""
    data = measure.read_wrdata(folder / "tone.dat", ["time", "vbp"])
    pct, pp = measure.thd(data["time"], data["vbp"], 1e6, 10)
    return {"thd_pct": pct, "vbp_mvpp": pp * 1e3}


def integ(folder):
    """integ: THD to the 9th harmonic of one integrator's differential output over its last 10 periods of 1 MHz."""
    data = measure.read_wrdata(folder / "out.dat", ["time", "vout"])
    pct, pp = measure.thd(data["time"], data["vout"], 1e6, 10)
    return {"thd_pct": pct, "vout_mvpp": pp * 1e3}


def offset(folder):
    """mc: untrimmed differential output offset, the worse of BP and LP, averaged over the settled window."""
    data = measure.read_wrdata(folder / "offset.dat", ["time", "vbp", "vlp"])
    bp, lp = float(data["vbp"].mean()), float(data["vlp"].mean())
    return {"offset_bp_mv": bp * 1e3, "offset_lp_mv": lp * 1e3, "offset_mv": abs(measure.worst([bp, lp])) * 1e3}


def noise(folder):
    """noise: output noise integrated from its spectral density (spectrum.dat) on the deck's fine grid; the
    flicker part and each group of devices' share from ngspice's own integral on a coarser grid (noise.raw),
    which must agree with the fine one within 1%."""
    spectrum = measure.read_wrdata(folder / "spectrum.dat", ["frequency", "onoise_spectrum"])
    total = measure.integrated_noise(spectrum["frequency"], spectrum["onoise_spectrum"])
    table = read_noise_totals(folder / "noise.raw")
    if "onoise_total" not in table:
        raise measure.MeasureError("noise.raw: no onoise_total")
    if abs(table["onoise_total"] / total - 1) > 0.01:
        raise measure.MeasureError(f"the coarse integral {table['onoise_total']:.4g} V and the fine one {total:.4g} V "
                                   "differ by more than 1%")
    flicker = math.sqrt(sum(v * v for k, v in table.items() if k.startswith("onoise_total") and k.endswith("1overf")))
    if not flicker < total:
        raise measure.MeasureError(f"noise.raw: flicker {flicker} not below the total {total}")
    figures = {"vn_uvrms": total * 1e6, "vn_flicker_uvrms": flicker * 1e6,
               "vn_thermal_uvrms": math.sqrt(total ** 2 - flicker ** 2) * 1e6}
    for group, power in noise_groups(table).items():
        figures[f"share_{group}_pct"] = round(100 * power / table["onoise_total"] ** 2, 3)
    return figures


def read_noise_totals(path):
    """The integrated-noise plot of an ngspice ASCII raw file: {name: volts}, names without v()."""
    if not path.is_file():
        raise measure.MeasureError(f"{path.name}: no such file")
    text = path.read_text()
    names = [re.sub(r"^v\((.*)\)$", r"\1", name)
             for name in re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", text.split("Values:")[0])]
    values = text.split("Values:")[-1].split()
    if not names or len(values) != len(names) + 1:
        raise measure.MeasureError(f"{path.name}: {len(names)} names but {len(values) - 1} values")
    table = {name: float(value) for name, value in zip(names, values[1:]) if name.startswith("onoise")}
    if not all(math.isfinite(v) and v >= 0 for v in table.values()):
        raise measure.MeasureError(f"{path.name}: a noise total is negative or not finite")
    return table


def noise_groups(table):
    """Noise power of each group of devices, from each device's whole contribution: the followers, the bias,
    the cmfbs, the OTAs' nmos and pmos, the other devices of the IP (MP, R_par) and the bench's resistors."""
    groups = {}
    for name, value in table.items():
        mos = re.match(r"^onoise_total\.m\.(.+\.msky130\w+)$", name)
        res = re.match(r"^onoise_total_r\.(.+\.r(?:body|head))$", name)
        if mos or res:
            path = (mos or res).group(1)
            if ".xsf" in path:
                group = "followers"
            elif ".xbias." in path:
                group = "bias"
            elif ".xcmfb." in path:
                group = "cmfb"
            elif mos and re.search(r"\.x(ota|gi|g3)\.", path):
                group = "ota_nmos" if "nfet" in path.rsplit(".", 1)[-1] else "ota_pmos"
            else:
                group = "other"
        elif re.match(r"^onoise_total_r\w+$", name) and not name.endswith(("_thermal", "_1overf")):
            group = "bench"
        else:
            continue
        groups[group] = groups.get(group, 0.0) + value * value
    return groups


def im3(folder):
    """im3: intermodulation of the two tones at f0 - 20 kHz and f0 + 20 kHz over the last 50 us (a whole number
    of periods of every tone and product), and the envelope's swing."""
    data = measure.read_wrdata(folder / "two.dat", ["time", "vbp"])
    dbc, pp = measure.im3(data["time"], data["vbp"], 0.98e6, 1.02e6, 50e-6)
    return {"im3_dbc": dbc, "vbp_mvpp": pp * 1e3}


KINDS = {"ring": ring, "tuned": tuned, "thd": thd, "integ": integ, "offset": offset, "noise": noise, "im3": im3}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in KINDS:
        print("usage: python3 tools/post.py ring|tuned|thd|integ|offset|noise|im3 [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder ({folder})", file=sys.stderr)
        return 2
    try:
        figures = KINDS[argv[1]](folder)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not a finite number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
