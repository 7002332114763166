#!/usr/bin/env python3
"""README results table.

Writes the table between the results markers of README.md from the values that `signoff run` leaves in
build/signoff/kauri/spec/values.csv, the rows of signoff/kauri.toml and its locked limits, and signoff/pending.
"""
import csv
import os
import re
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


def load_pending():
    """Reasons of the pending rows, by row name."""
    reasons = {}
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            match = re.match(r"kauri:spec:(\S+)\s+(.*)", line.strip())
            if match:
                reasons[match.group(1)] = match.group(2)
    return reasons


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


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(values):
    pending = load_pending()
    lines = ["| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | bench |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row, locked in load_rows():
        name = row["name"]
        corners = row.get("corners", CORNERS)
        cells = []
        verdicts = []
        for corner in CORNERS:
            if (name, corner) in values:
                value = values[(name, corner)]
                cells.append(f"{value:.4g}")
                verdicts.append(met(row, value))
            else:
                cells.append("" if corner not in corners else "–")
        if row.get("stretch"):
            status = "reported (stretch)"
        elif name in pending:
            status = "pending: " + pending[name]
        elif verdicts and all(verdicts) and len(verdicts) == len(corners):
            status = "met"
        else:
            status = "not met"
        label = name if locked else f"{name} (own)"
        bench = row["figure"].split(".")[0]
        lines.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status} | `{bench}` |")
    return "\n".join(lines)


def main(path):
    print(f"results_table: reading {path}")
    text = table(load_values(path))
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
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "kauri", "spec",
                                                            "values.csv"))
