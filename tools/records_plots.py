import argparse
import csv
import pathlib
import sys


class PlotError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def series(rows, record, figure, x):
    """(x, value) pairs of one record's figure, x rising; every value a number."""
    try:
        points = sorted((float(row[x]), float(row["value"])) for row in rows
                        if row["record"] == record and row["figure"] == figure)
    except (KeyError, ValueError) as error:
        raise PlotError(f"unreadable {record} {figure} row ({error})") from None
    if not points:
        raise PlotError(f"no {record} {figure} rows")
    return points


def runs(rows):
    names = {row["run"] for row in rows}
    if len(names) != 1:
        raise PlotError(f"the rows name {len(names)} runs, not one")
    return names.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD and IM3 of the model's records, with the transistor points")
    parser.add_argument("--model", default="doc/records/model_tt.csv")
    parser.add_argument("--transistor", default="doc/records/transistor_tt.csv")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    model, transistor = read(args.model), read(args.transistor)
    thd = series(model, "thd", "thd_pct", "vbp_mvpp")
    compression = series(model, "thd", "compression_db", "vbp_mvpp")
    im3 = series(model, "im3", "im3_dbc", "vbp_mvpp")
    points = {(row["record"], row["amplitude_mvpp"]): {} for row in transistor}
    for row in transistor:
        points[(row["record"], row["amplitude_mvpp"])][row["figure"]] = float(row["value"])
    thd_t = sorted((p["vbp_mvpp"], p["thd_pct"]) for (record, _), p in points.items() if record == "thd")
    im3_t = sorted((p["vbp_mvpp"], p["im3_dbc"]) for (record, _), p in points.items() if record == "im3")
    if not thd_t or not im3_t:
        raise PlotError("the transistor records lack thd or im3 points")
    source = f"model (tt, {runs(model)}); points: transistors, extracted integrator ({runs(transistor)})"

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.loglog(*zip(*thd), "-", color="C0", label="model")
    top.loglog(*zip(*thd_t), "o", color="C3", label="transistors")
    top.axhline(1.0, color="0.6", lw=0.8, ls="--")
    top.set_ylabel("THD at BP (%)")
    top.set_title("THD and gain compression against BP swing, 1 MHz tone, Q = 10", fontsize=10)
    top.legend(loc="upper left")
    top.grid(True, which="both", lw=0.3)
    bottom.semilogx(*zip(*compression), "-", color="C0")
    bottom.set_ylabel("gain change (dB)")
    bottom.set_xlabel("BP swing, differential (mVpp)")
    bottom.grid(True, which="both", lw=0.3)
    fig.text(0.01, 0.005, source, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(pathlib.Path(args.out) / "fig_thd.png", dpi=100, metadata={"Software": None})
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    ax.semilogx(*zip(*im3), "-", color="C0", label="model")
    ax.semilogx(*zip(*im3_t), "o", color="C3", label="transistors")
    ax.axhline(-40, color="0.6", lw=0.8, ls="--")
    ax.set_xlabel("two-tone envelope at BP, differential (mVpp)")
    ax.set_ylabel("IM3 (dBc)")
    ax.set_title("IM3 of two tones at f0 - 20 kHz and f0 + 20 kHz, Q = 10", fontsize=10)
    ax.legend(loc="upper left")
    ax.grid(True, which="both", lw=0.3)
    fig.text(0.01, 0.005, source, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(pathlib.Path(args.out) / "fig_im3.png", dpi=100, metadata={"Software": None})
    plt.close(fig)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"records_plots: {error}", file=sys.stderr)
        sys.exit(1)
