import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- BEGIN datasheet_table -->"
END = "<!-- END datasheet_table -->"
COLUMNS = ["Row", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source", "Runs"]

# Benches whose figures come from no netlist of the regulator: the controller's benches run around
# the real-number model, and the flow times the controller's routed layout
COMMAND_SOURCES = {"logic": "model", "flow": "routed layout"}


class TableError(Exception):
    pass


# CONFIGURATION
def read_config(path, seen=None):
    seen = set() if seen is None else seen
    if path in seen:
        raise TableError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not TOML: {error}")

    # Includes are relative to the project's root, as in signoff
    rows = []
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += read_config(name, seen)
    for spec in config.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a [[spec]] has no name or figure")
        # The locked limits file is the one that names the kind
        rows.append(dict(spec, own=("kind" not in config)))
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == high:
            return number(low)
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


# RUN FOLDER
def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: no header row,where,value,unit")

    values = {}
    for number_, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) < 4:
            raise TableError(f"{path}, line {number_}: expected at least 4 fields, found {len(fields)}")
        row, where, text, unit = fields[:4]
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}, line {number_}: '{text}' is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number_}: '{text}' is not a finite number")
        values.setdefault(row, []).append((parse_where(where, path, number_), value, unit))
    return values


def parse_where(where, path, line):
    match = re.fullmatch(r"(\w+)((?: [\w.]+=\S+)*)(?: sample (\d+))?(?:, (.+ of \d+ samples))?", where)
    if not match:
        raise TableError(f"{path}, line {line}: cannot read the place '{where}'")
    corner, conditions, sample, statistic = match.groups()
    return {
        "corner": corner,
        "conditions": conditions.strip(),
        "sample": int(sample) if sample else None,
        "statistic": statistic,
    }


def read_status(run):
    path = os.path.join(run, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}")
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (KeyError, TypeError):
        raise TableError(f"{path} has no spec check")

    status = {}
    for item in items:
        if item.get("status") == "pass":
            status[item["name"]] = "met"
        elif item.get("status") == "fail":
            status[item["name"]] = "**missed**, pending" if item.get("pending") else "**missed**"
        else:
            raise TableError(f"{path}: row {item.get('name')} has status {item.get('status')}")

    # Stretch rows are judged in the notes only
    for note in notes:
        match = re.match(r"stretch row (\w+), (missed|met|measured) ", note)
        if match:
            word = {"missed": "**missed**, stretch", "met": "met, stretch", "measured": "reported only"}
            status[match.group(1)] = word[match.group(2)]
    return status


def bench_source(run, bench):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    decks = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice")))
    if not decks:
        raise TableError(f"no run folder with cells.spice for bench {bench} in {run}")
    with open(decks[0]) as handle:
        extracted = re.findall(r"^\* (\w+), extracted by", handle.read(), re.MULTILINE)
    netlist = "extracted " + ", ".join(extracted) if extracted else "schematic"
    # The model bench takes the model's parameters from block runs on the run's netlists
    return f"model, from {netlist}" if bench == "model" else netlist


# STATISTICS
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def typical(points):
    tt = [(where, value) for where, value, _ in points if where["corner"] == "tt"]
    if len({where["conditions"] for where, _ in tt}) != 1:
        return "–"
    nominal = [value for where, value in tt if where["sample"] is None]
    if len(nominal) == 1:
        return number(nominal[0])
    if not nominal and tt:
        samples = [value for _, value in tt]
        return f"{number(sum(samples) / len(samples))} (mean)"
    return "–"


def table_rows(rows, values, status, run):
    lines = []
    names = {spec["name"] for spec in rows}
    strays = sorted(set(values) - names)
    if strays:
        raise TableError(f"rows in the run but not in the configuration: {', '.join(strays)}")

    missing = []
    sources = {}
    for spec in rows:
        name = spec["name"]
        points = values.get(name)
        if not points:
            missing.append(name)
            continue
        if name not in status:
            raise TableError(f"row {name} has values but no status in report.json")
        bench = spec["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = bench_source(run, bench)

        numbers = [value for _, value, _ in points]
        units = {unit for _, _, unit in points}
        if len(units) != 1:
            raise TableError(f"row {name} has more than one unit: {', '.join(sorted(units))}")
        label = name
        if spec.get("stretch"):
            label += " (stretch)"
        elif spec["own"]:
            label += " (own)"
        lines.append([
            label,
            spec.get("about", ""),
            number(min(numbers)),
            typical(points),
            number(max(numbers)),
            units.pop(),
            limit_text(spec),
            status[name],
            sources[bench],
            f"{bench}, {len(points)}",
        ])
    return lines, missing


def markdown(lines, missing, run_name):
    out = [f"Generated by tools/datasheet_table.py from the {run_name}."]
    out.append("")
    out.append("| " + " | ".join(COLUMNS) + " |")
    out.append("|" + "---|" * len(COLUMNS))
    for line in lines:
        out.append("| " + " | ".join(cell.replace("|", "/") for cell in line) + " |")
    if missing:
        out.append("")
        out.append(f"Not measured in this run: {', '.join(missing)}.")
    return "\n".join(out) + "\n"


def splice(path, block):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path} must hold exactly one pair of markers {BEGIN} and {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(path, "w") as handle:
        handle.write(head + BEGIN + "\n" + block + END + tail)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="signoff output folder holding spec/values.csv and report.json")
    parser.add_argument("config", help="signoff configuration, with its includes relative to the current folder")
    parser.add_argument("--name", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--into", help="markdown file whose marked block is replaced")
    arguments = parser.parse_args()

    try:
        rows = read_config(arguments.config)
        values = read_values(arguments.run)
        status = read_status(arguments.run)
        lines, missing = table_rows(rows, values, status, arguments.run)
        if not lines:
            raise TableError(f"{arguments.run}: no row has a value")
        block = markdown(lines, missing, arguments.name)
        if arguments.into:
            splice(arguments.into, block)
        else:
            sys.stdout.write(block)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
