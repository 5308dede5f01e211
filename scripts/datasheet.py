"""Datasheet of notch-stripe from a sign-off run's tables."""

import argparse
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "doc", "datasheet_template.md")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.md")
CONFIGS = {
    "notch_stripe": "signoff/notch_stripe.toml",
    "ns_column": "signoff/ns_column.toml",
    "ns_switch6": "signoff/ns_switch6.toml",
}

# where each row's figure comes from
MODEL_BENCHES = {"frame", "order"}
SOURCES = {
    "logic": "controller RTL with the model, Icarus",
    "flow": "routed controller, OpenROAD",
}
FIGURE_SOURCES = {"line.agree_lsb": "model against the extracted core"}
EXTRACTED = "transistors, extracted core"
MODEL = "model"


class DatasheetError(Exception):
    pass


def read_config(path):
    """Rows of a configuration and its includes, by name: figure, limit, about, corners."""
    try:
        with open(os.path.join(ROOT, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    rows = {}
    if "include" in config:
        rows.update(read_config(config["include"]))
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    if not parts:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def source(spec):
    if spec["figure"] in FIGURE_SOURCES:
        return FIGURE_SOURCES[spec["figure"]]
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return MODEL
    return SOURCES.get(bench, EXTRACTED)


def read_values(path):
    """Figures of a run by row: a list of (where, value, unit)."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} has no row, where and value columns")
            values = {}
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: unreadable value {record['value']!r} "
                                         f"of row {record['row']}")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    return values


def read_status(path):
    """Sign-off's status of each row in a run's table.md, by the row's description."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} is not a row table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if "Status" not in header:
        raise DatasheetError(f"{path} has no Status column")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: unreadable line {line!r}")
        status[cells[0].replace("\\|", "|")] = cells[header.index("Status")]
    return status


def worst(spec, entries):
    """The entry nearest the limit: the least for a minimum, the greatest for a maximum."""
    if not entries:
        return None
    if "min" in spec and "max" not in spec:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def verdict(spec, values):
    """Met, unmet or not measured at every place the run measured the row."""
    if not values:
        return "not measured"
    held = all(("min" not in spec or value >= spec["min"])
               and ("max" not in spec or value <= spec["max"]) for value in values)
    word = "met" if held else "unmet"
    return f"{word} (stretch)" if spec.get("stretch") else word


def row_table(rows, values, status):
    lines = ["| Row | Description | Limit | Worst (where) | Range | From | Result | Sign-off status |",
             "|---|---|---|---|---|---|---|---|"]
    for row, spec in rows.items():
        entries = values.get(row, [])
        pick = worst(spec, entries)
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        if pick is None:
            figure, spread = "", ""
        else:
            figure = f"{pick[1]:.4g}{unit} ({pick[0]})"
            low = min(value for _, value in entries)
            high = max(value for _, value in entries)
            spread = f"{low:.4g} to {high:.4g}{unit}" if high > low else ""
        about = spec.get("about", "").replace("|", "\\|")
        lines.append(f"| {row} | {about} | {limit_text(spec)} | {figure} | {spread} | "
                     f"{source(spec)} | {verdict(spec, [value for _, value in entries])} | "
                     f"{status.get(spec.get('about', ''), 'not in the run table')} |")
    return "\n".join(lines)


def render(template, run, tables):
    if "{{run}}" not in template:
        raise DatasheetError("the template has no {{run}} mark")
    text = template.replace("{{run}}", run)
    for name, table in tables.items():
        mark = "{{rows:" + name + "}}"
        if mark not in text:
            raise DatasheetError(f"the template has no {mark} mark")
        text = text.replace(mark, table)
    if "{{" in text:
        raise DatasheetError("the template has a mark that no table fills")
    note = ("<!-- Generated by scripts/datasheet.py from doc/datasheet_template.md and the "
            "sign-off run's spec/table.md and spec/values.csv. Edit the template, not this file. -->\n")
    return note + text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds the configurations' sign-off runs "
                                     "(build/signoff of a CI run)")
    parser.add_argument("--run", required=True, help="the run's name, for example "
                                                     "'the clean-clone CI run of 1234abc'")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    tables = {}
    for name, config in CONFIGS.items():
        spec_dir = os.path.join(args.runs, name, "spec")
        print(f"datasheet: reading {spec_dir}", flush=True)
        rows = read_config(config)
        tables[name] = row_table(rows, read_values(os.path.join(spec_dir, "values.csv")),
                                 read_status(os.path.join(spec_dir, "table.md")))
    with open(TEMPLATE, encoding="utf-8") as handle:
        text = render(handle.read(), args.run, tables)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
