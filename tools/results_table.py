#!/usr/bin/env python3
"""Markdown table of a sign-off run's figures, one column a corner, for the README."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def rows():
    """Every [[spec]] row of the configuration and its included limits, in file order."""
    found = []
    for name in ("sdm.limits.toml", "sdm.toml"):
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def main(values_csv):
    values = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], {})[record["where"].split(",")[0]] = record["value"]
    print("| Row | Limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row in rows():
        measured = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            value = measured.get(corner, "")
            cells.append(f"{float(value):.4g}" if value else "")
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit(row)} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/signoff/sdm/spec/values.csv")
