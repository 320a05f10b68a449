import argparse
import csv
import io
import math
import pathlib
import re
import sys

# bench: record, figures from the deck's log, figures from the post script's log
BENCHES = {
    "ds_thd": ("thd", ("vin_mvpp", "vc_v", "vp_v"), ("thd_pct", "vbp_mvpp")),
    "im3": ("im3", ("vin_mvpp", "vc_v", "vp_v"), ("im3_dbc", "vbp_mvpp")),
    "ds_im3": ("im3", ("vin_mvpp", "vc_v", "vp_v"), ("im3_dbc", "vbp_mvpp")),
}
UNITS = {"thd_pct": "%", "im3_dbc": "dBc", "vbp_mvpp": "mVpp", "vin_mvpp": "mVpp", "vc_v": "V", "vp_v": "V"}
COLUMNS = ["record", "amplitude_mvpp", "figure", "value", "unit", "run"]


class RecordsError(Exception):
    pass


def figures_in(path, names):
    """The lines 'name = number' of a log for the names asked; each must be there once, readable and finite."""
    if not path.is_file():
        raise RecordsError(f"{path}: missing, so the run failed or has not finished")
    found = {}
    for line in path.read_text().splitlines():
        first = re.match(r"\s*(\w+)", line)
        if not first or first[1] not in names:
            continue
        name = first[1]
        match = re.fullmatch(r"\s*\w+\s*=\s*(\S+)\s*", line)
        if not match:
            raise RecordsError(f"{path}: unreadable line {line.strip()!r}")
        if name in found:
            raise RecordsError(f"{path}: {name} printed twice")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise RecordsError(f"{path}: {name} is not a number ({match[1]!r})")
        if not math.isfinite(found[name]):
            raise RecordsError(f"{path}: {name} = {match[1]}")
    if missing := [name for name in names if name not in found]:
        raise RecordsError(f"{path}: no {', '.join(missing)}")
    return found


def corner_of(deck):
    match = re.match(r"\* run at (\w+),", deck)
    if not match:
        raise RecordsError("the deck's first line names no corner")
    return match[1]


def parameter_of(deck, name):
    """The last value given to a parameter (thd's swing, im3's envelope), as ngspice takes it, in volts."""
    values = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", deck)
    if not values:
        raise RecordsError(f"the deck sets no {name}")
    return float(values[-1])


def records_of(folder, corner):
    """(record, amplitude in mVpp, {figure: value}) of every run of a signoff sim folder."""
    runs = sorted(path.parent for path in pathlib.Path(folder).glob("spec/*/*/run.sp"))
    if not runs:
        raise RecordsError(f"{folder}: no run of signoff sim")
    found = []
    for run in runs:
        bench = run.parent.name
        if bench not in BENCHES:
            raise RecordsError(f"{run}: bench {bench} makes no record")
        record, deck_names, post_names = BENCHES[bench]
        deck = (run / "run.sp").read_text()
        try:
            if corner_of(deck) != corner:
                raise RecordsError(f"ran at {corner_of(deck)}, not {corner}")
            amplitude = parameter_of(deck, "swing" if record == "thd" else "envelope") * 1e3
        except RecordsError as error:
            raise RecordsError(f"{run / 'run.sp'}: {error}")
        values = figures_in(run / "run.log", deck_names) | figures_in(run / "post.log", post_names)
        found.append((record, amplitude, values))
    return found


def table(folders, corner, run):
    rows, seen = [], set()
    for folder in folders:
        for record, amplitude, values in records_of(folder, corner):
            if (record, amplitude) in seen:
                raise RecordsError(f"{record} at {amplitude:g} mVpp is in two runs")
            seen.add((record, amplitude))
            rows += [[record, f"{amplitude:g}", name, f"{value:.6g}", UNITS[name], run] for name, value in values.items()]
    rows.sort(key=lambda row: (row[0], float(row[1])))
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerows(rows)
    return text.getvalue()


def main(argv):
    parser = argparse.ArgumentParser(prog="records_transistor.py")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the run's name, written in every row")
    parser.add_argument("--out", required=True)
    parser.add_argument("folders", nargs="+", metavar="SIM_FOLDER", help="a folder of signoff sim, build/signoff/*.sim.*")
    args = parser.parse_args(argv[1:])
    if not args.run.strip():
        print("error: the run needs a name", file=sys.stderr)
        return 2
    try:
        text = table(args.folders, args.corner, args.run.strip())
    except (RecordsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{args.out}: {len(text.splitlines()) - 1} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
