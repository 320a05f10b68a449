import csv
import math
import pathlib
import sys
import tomllib


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += rows_of(path)
    return rows + data.get("spec", [])


def margin(row, value):
    """Distance from the limit in percent of the limit, negative when missed; the nearer limit of two."""
    found = []
    for key, sign in (("min", 1), ("max", -1)):
        if key in row:
            limit = float(row[key])
            if limit == 0:
                raise ResultsError(f"{row['name']}: a limit of 0 has no relative margin")
            found.append(sign * (value - limit) / abs(limit) * 100)
    if not found:
        raise ResultsError(f"{row['name']}: no limit")
    return min(found)


def worst(row, figures):
    """The (corner, value, netlist) with the least margin; figures are (corner, value, netlist) triples."""
    if not figures:
        raise ResultsError(f"{row['name']}: no figure")
    return min(figures, key=lambda item: margin(row, item[1]))


def read_values(path):
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: {line['row']} at {line['where']}: no number ({line['value']!r})")
            if not math.isfinite(value):
                raise ResultsError(f"{path}: {line['row']} at {line['where']}: {value}")
            figures.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']}..{row['max']}{unit}"
    return (f"≥ {row['min']}" if "min" in row else f"≤ {row['max']}") + unit


def benches_of(config):
    data = tomllib.loads(pathlib.Path(config).read_text())
    return {bench["name"]: bench.get("deck", "") for bench in data.get("bench", [])}


def integ_source(values):
    """What the integrator was in the run whose values these are: its extracted netlist or the schematic."""
    netlist = pathlib.Path(values).resolve().parent.parent / "netlists" / "integ.spice"
    if netlist.is_file() and netlist.read_text().startswith("* integ, extracted by Magic"):
        return "extracted integ"
    return "schematic integ"


def source(row, netlist, decks, integ):
    """The run's netlist column names the leaves; the integrator is extracted unless the deck holds biquad_sch."""
    deck = decks.get(row["figure"].split(".")[0], "")
    if deck and "biquad_sch" in pathlib.Path(deck).read_text():
        return f"{netlist} leaves, schematic integ (integ_sch)"
    return f"{netlist} leaves, {integ}"


def table(config, values, run):
    figures = read_values(values)
    decks = benches_of(config)
    integ = integ_source(values)
    lines = ["| row | limit | worst | where | margin | from | run |", "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        kind = " (stretch)" if row.get("stretch") else ""
        if name not in figures:
            lines.append(f"| {name}{kind} | {limit_text(row)} | not measured | | | | {run} |")
            continue
        corner, value, netlist = worst(row, figures[name])
        lines.append(f"| {name}{kind} | {limit_text(row)} | {value:.4g} | {corner} | {margin(row, value):+.1f} % "
                     f"| {source(row, netlist, decks, integ)} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 tools/results.py CONFIG VALUES.csv RUN", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(*argv[1:]))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
