import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from results import ResultsError, limit_text, rows_of  # noqa: E402

BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
# one mismatch sample, as in "ss_cold sample 11"; a statistic's where ("ss_cold, 3sigma of 30 samples") is kept whole
SAMPLE = re.compile(r" sample \d+$")


def read_values(path):
    """{row: {where: [values]}} of a sign-off run's spec/values.csv; every value a number. A row with a statistic
    has two values under one where, the ends of its band."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                found.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
            except (KeyError, TypeError, ValueError):
                raise ResultsError(f"{path}: unreadable line {line}") from None
    if not found:
        raise ResultsError(f"{path}: no values")
    return found


def spread(values):
    """min, typ and max of one row: typ at tt, min and max over the corners or samples that it ran at."""
    if not values:
        raise ResultsError("a row with no value")
    numbers = [v for each in values.values() for v in each]
    typical = values.get("tt", [])
    return min(numbers), typical[0] if len(typical) == 1 else None, max(numbers)


def source(row):
    """Where a row's figure comes from."""
    bench = row["figure"].split(".")[0]
    if bench.startswith("model"):
        return "model against transistors (extracted integ)"
    if bench == "mc":
        return "transistors, schematic integ"
    if bench == "integ":
        return "extracted integ alone"
    return "transistors, extracted integ"


def render(configs, run):
    """The characteristics table of one or more configurations, each with its run's values.csv."""
    lines = [f"Run: {run}. min and max are over the corners (or mismatch samples) that each row runs at; typ is tt.",
             "", "| parameter | row | limit | min | typ | max | at | source |", "|---|---|---|---|---|---|---|---|"]
    for config, values_path in configs:
        values = read_values(values_path)
        for row in rows_of(config):
            if row["name"] not in values:
                lines.append(f"| {row['about']} | {row['name']} | {limit_text(row)} | not measured | | | | |")
                continue
            got = values[row["name"]]
            low, typ, high = spread(got)
            where = ", ".join(sorted({SAMPLE.sub("", w) for w in got}, key=lambda w: CORNERS.index(w) if w in CORNERS else 9))
            samples = sum(bool(SAMPLE.search(w)) for w in got)
            at = f"{where}, {samples} samples" if samples else where
            lines.append(f"| {row['about']} | {row['name']}{' (stretch)' if row.get('stretch') else ''} | {limit_text(row)} "
                         f"| {low:.4g} | {'' if typ is None else f'{typ:.4g}'} | {high:.4g} | {at} | {source(row)} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5 or len(argv) % 2 == 0:
        print("usage: python3 tools/datasheet_table.py DATASHEET.md RUN CONFIG VALUES.csv [CONFIG VALUES.csv ...]",
              file=sys.stderr)
        return 2
    sheet, run = pathlib.Path(argv[1]), argv[2]
    pairs = list(zip(argv[3::2], argv[4::2]))
    try:
        block = render(pairs, run)
        text = sheet.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError(f"{sheet} needs one {BEGIN} and one {END}")
        head, rest = text.split(BEGIN)
        sheet.write_text(f"{head}{BEGIN}\n{block}\n{END}{rest.split(END)[1]}")
    except (ResultsError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{sheet}: characteristics from {', '.join(v for _, v in pairs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
