#!/usr/bin/env python3
"""README results table.

Writes the table between the results markers of README.md from what `signoff run` leaves in build/signoff/kauri:
the figures in spec/values.csv and each row's verdict and pending reason in report.json. The rows come from
signoff/kauri.toml and its locked limits. The table judges nothing itself.
"""
import csv
import json
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- results: written by doc/results_table.py -->"
END = "<!-- end of results -->"


def load_rows():
    """Rows of the locked limits, then the project's own."""
    with open(os.path.join(ROOT, "signoff", "kauri.limits.toml"), "rb") as handle:
        locked = tomllib.load(handle)["spec"]
    with open(os.path.join(ROOT, "signoff", "kauri.toml"), "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    return [(row, True) for row in locked] + [(row, False) for row in own]


def load_verdicts(path):
    """Status, text and pending reason of each row, as the sign-off tool gave them."""
    if not os.path.isfile(path):
        sys.exit(f"results_table: missing {path}")
    try:
        with open(path) as handle:
            items = json.load(handle)["checks"]["spec"]["items"]
    except (ValueError, KeyError) as error:
        sys.exit(f"results_table: garbled {path}: {error}")
    return {item["name"]: item for item in items}


def load_values(path):
    """Figures by row and corner, failing on a missing or garbled file."""
    if not os.path.isfile(path):
        sys.exit(f"results_table: missing {path}")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, ValueError):
                sys.exit(f"results_table: garbled record in {path}: {record}")
    if not values:
        sys.exit(f"results_table: no values in {path}")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def corner_cells(row, values):
    """A row's conditions, and its figure at each corner: blank where it does not hold, a dash where none was given."""
    # a row at conditions of its own has its figures under the corner and those conditions
    conditions = " ".join(f"{key}={value:g}" for key, value in sorted(row.get("at", {}).items()))
    cells = []
    for corner in CORNERS:
        where = f"{corner} {conditions}" if conditions else corner
        if (row["name"], where) in values:
            cells.append(f"{values[(row['name'], where)]:.4g}")
        else:
            cells.append("" if corner not in row.get("corners", CORNERS) else "–")
    return conditions, cells


def table(values, verdicts):
    lines = ["| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | bench |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, locked in load_rows():
        name = row["name"]
        conditions, cells = corner_cells(row, values)
        verdict = verdicts.get(name)
        if row.get("stretch"):
            status = "reported (stretch)"
        elif verdict is None:
            sys.exit(f"results_table: the sign-off report has no verdict for {name}")
        elif verdict.get("pending"):
            status = "pending: " + verdict["pending"]
        elif verdict["status"] == "pass":
            status = "met"
        else:
            status = f"{verdict['status']}: {verdict['text']}"
        label = name if locked else f"{name} (own{', at ' + conditions if conditions else ''})"
        bench = row["figure"].split(".")[0]
        lines.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status} | `{bench}` |")
    return "\n".join(lines)


def main(run):
    print(f"results_table: reading {run}")
    text = table(load_values(os.path.join(run, "spec", "values.csv")), load_verdicts(os.path.join(run, "report.json")))
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        content = handle.read()
    if BEGIN not in content or END not in content:
        sys.exit("results_table: README.md has no results markers")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(readme, "w") as handle:
        handle.write(head + BEGIN + "\n" + text + "\n" + END + tail)
    print("results_table: wrote README.md")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "kauri"))
