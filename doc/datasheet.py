#!/usr/bin/env python3
"""Kauri datasheet."""
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results_table  # noqa: E402

CORNERS = results_table.CORNERS
DEFAULT_REPORT = ROOT / "build" / "signoff" / "kauri"
OUTPUT = ROOT / "doc" / "datasheet.md"

# Where each bench's figures come from
SCHEMATIC_BENCHES = {"lane", "wireload", "ctle", "meandac", "slicer", "la", "tia", "headroom", "clock", "delaystep",
                     "demux", "offset", "chainoffset", "detector"}
SOURCES = {"model": "model", "logic": "logic", "flow": "layout of the logic"}

# Plots that the datasheet shows, with the command that draws each
PLOTS = [
    ("detector_tt.png", "Detector model response at tt", "`make detector`"),
    ("eye_tt.png", "Eye at the slicer inputs at tt, transistor lane", "`make lane`"),
    ("scan_contour_tt.png", "Margin scan at tt, the logic on the lane model, beside the model's BER estimate",
     "`make scan`"),
    ("scan_bathtub_tt.png", "Bathtub at zero offset at tt, the logic on the lane model, beside the model's BER "
     "estimate", "`make scan`"),
    ("training_tt.png", "Training on the lane model at tt", "`make train`"),
    ("flow_routed.png", "The logic's routed layout", "the logic's OpenROAD flow (`benches/flow.py`)"),
]

# Direction and use of each port of the analog lane, by bus or net name
LANE_PORTS = {
    "vdd": ("supply", "supply"),
    "vss": ("supply", "ground"),
    "pad": ("input", "photocurrent from the detector"),
    "clkinp": ("input", "half-rate clock, true side, through the bench's source impedance"),
    "clkinn": ("input", "half-rate clock, complement side"),
    "iref": ("input", "bias reference current"),
    "rst": ("input", "reset of the clock dividers"),
    "c": ("input", "CTLE code, one code for all three stages (logic `ctle_o`)"),
    "code": ("input", "mean DAC code (logic `meandac_o`)"),
    "trime": ("input", "trim of slicer E, signed (logic `trim_even_o`)"),
    "trimo": ("input", "trim of slicer O, signed (logic `trim_odd_o`)"),
    "offset": ("input", "offset DAC code at the LA's input, signed (logic `offset_o`)"),
    "autozero": ("input", "autozero switch across CTLE2's inputs (logic `autozero_o`)"),
    "dly": ("input", "delay line, thermometer code, line k high when k is at most the code (logic `delay_lines_o`)"),
    "d": ("output", "received word at clk1g, d0 the oldest bit of slicer E (logic `d16_i`)"),
    "clk1g": ("output", "clock of the received word (logic `clk1g_i`)"),
    "clk500": ("output", "clock of the logic (logic `clk500_i`)"),
}

# Use of each port of the logic
LOGIC_PORTS = {
    "clk1g_i": "clock of the received word, from the lane",
    "clk500_i": "clock of the logic and its APB3 port, from the lane",
    "rst_ni": "reset, asynchronous, active low",
    "d16_i": "received word from the lane's two 1:8 trees",
    "psel_i": "APB3 select",
    "penable_i": "APB3 enable",
    "pwrite_i": "APB3 write",
    "paddr_i": "APB3 byte address",
    "pwdata_i": "APB3 write data",
    "prdata_o": "APB3 read data",
    "pready_o": "APB3 ready, always high",
    "pslverr_o": "APB3 error: no register, a read-only register, or a write while training or the scan runs",
    "word_o": "received word at clk500",
    "busy_o": "training or the margin scan runs",
    "meandac_o": "mean DAC code, to the lane",
    "offset_o": "offset DAC code, signed, to the lane",
    "autozero_o": "autozero switch, to the lane",
    "trim_even_o": "trim of slicer E, signed, to the lane",
    "trim_odd_o": "trim of slicer O, signed, to the lane",
    "ctle_o": "CTLE code, to the lane",
    "delay_lines_o": "delay line's thermometer code, to the lane",
}


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


# The sign-off run

def load_report(folder):
    """The verdict, checks and spec items of a sign-off run's report.json; raise on a missing or garbled file."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise DatasheetError(f"missing {path}: run `signoff run signoff/kauri.toml` first") from error
    except (OSError, ValueError) as error:
        raise DatasheetError(f"garbled {path}: {error}") from error
    try:
        verdict = report["verdict"]
        checks = report["checks"]
        items = checks["spec"]["items"]
        if not isinstance(verdict, str) or not isinstance(checks, dict):
            raise TypeError("the verdict or the checks have the wrong type")
        verdicts = {}
        for item in items:
            if not isinstance(item["name"], str) or item["status"] not in ("pass", "fail", "error"):
                raise ValueError(f"a spec item reads {item}")
            verdicts[item["name"]] = item
        for name, check in checks.items():
            if check["status"] not in ("pass", "fail", "error", "open", "n/a"):
                raise ValueError(f"check {name} has the status {check['status']}")
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"garbled {path}: {error}") from error
    return {"path": path, "report": report, "verdict": verdict, "checks": checks, "items": verdicts}


def load_values(folder):
    """Figures by row and where (corner and conditions) from a run's spec/values.csv, and the netlist of each."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"garbled {path}: its columns are {reader.fieldnames}")
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"garbled record in {path}: {record}") from error
    if not values:
        raise DatasheetError(f"no values in {path}")
    return values


def run_commit(folder, report):
    """The commit of the project that a run folder sits in, and the inputs of the run that differ from it."""
    root = Path(folder).resolve().parents[2]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None, []
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        return head, None
    changed = []
    for name, digest in sorted(inputs.items()):
        # A bench names some inputs through its own folder, as benches/../analog/NAME.sp, which git does not resolve
        found = subprocess.run(["git", "-C", str(root), "show", f"HEAD:{os.path.normpath(name)}"],
                               capture_output=True)
        if found.returncode != 0 or hashlib.sha256(found.stdout).hexdigest() != digest:
            changed.append(name)
    return head, changed


def source_of(bench):
    """Whether a bench's figures come from the schematic, the model, the logic or the logic's layout."""
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    raise DatasheetError(f"the datasheet does not know where the figures of bench {bench} come from")


def status_text(row, verdict):
    if row.get("stretch"):
        return "reported (stretch)"
    if verdict is None:
        raise DatasheetError(f"the sign-off report has no verdict for {row['name']}")
    if verdict.get("pending"):
        return "open: " + verdict["pending"]
    if verdict["status"] == "pass":
        return "met"
    return f"{'missed' if verdict['status'] == 'fail' else 'could not be judged'}: {verdict['text']}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def rows_table(values, verdicts):
    """Every row at every corner, with its status and the source of its figures."""
    lines = ["| row | what it holds | limit | unit | " + " | ".join(CORNERS) + " | status | source |",
             "|---" * (len(CORNERS) + 6) + "|"]
    for row, locked in results_table.load_rows():
        name = row["name"]
        conditions, cells = results_table.corner_cells(row, values)
        bench = row["figure"].split(".")[0]
        label = name if locked else f"{name} (own{', at ' + conditions if conditions else ''})"
        lines.append(f"| {cell(label)} | {cell(row.get('about', ''))} | {results_table.limit_text(row)} | "
                     f"{row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {cell(status_text(row, verdicts.get(name)))} | {source_of(bench)} (`{bench}`) |")
    return "\n".join(lines)


def checks_table(checks):
    lines = ["| check | status | items passed |", "|---|---|---|"]
    for name, check in checks.items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        lines.append(f"| {cell(name)} | {check['status']} | {passed} of {len(items)} |")
    return "\n".join(lines)


# Committed documents

def rst_sections(path):
    """The sections of a reStructuredText guide: (title, blocks), each block a paragraph or a list-table."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    sections, blocks, paragraph = [], None, []

    def close_paragraph():
        if paragraph and blocks is not None:
            blocks.append(("paragraph", inline(" ".join(part.strip() for part in paragraph))))
        paragraph.clear()

    index = 0
    while index < len(lines):
        line = lines[index]
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and re.fullmatch(r"([=\-~^])\1+", following.strip()) and len(following.strip()) >= len(
                line.strip()):
            close_paragraph()
            blocks = []
            sections.append((line.strip(), blocks))
            index += 2
            continue
        if line.startswith(".. list-table::"):
            close_paragraph()
            table, index = list_table(lines, index + 1, path)
            if blocks is None:
                raise DatasheetError(f"{path} has a table before its first title")
            blocks.append(("table", table))
            continue
        if line.strip():
            paragraph.append(line)
        else:
            close_paragraph()
        index += 1
    close_paragraph()
    if not sections:
        raise DatasheetError(f"{path} has no titled section")
    return sections


def list_table(lines, index, path):
    """A list-table's rows from the line after its directive; returns the rows and the index after the table."""
    header_rows = 0
    while index < len(lines) and re.match(r"^\s+:", lines[index]):
        found = re.match(r"^\s+:header-rows:\s*(\d+)", lines[index])
        if found:
            header_rows = int(found.group(1))
        index += 1
    rows = []
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
            continue
        if not line.startswith(" "):
            break
        row_start = re.match(r"^(\s*)\* - (.*)$", line)
        cell_start = re.match(r"^(\s*)- (.*)$", line)
        if row_start:
            rows.append([row_start.group(2)])
        elif cell_start and rows:
            rows[-1].append(cell_start.group(2))
        elif rows:
            rows[-1][-1] += " " + line.strip()
        else:
            raise DatasheetError(f"{path}: a list-table line outside a row: {line.strip()}")
        index += 1
    if not rows or header_rows != 1:
        raise DatasheetError(f"{path}: a list-table needs one header row and at least one more")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise DatasheetError(f"{path}: the list-table headed {rows[0]} has rows of unequal length")
    return [[inline(text.strip()) for text in row] for row in rows], index


def inline(text):
    """reStructuredText literals as Markdown ones."""
    return re.sub(r"``(.+?)``", r"`\1`", text)


def markdown_table(rows):
    lines = ["| " + " | ".join(cell(text) for text in rows[0]) + " |", "|---" * len(rows[0]) + "|"]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def section_text(sections, title, path, level="###", keep_title=True, tables_only=False):
    """One section of a guide as Markdown; raise if it is missing or holds nothing."""
    for name, blocks in sections:
        if name == title:
            parts = [f"{level} {name}"] if keep_title else []
            for kind, content in blocks:
                if kind == "table":
                    parts.append(markdown_table(content))
                elif not tables_only:
                    parts.append(content)
            if len(parts) == int(keep_title):
                raise DatasheetError(f"the section {title} of {path} holds nothing")
            return "\n\n".join(parts)
    raise DatasheetError(f"{path} has no section {title}")


def readme_parts(path):
    """The README's first paragraph and its block diagram."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    body = re.split(r"^## ", text, maxsplit=1, flags=re.MULTILINE)[0]
    paragraphs = [part for part in re.split(r"\n\s*\n", body) if part.strip() and not part.startswith("# ")]
    diagram = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.MULTILINE | re.DOTALL)
    if not paragraphs or not diagram:
        raise DatasheetError(f"{path} lacks its opening paragraph or its block diagram")
    return " ".join(paragraphs[0].split()), diagram.group(1)


def lane_ports(path):
    """The lane subcircuit's ports, buses gathered, with their direction and use."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    found = re.search(r"^\.subckt\s+rx_lane\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{path} has no rx_lane subcircuit")
    names = found.group(1).replace("\n+", " ").split()
    groups = []
    for name in names:
        bit = re.fullmatch(r"([a-z]+?)(\d+)", name)
        if bit and bit.group(1) in LANE_PORTS and name not in LANE_PORTS and groups and groups[-1][0] == bit.group(1) \
                and abs(groups[-1][2] - int(bit.group(2))) == 1:
            groups[-1][2] = int(bit.group(2))
        elif bit and bit.group(1) in LANE_PORTS and name not in LANE_PORTS:
            groups.append([bit.group(1), int(bit.group(2)), int(bit.group(2))])
        else:
            groups.append([name, None, None])
    rows = [["port", "direction", "what it carries"]]
    for name, first, last in groups:
        if name not in LANE_PORTS:
            raise DatasheetError(f"the lane port {name} has no description in the datasheet")
        direction, use = LANE_PORTS[name]
        label = name if first is None else f"{name}[{max(first, last)}:{min(first, last)}]"
        rows.append([f"`{label}`", direction, use])
    return rows


def logic_ports(path):
    """The logic's ports with their direction, width and use."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    header = re.search(r"^module\s+rx_logic\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL)
    if not header:
        raise DatasheetError(f"{path} has no rx_logic module")
    rows = [["port", "direction", "bits", "what it carries"]]
    for direction, low_high, name in re.findall(r"\b(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", header.group(1)):
        width = 1
        if low_high:
            bounds = re.fullmatch(r"\[(\d+):(\d+)\]", low_high.replace(" ", ""))
            if not bounds:
                raise DatasheetError(f"the width of {name} in {path} is not a plain range: {low_high}")
            width = abs(int(bounds.group(1)) - int(bounds.group(2))) + 1
        if name not in LOGIC_PORTS:
            raise DatasheetError(f"the logic port {name} has no description in the datasheet")
        rows.append([f"`{name}`", direction, str(width), LOGIC_PORTS[name]])
    if len(rows) == 1:
        raise DatasheetError(f"{path} declares no port of rx_logic")
    return rows


def wireload_part(path):
    """The wire-load run's sentence and each margin at one and two times the load, corners side by side."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    begin, end = "<!-- wireload results: written by benches/wireload.py -->", "<!-- end of wireload results -->"
    if begin not in text or end not in text:
        raise DatasheetError(f"{path} has no wireload results")
    results = text.split(begin, 1)[1].split(end, 1)[0]
    run = " ".join(results.strip().split("\n\n", 1)[0].split())
    if not run:
        raise DatasheetError(f"{path} holds nothing between its wireload results markers")

    # Take a section without corners as a statement that no run is recorded
    if not re.search(r"^### ", results, re.MULTILINE):
        return run, "", "", ""
    margins, order = {}, []
    corners = []
    for corner, body in re.findall(r"^### (\S+)\n(.*?)(?=^### |\Z)", results, re.MULTILINE | re.DOTALL):
        if corner not in CORNERS:
            continue
        corners.append(corner)
        for line in body.splitlines():
            parts = [part.strip() for part in line.strip().strip("|").split("|")]
            if len(parts) < 5 or parts[0] in ("margin", "") or set(parts[0]) <= set("-"):
                continue
            key = (parts[0], parts[1], parts[2])
            if key not in margins:
                margins[key] = {}
                order.append(key)
            margins[key][corner] = f"{parts[3]} / {parts[4]}"
    if not margins:
        raise DatasheetError(f"{path} holds no wire-load table")
    flagged = re.search(r"^### Flagged margins\n+(.*?)(?=^### |\Z)", results, re.MULTILINE | re.DOTALL)
    misses = re.search(r"^### Misses and failures\n+(.*?)(?=^### |\Z)", results, re.MULTILINE | re.DOTALL)
    rows = [["margin", "figure", "limit"] + [f"{corner}, 1× / 2×" for corner in corners]]
    rows += [list(key) + [margins[key].get(corner, "–") for corner in corners] for key in order]
    return run, markdown_table(rows), flagged.group(1).strip() if flagged else "", \
        misses.group(1).strip() if misses else ""


def scan_part(path, link):
    """Each corner's margin scan, as its run wrote it, without its plots, which the datasheet shows with the
    others."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    begin, end = "<!-- scan results: written by benches/scan.py -->", "<!-- end of scan results -->"
    if begin not in text or end not in text:
        raise DatasheetError(f"{path} has no scan results markers")
    results = text.split(begin, 1)[1].split(end, 1)[0]
    sections = re.findall(r"^### (\S+)\n(.*?)(?=^### |\Z)", results, re.MULTILINE | re.DOTALL)

    # Take a section without corners as a statement that no scan is recorded
    if not sections:
        return " ".join(results.split())
    parts = []
    for corner, body in sections:
        body = "\n".join(line for line in body.strip().splitlines() if not line.startswith("!["))
        parts.append(f"### Margin scan at {corner}\n\n{body.strip()}")
    return "\n\n".join(parts)


def pending_rows(path):
    """The pending list's groups, each with its items and reasons."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    groups, current = [], None
    for line in lines:
        heading = re.match(r"^#\s*-+\s*(.*)$", line)
        if heading:
            current = (heading.group(1).strip(), [])
            groups.append(current)
        elif line.strip() and not line.startswith("#"):
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise DatasheetError(f"{path}: the item {parts[0]} gives no reason")
            if current is None:
                current = ("open items", [])
                groups.append(current)
            current[1].append(parts)
    return [group for group in groups if group[1]]


def plots_part(folder, link):
    """Each plot of the datasheet, or a line that names it missing; then any other plot in the folder."""
    parts, shown = [], set()
    for name, title, command in PLOTS:
        shown.add(name)
        if (Path(folder) / name).is_file():
            parts.append(f"![{title}]({link}/{name})\n\n{title}, drawn by {command}.")
        else:
            parts.append(f"Missing: {title} (`{name}`), not drawn yet; {command} draws it.")
    for path in sorted(Path(folder).glob("*.png")):
        if path.name not in shown:
            parts.append(f"![{path.stem}]({link}/{path.name})\n\n`{path.name}`.")
    return "\n\n".join(parts)


# The datasheet

def datasheet(report_folder, root=ROOT, output=OUTPUT, today=None):
    """The datasheet's Markdown from a sign-off run's folder and the committed documents of the project."""
    root = Path(root)
    report = load_report(report_folder)
    values = load_values(report_folder)
    head, changed = run_commit(report_folder, report["report"])
    made = datetime.datetime.fromtimestamp(report["path"].stat().st_mtime, datetime.timezone.utc)
    shown = os.path.relpath(Path(report_folder).resolve(), root) if Path(report_folder).resolve().is_relative_to(
        root) else str(Path(report_folder).resolve())
    if head is None:
        commit_text = "at a commit that is not known, as its folder lies in no git work tree"
    elif changed is None:
        commit_text = f"in a work tree at commit {head}, whose report lists no input files to compare with it"
    elif changed:
        commit_text = (f"at commit {head}, with {len(changed)} of its input files differing from that commit "
                       f"({', '.join(f'`{name}`' for name in changed[:6])}{' and more' if len(changed) > 6 else ''})")
    else:
        commit_text = f"at commit {head}, every input file as committed"

    summary, diagram = readme_parts(root / "README.md")
    registers = rst_sections(root / "doc" / "registers.rst")
    train = rst_sections(root / "doc" / "training.rst")
    review = rst_sections(root / "doc" / "design_review.rst")
    wire_run, wire_table, wire_flagged, wire_misses = wireload_part(root / "doc" / "wireload.md")
    pending = pending_rows(root / "signoff" / "pending")
    link = os.path.relpath(root / "doc" / "plots", Path(output).resolve().parent)
    scan = scan_part(root / "doc" / "scan.md", link)

    parts = [
        "# Kauri receiver slice",
        f"This datasheet is written by `doc/datasheet.py` (`make datasheet`) from the sign-off run in `{shown}`, "
        f"made {commit_text}. Its `report.json` was written on {made:%Y-%m-%d at %H:%M} UTC by signoff "
        f"{report['report'].get('version', 'of an unknown version')}, and the run's verdict is SIGNOFF "
        f"{report['verdict']}. Ports, registers, the training sequence, the wire-load margins, the design review and "
        f"the open items are taken from the project's own sources and guides as they stood when the datasheet was "
        f"written{f' on {today}' if today else ''}.",
        "## The IP",
        summary,
        "## Block diagram",
        "```\n" + diagram + "\n```",
        "## Ports",
        "### Analog lane",
        "The lane is one subcircuit, `rx_lane`. Its codes come from the logic's outputs named beside them.",
        markdown_table(lane_ports(root / "analog" / "rx_lane.sp")),
        "### Logic",
        "The logic's top is `rx_logic`, clocked by the lane's divided clocks.",
        markdown_table(logic_ports(root / "rtl" / "rx_logic.sv")),
        "## Registers",
    ]
    parts.append("\n\n".join(content for kind, content in registers[0][1] if kind == "paragraph"))
    for title, _ in registers[1:]:
        parts.append(section_text(registers, title, "the guide Registers"))
    parts += [
        "## Training",
        "\n\n".join(content for kind, content in train[0][1] if kind == "paragraph"),
        section_text(train, "Sequence", "the guide Training and checking"),
        section_text(train, "Statuses", "the guide Training and checking"),
        section_text(train, "Margin scan", "the guide Training and checking"),
        "## Results",
        "Each row below is judged by the sign-off run named at the top, at every corner that it holds at. The "
        "source names where its figures come from: the schematic (transistor benches in ngspice), the model (the "
        "lane model fitted to the schematic's block benches at the same corner, with the logic trained on it), the "
        "logic (its cocotb bench in Icarus) or the layout of the logic (its OpenROAD flow). A blank cell is a corner "
        "the row does not hold at, and a dash a figure that the run did not give. A figure from the model that "
        "gives an error rate is an estimate, with the noise and jitter that its row names.",
        rows_table(values, report["items"]),
        "The sign-off checks of the run:",
        checks_table(report["checks"]),
        "## Margin scan",
        "The logic's margin scan runs against the lane model, so its figures come from the model, not from the "
        "transistor lane." + (" Each corner's run below is the last that `make scan` recorded in the guide Margin "
                              "scan." if scan.startswith("### ") else ""),
        scan or "No margin scan has been recorded yet.",
        "## Wire load",
        "On ASAP7 nothing analog is drawn, so the lane's stand-in for layout is the same lane with every wire load "
        "doubled. " + ("Each cell gives a margin at one and at two times the wire load. " if wire_table else "")
        + wire_run,
    ]
    if wire_table:
        parts.append(wire_table)
    if wire_flagged:
        parts += ["Margins that moved by more than a quarter of their distance to the limit:", wire_flagged]
    if wire_misses:
        parts += ["Misses and failures of that run:", wire_misses]
    parts.append("## Design review")
    for index, (title, blocks) in enumerate(review):
        parts.append("\n\n".join([f"### {title}"] * bool(index) + [
            markdown_table(content) if kind == "table" else content for kind, content in blocks]))
    parts += ["## Open items",
              "These items stand open in the project's pending list, each with its reason; no release is cut while "
              "one stands."]
    for title, items in pending:
        parts.append(f"### {title[0].upper() + title[1:]}\n\n" + markdown_table(
            [["item", "reason"]] + [[f"`{key}`", reason] for key, reason in items]))
    parts += ["## Plots", plots_part(root / "doc" / "plots", link),
              "## Regenerating this datasheet",
              "`make datasheet` writes this page from the sign-off run in `build/signoff/kauri`; if that folder holds "
              "no `report.json`, it first runs `signoff run signoff/kauri.toml`, which takes about an hour on 8 "
              "cores. `make datasheet REPORT=FOLDER` writes it from the run in another folder, such as a CI clone's "
              "`build/signoff/kauri`."]
    return "\n\n".join(parts) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("report", nargs="?", default=str(DEFAULT_REPORT), help="the run's folder, with report.json")
    parser.add_argument("--output", default=str(OUTPUT), help="the Markdown file to write")
    arguments = parser.parse_args()
    print(f"datasheet: reading the sign-off run in {arguments.report}")
    try:
        text = datasheet(arguments.report, output=arguments.output,
                         today=datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    Path(arguments.output).write_text(text)
    print(f"datasheet: wrote {arguments.output}")


if __name__ == "__main__":
    main()
