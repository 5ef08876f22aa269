#!/usr/bin/env python3
# ============================================================================
# datasheet_table.py
# Characteristics table of the datasheet from sign-off values
# ============================================================================

import argparse
import csv
import pathlib
import re
import sys
import tomllib

COLUMNS = [("tt", "tt"), ("ss_cold", "slow-cold"), ("ff_hot", "fast-hot"), ("ff_low_hot", "fast-low-hot"),
           ("ss_cold temp=85", "slow-hot")]

# where each bench's figures come from
SOURCES = {
    "code": "transistors, extracted stage 1",
    "code60": "transistors, extracted stage 1",
    "front": "extracted stage 1",
    "settle": "extracted stage 1",
    "loop": "extracted stage 1",
    "startup": "extracted stage 1",
    "loop2": "schematic",
    "replica": "schematic",
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}

# operating points behind a figure that the locked wording does not name
POINTS = {
    "loop.gain_db": "zero, +0.45 V and full-scale (+-0.5 V) residues, the worst",
    "loop.phase_margin_deg": "zero, +0.45 V and full-scale (+-0.5 V) residues, the worst",
}


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(config):
    """Spec rows of a configuration and the files it includes, in order."""
    path = pathlib.Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(path.parent.parent / include)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """Values by row name and place, from a spec/values.csv of signoff."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: no row, where and value columns")
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: value {line['value']!r} is not a number")
                values[(line["row"], line["where"])] = value
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if not values:
        raise TableError(f"{path}: no values")
    return values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}" if abs(value) < 10 else f"{value:.2f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    if not parts:
        return "recorded"
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def cells(row, values):
    name = row["name"]
    found = {where: value for (row_name, where), value in values.items() if row_name == name}
    result = []
    for where, _ in COLUMNS:
        result.append(number(found[where]) if where in found else "")
    samples = [value for where, value in found.items() if " sample " in where]
    result.append(f"{number(min(samples))} to {number(max(samples))}" if samples else "")
    if not found:
        result = ["not measured"] + [""] * len(COLUMNS)
    return result


def goal_rows(config, values):
    """Goals of the form abs(spec.A - spec.B), as rows with their value at A's place."""
    path = pathlib.Path(config)
    goals = []
    for source in (path, path.parent.parent / tomllib.loads(path.read_text()).get("include", "")):
        if source.is_file():
            goals += tomllib.loads(source.read_text()).get("goal", [])
    rows = []
    for goal in goals:
        match = re.fullmatch(r"abs\(spec\.(\w+) - spec\.(\w+)\)", goal.get("value", ""))
        if not match:
            raise TableError(f"goal {goal.get('figure')}: value {goal.get('value')!r} is not abs(spec.A - spec.B)")
        first, second = match.groups()
        name = goal["figure"]
        for (row_name, where), value in list(values.items()):
            if row_name == first and (second, where) in values:
                values[(name, where)] = abs(value - values[(second, where)])
        corner = first.rsplit("_transistor_", 1)[-1]
        row = {"name": name, "figure": "model." + name, "unit": "dB",
               "about": f"model against transistors, 32-sample SNDR difference at {corner} (goal)"}
        row.update({key: goal[key] for key in ("min", "max") if key in goal})
        rows.append(row)
    return rows


def about(row):
    if "about" in row:
        points = POINTS.get(row.get("figure"))
        return f"{row['about']} ({points})" if points else row["about"]
    if "_transistor_" in row["name"]:
        return "32-sample SNDR of the code record, transistors"
    if "_model_" in row["name"]:
        return "32-sample SNDR of the code record, model with noise off"
    return row["name"]


def table(rows, values, run):
    lines = [
        f".. Generated by scripts/datasheet_table.py from the sign-off values of {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 11 8 8 8 8 8 8 7 12",
        "",
        "   * - Characteristic",
        "     - Limit",
    ]
    lines += [f"     - {title}" for _, title in COLUMNS]
    lines += ["     - Mismatch", "     - Unit", "     - Source"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        entries = [about(row), limit_text(row)] + cells(row, values)
        entries += [row.get("unit", ""), SOURCES.get(bench, bench)]
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="characteristics table from signoff values")
    parser.add_argument("--config", action="append", required=True, help="configuration, once per values file")
    parser.add_argument("--values", action="append", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    parser.add_argument("output")
    arguments = parser.parse_args()
    if len(arguments.config) != len(arguments.values):
        parser.error("give one --config for each --values")

    try:
        rows, values = [], {}
        for config, path in zip(arguments.config, arguments.values):
            rows += read_rows(config)
            values.update(read_values(path))
            rows += goal_rows(config, values)
        text = table(rows, values, arguments.run)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
