#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results_table.py
# Per-corner results table for the README
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# Block benches hold the core and bias schematics, with the drawn follower
# extracted. Every other bench simulates the drawn core, midrail, bank bias
# and followers from their extracted netlists with the bias block on its
# schematic, which values.csv labels schematic as a whole.
SCHEMATIC_BENCHES = {"bias", "vbsw_loop", "vtail_loop", "power_up", "tank", "follower"}
MODEL_BENCHES     = {"model"}


def load_rows(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    if "include" in data:
        with open(data["include"], "rb") as handle:
            rows = list(tomllib.load(handle).get("spec", [])) + rows
    return {row["name"]: row for row in rows}


def worst(row, values):
    # Worst against the row's limit, the middle of the window where both exist
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "max" in row:
        return max(values)
    return min(values)


def source(bench):
    if bench in MODEL_BENCHES:
        return "model"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return "extracted blocks"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--config", default="signoff/modquad.toml")
    args = parser.parse_args(argv)

    rows = load_rows(args.config)
    table = defaultdict(lambda: defaultdict(list))
    sources = defaultdict(set)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            if record["row"] not in rows or corner not in CORNERS:
                continue
            table[record["row"]][corner].append(float(record["value"]))
            bench = rows[record["row"]]["figure"].split(".")[0]
            sources[record["row"]].add(source(bench))

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, row in rows.items():
        if name not in table:
            continue
        cells = []
        for corner in CORNERS:
            values = table[name].get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
              + " | ".join(cells) + f" | {', '.join(sorted(sources[name]))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
