#!/usr/bin/env python3
"""Lane step comparison."""
import argparse
import concurrent.futures
import glob
import json
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import lane  # noqa: E402

CONFIG = "signoff/kauri.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SHARE_LIMIT_PCT = 2.0
DOCUMENT = "doc/lane_step.md"
RESULT_FILE = "result.json"
FIGURE = re.compile(r"^\s*(?:lane\.)?([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")


class StepError(Exception):
    """A comparison that cannot be made."""


def figures_of(text):
    """The "name = number" figures of a lane run's output, each printed once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures and figures[name] != value:
                raise StepError(f"figure {name} printed twice with different values")
            figures[name] = value
    if not figures:
        raise StepError("the run printed no figures")
    return figures


def row_scales(paths):
    """For each lane figure, its rows' names and the magnitude of their limits."""
    scales = {}
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            configuration = tomllib.load(handle)
        for row in configuration.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench != "lane" or row.get("stretch"):
                continue
            limits = [abs(row[key]) for key in ("min", "max") if key in row]
            if not limits:
                continue
            scales.setdefault(figure, []).append((row["name"], max(limits)))
    return scales


def complete_reference(chosen, reference):
    """The reference run's figures with those it cannot make itself taken from the chosen run.

    The reference run takes the chosen run's codes, so it neither trains nor fits the model. Its training time is
    the chosen run's, and its model agreement sets the chosen run's model eye, made at the same codes, against its
    own transistor eye.
    """
    completed = dict(reference)
    if "train_time_us" in chosen and "train_time_us" not in reference:
        completed["train_time_us"] = chosen["train_time_us"]
    if "model_eye_height_mv" in chosen and "model_eye_height_mv" not in reference:
        if "eye_height_mv" not in reference or reference["eye_height_mv"] <= 0:
            raise StepError("the reference run gave no open eye to set against the model's")
        model = chosen["model_eye_height_mv"]
        completed["model_eye_height_mv"] = model
        completed["model_eye_error_pct"] = 100.0 * abs(model - reference["eye_height_mv"]) / reference["eye_height_mv"]
    return completed


def compare(chosen, reference, scales, share_limit=SHARE_LIMIT_PCT):
    """Rows of the comparison: figure, both values, difference, row and share; and whether all are within."""
    rows = []
    within = True
    missing = sorted(set(chosen) ^ set(reference))
    if missing:
        raise StepError(f"figures printed by one run only: {', '.join(missing)}")
    for name in sorted(chosen):
        difference = chosen[name] - reference[name]
        for row, scale in scales.get(name, [(None, None)]):
            if row is None:
                share, verdict = None, "no row"
            elif scale == 0:
                share = None
                verdict = "equal" if difference == 0 else "differs"
                within &= difference == 0
            else:
                share = 100.0 * abs(difference) / scale
                verdict = "within" if share <= share_limit else "beyond"
                within &= share <= share_limit
            rows.append((name, chosen[name], reference[name], difference, row, scale, share, verdict))
    return rows, within


def bench_output(folder):
    """What the lane bench printed in a signoff run folder."""
    found = glob.glob(os.path.join(folder, "**", "command.log"), recursive=True)
    if len(found) != 1:
        raise StepError(f"expected one command.log under {folder}, found {len(found)}")
    with open(found[0]) as handle:
        return handle.read()


def run_signoff(corner, folder, environment):
    """One signoff run of the lane; returns the bench's output and the run's CPU minutes, children included."""
    log = folder + ".log"
    os.makedirs(os.path.dirname(log), exist_ok=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(["signoff", "sim", CONFIG, "lane", "--corner", corner, "--out", folder],
                                   cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)
    minutes = (usage.ru_utime + usage.ru_stime) / 60.0
    with open(log) as handle:
        text = handle.read()
    # signoff sim also exits non-zero when a row fails or lacks its figure; only the bench's own failure stops here
    if "the command of bench lane exited" in text or not os.path.isdir(folder):
        raise StepError(f"the lane bench failed at {corner}; see {log}")
    return bench_output(folder), minutes


def codes_file(folder):
    """The codes file that a lane run wrote."""
    found = glob.glob(os.path.join(folder, "**", lane.CODES_FILE), recursive=True)
    if len(found) != 1:
        raise StepError(f"expected one {lane.CODES_FILE} under {folder}, found {len(found)}")
    return found[0]


def corner_pair(corner, output, step, reference_step):
    """The lane at the candidate step, then at the reference step on the same codes; the result is also saved."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("LANE_")}
    environment["LANE_STEP"] = repr(step)
    chosen_folder = os.path.join(output, corner, "chosen")
    print(f"lane-step: {corner}: lane at {step * 1e12:.3g} ps", file=sys.stderr, flush=True)
    chosen_text, chosen_minutes = run_signoff(corner, chosen_folder, environment)
    environment.update({"LANE_STEP": repr(reference_step), "LANE_CODES": codes_file(chosen_folder)})
    reference_folder = os.path.join(output, corner, "reference")
    print(f"lane-step: {corner}: lane at {reference_step * 1e12:.3g} ps on the same codes", file=sys.stderr,
          flush=True)
    reference_text, reference_minutes = run_signoff(corner, reference_folder, environment)
    with open(codes_file(chosen_folder)) as handle:
        codes = handle.read()
    result = {
        "step": step,
        "reference_step": reference_step,
        "chosen": figures_of(chosen_text),
        "reference": complete_reference(figures_of(chosen_text), figures_of(reference_text)),
        "chosen_minutes": chosen_minutes,
        "reference_minutes": reference_minutes,
        "codes": " ".join(codes.split()),
    }
    with open(os.path.join(output, corner, RESULT_FILE), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


def saved_result(output, corner):
    """A corner's result as its comparison saved it."""
    path = os.path.join(output, corner, RESULT_FILE)
    try:
        with open(path) as handle:
            result = json.load(handle)
    except (OSError, ValueError) as error:
        raise StepError(f"cannot read {path}: {error}") from error
    missing = {"step", "reference_step", "chosen", "reference", "chosen_minutes", "reference_minutes",
               "codes"} - set(result)
    if missing:
        raise StepError(f"{path} lacks {', '.join(sorted(missing))}")
    return result


def number(value):
    """A figure as the table shows it."""
    return "-" if value is None else f"{value:.4g}"


def document(results, scales, step, reference_step, output):
    """The comparison as a brief guide with one table a corner."""
    beyond = [corner for corner, result in results.items()
              if not compare(result["chosen"], result["reference"], scales)[1]]
    verdict = (f"A share passes the bound at {' and '.join(beyond)}, so the lane keeps the reference step."
               if beyond else f"Every share is within the bound at every corner run, so the lane may take "
               f"{step * 1e12:.3g} ps.")
    introduction = (
        f"You run the transistor lane with a largest time step of {lane.TIME_STEP * 1e12:.3g} ps. A longer step "
        f"saves CPU time only if no lane figure moves by more than {SHARE_LIMIT_PCT:g} % of its row's limit against "
        f"{reference_step * 1e12:.3g} ps. This page shows, for each corner run, every figure that the lane prints "
        f"at the candidate step of {step * 1e12:.3g} ps and at {reference_step * 1e12:.3g} ps on the same codes, "
        "and the difference as a share of the limit of the figure's row. For a row with two limits, the share is of "
        "the larger magnitude; a row whose limit is zero needs equal figures. All figures come from the transistor "
        "schematic. " + verdict + " The runs shared the machine with other simulations, so read their CPU times "
        "only as a comparison between the two steps.")
    lines = [
        "# Lane time step",
        "",
        textwrap.fill(introduction, width=118),
        "",
        f"Generated by `benches/lane_step.py` (`make lane-step`) from the runs in `{os.path.relpath(output, ROOT)}`.",
        "",
    ]
    skipped = [corner for corner in CORNERS if corner not in results]
    for corner, result in results.items():
        rows, within = compare(result["chosen"], result["reference"], scales)
        summary = (f"Codes: `{result['codes']}`. CPU time: {result['chosen_minutes']:.1f} minutes at "
                   f"{step * 1e12:.3g} ps, {result['reference_minutes']:.1f} minutes at {reference_step * 1e12:.3g} "
                   "ps. " + ("Every share is within the bound." if within else "A share is beyond the bound."))
        lines += [
            f"## {corner}",
            "",
            textwrap.fill(summary, width=118, break_on_hyphens=False, break_long_words=False),
            "",
            f"| figure | {step * 1e12:.3g} ps | {reference_step * 1e12:.3g} ps | difference | row | limit scale "
            "| share of limit | verdict |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for name, chosen, reference, difference, row, scale, share, verdict in rows:
            lines.append(f"| {name} | {number(chosen)} | {number(reference)} | {number(difference)} | "
                         f"{row or '-'} | {number(scale)} | {'-' if share is None else f'{share:.2f} %'} | "
                         f"{verdict} |")
        lines.append("")
    if skipped:
        lines += [f"Not run this time: {', '.join(skipped)}.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Compare the lane at a candidate step with a 1 ps step.")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "lane_step"))
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, two simulations each in turn")
    parser.add_argument("--document", default=os.path.join(ROOT, DOCUMENT))
    parser.add_argument("--step", type=float, default=lane.CANDIDATE_STEP, help="candidate step in seconds")
    parser.add_argument("--report-only", action="store_true", help="rewrite the page from the saved results")
    arguments = parser.parse_args()
    if arguments.step <= lane.REFERENCE_STEP:
        sys.exit(f"lane-step: the candidate step must be longer than the reference, {lane.REFERENCE_STEP:g} s")

    scales = row_scales(["signoff/kauri.limits.toml", CONFIG])
    os.makedirs(arguments.output, exist_ok=True)
    started = time.time()
    results = {}
    failures = []
    if arguments.report_only:
        for corner in arguments.corners:
            try:
                results[corner] = saved_result(arguments.output, corner)
            except StepError as error:
                failures.append(f"{corner}: {error}")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {corner: pool.submit(corner_pair, corner, arguments.output, arguments.step,
                                           lane.REFERENCE_STEP) for corner in arguments.corners}
            for corner in arguments.corners:
                try:
                    results[corner] = futures[corner].result()
                except (StepError, lane.LaneError) as error:
                    failures.append(f"{corner}: {error}")
    for failure in failures:
        print(f"lane-step: {failure}", file=sys.stderr)
    if not results:
        sys.exit("lane-step: no corner gave a comparison")

    steps = {(result["step"], result["reference_step"]) for result in results.values()}
    if len(steps) != 1:
        sys.exit(f"lane-step: the corners were run at different steps: {sorted(steps)}")
    step, reference_step = steps.pop()
    text = document(results, scales, step, reference_step, arguments.output)
    with open(arguments.document, "w") as handle:
        handle.write(text)
    print(f"lane-step: wrote {arguments.document} after {(time.time() - started) / 60:.1f} minutes",
          file=sys.stderr)
    beyond = [corner for corner, result in results.items()
              if not compare(result["chosen"], result["reference"], scales)[1]]
    if failures:
        sys.exit(f"lane-step: failed at {', '.join(f.split(':')[0] for f in failures)}")
    # a candidate beyond the bound is a result, unless the lane runs at that step
    if beyond and lane.TIME_STEP != reference_step:
        sys.exit(f"lane-step: the lane's step of {lane.TIME_STEP:g} s moves figures beyond the bound at "
                 f"{', '.join(beyond)}")
    if beyond:
        print(f"lane-step: {step * 1e12:.3g} ps moves figures beyond the bound at {', '.join(beyond)}; the lane "
              f"keeps {reference_step * 1e12:.3g} ps", file=sys.stderr)


if __name__ == "__main__":
    main()
