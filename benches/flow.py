#!/usr/bin/env python3
"""Kauri logic flow bench.

Runs the logic through the OpenROAD flow's ASAP7 platform with the configuration in flow/, and prints the figures
of its own reports: the worst setup and hold slack over the slow and fast corners, the slack of the 1 GHz to 500 MHz
crossing, the violations left after routing, the derate and both clock periods as the flow loaded them, and the
crossing's setup window against the lane's (half clk1g's period plus the divider's least delay, from
flow/clock_figures.tcl). The platform's DRC deck is not run (see DECK_NOTE), so drc_errors is not printed.

After synthesis and the floorplan it times the crossing once. If the window that the flow checks is off the lane's
by more than CROSSING_TOLERANCE_PS, it prints what it has and stops there with exit code 0, so that the crossing's
row fails without a place and route.

    .venv/bin/python benches/flow.py [--out FOLDER]      (signoff sets $SIGNOFF_DIR in place of --out)
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
CLOCK_FIGURES = os.path.join(FLOW, "clock_figures.tcl")
REPORT_SCRIPT = os.path.join(FLOW, "report.tcl")
DRAW_SCRIPT = os.path.join(FLOW, "draw.py")
NICKNAME = "kauri"
CORNERS = ("slow", "fast")
TOOLS = ("openroad", "yosys", "klayout")

# The crossing's row holds the flow's window within this of the lane's
CROSSING_TOLERANCE_PS = 50
# The platform's KLayout deck is not run, so drc_errors, which counts its errors beside the router's, is not printed
DECK_NOTE = ("flow: drc_errors is not printed, since the platform's KLayout DRC deck is not run. On an earlier "
             "netlist of this block it spent 25 of its first 33 CPU-minutes in one rule, GATE.ACTIVE.S.4 a third of "
             "the way through the deck, without finishing, and on the platform's own gcd example it flags 41 errors "
             "in the stock cells, the power grid's vias and cell abutments. route_violations gives the router's own "
             "count.")
# Cores for the flow when NUM_CORES is unset
# Two fit the smallest machine that CI plans for. Pin access and detailed routing took the same CPU time on one
# thread and on two.
CORE_CAP = 2


class FlowError(Exception):
    """A flow step or a report that gives no figure."""


# Reports

def read(path, what):
    """The text of a report, which must exist and hold something."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise FlowError(f"no {what}: {error}") from error
    if not text.strip():
        raise FlowError(f"the {what} {path} is empty")
    return text


def read_route_report(path):
    """The detailed router's DRC report, which must exist and is empty when clean."""
    if not os.path.isfile(path):
        raise FlowError(f"no route DRC report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def number(text, what):
    """A finite float, or a FlowError naming what it was."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"cannot read {what} from {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {value}")
    return value


def clock_figures(text):
    """The lane's clock figures in ps from the generated Tcl file: name to value."""
    names = ("divider_delay_early_ps", "divider_delay_late_ps", "tree_clock_to_d16_min_ps",
             "tree_clock_to_d16_max_ps")
    figures = {}
    for name in names:
        found = re.findall(rf"^set {name} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the clock figures set {name} {len(found)} times")
        figures[name] = number(found[0], name)
        if figures[name] <= 0:
            raise FlowError(f"the clock figures give {name} = {figures[name]}")
    return figures


def clock_properties(text):
    """Period and waveform of each clock in ps, from OpenSTA's report_clock_properties."""
    clocks = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] in ("Clock",) or set(line.strip()) == {"-"}:
            continue
        if len(fields) < 4 or (len(fields) > 4 and fields[4:] != ["(generated)"]):
            raise FlowError(f"an unread line in the clock report: {line.strip()}")
        clocks[fields[0]] = tuple(number(field, f"clock {fields[0]}") for field in fields[1:4])
    for name in ("clk1g", "clk500"):
        if name not in clocks:
            raise FlowError(f"the clock report has no clock {name}")
        if clocks[name][0] <= 0:
            raise FlowError(f"clock {name} has a period of {clocks[name][0]} ps")
    return clocks


def derate_pct(text):
    """The least global derate, early or late, over cell and net delays of clock and data paths, in percent.

    A combination that no set_timing_derate covers counts as 0 %.
    """
    factors = {}
    for line in re.findall(r"^set_timing_derate\b.*$", text, re.MULTILINE):
        words = line.split()[1:]
        flags = [word for word in words if word.startswith("-")]
        values = [word for word in words if not word.startswith("-")]
        known = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data", "-rise", "-fall"}
        if set(flags) - known or len(values) != 1:
            # a derate on named cells or instances, or one this reader does not know
            raise FlowError(f"an unread derate: {line}")
        factor = number(values[0], "a derate")
        if "-cell_check" in flags:
            continue
        if "-rise" in flags or "-fall" in flags:
            raise FlowError(f"a derate on one edge only: {line}")
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in flags] or ["-cell_delay", "-net_delay"]
        paths = [path for path in ("-clock", "-data") if path in flags] or ["-clock", "-data"]
        sides = [side for side in ("-early", "-late") if side in flags] or ["-early", "-late"]
        for kind in kinds:
            for path in paths:
                for side in sides:
                    factors[(kind, path, side)] = factor
    least = None
    for kind in ("-cell_delay", "-net_delay"):
        for path in ("-clock", "-data"):
            for side, sign in (("-early", -1), ("-late", 1)):
                factor = factors.get((kind, path, side), 1.0)
                share = max(0.0, sign * (factor - 1) * 100)
                least = share if least is None else min(least, share)
    return least


def path_blocks(text):
    """The paths of an OpenSTA report_checks, one text block each."""
    if "No paths found" in text:
        raise FlowError("the timing report found no path")
    blocks = [block for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE) if block.strip()]
    # The timer's warnings land ahead of the first path
    if blocks and not blocks[0].startswith("Startpoint: "):
        leading = [line for line in blocks[0].splitlines() if line.strip()]
        if not all(re.match(r"^(Warning|\[WARNING) ", line) for line in leading):
            raise FlowError(f"an unread line ahead of the paths: {leading[0]}")
        blocks = blocks[1:]
    if not blocks:
        raise FlowError("the timing report holds no path")
    return blocks


def path_slack(block):
    """The slack of one reported path in ps."""
    found = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"a path with {len(found)} slack lines:\n{block[:400]}")
    slack = number(found[0][0], "a slack")
    if (slack < 0) != (found[0][1] == "VIOLATED"):
        raise FlowError(f"a slack of {slack} marked {found[0][1]}")
    return slack


def path_window(block):
    """Launch clock, capture clock, corner and setup window (capture edge and source latency less the launch's)."""
    corner = re.findall(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
    edges = re.findall(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock (\S+) \((rise|fall) edge\)\s*$", block, re.MULTILINE)
    latencies = re.findall(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+clock source latency\s*$", block, re.MULTILINE)
    if len(corner) != 1 or len(edges) != 2 or len(latencies) != 2:
        raise FlowError(f"a crossing path without one corner, two clock edges and two source latencies:\n"
                        f"{block[:600]}")
    if re.search(r"^Path Type: max\s*$", block, re.MULTILINE) is None:
        raise FlowError("a crossing path that is not a setup or recovery check")
    launch = number(edges[0][1], "the launch edge") + number(latencies[0][0], "the launch latency")
    capture = number(edges[1][1], "the capture edge") + number(latencies[1][0], "the capture latency")
    return edges[0][2], edges[1][2], corner[0], capture - launch


def crossing(text, expected_ps):
    """Worst slack in ps of the clk1g to clk500 paths, and the worst error of their window against the expected."""
    slacks, errors, corners = [], [], set()
    for block in path_blocks(text):
        launch, capture, corner, window = path_window(block)
        if (launch, capture) != ("clk1g", "clk500"):
            raise FlowError(f"a crossing path from {launch} to {capture}")
        corners.add(corner)
        slacks.append(path_slack(block))
        errors.append(abs(window - expected_ps))
    missing = set(CORNERS) - corners
    if missing:
        raise FlowError(f"the crossing report has no path at corner {', '.join(sorted(missing))}")
    return min(slacks), max(errors)


def worst_slack(text):
    """The least slack in ps of the paths in a report_checks, one path a path group."""
    return min(path_slack(block) for block in path_blocks(text))


def route_violations(text):
    """Violations that detailed routing left, from its DRC report, which is empty when there are none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = \(.*\) on Layer \S+\s*$", text, re.MULTILINE))
    if count != boxes or (text.strip() and count == 0):
        raise FlowError(f"the route DRC report gives {count} violation types and {boxes} boxes")
    return count


def design_size(text):
    """Cells other than fill and tap cells, and the design's cell area in square microns, from the final report."""
    area = re.findall(r"^Design area (\S+) um\^2 \S+% utilization\.\s*$", text, re.MULTILINE)
    table = re.findall(r"^Cell type report:\s+Count\s+Area\s*\n((?:  .*\n)+)", text, re.MULTILINE)
    if len(area) != 1 or len(table) != 1:
        raise FlowError(f"the final report gives the area {len(area)} times and the cell table {len(table)} times")
    counts = {}
    for line in table[0].splitlines():
        found = re.match(r"^  (\S.*?)\s+(\d+)\s+\S+\s*$", line)
        if not found:
            raise FlowError(f"an unread line in the cell table: {line.strip()}")
        counts[found.group(1)] = int(found.group(2))
    if "Total" not in counts:
        raise FlowError("the cell table has no total")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0), number(area[0], "the area")


# Flow

def cores():
    """NUM_CORES from the environment, else the machine's cores up to CORE_CAP."""
    text = os.environ.get("NUM_CORES")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise FlowError(f"NUM_CORES is {text!r}")
        return int(text)
    return max(1, min(os.cpu_count() or 1, CORE_CAP))


class Flow:
    """The stock flow's make targets on the project's configuration, in one work folder."""

    def __init__(self, folder, num_cores):
        self.folder = folder
        self.work = os.path.join(folder, "orfs")
        home = os.environ.get("FLOW_HOME")
        if not home or not os.path.isfile(os.path.join(home, "Makefile")):
            raise FlowError(f"FLOW_HOME is {home!r}, not the OpenROAD flow's folder")
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")
        self.home = home
        self.environment = dict(os.environ, NUM_CORES=str(num_cores), TMPDIR="/tmp")
        self.reports = os.path.join(self.work, "reports", "asap7", NICKNAME, "base")
        self.results = os.path.join(self.work, "results", "asap7", NICKNAME, "base")

    def make(self, name, *targets, **variables):
        """Run the flow's make on targets, logging to FOLDER/flow_NAME.log; a failure raises."""
        log_path = os.path.join(self.folder, f"flow_{name}.log")
        command = ["make", "-C", self.home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}", *targets]
        command += [f"{key}={value}" for key, value in variables.items()]
        with open(log_path, "w") as log:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=self.environment)
        if result.returncode != 0:
            raise FlowError(f"make {' '.join(targets)} failed with code {result.returncode}; see {log_path}")

    def report(self, stage):
        """Run the project's report script at a stage."""
        self.environment["KAURI_STAGE"] = stage
        self.make(f"report_{stage}", "run", RUN_SCRIPT=REPORT_SCRIPT, RUN_LOG_NAME_STEM=f"kauri_{stage}")

    def text(self, name, what):
        return read(os.path.join(self.reports, name), what)


def timing_figures(flow, stage, lane):
    """Periods in ns, derate, crossing slack in ps and window error in ps at a stage."""
    clocks = clock_properties(flow.text(f"kauri_{stage}_clocks.rpt", "clock report"))
    derate = derate_pct(flow.text(f"kauri_{stage}_constraints.sdc", "constraints as loaded"))
    expected = clocks["clk1g"][0] / 2 + lane["divider_delay_early_ps"]
    slack, error = crossing(flow.text(f"kauri_{stage}_crossing.rpt", "crossing report"), expected)
    return {"clk1g_period_ns": clocks["clk1g"][0] / 1000, "clk500_period_ns": clocks["clk500"][0] / 1000,
            "derate_pct": derate, "crossing_slack_ns": slack / 1000, "crossing_window_error_ps": error,
            "crossing_window_expected_ps": expected}


def draw(flow, png):
    """Draw the routed block from its GDS into a PNG."""
    gds = os.path.join(flow.results, "6_final.gds")
    log_path = os.path.join(flow.folder, "flow_draw.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"png={png}", "-r", DRAW_SCRIPT],
                                stdout=log, stderr=subprocess.STDOUT, env=flow.environment)
    if result.returncode != 0 or not os.path.isfile(png):
        raise FlowError(f"the drawing failed; see {log_path}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(folder):
    start = time.monotonic()
    num_cores = cores()
    flow = Flow(folder, num_cores)
    lane = clock_figures(read(CLOCK_FIGURES, "clock figures"))
    print(f"flow: {num_cores} cores, work folder {flow.work}", file=sys.stderr, flush=True)

    # Synthesise, floorplan and time the crossing
    print("flow: running synthesis and the floorplan", file=sys.stderr, flush=True)
    flow.make("floorplan", "floorplan")
    print("flow: timing the crossing after the floorplan", file=sys.stderr, flush=True)
    flow.report("floorplan")
    early = timing_figures(flow, "floorplan", lane)
    if early["crossing_window_error_ps"] > CROSSING_TOLERANCE_PS:
        print_figures({name: early[name] for name in ("crossing_window_error_ps", "crossing_window_expected_ps",
                                                       "clk1g_period_ns", "clk500_period_ns", "derate_pct")})
        print(f"flow: stopped after the floorplan: the constraints check the clk1g to clk500 crossing over a window "
              f"{early['crossing_window_error_ps']:.1f} ps off the lane's {early['crossing_window_expected_ps']:.1f} "
              f"ps, more than {CROSSING_TOLERANCE_PS} ps, so they do not describe the lane", file=sys.stderr)
        return

    # Place, build the clock trees, route and check
    print("flow: placing, building the clock trees and routing", file=sys.stderr, flush=True)
    flow.make("layout", "finish")
    print("flow: timing the routed block at both corners", file=sys.stderr, flush=True)
    flow.report("final")
    figures = timing_figures(flow, "final", lane)
    slacks = {}
    for corner in CORNERS:
        for name in ("setup", "hold"):
            slacks[f"{name}_slack_{corner}_ns"] = worst_slack(
                flow.text(f"kauri_final_{name}_{corner}.rpt", f"{name} report")) / 1000
    violations = route_violations(read_route_report(os.path.join(flow.reports, "5_route_drc.rpt")))
    cells, area = design_size(read(os.path.join(flow.work, "logs", "asap7", NICKNAME, "base", "6_report.log"),
                                   "final report"))
    print("flow: drawing the routed block", file=sys.stderr, flush=True)
    draw(flow, os.path.join(folder, "flow_routed.png"))
    print(DECK_NOTE, file=sys.stderr)
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print_figures({
        "setup_slack_ns": min(slacks[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[f"hold_slack_{corner}_ns"] for corner in CORNERS),
        **slacks,
        "crossing_slack_ns": figures["crossing_slack_ns"],
        "crossing_window_error_ps": figures["crossing_window_error_ps"],
        "crossing_window_expected_ps": figures["crossing_window_expected_ps"],
        "route_violations": violations,
        "derate_pct": figures["derate_pct"],
        "clk500_period_ns": figures["clk500_period_ns"],
        "clk1g_period_ns": figures["clk1g_period_ns"],
        "cells": cells,
        "area_um2": area,
        "num_cores": num_cores,
        "cpu_s": own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime,
        "wall_s": time.monotonic() - start,
    })


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args()
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("flow: give --out or run through signoff")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        run(folder)
    except FlowError as error:
        sys.exit(f"flow: {error}")


if __name__ == "__main__":
    main()
