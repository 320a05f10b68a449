import argparse
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench as mb  # noqa: E402
from measure import MeasureError  # noqa: E402

# input tone amplitudes (V peak, differential) of the amplitude sweep, and of each of the two tones
TONES = np.geomspace(2e-3, 0.1, 17)
TWO_TONES = np.geomspace(2e-3, 40e-3, 9)
SPLIT = 20e3
SETTLE = 40e-6
AGREE_DB = 3.0


def at_swing(swings, values, swing, log_values=True):
    """values at swing, interpolated on log swing (and log values, for a THD in %) between the two nearest
    samples of a sweep whose swing rises."""
    swings, values = np.asarray(swings, float), np.asarray(values, float)
    if len(swings) < 2 or np.any(np.diff(swings) <= 0):
        raise MeasureError("the sweep's swing does not rise")
    if not swings[0] <= swing <= swings[-1]:
        raise MeasureError(f"{swing:g} lies outside the sweep's {swings[0]:g}..{swings[-1]:g}")
    if log_values:
        if np.any(values <= 0):
            raise MeasureError("a value on a log scale is not positive")
        return math.exp(float(np.interp(math.log(swing), np.log(swings), np.log(values))))
    return float(np.interp(math.log(swing), np.log(swings), values))


def compression_point(inputs, swings, gains_db, drop=1.0):
    """(input, swing) where the gain first falls drop dB below the smallest tone's, on a sweep whose input
    rises: linear in dB against log input between the two samples about that crossing. A gain that rises
    first, as the model's does, is passed over; a sweep that never falls that far fails."""
    inputs, swings, gains = (np.asarray(x, float) for x in (inputs, swings, gains_db))
    if len(inputs) < 2 or np.any(np.diff(inputs) <= 0) or np.any(inputs <= 0) or np.any(swings <= 0):
        raise MeasureError("the sweep's input does not rise")
    if not (inputs.shape == swings.shape == gains.shape) or not np.all(np.isfinite(gains)):
        raise MeasureError("the sweep's gains are not one finite value a tone")
    below = np.nonzero(gains <= -drop)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the gain never falls {drop:g} dB below the smallest tone's inside the sweep")
    k = below[0]
    u = (-drop - gains[k - 1]) / (gains[k] - gains[k - 1])
    at = lambda x: math.exp(math.log(x[k - 1]) + u * (math.log(x[k]) - math.log(x[k - 1])))
    return at(inputs), at(swings)


def db_apart(model, transistor, unit):
    """How far the model is from the transistors in dB: the ratio of two THDs in %, or the difference of two
    figures already in dBc; positive when the model reads higher."""
    if unit == "%":
        if not (model > 0 and transistor > 0):
            raise MeasureError("a THD that is not positive")
        return 20 * math.log10(model / transistor)
    if unit == "dBc":
        return model - transistor
    raise MeasureError(f"no comparison in {unit!r}")


def transistor_points(path):
    """{(record, amplitude): {figure: value}} of the transistor records file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    points = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                points.setdefault((row["record"], row["amplitude_mvpp"]), {})[row["figure"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable row {row}") from None
    if not points:
        raise MeasureError(f"{path}: no rows")
    return points


def sweeps(model, vc, vp, f0):
    """The amplitude sweep (input, swing, THD, gain) and the two-tone sweep (input, envelope, IM3) on the model."""
    tones = []
    for amp in TONES:
        t, v, _ = model.run("tone", vc, vp, SETTLE + 10 / f0, amp=float(amp), f1=f0, decim=2)
        amps, pp = measure.harmonics(t, v, f0, 10)
        tones.append((amp, pp, 100 * math.sqrt(float(np.sum(amps[1:] ** 2))) / amps[0], amps[0] / amp))
    pairs = []
    for amp in TWO_TONES:
        t, v, _ = model.run("twotone", vc, vp, SETTLE + 1 / SPLIT, amp=float(amp), f1=f0 - SPLIT, f2=f0 + SPLIT, decim=2)
        im3, pp = measure.im3(t, v, f0 - SPLIT, f0 + SPLIT, 1 / SPLIT)
        pairs.append((amp, pp, im3))
    return tones, pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's amplitude sweep and two-tone records at one corner")
    parser.add_argument("--params", required=True, help="the model bench's parameter file")
    parser.add_argument("--transistor", required=True, help="the transistor records to compare with")
    parser.add_argument("--folder", required=True, help="a folder for the model's runs")
    parser.add_argument("--out", required=True, help="the model's records, csv")
    parser.add_argument("--compare", required=True, help="the comparison with the transistors, csv")
    parser.add_argument("--run", required=True, help="the name of this run")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    points = transistor_points(args.transistor)
    controls = points.get(("thd", "300"))
    if not controls or "vp_v" not in controls:
        raise MeasureError("the transistor records hold no thd point at 300 mVpp with its V_P")
    vp = controls["vp_v"]
    model = mb.Model(folder, args.params)

    # v_c for 1 mhz on the model, at the transistors' q = 10 setting of v_p
    f0s = [model.ring(vc, vp)[0] for vc in mb.COMPARE_VC]
    vc = mb.vc_for(mb.COMPARE_VC, f0s)
    f0, q = model.ring(vc, vp)
    tones, pairs = sweeps(model, vc, vp, mb.F_AC)
    small = tones[0][3]
    with open(args.out, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["record", "input_mvpp", "vbp_mvpp", "figure", "value", "unit", "run"])
        out.writerow(["setting", "", "", "vc_v", f"{vc:.6g}", "V", args.run])
        out.writerow(["setting", "", "", "vp_v", f"{vp:.6g}", "V", args.run])
        out.writerow(["setting", "", "", "f0_mhz", f"{f0 / 1e6:.6g}", "MHz", args.run])
        out.writerow(["setting", "", "", "q", f"{q:.5g}", "", args.run])
        for amp, pp, thd, gain in tones:
            out.writerow(["thd", f"{2e3 * amp:.5g}", f"{1e3 * pp:.5g}", "thd_pct", f"{thd:.5g}", "%", args.run])
            out.writerow(["thd", f"{2e3 * amp:.5g}", f"{1e3 * pp:.5g}", "compression_db",
                          f"{20 * math.log10(gain / small):.4g}", "dB", args.run])
        for amp, pp, im3 in pairs:
            out.writerow(["im3", f"{4e3 * amp:.5g}", f"{1e3 * pp:.5g}", "im3_dbc", f"{im3:.5g}", "dBc", args.run])
        # the 1 dB compression point of the amplitude sweep
        vin, vout = compression_point([2 * row[0] for row in tones], [row[1] for row in tones],
                                      [20 * math.log10(row[3] / small) for row in tones])
        out.writerow(["p1db", f"{1e3 * vin:.5g}", f"{1e3 * vout:.5g}", "compression_db", "-1", "dB", args.run])

    # each transistor point against the model at the same bandpass swing
    rows = []
    for (record, aim), figures in sorted(points.items()):
        swing = figures["vbp_mvpp"] / 1e3
        if record == "thd":
            got = at_swing([row[1] for row in tones], [row[2] for row in tones], swing)
            name, unit, want = "thd_pct", "%", figures["thd_pct"]
        elif record == "im3":
            got = at_swing([row[1] for row in pairs], [row[2] for row in pairs], swing, log_values=False)
            name, unit, want = "im3_dbc", "dBc", figures["im3_dbc"]
        else:
            raise MeasureError(f"unknown record {record!r}")
        apart = db_apart(got, want, unit)
        rows.append([record, aim, f"{1e3 * swing:.5g}", name, f"{want:.5g}", f"{got:.5g}", unit, f"{apart:+.2f}",
                     "yes" if abs(apart) <= AGREE_DB else "no", args.run])
    with open(args.compare, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["record", "aim_mvpp", "vbp_mvpp", "figure", "transistors", "model", "unit", "apart_db",
                      f"within_{AGREE_DB:g}_db", "run"])
        out.writerows(rows)
    for row in rows:
        print(" ".join(row))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
