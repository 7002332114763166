#!/usr/bin/env python3
"""Kauri wire-load stand-in."""
import argparse
import concurrent.futures
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import threading
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

from crossed import (BUDGETS, CrossedError, check_log, cpu_seconds, figures_of, judge, limit_text,  # noqa: E402
                     load_configuration, number, read, rows_of)

ROOT = os.path.dirname(HERE)
CONFIG = "signoff/kauri.toml"
DOCUMENT = "doc/wireload.md"
BEGIN = "<!-- wireload results: written by benches/wireload.py -->"
END = "<!-- end of wireload results -->"
WHY_HEADING = "## Why the flagged margins move"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FACTORS = (1, 2)
FLAG_SHARE = 0.25
WIDTH = 118
# What `signoff sim` prints of a run that gave figures; anything else there is a fault
SUMMARY = re.compile(r"^\w+=[^\s,]+(, \w+=[^\s,]+)*( and \d+ more)?$")

# The lane bench runs at one times the wire load, the wireload bench at two
LANE_BENCHES = {1: "lane", 2: "wireload"}
# Block benches, each run at both factors; longest first, so that the pool ends on short runs
BLOCK_BENCHES = ["demux", "clock", "slicer", "la", "ctle", "tia"]


@dataclass(frozen=True)
class Margin:
    label: str
    figure: str
    unit: str
    limit_figure: str = None


# The lane's figures come from the lane bench at one times the load and the wireload bench at two. A margin whose
# row holds another figure names it: the CTLE bench prints its peaking at code 0 and 15 again as its least and
# greatest peaking, and the lane's training is the model bench's.
MARGINS = [
    Margin("eye height", "lane.eye_height_mv", "mVppd"),
    Margin("eye width", "lane.eye_width_ui", "UI"),
    Margin("sampling offset", "lane.sampling_offset_ui", "UI"),
    Margin("eye centre", "lane.eye_centre_pct", "%"),
    Margin("eye centre", "lane.eye_centre_mv", "mV"),
    Margin("latency", "lane.latency_ns", "ns"),
    Margin("energy", "lane.energy_pj_per_bit", "pJ/bit"),
    Margin("model agreement", "lane.model_eye_error_pct", "%"),
    Margin("bit errors", "lane.errors", "bits"),
    Margin("bits compared", "lane.bits", "bits"),
    Margin("training time", "lane.train_time_us", "us", "model.train_time_us"),
    Margin("trained CTLE code", "lane.trained_ctle", ""),
    Margin("trained mean DAC code", "lane.trained_meandac", ""),
    Margin("trained offset code", "lane.trained_offset", ""),
    Margin("trained autozero", "lane.trained_autozero", ""),
    Margin("trained trim, even", "lane.trained_trim_even", ""),
    Margin("trained trim, odd", "lane.trained_trim_odd", ""),
    Margin("trained delay code", "lane.trained_delay", ""),
    Margin("TIA bandwidth", "tia.bandwidth_ghz", "GHz"),
    Margin("CTLE peaking, code 0", "ctle.peaking_code0_db", "dB", "ctle.peaking_min_db"),
    Margin("CTLE peaking, code 15", "ctle.peaking_code15_db", "dB", "ctle.peaking_max_db"),
    Margin("LA gain", "la.gain_db", "dB"),
    Margin("slicer resolution, 1 mV", "slicer.resolve_1mv_ps", "ps"),
    Margin("delay range", "clock.range_ps", "ps"),
    Margin("largest delay step", "clock.step_max_ps", "ps"),
    Margin("demux setup margin", "demux.setup_margin_min_ps", "ps"),
    Margin("demux hold margin", "demux.hold_margin_min_ps", "ps"),
]


@dataclass(frozen=True)
class Run:
    corner: str
    bench: str

    @property
    def factors(self):
        return tuple(factor for factor, bench in LANE_BENCHES.items() if bench == self.bench) or FACTORS


@dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    source: str = ""


class WireloadError(Exception):
    """A run or a file that cannot give a figure."""


def progress(text):
    print(f"wireload: {text}", file=sys.stderr, flush=True)


# Limits and shares

def limit_of(config, margin):
    """The tightest limit of the rows that hold a margin's figure, or the plan's budget where no row does."""
    figure = margin.limit_figure or margin.figure
    bench, name = figure.split(".", 1)
    rows = [row for row in rows_of(config, bench) if row["figure"].lower() == figure.lower()
            and not row.get("stretch") and ("min" in row or "max" in row)]
    if rows:
        lows = [row["min"] for row in rows if "min" in row]
        highs = [row["max"] for row in rows if "max" in row]
        scopes = []
        for row in rows:
            where = ", ".join(row.get("corners", [])) or "every corner"
            at = ", ".join(f"{key} {value}" for key, value in row.get("at", {}).items())
            scopes.append(f"{row['name']} at {where}" + (f" with {at}" if at else ""))
        return Limit(max(lows) if lows else None, min(highs) if highs else None, "; ".join(scopes))
    for budget, low, high, _, process in BUDGETS.get(bench, []):
        if budget == name and (low is not None or high is not None):
            return Limit(low, high, "plan's budget" + (f" at {process}" if process else "") + ", no row")
    return Limit()


def share_of_distance(one, two, low, high):
    """How far a figure moved from one to two times the load, as a share of its distance to its limit at one.

    Positive toward the limit, negative away from it. Of two limits, the nearer at one times the load counts. A
    figure at or past its limit at one times the load gives zero if it did not move and an infinite share if it did.
    """
    sides = []
    if low is not None:
        sides.append((one - low, one - two))
    if high is not None:
        sides.append((high - one, two - one))
    if not sides:
        return None
    distance, toward = min(sides, key=lambda side: side[0])
    if distance > 0:
        return toward / distance
    return 0.0 if toward == 0 else math.copysign(math.inf, toward)


def flagged(share, bound=FLAG_SHARE):
    """Whether a figure moved by more than a bound share of its distance to its limit, either way."""
    return share is not None and abs(share) > bound


# Runs

def corner_entry(config, corner):
    found = {entry["name"]: entry for entry in config["corner"]}.get(corner)
    if found is None:
        raise WireloadError(f"the configuration has no corner {corner}")
    return found


def own_conditions(config, bench, corner):
    """Conditions that put a bench whose every row holds at conditions of its own back at the corner's own.

    `signoff sim` runs a bench at each row's conditions, so such a bench (the LA's) would never run at the corner's
    own passives without them.
    """
    rows = rows_of(config, bench)
    if not rows or any("at" not in row for row in rows):
        return {}
    entry = corner_entry(config, corner)
    conditions = {}
    for key in sorted({key.lower() for row in rows for key in row["at"]}):
        if key in ("vdd", "temp"):
            conditions[key] = float(entry[key])
        elif key in entry.get("params", {}):
            conditions[key] = float(entry["params"][key])
        else:
            raise WireloadError(f"corner {corner} sets no {key}, which every row of bench {bench} sets")
    return conditions


def point_label(config, run, factor):
    """The run's name as `signoff sim` prints it, corner then changed conditions in name order."""
    if run.bench in LANE_BENCHES.values():
        return run.corner
    changes = own_conditions(config, run.bench, run.corner) | {"wireload": float(factor)}
    return " ".join([run.corner] + [f"{key}={value}" for key, value in sorted(changes.items())])


def point_folder(config, run, factor, out):
    """The folder in which `signoff sim` ran the bench at one factor."""
    name = re.sub(r"[^\w.+-]", "_", point_label(config, run, factor))
    return os.path.join(run_folder(out, run), "signoff", "spec", run.bench, name)


def run_folder(out, run):
    return os.path.join(out, run.corner, run.bench)


def signoff_command(config, run, signoff_out):
    """The `signoff sim` command of one run."""
    command = ["signoff", "sim", config["path"], run.bench, "--corner", run.corner, "-j", "1"]
    if run.bench not in LANE_BENCHES.values():
        command += ["--at", "wireload=" + ",".join(str(factor) for factor in FACTORS)]
        for key, value in own_conditions(config, run.bench, run.corner).items():
            command += ["--at", f"{key}={value}"]
    return command + ["--out", signoff_out]


def commit(root=ROOT):
    """The commit of the work tree, and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown ({error})"
    return head + (" with uncommitted changes" if changed else "")


def now():
    return datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")


def run_one(config, run, out, root=ROOT):
    """Run one bench at one corner through `signoff sim`, timed, and record how it was run."""
    folder = run_folder(out, run)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = signoff_command(config, run, os.path.join(folder, "signoff"))
    record = {"bench": run.bench, "corner": run.corner, "command": " ".join(command).replace(out, "OUT"),
              "started": now(), "commit": commit(root)}
    with open(os.path.join(folder, "run.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    progress(f"{run.bench} at {run.corner}: {record['command']}")
    try:
        with open(os.path.join(folder, "signoff.out"), "w") as handle:
            code = subprocess.run(["/usr/bin/time", "-v", "-o", os.path.join(folder, "cpu.txt")] + command,
                                  cwd=root, env=environment, stdout=handle, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        code, record["error"] = None, f"the run did not start: {error}"
    record |= {"finished": now(), "exit_code": code}
    with open(os.path.join(folder, "run.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    result = read_run(config, run, out)
    state = "failed: " + "; ".join(result["problems"][:2]) if result["problems"] else "done"
    progress(f"{run.bench} at {run.corner}: {state} ({minutes(result['cpu_minutes'])} CPU-minutes)")
    return result


# Reading runs

def pick_figures(text, names):
    """{name: value} of the wanted figures in a log, and the problems of those it lacks or garbles."""
    found = figures_of(text)
    values, problems = {}, []
    for name in names:
        printed = found.get(name, [])
        if not printed:
            line = re.search(rf"(?m)^\s*{re.escape(name)}\s*=.*$", text)
            problems.append(f"garbled figure: {line[0].strip()[:120]}" if line else f"no figure {name}")
        elif len(set(printed)) > 1:
            problems.append(f"{name} printed {len(printed)} times with different values")
        else:
            values[name] = printed[0]
    return values, problems


def wanted(bench):
    """Names of the figures taken from a bench's log."""
    source = "lane" if bench in LANE_BENCHES.values() else bench
    return [margin.figure.split(".", 1)[1] for margin in MARGINS if margin.figure.split(".")[0] == source]


def read_run(config, run, out):
    """A run's figures at each of its factors, its CPU minutes, how it was made and its problems."""
    folder = run_folder(out, run)
    result = {"run": run, "figures": {}, "cpu_minutes": None, "record": {}, "problems": []}
    problems = result["problems"]
    try:
        with open(os.path.join(folder, "run.json")) as handle:
            result["record"] = json.load(handle)
    except OSError:
        problems.append("not run")
        return result
    except ValueError as error:
        problems.append(f"garbled run.json: {error}")
        return result
    if "finished" not in result["record"]:
        problems.append("the run did not finish")
    if "error" in result["record"]:
        problems.append(result["record"]["error"])
    try:
        result["cpu_minutes"] = cpu_seconds(os.path.join(folder, "cpu.txt")) / 60
    except (OSError, CrossedError) as error:
        problems.append(f"no CPU time: {error}")
    try:
        tool = read(os.path.join(folder, "signoff.out"))
    except OSError:
        tool = ""
        problems.append("no signoff.out")
    problems += [f"signoff: {line.strip()[:200]}" for line in tool.split("\n")
                 if re.match(r"SIGNOFF ERROR|Traceback", line)]

    # Take each factor's figures from the run at the corner's own conditions
    entry = {item["name"]: item for item in config["bench"]}.get(run.bench)
    if entry is None:
        problems.append(f"the configuration has no bench {run.bench}")
        return result
    temperature = corner_entry(config, run.corner)["temp"]
    for factor in run.factors:
        label = point_label(config, run, factor)
        summary = [line for line in tool.split("\n") if line.startswith(f"{run.bench} {label}: ")]
        if not summary:
            problems.append(f"signoff printed no result for {run.bench} {label}")
        elif not SUMMARY.match(summary[0].split(": ", 1)[1].strip()):
            problems.append(f"signoff: {summary[0].strip()[:200]}")
        point = point_folder(config, run, factor, out)
        log = os.path.join(point, "run.log" if "deck" in entry else "command.log")
        if not os.path.isfile(log):
            there = os.path.dirname(point)
            found = sorted(os.listdir(there)) if os.path.isdir(there) else []
            problems.append(f"no log of {run.bench} {label}; found {', '.join(found) or 'no run folder'}")
            continue
        text = read(log)
        # A command bench checks its own ngspice logs and exits non-zero on a failed simulation; signoff says so
        found = check_log(text, temperature)[0] if "deck" in entry else []
        problems += [f"{label}: {problem}" for problem in found]
        values, missing = pick_figures(text, wanted(run.bench))
        problems += [f"{label}: {problem}" for problem in missing]
        if not found:
            result["figures"][factor] = values
    return result


def source_of(results, corner, margin, factor):
    """The run that gives a margin at a corner and factor, or None."""
    bench = margin.figure.split(".")[0]
    return results.get((corner, LANE_BENCHES[factor] if bench == "lane" else bench))


def figure_of(results, corner, margin, factor):
    """A margin's value at a corner and factor, or None."""
    result = source_of(results, corner, margin, factor)
    if result is None or result["problems"]:
        return None
    return result["figures"].get(factor, {}).get(margin.figure.split(".", 1)[1])


# The document

def runs_of(corners):
    return [Run(corner, bench) for corner in corners for bench in [*LANE_BENCHES.values(), *BLOCK_BENCHES]]


def minutes(value):
    return "–" if value is None else f"{value:.2f}"


def signed(value):
    return "–" if value is None else f"{value:+.4g}"


def share_text(share):
    if share is None:
        return "–"
    if math.isinf(share):
        return "+∞" if share > 0 else "−∞"
    return f"{100 * share:+.1f} %"


def margin_lines(config, results, corner):
    """Table lines of one corner, its flagged margins and its misses."""
    lines, flags, misses = [], [], []
    for margin in MARGINS:
        limit = limit_of(config, margin)
        one, two = (figure_of(results, corner, margin, factor) for factor in FACTORS)
        share = None if None in (one, two) else share_of_distance(one, two, limit.low, limit.high)
        shown = limit_text(limit.low, limit.high)
        shown = "–" if shown == "reported" else f"{shown} {margin.unit}".strip()
        flag = ""
        if flagged(share):
            flag = "flagged"
            flags.append((margin, corner, share, shown))
        for factor, value in zip(FACTORS, (one, two)):
            if value is None:
                # A failed run is listed once, with its problems
                source = source_of(results, corner, margin, factor)
                if source is None or not source["problems"]:
                    misses.append(f"`{margin.figure}` at {corner}, {factor}× load: no figure")
            elif judge([value], limit.low, limit.high)[1] == "missed":
                misses.append(f"`{margin.figure}` at {corner}, {factor}× load: {number(value)} {margin.unit} "
                              f"against {shown}")
        moved = None if None in (one, two) else two - one
        cells = [margin.label, f"`{margin.figure}`", shown, "missing" if one is None else number(one),
                 "missing" if two is None else number(two), signed(moved), share_text(share), flag]
        lines.append("| " + " | ".join(cells) + " |")
    return lines, flags, misses


def run_line(result):
    run, record = result["run"], result["record"]
    state = "; ".join(result["problems"][:2]) if result["problems"] else "done"
    factors = ", ".join(f"{factor}×" for factor in run.factors)
    return (f"| {run.corner} | `{run.bench}` | {factors} | `{record.get('command', '–')}` | "
            f"{minutes(result['cpu_minutes'])} | {state} |")


def report(config, results, corners, out):
    """The generated section: how the runs were made, one table a corner, flags, misses and CPU time."""
    made = [result for result in results.values() if result["record"]]
    starts = sorted(result["record"]["started"] for result in made)
    ends = sorted(result["record"].get("finished", result["record"]["started"]) for result in made)
    commits = sorted({result["record"].get("commit", "unknown") for result in made})
    total = sum(result["cpu_minutes"] or 0 for result in results.values())
    failed = [result for result in results.values() if result["problems"]]
    if made:
        when = (f"These figures come from runs made by `make wireload` (`benches/wireload.py`) from {starts[0]} to "
                f"{ends[-1]}, on commit {' and '.join(commits)}, with the runs kept in "
                f"`{os.path.relpath(out, ROOT)}`.")
    else:
        when = f"No run has been made in `{os.path.relpath(out, ROOT)}` yet, so every figure below is missing."
    lane_bits = {(corner, factor): figure_of(results, corner, Margin("", "lane.bits", ""), factor)
                 for corner in corners for factor in FACTORS}
    counted = sorted({bits for bits in lane_bits.values() if bits is not None})
    bits = (f"Each lane run compared {' or '.join(number(value) for value in counted)} bits of PRBS7 after its "
            "preamble (the `bits` line of each table)." if counted else "No lane run gave its count of bits.")
    left_out = [corner for corner in CORNERS if corner not in corners]
    lines = [BEGIN, "", textwrap.fill(when + " " + bits, width=WIDTH, break_on_hyphens=False,
                                      break_long_words=False), ""]
    if left_out:
        lines += [f"This report leaves out {', '.join(left_out)}: they were not asked for.", ""]
    flags, misses = [], []
    for corner in corners:
        table, corner_flags, corner_misses = margin_lines(config, results, corner)
        flags += corner_flags
        misses += corner_misses
        lines += [f"### {corner}", "", "| margin | figure | limit | 1× load | 2× load | moved | share of distance | "
                  "flag |", "|---|---|---|---|---|---|---|---|"] + table + [""]

    lines += ["### Flagged margins", ""]
    lines += [f"- `{margin.figure}` at {corner}: moved {share_text(share)} of its distance to {shown}"
              for margin, corner, share, shown in flags] or ["- none"]
    lines += ["", "### Limits", "", textwrap.fill("Each limit is that of these rows of the sign-off configuration, "
                                                  "named with the corners and conditions at which they hold, or a "
                                                  "budget of the plan.", width=WIDTH), ""]
    for margin in MARGINS:
        limit = limit_of(config, margin)
        if limit.source:
            lines.append(f"- `{margin.figure}`: {limit.source}")
    lines += ["", "### Misses and failures", ""]
    lines += [f"- {run_text(result)}: {'; '.join(result['problems'][:3])}" for result in failed]
    lines += [f"- {miss}" for miss in misses]
    if not failed and not misses:
        lines.append("- none")
    timed = [result for result in results.values() if result["cpu_minutes"] is not None]
    cpu = (f"The {len(timed)} runs with a CPU time took {total:.1f} CPU-minutes in all, from `/usr/bin/time -v` of "
           "each `signoff sim`" + (f"; {len(results) - len(timed)} runs have none." if len(timed) < len(results)
                                   else ".") if timed else "No run has a CPU time.")
    lines += ["", "### CPU time", "", textwrap.fill(cpu + " OUT is the folder given to `--out`.", width=WIDTH), "",
              "| corner | bench | wire loads | command | CPU-minutes | state |", "|---|---|---|---|---|---|"]
    lines += [run_line(result) for result in results.values()]
    lines += ["", END]
    return "\n".join(lines), flags, failed


def run_text(result):
    return f"`{result['run'].bench}` at {result['run'].corner}"


def write_section(text, path):
    """Put the generated section between the document's markers."""
    with open(path) as handle:
        document = handle.read()
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise WireloadError(f"{path} needs one pair of wireload results markers")
    start, stop = document.index(BEGIN), document.index(END) + len(END)
    document = document[:start] + text + document[stop:]
    with open(path, "w") as handle:
        handle.write(document)
    return document


def explanations(document):
    """The hand-written section under WHY_HEADING, outside the generated markers."""
    outside = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), "", document, flags=re.S)
    match = re.search(rf"(?m)^{re.escape(WHY_HEADING)}\s*$(.*?)(?=^## |\Z)", outside, re.S)
    return match[1] if match else None


def unexplained(document, figures):
    """Flagged figures that the hand-written section never names."""
    section = explanations(document)
    if section is None:
        return list(dict.fromkeys(figures))
    return [figure for figure in dict.fromkeys(figures)
            if not re.search(rf"(?<![\w.]){re.escape(figure)}(?!\w)", section)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the lane and the block benches at one and two times the wire "
                                                 "load, and write doc/wireload.md.")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "wireload"))
    parser.add_argument("--config", default=CONFIG, help="configuration, from the project's root")
    parser.add_argument("--document", default=os.path.join(ROOT, DOCUMENT))
    parser.add_argument("--report-only", action="store_true", help="write the document from the runs in --out")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    out = os.path.abspath(args.out)
    config = load_configuration(ROOT, args.config)
    corners = [corner for corner in CORNERS if corner in args.corners]
    runs = runs_of(corners)
    if not args.report_only:
        # Run the lanes first, so that the pool ends on short block runs
        order = sorted(runs, key=lambda run: [*LANE_BENCHES.values(), *BLOCK_BENCHES].index(run.bench))
        progress(f"{len(order)} runs, {args.jobs} at once, in {out}")
        lock, count = threading.Lock(), [0]

        def one(run):
            result = run_one(config, run, out)
            with lock:
                count[0] += 1
                progress(f"{count[0]} of {len(order)} runs done")
            return result

        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(one, order))

    # Read every run and write the page
    results = {(run.corner, run.bench): read_run(config, run, out) for run in runs}
    text, flags, failed = report(config, results, corners, out)
    progress(f"writing {os.path.relpath(args.document, ROOT)}")
    document = write_section(text, args.document)
    missing = unexplained(document, [margin.figure for margin, *_ in flags])
    for result in failed:
        progress(f"{run_text(result)}: {'; '.join(result['problems'])}")
    for margin, corner, share, shown in flags:
        progress(f"flagged: {margin.figure} at {corner} moved {share_text(share)} of its distance to {shown}")
    errors = []
    if failed:
        errors.append(f"{len(failed)} of {len(runs)} runs failed, are missing or lack a figure")
    if missing:
        errors.append(f"no sentence under '{WHY_HEADING}' for the flagged {', '.join(missing)}")
    if errors:
        progress("; ".join(errors))
        return 1
    progress(f"{len(flags)} margins flagged, each explained")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WireloadError, CrossedError) as error:
        sys.exit(f"wireload: {error}")
