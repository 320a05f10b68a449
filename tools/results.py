import math
import os
import pathlib
import re
import sys
import tomllib

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
ROOT = pathlib.Path(__file__).resolve().parent.parent


class ResultsError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order; paths from the project root."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    rows = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += rows_of(path)
    return rows + data.get("spec", [])


def margin(row, value):
    """Distance from the limit in percent of that limit, negative when missed; of two limits, the smaller."""
    margins = []
    for key, sign in (("min", 1), ("max", -1)):
        if key in row:
            limit = float(row[key])
            if limit == 0:
                raise ResultsError(f"{row['name']}: a limit of 0 has no relative margin")
            margins.append(sign * (value - limit) / abs(limit) * 100)
    if not margins:
        raise ResultsError(f"{row['name']}: no limit")
    return min(margins)


def where_of(values, row, value, digits):
    """The corner (or sample) of a row's value in the run's values.csv, read at the table's digits."""
    found = {line["where"] for line in values if line["row"] == row["name"]
             and float(f"{float(line['value']):.{digits}g}") == value}
    if len(found) != 1:
        raise ResultsError(f"{row['name']}: values.csv holds {value:g} at {len(found)} places, not one")
    return found.pop()


def read_values(path):
    """The rows of the run's spec/values.csv (row, where, value, unit, netlist)."""
    import csv
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    with path.open() as handle:
        lines = list(csv.DictReader(handle))
    if not lines or any(key not in lines[0] for key in ("row", "where", "value")):
        raise ResultsError(f"{path}: not the sign-off's values")
    return lines


def cells_of(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ResultsError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{what}: no number ({text!r})")
    if not math.isfinite(value):
        raise ResultsError(f"{what}: {text}")
    return value


def read_table(path):
    """The lines of the sign-off's spec/table.md, each a dict by its header."""
    lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or cells_of(lines[0]) != HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise ResultsError(f"{path}: not the sign-off's table (its header is {' | '.join(HEADER)})")
    table = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(HEADER):
            raise ResultsError(f"{path}: {len(cells)} cells, not {len(HEADER)}: {line!r}")
        entry = dict(zip(HEADER, cells))
        what = f"{path}: {entry['Row']!r}"
        status = STATUS.fullmatch(entry["Status"])
        if not status:
            raise ResultsError(f"{what}: unknown status {entry['Status']!r}")
        entry["measured"] = status[1] != "not measured"
        entry["on_schematic"] = bool(status[2])
        figures = [entry[key] for key in ("Worst", "Where", "Least", "Greatest")]
        if not entry["measured"]:
            if any(figures):
                raise ResultsError(f"{what}: not measured, yet it holds figures")
        else:
            if not entry["Where"]:
                raise ResultsError(f"{what}: a figure with no corner")
            for key in ("Worst", "Least", "Greatest"):
                entry[key.lower()] = number(entry[key], f"{what} {key}")
            if entry["Worst"] not in (entry["Least"], entry["Greatest"]):
                raise ResultsError(f"{what}: the worst {entry['Worst']} is neither the least nor the greatest")
        table.append(entry)
    if not table:
        raise ResultsError(f"{path}: no rows")
    return table


def limit_words(row):
    """The Limit cell that the sign-off writes for a row."""
    words = [f"at {word} {float(row[key]):.7g}" for key, word in (("min", "least"), ("max", "most")) if key in row]
    return ", ".join(words) or "no limit"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" not in row and "max" not in row:
        return "none"
    if "min" in row and "max" in row:
        return f"{row['min']}..{row['max']}{unit}"
    return (f"≥ {row['min']}" if "min" in row else f"≤ {row['max']}") + unit


def match(config, table):
    """Pairs each table line with its [[spec]] row by the first column, the row's about text or else its name."""
    rows = rows_of(config)
    by_text = {}
    for row in rows:
        by_text.setdefault(row.get("about") or row["name"], []).append(row)
    pairs, seen = [], set()
    for entry in table:
        found = by_text.get(entry["Row"], [])
        if len(found) != 1:
            raise ResultsError(f"{entry['Row']!r}: {'no' if not found else len(found)} [[spec]] rows of {config} say this")
        row = found[0]
        if row["name"] in seen:
            raise ResultsError(f"{row['name']}: twice in the table")
        seen.add(row["name"])
        if entry["Limit"] != limit_words(row) or entry["Unit"] != row.get("unit", ""):
            raise ResultsError(f"{row['name']}: the table's limit {entry['Limit']} {entry['Unit']} is not the "
                               f"configuration's {limit_words(row)} {row.get('unit', '')}")
        pairs.append((row, entry))
    if missing := [row["name"] for row in rows if row["name"] not in seen]:
        raise ResultsError(f"rows not in the table, so it is not from a whole run: {', '.join(missing)}")
    return pairs


def integ_of(folder):
    """Which integrator one run simulated: the schematic copy integ_sch where its deck instantiates biquad_sch,
    else the extracted one where its netlist holds it, else the schematic."""
    deck = folder / "run.sp"
    if deck.is_file() and re.search(r"(?m)^x\S*\s.*\sbiquad_sch\s*$", deck.read_text()):
        return "schematic integ (integ_sch)"
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise ResultsError(f"{folder}: no cells.spice, so its integrator is unknown")
    if re.search(r"(?m)^\* integ, extracted by Magic$", netlist.read_text()):
        return "extracted integ"
    return "schematic integ"


def source(row, entry, spec):
    """What the row ran on, from its bench's run folders beside the table."""
    bench = row["figure"].split(".")[0]
    folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    if not folders:
        raise ResultsError(f"{row['name']}: no run folder of bench {bench} in {spec}")
    kinds = {integ_of(folder) for folder in folders}
    if len(kinds) != 1:
        raise ResultsError(f"{row['name']}: its runs differ in their integrator ({', '.join(sorted(kinds))})")
    leaves = "schematic leaves" if entry["on_schematic"] else "drawn leaves"
    return f"{'model against ' if bench.startswith('model') else ''}{leaves}, {kinds.pop()}"


def render(config, table_path, run):
    table_path = pathlib.Path(table_path)
    pairs = match(config, read_table(table_path))
    shown = os.path.relpath(table_path.resolve(), ROOT) if table_path.is_absolute() else str(table_path)
    lines = [f"Run: {run}, from {shown}.", "",
             "| row | limit | worst | where | least | greatest | margin | from |", "|---|---|---|---|---|---|---|---|"]
    for row, entry in pairs:
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        if not entry["measured"]:
            lines.append(f"| {name} | {limit_text(row)} | not measured | | | | | |")
            continue
        shown_margin, worst, where = "", entry["Worst"], entry["Where"]
        if "min" in row or "max" in row:
            # the least margin of the least and the greatest value; its corner from values.csv where that is not
            # the sign-off's own worst, which it picks by distance in the row's unit
            value, text = min((margin(row, entry[key.lower()]), entry[key]) for key in ("Worst", "Least", "Greatest"))
            if value < 0 and entry["Status"].startswith("met") or value > 0 and entry["Status"].startswith("missed"):
                raise ResultsError(f"{row['name']}: a margin of {value:+.1f} % where the table says {entry['Status']}")
            if margin(row, entry["worst"]) != value:
                digits = len(re.sub(r"[^0-9]", "", text.split("e")[0]).lstrip("0")) or 1
                worst, where = text, where_of(read_values(table_path.parent / "values.csv"), row, float(text), digits)
            shown_margin = f"{value:+.1f} %"
        lines.append(f"| {name} | {limit_text(row)} | {worst} | {where} | {entry['Least']} "
                     f"| {entry['Greatest']} | {shown_margin} | {source(row, entry, table_path.parent)} |")
    return "\n".join(lines) + "\n"


def splice(text, block):
    """The text with the part between the two markers replaced by the block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError(f"the text needs one {BEGIN} line followed by one {END} line")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


def main(argv):
    if len(argv) != 5 or not argv[4].strip():
        print("usage: python3 tools/results.py CONFIG TABLE.md README.md RUN", file=sys.stderr)
        return 2
    config, table_path, readme, run = argv[1:]
    try:
        block = render(config, table_path, run.strip())
        path = pathlib.Path(readme)
        path.write_text(splice(path.read_text(), block))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{readme}: {len(block.splitlines()) - 4} rows from {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
