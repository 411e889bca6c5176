#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_results.py  characteristics table from a sign-off run
# ------------------------------------------------------------------------------
"""Write the datasheet's table of the specification's rows from the values
that `signoff run` leaves in spec/values.csv of each configuration: the
limit, the worst figure at each corner over its samples and common modes,
where the figure comes from, and the run that made it."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")

# where each row's figure comes from
SOURCES = {
    "comparator_offset": "schematic",
    "ramp_settle": "extracted array",
    "dnl": "model",
    "missing_codes": "model",
    "inl": "model",
    "wakeup_mid": "schematic, extracted array",
    "wakeup_row": "schematic, extracted array",
    "powerdown_current": "schematic, extracted array, routed controller",
    "analog_power": "schematic, extracted array",
    "convert_typical": "schematic, extracted array",
    "convert": "schematic, extracted array",
    "model_agreement": "model and schematic, extracted array",
    "logic_bench": "RTL and model",
    "logic_reset": "RTL",
    "flow_violations": "routed controller",
    "flow_setup_slack": "routed controller",
    "flow_hold_slack": "routed controller",
    "fast_clock": "schematic, extracted array",
}


class ResultError(Exception):
    pass


def rows(limits_files):
    """The specification's rows in order, with their limits."""
    found = []
    for path in limits_files:
        table = tomllib.loads(Path(path).read_text())
        for row in table.get("spec", []):
            found.append(row)
    if not found:
        raise ResultError("no rows in the limits files")
    return found


def values(csv_files):
    """{row: {corner: [values]}} from the runs' values files."""
    found = {}
    for path in csv_files:
        with open(path) as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultError(f"{path} is not a values file")
            for line in reader:
                corner = line["where"].split()[0] if line["where"].strip() else ""
                try:
                    number = float(line["value"])
                except ValueError:
                    raise ResultError(f"{path}: value {line['value']!r} of {line['row']}") from None
                found.setdefault(line["row"], {}).setdefault(corner, []).append(number)
    return found


def worst(row, numbers):
    """The value nearest the row's limit, or beyond it."""
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    return max(numbers, key=abs)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def number_text(value):
    if value == int(value) and abs(value) < 1000:
        return f"{int(value)}"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def table(spec_rows, figures, run):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 28 12 9 9 9 22 6", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss", "     - ff", "     - Source", "     - Run"]
    for row in spec_rows:
        name = row["name"]
        by_corner = figures.get(name, {})
        cells = []
        for corner in CORNERS:
            numbers = by_corner.get(corner, [])
            cells.append(number_text(worst(row, numbers)) if numbers else "")
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        about = row.get("about", name).split(" (")[0]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines += [f"   * - {about}{stretch}", f"     - {limit_text(row)}", *(f"     - {cell}" for cell in cells),
                  f"     - {SOURCES.get(name, '')}", f"     - {run}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--limits", nargs="+", required=True)
    parser.add_argument("--values", nargs="+", required=True)
    parser.add_argument("output")
    arguments = parser.parse_args()
    try:
        text = table(rows(arguments.limits), values(arguments.values), arguments.run)
    except (ResultError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_results: {error}", file=sys.stderr)
        return 1
    header = (".. ----------------------------------------------------------------------------\n"
              f".. {Path(arguments.output).name}  generated by scripts/datasheet_results.py\n"
              ".. ----------------------------------------------------------------------------\n\n")
    Path(arguments.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
