"""Margin of every row at each corner and wire scale, from the values.csv of one signoff run."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/mdll.limits.toml", "signoff/mdll.toml")
CORNERS = ("tt", "ss", "ff")
SCALES = ("", "wscale=2.0")
BEGIN = "<!-- margins: begin -->"
END = "<!-- margins: end -->"


class MarginError(Exception):
    pass


def rows_of(paths):
    rows = []
    for path in paths:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    if not rows:
        raise MarginError("no [[spec]] rows in " + ", ".join(str(path) for path in paths))
    return rows


def margin(row, value):
    """Distance from the limit, positive inside it. With both limits, the nearer one."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise MarginError(f"row {row['name']} has no limit")
    return min(sides)


def setting(token):
    """A place's setting as place() writes it, the value as a float: values.csv writes temp=105 and
    wscale=2.0 as the configuration spells them."""
    name, _, value = token.partition("=")
    try:
        return f"{name}={float(value)!r}"
    except ValueError:
        raise MarginError(f"unreadable setting {token!r}") from None


def read_values(path):
    """(row, corner, scale) -> list of values. 'where' reads 'tt' or 'tt wscale=2.0'."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"no values file at {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} has no row, where and value columns")
        for line in reader:
            match = re.fullmatch(r"(\w+)((?: \w+=\S+)*)", line["where"].strip())
            if not match:
                raise MarginError(f"unreadable place {line['where']!r} of row {line['row']}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"row {line['row']} at {line['where']} has no number: {line['value']!r}")
            # the estimated wire load is the corner's own, so wscale=1.0 is no other place
            extra = [token for token in map(setting, match.group(2).split()) if token != "wscale=1.0"]
            key = (line["row"], match.group(1), " ".join(extra))
            values.setdefault(key, []).append(value)
    if not values:
        raise MarginError(f"{path} holds no values")
    return values


def worst(row, values):
    """The value with the smallest margin."""
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def cell(row, values):
    if not values:
        return ""
    value = worst(row, values)
    return f"{value:.4g} ({margin(row, value):+.3g})"


def place(row):
    """Where a row's figure stands besides its corner, as values.csv writes it: its own 'at'
    settings in name order, the estimated wire load left out."""
    settings = {name: float(value) for name, value in row.get("at", {}).items()}
    if settings.get("wscale") == 1.0:
        del settings["wscale"]
    return " ".join(f"{name}={value!r}" for name, value in sorted(settings.items()))


def table(rows, values):
    """Markdown table, a line for each row with its doubled-wire twin beside it."""
    by_name = {row["name"]: row for row in rows}
    header = ["Row", "Limit", "Bench"] + list(CORNERS) + [f"{corner} w2" for corner in CORNERS]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    missing = []
    for row in rows:
        if row["name"].endswith("_w2") and row["name"][:-3] in by_name:
            continue
        twin = by_name.get(row["name"] + "_w2")
        cells = []
        for scale_row in (row, twin):
            for corner in CORNERS:
                if scale_row is None:
                    cells.append("")
                    continue
                scale = place(scale_row)
                found = values.get((scale_row["name"], corner, scale), [])
                applies = corner in scale_row.get("corners", CORNERS)
                if applies and not found:
                    missing.append(f"{scale_row['name']} at {corner} {scale}".strip())
                cells.append(cell(scale_row, found) if applies else "")
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        bench = row["figure"].split(".")[0]
        lines.append("| " + " | ".join([name, limit_text(row), bench] + cells) + " |")
    return "\n".join(lines) + "\n", missing


def splice(document, block):
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise MarginError("the datasheet needs exactly one margins begin and end mark")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a whole signoff run")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--run", required=True, help="the run that made the values, as the datasheet names it")
    arguments = parser.parse_args(argv)
    try:
        rows = rows_of(CONFIGS)
        text, missing = table(rows, read_values(arguments.values))
        note = (f"Generated by `python3 -m mdll.margins` from {arguments.run}. Each cell is the worst figure "
                f"and, in parentheses, its margin to the limit in the row's unit (negative where missed).\n\n")
        if missing:
            note += "No figure in this run: " + ", ".join(missing) + ".\n\n"
        path = Path(arguments.datasheet)
        path.write_text(splice(path.read_text(), note + text))
    except (MarginError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
