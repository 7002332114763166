#!/usr/bin/env python3
"""Kauri crossed corners."""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kauri.toml"
DOCUMENT = "doc/crossed_corners.md"
BEGIN = "<!-- crossed results: written by benches/crossed.py -->"
END = "<!-- end of crossed results -->"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Each block's shortest bench that prints the figures of that block's rows, in running order
BENCHES = ["tia", "meandac", "slicer", "clock", "headroom", "ctle", "la", "demux"]


@dataclass(frozen=True)
class Crossing:
    name: str
    base: str
    vdd: float = None
    passives: float = None


# The supply crossings move a locked corner's vdd; the passive crossings move its rfac and cfac.
CROSSINGS = [
    Crossing("ss_cold_vdd_high", "ss_cold", vdd=0.735),
    Crossing("ff_hot_vdd_low", "ff_hot", vdd=0.665),
    Crossing("ss_cold_rc_low", "ss_cold", passives=0.8),
    Crossing("ss_hot_rc_low", "ss_hot", passives=0.8),
    Crossing("ff_cold_rc_high", "ff_cold", passives=1.2),
    Crossing("ff_hot_rc_high", "ff_hot", passives=1.2),
]

# Figures that no row holds but that show a block working, with the plan's budget and the process it is stated at
# (None for every crossing); a budget without limits is only printed
BUDGETS = {
    "tia": [("bandwidth_ghz", 8, None, "GHz", "ss"), ("zt_ohm", None, None, "ohm", None),
            ("noise_ua_rms", None, None, "uArms", None), ("power_half_mw", None, None, "mW", None)],
    "ctle": [("gain_8g_db", 10, None, "dB", "ss"), ("gain_dc_db", -12, None, "dB", "ss")],
    "la": [("gain_db", 20, None, "dB", None), ("bandwidth_ghz", 12, None, "GHz", None),
           ("swing_mvppd", 250, 400, "mVppd", None)],
    "clock": [("duty_error_pct", None, 2, "%", None), ("skew_ps", None, 1, "ps", None)],
    "demux": [("errors", None, 0, "bits", None), ("divider_errors", None, 0, "errors", None),
              ("slicer_errors", None, 0, "errors", None)],
}

# Log lines after which a run's figures are worthless
ABORTS = re.compile(
    r"simulation\(s\) aborted|[Tt]imestep too small|doAnalyses|^\s*(Error|ERROR|Fatal|FATAL)\b|error:|"
    r"no such vector|no such command|Unable to open|^Undefined parameter|is not a valid .* line|"
    r"interrupted due to error|^Too (few|many) parameters for subcircuit")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class CrossedError(Exception):
    """A run or a file that cannot give a figure."""


def progress(text):
    print(f"crossed: {text}", file=sys.stderr, flush=True)


# Configuration

def load_configuration(root=ROOT, path=CONFIG):
    """Benches, cells, corners and rows of the configuration and the files that it includes."""
    with open(os.path.join(root, path), "rb") as handle:
        config = tomllib.load(handle)
    config["path"] = path
    included = config.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        with open(os.path.join(root, path), "rb") as handle:
            part = tomllib.load(handle)
        for key in ("corner", "spec", "bench", "cell"):
            config[key] = part.get(key, []) + config.get(key, [])
    return config


def rows_of(config, bench):
    """Rows whose figure the bench prints, in the configuration's order."""
    return [row for row in config.get("spec", []) if row["figure"].split(".")[0] == bench]


def corner_of(config, crossing):
    """Process, vdd, temperature and passives of a crossing."""
    base = {corner["name"]: corner for corner in config["corner"]}.get(crossing.base)
    if base is None:
        raise CrossedError(f"the locked corners have no {crossing.base}")
    params = dict(base.get("params", {}))
    if crossing.passives is not None:
        params.update(rfac=crossing.passives, cfac=crossing.passives)
    vdd = base["vdd"] if crossing.vdd is None else crossing.vdd
    return {"process": base["process"], "vdd": vdd, "temp": base["temp"], "params": params}


# Runs with a header of our own, for the passive crossings

def header(corner, label):
    """The lines that the sign-off tool puts above a deck."""
    lines = [f"* {label}", f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return lines


def deck_body(deck_path, cell_paths, root=ROOT):
    """The deck less its title and .end, with its includes made absolute and the cells' own files left out."""
    with open(deck_path) as handle:
        text = handle.read().replace("$ROOT", root)
    lines = text.split("\n")
    if lines and not lines[0].lstrip().startswith("."):
        lines = lines[1:]
    cells = {os.path.realpath(path) for path in cell_paths}
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        if re.match(r"\s*\.lib\b", line, re.I):
            raise CrossedError(f"{deck_path}: a deck takes no .lib of its own: {line.strip()}")
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = os.path.expandvars(match[1])
            if "/asap7/models/" in name:
                continue
            beside = os.path.join(os.path.dirname(deck_path), name)
            target = os.path.realpath(beside if os.path.exists(beside) else os.path.join(root, name))
            if not os.path.isfile(target):
                raise CrossedError(f"{deck_path}: included file {name} is missing")
            if target in cells:
                continue
            line = f'.include "{target}"'
        body.append(line)
    return body


def own_deck(config, bench, corner, label, root=ROOT):
    """cells.spice and run.sp texts of a bench at a corner; a command bench has no run.sp."""
    entry = {item["name"]: item for item in config["bench"]}[bench]
    schematics = {cell["name"]: cell["schematic"] for cell in config["cell"]}
    paths = [os.path.join(root, schematics[name]) for name in entry.get("cell", [])]
    cells = [f"* The cells of bench {bench}"]
    for path in paths:
        with open(path) as handle:
            cells.append(handle.read())
    if "deck" not in entry:
        return "\n".join(cells) + "\n", None
    deck_path = os.path.join(root, entry["deck"])
    for name in entry.get("cell", []):
        with open(deck_path) as handle:
            if re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", handle.read()):
                raise CrossedError(f"{deck_path} defines the cell {name} itself")
    # Set the corner's values again at the end, since the last .param wins over a deck's own defaults.
    tail = [f".param vdd={corner['vdd']}"] + [f".param {name}={value}" for name, value in corner["params"].items()]
    tail.append(".param " + " ".join(f"signoff_spare{n}=0" for n in range(100)))
    run = header(corner, label) + [".include cells.spice"] + deck_body(deck_path, paths, root) + tail + [".end"]
    return "\n".join(cells) + "\n", "\n".join(run) + "\n"


def spiceinit(root=ROOT):
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                      f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi",
                      f"setcs sourcepath = ( $sourcepath '{root}' )"]) + "\n"


# Logs

def check_log(text, temperature):
    """Problems that void a run's figures, and notes that do not."""
    problems = [f"abort: {line.strip()[:160]}" for line in text.split("\n") if ABORTS.search(line)]
    problems += [f"failed measure: {match.group(0).strip()[:160]}" for match in FAILED_MEASURE.finditer(text)]
    temperatures = {float(value) for value in TEMPERATURE.findall(text)}
    if not temperatures:
        problems.append("no analysis ran")
    elif any(abs(value - temperature) > 0.01 for value in temperatures):
        problems.append(f"analysis at {sorted(temperatures)} C, not {temperature} C")
    notes = ["an operating point came from the transient fallback"] if "Transient op finished" in text else []
    return list(dict.fromkeys(problems)), notes


def figures_of(text):
    """{name: [values]} of the lines 'name = number' in a log."""
    found = {}
    for name, value in VALUE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def cpu_seconds(path):
    """User and system seconds that /usr/bin/time -v wrote."""
    with open(path) as handle:
        text = handle.read()
    user = re.search(r"User time \(seconds\): (\S+)", text)
    system = re.search(r"System time \(seconds\): (\S+)", text)
    if not user or not system:
        raise CrossedError(f"{path} has no CPU times")
    return float(user[1]) + float(system[1])


# Runs

def logs_under(folder, names=None):
    """Paths of the logs under a folder, or of those with the given names."""
    found = []
    for base, _, files in os.walk(folder):
        found += [os.path.join(base, name) for name in files
                  if (name in names if names else name.endswith(".log"))]
    return sorted(found)


def read(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def run_crossing(config, bench, crossing, out, root=ROOT):
    """Run one bench at one crossing, and write its result.json."""
    corner = corner_of(config, crossing)
    folder = os.path.join(out, bench, crossing.name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    entry = {item["name"]: item for item in config["bench"]}[bench]
    timing = os.path.join(folder, "cpu.txt")
    environment = dict(os.environ)
    label = f"{bench} at {crossing.name}"
    # A bench with rows at conditions of their own runs those under signoff sim too, so it takes our own header
    conditioned = any("at" in row for row in rows_of(config, bench))
    if crossing.passives is None and not conditioned:
        kind = "signoff sim"
        command = ["signoff", "sim", config["path"], bench, "--corner", crossing.base, "--at", f"vdd={crossing.vdd}",
                   "-j", "1", "--out", os.path.join(folder, "signoff")]
        work, output = root, os.path.join(folder, "signoff.out")
    else:
        # The sign-off tool sets rfac and cfac only for a deck that names {rfac} itself, so write its header here
        kind = "own header"
        cells, deck = own_deck(config, bench, corner, label, root)
        files = {"cells.spice": cells, ".spiceinit": spiceinit(root)}
        environment |= {"SPICE_USERINIT_DIR": folder, "PDK": "asap7", "OPENBLAS_NUM_THREADS": "1"}
        if "command" in entry:
            files["header.spice"] = "\n".join(header(corner, label)) + "\n"
            told = dict(corner["params"]) | {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
                                             "corner": crossing.name, "seed": "", "dir": folder,
                                             "netlist": os.path.join(folder, "cells.spice"),
                                             "header": os.path.join(folder, "header.spice")}
            environment |= {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()}
            command = ["bash", "-e", "-o", "pipefail", "-c", entry["command"]]
            work, output = root, os.path.join(folder, "command.log")
        else:
            files["run.sp"] = deck
            command = ["stdbuf", "-oL", "ngspice", "-b", "run.sp"]
            work, output = folder, os.path.join(folder, "run.log")
        for name, text in files.items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)
    shown = " ".join(command).replace(out, "OUT")
    if kind == "own header":
        shown = (f"ngspice -b OUT/{bench}/{crossing.name}/run.sp" if "command" not in entry else
                 f"SIGNOFF_HEADER=OUT/{bench}/{crossing.name}/header.spice {entry['command']}")
    progress(f"{label}: {shown}")
    minutes = entry.get("minutes", 60)
    with open(output, "w") as handle:
        try:
            done = subprocess.run(["/usr/bin/time", "-v", "-o", timing] + command, cwd=work, env=environment,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=minutes * 60 * 2)
            code = done.returncode
        except subprocess.TimeoutExpired:
            code = None
    problems = [f"timed out after {2 * minutes} minutes"] if code is None else []
    try:
        cpu = cpu_seconds(timing)
    except (OSError, CrossedError) as error:
        cpu = None
        problems.append(str(error))

    # Find the log that holds the figures, and every ngspice log of the run
    if kind == "signoff sim":
        figure_logs = logs_under(os.path.join(folder, "signoff", "spec", bench), ("run.log", "command.log"))
        tool_text = read(output)
        problems += [f"signoff: {line.strip()[:200]}" for line in tool_text.split("\n")
                     if re.match(rf"{bench} .*; see |SIGNOFF ERROR|Traceback", line)]
        run_folder = os.path.dirname(figure_logs[0]) if len(figure_logs) == 1 else None
    else:
        figure_logs = [output]
        run_folder = folder
        if code not in (0, None):
            problems.append(f"{'command' if 'command' in entry else 'ngspice'} exit code {code}")
    if len(figure_logs) != 1:
        problems.append(f"found {len(figure_logs)} logs with figures, not 1")
        text, notes = "", []
    else:
        text = read(figure_logs[0])
        checked = "\n".join(read(path) for path in logs_under(run_folder)) if "command" in entry else text
        found, notes = check_log(checked, corner["temp"])
        problems += found
    result = {"bench": bench, "crossing": crossing.name, "kind": kind, "command": shown,
              "corner": corner, "cpu_seconds": cpu, "problems": problems, "notes": notes,
              "log": os.path.relpath(figure_logs[0], out) if len(figure_logs) == 1 else None,
              "figures": {} if problems else figures_of(text)}
    with open(os.path.join(folder, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    state = "failed: " + "; ".join(problems[:3]) if problems else "done"
    progress(f"{label}: {state} ({(cpu or 0) / 60:.1f} CPU-minutes)")
    return result


# Judging

def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return "reported"


def judge(values, low, high):
    """Worst value and verdict of every value printed under a figure's name."""
    if not values:
        return None, "no figure"
    if low is None and high is None:
        return values[-1], "reported"

    # Take the value furthest past a limit, or nearest to one
    def excess(value):
        return max(low - value if low is not None else -math.inf, value - high if high is not None else -math.inf)

    worst = max(values, key=excess)
    return worst, "missed" if excess(worst) > 0 else "met"


def lines_of(config, result):
    """(row or budget, figure, value, unit, limit, verdict) lines of one run."""
    bench, figures = result["bench"], result["figures"]
    if result["problems"]:
        return [("run", "", None, "", "", "failed: " + "; ".join(result["problems"][:2]))]
    lines = []
    for row in rows_of(config, bench):
        name = row["figure"].split(".", 1)[1].lower()
        low, high = row.get("min"), row.get("max")
        worst, verdict = judge(figures.get(name, []), low, high)
        if row.get("stretch"):
            verdict = "reported (stretch)"
        scope = row.get("corners")
        if scope and verdict.startswith("missed"):
            verdict += f"; the row holds at {', '.join(scope)} only"
        lines.append((row["name"], row["figure"], worst, row.get("unit", ""), limit_text(low, high), verdict))
    for name, low, high, unit, process in BUDGETS.get(bench, []):
        limit = limit_text(low, high) + (f" at {process}" if process else "")
        if process not in (None, result["corner"]["process"]):
            low = high = None
        worst, verdict = judge(figures.get(name, []), low, high)
        verdict = {"met": "within budget", "missed": "outside budget"}.get(verdict, verdict)
        label = "no row" if limit == "reported" else "budget (no row)"
        lines.append((label, f"{bench}.{name}", worst, unit, limit, verdict))
    return lines


def load_results(out):
    results = {}
    for bench in BENCHES:
        for crossing in CROSSINGS:
            path = os.path.join(out, bench, crossing.name, "result.json")
            if os.path.isfile(path):
                try:
                    with open(path) as handle:
                        results[(bench, crossing.name)] = json.load(handle)
                except ValueError as error:
                    raise CrossedError(f"garbled {path}: {error}") from None
    return results


def number(value):
    return "–" if value is None else f"{value:.4g}"


def report(config, results):
    """The results section of the document: one line a row or budget, one column a crossing."""
    total = sum(result["cpu_seconds"] or 0 for result in results.values())
    misses, table, runs, scopes = [], [], [], []
    for bench in BENCHES:
        cells, keys = {}, []
        for crossing in CROSSINGS:
            result = results.get((bench, crossing.name))
            if result is None:
                misses.append(f"`{bench}` was not run at {crossing.name}")
                continue
            cpu = "–" if result["cpu_seconds"] is None else f"{result['cpu_seconds'] / 60:.2f}"
            runs.append(f"| `{bench}` | {crossing.name} | {result['kind']} | `{result['command']}` | {cpu} | "
                        f"{'; '.join(result['problems'] + result['notes'])} |")
            if result["problems"]:
                misses.append(f"`{bench}` at {crossing.name}: the run failed: {'; '.join(result['problems'][:2])}")
                cells[crossing.name] = "run failed"
                continue
            for row, figure, value, unit, limit, verdict in lines_of(config, result):
                key = (row, figure, unit, limit)
                keys += [key] * (key not in keys)
                short = verdict.split(";")[0]
                cells[(key, crossing.name)] = number(value) + ("" if short == "reported" else f" {short}")
                if verdict.startswith(("missed", "no figure", "outside")):
                    misses.append(f"{row} of `{bench}` at {crossing.name}: {number(value)} {unit} against {limit}")
                if ";" in verdict and verdict not in scopes:
                    scopes.append(verdict)
        for key in keys or [("run", "", "", "")]:
            row, figure, unit, limit = key
            columns = [cells.get(crossing.name) or cells.get((key, crossing.name), "not run") for crossing in CROSSINGS]
            limit = "–" if limit == "reported" else f"{limit} {unit}".replace(f" at ss {unit}", f" {unit} at ss")
            table.append(f"| `{bench}` | {row} | {figure} | {limit} | " + " | ".join(columns) + " |")
    heading = "| bench | row | figure | limit | " + " | ".join(crossing.name for crossing in CROSSINGS) + " |"
    lines = [BEGIN, "", heading, "|---" * (4 + len(CROSSINGS)) + "|"] + table
    lines += [""] + [f"Note that {scope.split('; ', 1)[1]}." for scope in scopes]
    lines += ["", "Misses and failures:", ""]
    lines += [f"- {miss}" for miss in misses] or ["- none"]
    lines += ["", f"The runs took {total / 60:.1f} CPU-minutes in all. OUT is the folder given to `--out`.", "",
              "| bench | crossing | header | command | CPU-minutes | problems and notes |", "|---|---|---|---|---|---|"]
    lines += runs
    lines += ["", END]
    return "\n".join(lines), misses


def write_document(text, path):
    with open(path) as handle:
        document = handle.read()
    if document.count(BEGIN) != 1 or document.count(END) != 1:
        raise CrossedError(f"{path} needs one pair of crossed results markers")
    start, stop = document.index(BEGIN), document.index(END) + len(END)
    with open(path, "w") as handle:
        handle.write(document[:start] + text + document[stop:])


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossed corners.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossed"))
    parser.add_argument("--config", default=CONFIG, help="configuration, from the project's root")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--crossings", default=",".join(crossing.name for crossing in CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--report-only", action="store_true", help="write the document from the runs in --out")
    parser.add_argument("--document", default=os.path.join(ROOT, DOCUMENT))
    args = parser.parse_args()

    out = os.path.abspath(args.out)
    config = load_configuration(ROOT, args.config)
    benches = [name for name in args.benches.split(",") if name]
    crossings = [crossing for crossing in CROSSINGS if crossing.name in args.crossings.split(",")]
    unknown = [name for name in benches if name not in BENCHES]
    unknown += [name for name in args.crossings.split(",") if name not in {c.name for c in CROSSINGS}]
    if unknown:
        sys.exit(f"crossed: unknown bench or crossing: {', '.join(unknown)}")

    # Run the benches, each crossing once
    if not args.report_only:
        jobs = [(bench, crossing) for bench in benches for crossing in crossings]
        progress(f"{len(jobs)} runs, {args.jobs} at once, in {out}")
        lock = threading.Lock()
        count = [0]

        def one(job):
            result = run_crossing(config, job[0], job[1], out)
            with lock:
                count[0] += 1
                progress(f"{count[0]} of {len(jobs)} runs done")
            return result

        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(one, jobs))

    # Judge every run found and write the table
    progress(f"writing {os.path.relpath(args.document, ROOT)}")
    text, misses = report(config, load_results(out))
    write_document(text, args.document)
    progress(f"{len(misses)} misses or failures")
    for miss in misses:
        progress(f"  {miss}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as error:
        sys.exit(f"crossed: {error}")
