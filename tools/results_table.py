#!/usr/bin/env python3
"""Markdown table of a sign-off run's figures, one column a corner, for the README."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONFIGS = {"sdm": ("sdm.limits.toml", "sdm.toml"), "integ1": ("integ1.limits.toml", "integ1.toml"),
           "integ2": ("integ2.toml",)}

# Benches whose decks hold both drawn integrators. signoff's values.csv calls a modulator run
# "schematic" while any listed block is, so the table says which parts were extracted.
EXTRACTED_BENCHES = {"settle", "wake", "powerup", "sine", "modulator"}
CORE_COPY_BENCHES = {"stability", "noise", "ota_offset"}


def rows(config="sdm"):
    """Every [[spec]] row of a configuration and its included limits, in file order."""
    found = []
    for name in CONFIGS[config]:
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def read_values(values_csv):
    """{row: {corner: (value, netlist)}} from a run's spec/values.csv."""
    values = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            netlist = record.get("netlist") or "unknown"
            values.setdefault(record["row"], {})[record["where"].split(",")[0]] = (record["value"], netlist)
    return values


def point(where):
    """Corner and the supply and temperature of a row run at other points, from 'ff_cold temp=85 vdd=1.62'."""
    corner, *settings = where.split()
    named = dict(setting.split("=") for setting in settings)
    text = " ".join(f"{named.pop(key)} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in named)
    if named:
        raise SystemExit(f"results_table.py: unknown setting in '{where}'")
    return corner, text


def cell(measured, corner):
    """A corner's figure, or each of its points with its supply and temperature."""
    found = sorted((point(where)[1], value) for where, (value, _) in measured.items() if point(where)[0] == corner)
    if len(found) == 1 and not found[0][0]:
        return f"{float(found[0][1]):.4g}"
    return " / ".join(f"{float(value):.4g} ({text})" for text, value in found)


def source(row, netlists):
    """Which netlists a row's figures come from."""
    if not netlists:
        return ""
    if netlists == {"layout"}:
        return "extracted core"
    bench, figure = row["figure"].split(".")
    if bench == "model":
        return "model, from block runs of extracted integ1 and integ2 and schematic blocks"
    if figure == "model_gap_pct" or figure.startswith("replay_"):
        return "model against extracted integ1 and integ2, other blocks schematic"
    if bench in ("cic", "cic_reset"):
        return "RTL in Icarus"
    if bench == "cic_flow":
        return "placed and routed netlist, slow and fast Liberty"
    if bench in EXTRACTED_BENCHES:
        return "extracted integ1 and integ2, other blocks schematic"
    if bench in CORE_COPY_BENCHES:
        # the second OTA's network loads it with the whole first integrator
        return "schematic OTA2, extracted integ1 as its load" if "ota2" in row["figure"] else "schematic OTA1 core"
    return "schematic"


def table(sections):
    """Lines of the table for [(config, values_csv), ...]."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | From |", "|---|---|" + "---|" * (len(CORNERS) + 1)]
    for config, values_csv in sections:
        values = read_values(values_csv)
        for row in rows(config):
            measured = values.get(row["name"], {})
            cells = [cell(measured, corner) for corner in CORNERS]
            netlists = {netlist for _, netlist in measured.values()}
            if not any(cells):
                cells = ["not measured"] + [""] * (len(CORNERS) - 1)
            stretch = " (stretch)" if row.get("stretch") else ""
            lines.append(f"| {row['name']}{stretch} | {limit(row)} | " + " | ".join(cells) + f" | {source(row, netlists)} |")
    return lines


def characteristics(sections, names):
    """Lines of a datasheet table: minimum, typical (tt) and maximum over the corners of the named rows."""
    lines = ["| Row | Min | Typ | Max | Limit | From |", "|---|---|---|---|---|---|"]
    for config, values_csv in sections:
        values = read_values(values_csv)
        for row in rows(config):
            if row["name"] not in names:
                continue
            measured = values.get(row["name"], {})
            if not measured:
                raise SystemExit(f"results_table.py: row {row['name']} has no figures in {values_csv}")
            figures = [float(value) for value, _ in measured.values()]
            typical = f"{float(measured['tt'][0]):.4g}" if "tt" in measured else ""
            low, high = (f"{min(figures):.4g}", f"{max(figures):.4g}") if len(figures) > 1 else ("", "")
            netlists = {netlist for _, netlist in measured.values()}
            lines.append(f"| {row['name']} | {low} | {typical} | {high} | {limit(row)} | {source(row, netlists)} |")
    return lines


def main(arguments):
    names = None
    if arguments[:1] == ["--rows"]:
        names, arguments = set(arguments[1].split(",")), arguments[2:]
    if len(arguments) % 2:
        raise SystemExit("usage: results_table.py [--rows ROW,...] [CONFIG VALUES_CSV]...")
    sections = list(zip(arguments[0::2], arguments[1::2])) or [
        (config, ROOT / f"build/signoff/{config}/spec/values.csv") for config in CONFIGS]
    print("\n".join(characteristics(sections, names) if names else table(sections)))


if __name__ == "__main__":
    main(sys.argv[1:])
