#!/usr/bin/env python3
"""Writes the table of results of a sign-off run into a Markdown file, under a given heading.

Usage: tools/results_table.py BUILD_FOLDER FILE HEADING

BUILD_FOLDER holds the signoff output folders komtrim and komtrim_tia (build/signoff after
`make test`). The first table after the heading in FILE is replaced. Each row of the
specification and of the project gives its limit, its figure at tt (the worst over the trims,
samples and supply and temperature points run there), its worst figure over every corner with
where it fell, the view it was simulated on, and the status that signoff reported.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("komtrim", "komtrim_tia")
VIEWS = {
    "model_agreement": "model and transistors",
    "model_agreement_bits": "model and transistors",
    "model_span": "model, from block runs",
    "logic_bench": "RTL and cell netlist",
    "logic_reset": "RTL and cell netlist",
    "flow_setup": "OpenROAD flow",
    "flow_hold": "OpenROAD flow",
    "flow_route": "OpenROAD flow",
    "output_noise": "transistors, extracted core, .noise estimate",
}
STATUS = {"pass": "met", "fail": "missed"}
STRETCH = re.compile(r"stretch row (\w+), (\w+) ")


class TableError(RuntimeError):
    pass


def rows_of(config):
    """The [[spec]] rows of a configuration and of what it includes, in file order."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def values_of(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open() as table:
        for entry in csv.DictReader(table):
            try:
                number = float(entry["value"])
            except (KeyError, ValueError):
                raise TableError(f"{path}: {entry} is not a figure") from None
            values.setdefault(entry["row"], []).append((entry["where"], number, entry.get("unit", "")))
    return values


def statuses_of(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    report = json.loads(path.read_text())
    spec = report.get("checks", {}).get("spec", {})
    items = spec.get("items")
    if not items:
        raise TableError(f"{path} has no spec items")
    statuses = {item["name"]: STATUS.get(item["status"], item["status"]) for item in items}
    # stretch rows gate nothing, so signoff gives their outcome as a note
    for note in spec.get("notes", []):
        if match := STRETCH.match(note):
            statuses[match[1]] = match[2]
    return statuses, report.get("verdict", "")


def margin(row, value):
    """Distance to the nearer limit; the least margin is the worst figure."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else -abs(value)


def number(value, unit):
    text = f"{value:.6g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.2e}"
    return f"{text} {unit}".strip()


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return "reported"


def table(build):
    pending = pending_keys()
    lines = ["| row | about | limit | tt | worst, where | view | status |", "|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        folder = Path(build) / config
        values = values_of(folder)
        statuses, _ = statuses_of(folder)
        for row in rows_of(config):
            name = row["name"]
            found = values.get(name, [])
            typical = [item for item in found if item[0] == "tt" or item[0].startswith("tt ")]
            worst = min(found, key=lambda item: margin(row, item[1])) if found else None
            status = statuses.get(name, "not run")
            if row.get("stretch"):
                status += " (stretch)"
            if f"{config}:spec:{name}" in pending:
                status += ", pending"
            tt_text = number(min(typical, key=lambda item: margin(row, item[1]))[1], typical[0][2]) if typical else ""
            worst_text = f"{number(worst[1], worst[2])} ({worst[0]})" if worst else "no figure"
            view = VIEWS.get(name, "extracted core alone" if config == "komtrim_tia" else "transistors, extracted core")
            about = re.sub(r"\|(\w+)\|", r"abs \1", re.sub(r"\s+", " ", row.get("about", ""))).replace("|", "/")
            lines.append(f"| {name} | {about} | {limit(row)} | {tt_text} | {worst_text} | {view} | {status} |")
    return "\n".join(lines) + "\n"


def replace_table(text, heading, new):
    start = text.find(f"\n{heading}\n")
    if start < 0:
        raise TableError(f"no heading {heading!r}")
    lines = text[start + 1:].splitlines(keepends=True)
    first = next((index for index, line in enumerate(lines) if line.startswith("|")), None)
    if first is None:
        raise TableError(f"no table under {heading!r}")
    last = first
    while last < len(lines) and lines[last].startswith("|"):
        last += 1
    return text[:start + 1] + "".join(lines[:first]) + new + "".join(lines[last:])


def main(argv):
    if len(argv) != 3:
        print("usage: tools/results_table.py BUILD_FOLDER FILE HEADING", file=sys.stderr)
        return 2
    try:
        path = Path(argv[1])
        path.write_text(replace_table(path.read_text(), argv[2], table(argv[0])))
    except (TableError, OSError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
