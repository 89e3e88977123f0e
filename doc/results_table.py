#!/usr/bin/env python3
"""Results table of the last signoff run, as Markdown."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# Name the step beside its figure, because the locked row's description
# leaves it out
ROW_LABELS = {"step": "step (0 to +300 mV input)"}
ROW_NOTES = {"step": "The figure is the overshoot of the step from 0 to +300 mV differential input, twice "
             "the nominal peak, where the cells compress and the response does not ring. A step within "
             "the nominal swing overshoots as a Bessel response does."}


def load_rows(config):
    rows = {}
    for path in [Path(tomllib.loads(config.read_text())["include"]), config]:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def limit(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    text = " and ".join(parts) + (f" {unit}" if unit else "")
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst(values, spec):
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    centre = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value - centre))


def main():
    config = Path(sys.argv[1] if len(sys.argv) > 1 else "signoff/ambgmc.toml")
    values = Path(sys.argv[2] if len(sys.argv) > 2 else "build/signoff/ambgmc/spec/values.csv")
    if not values.is_file():
        sys.exit(f"results_table: {values} is missing; run signoff first")
    specs = load_rows(config)

    # gather every value by row and corner
    table = {}
    for record in csv.DictReader(values.open()):
        corner = record["where"].replace(",", " ").split()[0]
        if corner not in CORNERS:
            sys.exit(f"results_table: unknown corner in {record['where']!r}")
        table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))

    # print the worst value of each row at each corner
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, spec in specs.items():
        by_corner = table.get(name, {})
        cells = [f"{worst(by_corner[corner], spec):.3g}" if corner in by_corner else "" for corner in CORNERS]
        if not any(cells):
            cells[0] = "not run"
        print(f"| {ROW_LABELS.get(name, name)} | {limit(spec)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
