"""Datasheet from a sign-off run: figures and verdicts in their cells, guides and ports as written, bad inputs."""
import csv
import hashlib
import json
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "doc"))

import datasheet  # noqa: E402
import results_table  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def binding_rows():
    return [row for row, _ in results_table.load_rows() if not row.get("stretch")]


def write_run(folder, values, items=None, verdict="OPEN", report=None):
    """A run folder as `signoff run` leaves it: report.json and spec/values.csv."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if items is None:
        items = [{"name": row["name"], "status": "pass", "text": ""} for row in binding_rows()]
    if report is None:
        report = {"version": "test", "name": "kauri", "verdict": verdict, "figures": {},
                  "checks": {"spec": {"status": "pass", "items": items, "figures": {}, "notes": []},
                             "faults": {"status": "pass", "items": [{"name": "a", "status": "pass", "text": ""}]}}}
    (folder / "report.json").write_text(report if isinstance(report, str) else json.dumps(report))
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for (row, where), value in values.items():
            writer.writerow([row, where, value, "", "schematic"])
    return folder


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


@pytest.fixture
def run(tmp_path):
    values = {("latency", corner): 2.0 + index / 10 for index, corner in enumerate(results_table.CORNERS)}
    values[("training_time", "tt")] = 45.1
    values[("training_time", "ss_hot")] = 48.3
    values[("la_swing_high_passives", "ff_hot cfac=1.2 rfac=1.2")] = 345.17
    values[("la_swing_high_passives", "ff_hot")] = 999.0
    items = [{"name": row["name"], "status": "pass", "text": ""} for row in binding_rows()]
    for item in items:
        if item["name"] == "flow_drc":
            item.update(status="fail", pending="the flow script is not built yet")
        if item["name"] == "energy":
            item.update(status="fail", text="1.3 pJ/bit (at most 1.2) at tt")
    return write_run(tmp_path / "build" / "signoff" / "kauri", values, items)


# Rows

def test_each_corners_figure_and_the_verdict_land_in_their_cells(run):
    text = datasheet.datasheet(run, output=run / "datasheet.md")
    assert line_of(text, "latency").endswith("| 2 | 2.1 | 2.2 | 2.3 | 2.4 | met | schematic (`lane`) |")
    assert line_of(text, "training_time").endswith("| 45.1 | – | 48.3 | – | – | met | model (`model`) |")


def test_a_pending_row_reads_open_with_its_reason_and_a_failing_row_reads_missed(run):
    text = datasheet.datasheet(run, output=run / "datasheet.md")
    assert line_of(text, "flow_drc").endswith(
        "| open: the flow script is not built yet | layout of the logic (`flow`) |")
    assert "| missed: 1.3 pJ/bit (at most 1.2) at tt | schematic (`lane`) |" in line_of(text, "energy")


def test_a_row_at_conditions_of_its_own_takes_their_figure(run):
    line = line_of(datasheet.datasheet(run, output=run / "datasheet.md"), "la_swing_high_passives")
    assert "(own, at cfac=1.2 rfac=1.2)" in line and "| 345.2 | met |" in line and "999" not in line


def test_the_logic_rows_name_the_logic_and_a_stretch_row_is_reported(run):
    text = datasheet.datasheet(run, output=run / "datasheet.md")
    assert line_of(text, "logic_failures").endswith("| met | logic (`logic`) |")
    assert line_of(text, "ber_at_100uapp").endswith("| reported (stretch) | model (`model`) |")


def test_an_unknown_bench_has_no_source():
    assert datasheet.source_of("wireload") == "schematic"
    with pytest.raises(DatasheetError):
        datasheet.source_of("nobench")


def test_the_top_names_the_verdict_and_an_unknown_commit(run):
    text = datasheet.datasheet(run, output=run / "datasheet.md")
    top = text.split("\n\n")[1]
    assert "SIGNOFF OPEN" in top and "not known" in top
    assert "| spec | pass | " in text and "| faults | pass | 1 of 1 |" in text


# Bad reports

def test_a_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.datasheet(tmp_path, output=tmp_path / "datasheet.md")


@pytest.mark.parametrize("report", [
    "{\"verdict\": ",
    {"verdict": "PASS"},
    {"verdict": "PASS", "checks": {"spec": {"status": "pass"}}},
    {"verdict": "PASS", "checks": {"spec": {"status": "pass", "items": [{"name": "latency", "status": "maybe"}]}}},
    {"verdict": "PASS", "checks": {"spec": {"status": "fine", "items": []}}},
    {"verdict": 3, "checks": {"spec": {"status": "pass", "items": []}}},
])
def test_a_garbled_report_fails(tmp_path, report):
    write_run(tmp_path, {("latency", "tt"): 2.0}, report=report)
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.load_report(tmp_path)


def test_a_row_without_a_verdict_fails(tmp_path):
    items = [{"name": row["name"], "status": "pass", "text": ""} for row in binding_rows() if row["name"] != "latency"]
    run = write_run(tmp_path, {("latency", "tt"): 2.0}, items)
    with pytest.raises(DatasheetError, match="latency"):
        datasheet.datasheet(run, output=tmp_path / "datasheet.md")


def test_missing_or_garbled_values_fail(tmp_path):
    run = write_run(tmp_path, {("latency", "tt"): 2.0})
    (run / "spec" / "values.csv").write_text("row,where,value\nlatency,tt,fast\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.load_values(run)
    (run / "spec" / "values.csv").write_text("name,corner\nlatency,tt\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.load_values(run)
    (run / "spec" / "values.csv").write_text("row,where,value\n")
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.load_values(run)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.load_values(run)


# The run's commit

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True,
                   env={**os.environ, "GIT_AUTHOR_NAME": "test", "GIT_AUTHOR_EMAIL": "test@example.com",
                        "GIT_COMMITTER_NAME": "test", "GIT_COMMITTER_EMAIL": "test@example.com"})


def test_a_run_names_its_commit_and_the_inputs_that_differ_from_it(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.sp").write_text("* one\n")
    (tmp_path / "b.sv").write_text("// two\n")
    git(tmp_path, "add", "a.sp", "b.sv")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    folder = tmp_path / "build" / "signoff" / "kauri"
    same = {"a.sp": hashlib.sha256(b"* one\n").hexdigest(), "b.sv": hashlib.sha256(b"// two\n").hexdigest()}
    assert datasheet.run_commit(folder, {"inputs": same}) == (head, [])
    changed = {**same, "b.sv": hashlib.sha256(b"// three\n").hexdigest(), "c.py": "0" * 64}
    assert datasheet.run_commit(folder, {"inputs": changed}) == (head, ["b.sv", "c.py"])
    assert datasheet.run_commit(folder, {}) == (head, None)
    # an input named through another folder is the committed file
    assert datasheet.run_commit(folder, {"inputs": {"benches/../a.sp": same["a.sp"]}}) == (head, [])
    assert datasheet.run_commit(folder, {"inputs": {"benches/../b.sv": same["a.sp"]}}) == (head, ["benches/../b.sv"])


# Guides and ports

def test_a_list_table_becomes_a_markdown_table(tmp_path):
    guide = tmp_path / "guide.rst"
    guide.write_text("Guide\n=====\n\nOpening ``text``\nof two lines.\n\nPart\n----\n\n.. list-table::\n"
                     "   :header-rows: 1\n   :widths: 20 80\n\n   * - Code\n     - Meaning\n   * - 0\n"
                     "     - idle, never\n       trained | twice\n   * - 1\n     - busy\n\nAfter the table.\n")
    sections = datasheet.rst_sections(guide)
    assert sections[0] == ("Guide", [("paragraph", "Opening `text` of two lines.")])
    text = datasheet.section_text(sections, "Part", "the guide")
    assert text == ("### Part\n\n| Code | Meaning |\n|---|---|\n| 0 | idle, never trained \\| twice |\n| 1 | busy |"
                    "\n\nAfter the table.")
    with pytest.raises(DatasheetError):
        datasheet.section_text(sections, "Statuses", "the guide")


def test_a_garbled_list_table_fails(tmp_path):
    guide = tmp_path / "guide.rst"
    guide.write_text("Part\n----\n\n.. list-table::\n   :header-rows: 1\n\n   * - Code\n     - Meaning\n"
                     "   * - 0\n")
    with pytest.raises(DatasheetError, match="unequal"):
        datasheet.rst_sections(guide)
    guide.write_text("Part\n----\n\n.. list-table::\n\n   * - Code\n     - Meaning\n   * - 0\n     - idle\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.rst_sections(guide)


def test_the_register_map_is_read_from_the_register_guide():
    sections = datasheet.rst_sections(os.path.join(ROOT, "doc", "registers.rst"))
    text = datasheet.section_text(sections, "Register map", "the guide Registers")
    assert "| 0x3C | SCAN_EDGES | read |" in text and "| 0x00 | COMMAND | write |" in text


def test_lane_ports_gather_their_buses(tmp_path):
    deck = tmp_path / "rx_lane.sp"
    deck.write_text("* Lane\n.subckt rx_lane vdd vss pad c3 c2 c1 c0\n+ dly1 dly2 dly3 d1 d0 clk500\nX1 a b c\n")
    rows = datasheet.lane_ports(deck)
    assert [row[0] for row in rows[1:]] == ["`vdd`", "`vss`", "`pad`", "`c[3:0]`", "`dly[3:1]`", "`d[1:0]`",
                                            "`clk500`"]
    assert rows[4][1] == "input" and rows[6][1] == "output"
    deck.write_text("* Lane\n.subckt rx_lane vdd vss spare\n")
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.lane_ports(deck)


def test_logic_ports_give_direction_and_width(tmp_path):
    source = tmp_path / "rx_logic.sv"
    source.write_text("module rx_logic (\n  input  logic        clk500_i,\n  input  logic [15:0] d16_i,\n"
                      "  output logic [63:1] delay_lines_o\n);\nendmodule\n")
    rows = datasheet.logic_ports(source)
    assert rows[1:] == [["`clk500_i`", "input", "1", datasheet.LOGIC_PORTS["clk500_i"]],
                        ["`d16_i`", "input", "16", datasheet.LOGIC_PORTS["d16_i"]],
                        ["`delay_lines_o`", "output", "63", datasheet.LOGIC_PORTS["delay_lines_o"]]]
    source.write_text("module rx_logic (\n  output logic lost_o\n);\nendmodule\n")
    with pytest.raises(DatasheetError, match="lost_o"):
        datasheet.logic_ports(source)


def test_a_missing_plot_is_named_and_another_plot_is_shown(tmp_path):
    (tmp_path / "eye_tt.png").write_bytes(b"png")
    (tmp_path / "extra_tt.png").write_bytes(b"png")
    text = datasheet.plots_part(tmp_path, "plots")
    assert "![Eye at the slicer inputs at tt, transistor lane](plots/eye_tt.png)" in text
    assert "Missing: The logic's routed layout (`flow_routed.png`)" in text
    assert "(plots/extra_tt.png)" in text and "(plots/flow_routed.png)" not in text


def test_pending_items_keep_their_group_and_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# Open items\n\n# ---- parts not built yet\nflow    the flow script\nscan   the scan plot\n")
    assert datasheet.pending_rows(pending) == [("parts not built yet", [["flow", "the flow script"],
                                                                        ["scan", "the scan plot"]])]
    pending.write_text("# ---- parts\nflow\n")
    with pytest.raises(DatasheetError, match="flow"):
        datasheet.pending_rows(pending)


def test_the_scan_section_takes_each_corner_without_its_plots(tmp_path):
    doc = tmp_path / "scan.md"
    doc.write_text("# Margin scan\n\n<!-- scan results: written by benches/scan.py -->\n\n### tt\n\nRun at tt.\n\n"
                   "![Margin scan at tt](plots/scan_contour_tt.png)\n\n<!-- end of scan results -->\n")
    assert datasheet.scan_part(doc, "plots") == "### Margin scan at tt\n\nRun at tt."
    doc.write_text("# Margin scan\n\n<!-- scan results: written by benches/scan.py -->\n\nNo scan is\nrecorded.\n\n"
                   "<!-- end of scan results -->\n")
    assert datasheet.scan_part(doc, "plots") == "No scan is recorded."
    doc.write_text("# Margin scan\n\n<!-- scan results: written by benches/scan.py -->\n<!-- end of scan results -->\n")
    assert datasheet.scan_part(doc, "plots") == ""
    doc.write_text("# Margin scan\n")
    with pytest.raises(DatasheetError):
        datasheet.scan_part(doc, "plots")


# Wire load

WIRELOAD_BEGIN = "<!-- wireload results: written by benches/wireload.py -->"
WIRELOAD_END = "<!-- end of wireload results -->"
WIRELOAD_TABLE = ("| margin | figure | limit | 1× load | 2× load | moved | share of distance | flag |\n"
                  "|---|---|---|---|---|---|---|---|\n")


def write_wireload(path, results):
    path.write_text(f"# Wire load\n\n## Results\n\n{WIRELOAD_BEGIN}\n\n{results}\n\n{WIRELOAD_END}\n")
    return path


def test_the_wire_load_table_puts_each_corner_beside_the_other(tmp_path):
    doc = write_wireload(tmp_path / "wireload.md", (
        "Runs on commit abc.\n\n### tt\n\n" + WIRELOAD_TABLE
        + "| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 317.8 | 319.1 | +1.3 | -0.5 % |  |\n\n### ss_hot\n\n"
        + WIRELOAD_TABLE + "| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 304 | 290 | -14 | +5.6 % |  |\n\n"
        "### Misses and failures\n\n- `demux` at ff_hot: no figure"))
    run, table, flagged, misses = datasheet.wireload_part(doc)
    assert run == "Runs on commit abc."
    assert "| eye height | `lane.eye_height_mv` | ≥ 50 mVppd | 317.8 / 319.1 | 304 / 290 |" in table
    assert table.index("tt, 1×") < table.index("ss_hot, 1×")
    assert (flagged, misses) == ("", "- `demux` at ff_hot: no figure")


def test_a_wire_load_section_without_corners_is_given_as_its_statement(tmp_path):
    doc = write_wireload(tmp_path / "wireload.md", "No run is recorded here.\nSee the results table.")
    assert datasheet.wireload_part(doc) == ("No run is recorded here. See the results table.", "", "", "")


def test_an_empty_or_garbled_wire_load_section_fails(tmp_path):
    doc = write_wireload(tmp_path / "wireload.md", "")
    with pytest.raises(DatasheetError, match="nothing"):
        datasheet.wireload_part(doc)
    write_wireload(doc, "Runs on commit abc.\n\n### tt\n\nthe table was lost")
    with pytest.raises(DatasheetError, match="no wire-load table"):
        datasheet.wireload_part(doc)
    doc.write_text("# Wire load\n")
    with pytest.raises(DatasheetError, match="no wireload results"):
        datasheet.wireload_part(doc)
