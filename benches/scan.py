#!/usr/bin/env python3
"""Kauri margin scan on the lane model."""
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
for path in (ROOT, BENCHES):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import training  # noqa: E402
from training import TrainingError, signed  # noqa: E402

DELAY_CODES = 64
TRIM_LOW, TRIM_HIGH = -128, 127
# A scan window counts 128 words, 2048 bits of each slicer, and an edge search ends within 2 trim codes
WINDOW_WORDS = 128
WINDOW_BITS = 2048
RESOLUTION = 2
SCAN_STATUS_NAMES = {0: "idle", 1: "busy", 2: "done", 3: "timed out"}
SCAN_DONE = 2
SLICERS = ("even", "odd")
SLICER_LABELS = {"even": "E", "odd": "O"}
# BER contours of the statistical eye, log10
CONTOUR_LEVELS = (-12, -6, -3)
# Windows of the model's own words at the scan's edges, after its start-up tail
EDGE_WINDOWS = 8
SETTLE_WINDOWS = 16
JITTER = 1e-12
CURSORS = 256
# Grid of the ISI distribution, as a share of the noise sigma, as the BER estimate takes it
SPACING_SHARE = 0.01
# Chances below this are dropped from the ISI distribution
NEGLIGIBLE = 1e-18

RESULTS_BEGIN = "<!-- scan results: written by benches/scan.py -->"
RESULTS_END = "<!-- end of scan results -->"


class ScanError(Exception):
    """A scan that gave no readable result, or a result that the scan cannot have given."""


# Scan results from the registers

def scan_entries(edge_words, error_words):
    """Upper and lower trim edges and window errors of slicers E and O at each delay code, from the 64 words of
    SCAN_EDGES and SCAN_ERRORS; arrays indexed [delay code, slicer]."""
    if len(edge_words) != DELAY_CODES or len(error_words) != DELAY_CODES:
        raise ScanError(f"the scan gave {len(edge_words)} edge and {len(error_words)} error entries, not "
                        f"{DELAY_CODES}")
    upper = np.zeros((DELAY_CODES, 2), dtype=int)
    lower = np.zeros((DELAY_CODES, 2), dtype=int)
    errors = np.zeros((DELAY_CODES, 2), dtype=int)
    for delay, (edges, counts) in enumerate(zip(edge_words, error_words)):
        if isinstance(edges, bool) or isinstance(counts, bool):
            raise ScanError(f"the entry at delay code {delay} is not a register word")
        try:
            edges, counts = int(edges), int(counts)
        except (TypeError, ValueError) as error:
            raise ScanError(f"the entry at delay code {delay} is not a register word: {error}") from error
        if not (0 <= edges < 1 << 32 and 0 <= counts < 1 << 32):
            raise ScanError(f"the entry at delay code {delay} does not fit 32 bits")
        # reserved bits read as zero
        if counts & 0xF000F000:
            raise ScanError(f"SCAN_ERRORS {counts:#x} at delay code {delay} sets reserved bits")
        for slicer in (0, 1):
            upper[delay, slicer] = signed(edges >> (16 * slicer), 8)
            lower[delay, slicer] = signed(edges >> (16 * slicer + 8), 8)
            errors[delay, slicer] = (counts >> (16 * slicer)) & 0xFFF
    return upper, lower, errors


def check_entries(upper, lower, errors, trims):
    """Raise on an entry that the scan cannot have written: more errors than a window's bits, edges that do not hold
    the trained trim between them, or a slicer with errors at the trained trim whose edges moved from it."""
    for delay in range(DELAY_CODES):
        for slicer, name in enumerate(SLICERS):
            trim = trims[slicer]
            top, bottom, count = upper[delay, slicer], lower[delay, slicer], errors[delay, slicer]
            where = f"slicer {SLICER_LABELS[name]} at delay code {delay}"
            if count > WINDOW_BITS:
                raise ScanError(f"{where} counts {count} errors in a window of {WINDOW_BITS} bits")
            if count and not top == bottom == trim:
                raise ScanError(f"{where} counts {count} errors at the trained trim {trim} but reads edges "
                                f"{bottom} to {top}")
            if not bottom <= trim <= top:
                raise ScanError(f"{where} reads edges {bottom} to {top}, which do not hold the trained trim {trim}")


def read_scan(path, trained_codes):
    """A scan's entries from the raw record that the cocotb run wrote; raise unless the scan ended done and left
    the lane on the trained codes."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except FileNotFoundError as error:
        raise ScanError(f"no scan result at {path}") from error
    except json.JSONDecodeError as error:
        raise ScanError(f"the scan result {path} is not JSON: {error}") from error
    if not isinstance(raw, dict):
        raise ScanError(f"the scan result {path} is not a record")
    try:
        refused = int(raw["scan_refused"])
        status_word = int(raw["scan_status_word"])
        indices = [int(index) for index in raw["scan_indices"]]
        wrap_index, wrap_edges = int(raw["wrap_index"]), int(raw["wrap_edges"])
        after = raw["after_scan"]["registers"]
        after_codes = training.codes_from_registers(after["codes_a"], after["codes_b"])
        edge_words, error_words = list(raw["scan_edges"]), list(raw["scan_errors"])
        started, ended = float(raw["started_ns"]), float(raw["ended_ns"])
        words = int(raw["words"])
    except (KeyError, TypeError, ValueError) as error:
        raise ScanError(f"the scan result {path} lacks a field or holds a garbled one: {error}") from error

    if refused:
        raise ScanError("the SCAN command was refused")
    status = (status_word >> 9) & 3
    if status != SCAN_DONE:
        raise ScanError(f"the scan ended in scan status {status} ({SCAN_STATUS_NAMES[status]}), not done")
    if (status_word >> 8) & 1:
        raise ScanError("training ran again while the scan was read")
    # the store reads in delay code order and wraps to code 0
    if indices != list(range(DELAY_CODES)):
        raise ScanError(f"SCAN_INDEX read {indices} over the 64 entries, not the delay codes in order")
    if wrap_index != 0 or not edge_words or wrap_edges != edge_words[0]:
        raise ScanError(f"the 65th read of the scan's store showed delay code {wrap_index} with edges "
                        f"{wrap_edges:#x}, not code 0's entry")
    if after_codes != trained_codes:
        raise ScanError(f"the scan left the lane at {after_codes}, not at the trained codes {trained_codes}")
    upper, lower, errors = scan_entries(edge_words, error_words)
    trims = (trained_codes["trim_even"], trained_codes["trim_odd"])
    check_entries(upper, lower, errors, trims)
    return {"upper": upper, "lower": lower, "errors": errors, "trims": trims, "delay": trained_codes["delay"],
            "scan_us": (ended - started) / 1000.0, "words": words}


# Measurements of the contour

def threshold_offsets_mv(codes, trim, trim_lsb_mv):
    """Slicer thresholds at trim codes less the threshold at the trained trim, in mV; a higher trim lowers it."""
    return -(np.asarray(codes, dtype=float) - trim) * trim_lsb_mv


def contour_mv(scan, trim_lsb_mv):
    """Top and bottom of each slicer's error-free thresholds at each delay code, in mV from the trained threshold,
    [delay code, slicer]; NaN where the trained trims have errors."""
    top = np.empty((DELAY_CODES, 2))
    bottom = np.empty((DELAY_CODES, 2))
    for slicer in (0, 1):
        trim = scan["trims"][slicer]
        top[:, slicer] = threshold_offsets_mv(scan["lower"][:, slicer], trim, trim_lsb_mv)
        bottom[:, slicer] = threshold_offsets_mv(scan["upper"][:, slicer], trim, trim_lsb_mv)
    closed = scan["errors"] > 0
    top[closed] = np.nan
    bottom[closed] = np.nan
    return top, bottom


def sampling_times_ps(parameters, trained_delay):
    """Each slicer's clock edge at each delay code less its edge at the trained code, in ps, from the fitted clock
    path, [delay code, slicer]; raise unless the edges move later with the code."""
    from model.lane import clock_phases
    edges = np.array([clock_phases(parameters, delay) for delay in range(DELAY_CODES)])
    if not np.all(np.diff(edges, axis=0) > 0):
        raise ScanError("the fitted clock path does not move later at every delay code")
    return (edges - edges[trained_delay]) * 1e12


def bathtub(errors, bits=WINDOW_BITS):
    """Error ratio of each slicer at the trained trims at each delay code, one window a code."""
    errors = np.asarray(errors, dtype=float)
    if np.any(errors < 0) or np.any(errors > bits):
        raise ScanError(f"error counts outside 0 to {bits}")
    return errors / bits


def open_run(closed, index):
    """First and last index of the run of open entries that holds index, or None if index is closed."""
    closed = np.asarray(closed, dtype=bool)
    if closed[index]:
        return None
    first = index
    while first > 0 and not closed[first - 1]:
        first -= 1
    last = index
    while last < len(closed) - 1 and not closed[last + 1]:
        last += 1
    return first, last


def eye_width_ps(times, closed, index):
    """Width of the open run of delay codes around index, each end halfway to the first closed code, in ps; and
    whether an end lies at code 0 or the last code, where the width is a lower bound."""
    times = np.asarray(times, dtype=float)
    if len(times) != len(closed) or not np.all(np.diff(times) > 0):
        raise ScanError("sampling times must rise with the delay code, one for each code")
    found = open_run(closed, index)
    if found is None:
        return 0.0, False
    first, last = found
    start = times[first] if first == 0 else (times[first - 1] + times[first]) / 2
    stop = times[last] if last == len(times) - 1 else (times[last] + times[last + 1]) / 2
    return float(stop - start), first == 0 or last == len(times) - 1


def eye_height_mv(scan, trim_lsb_mv):
    """Span of each slicer's error-free trims at the trained delay code, in mV at the slicer input; zero where the
    trained trim has errors. Also whether an edge lies at the end of the trim's range, where the span is a lower
    bound."""
    delay = scan["delay"]
    heights, bounded = [], []
    for slicer in (0, 1):
        top, bottom = scan["upper"][delay, slicer], scan["lower"][delay, slicer]
        heights.append(0.0 if scan["errors"][delay, slicer] else float((top - bottom) * trim_lsb_mv))
        bounded.append(bool(top + RESOLUTION >= TRIM_HIGH + 1 or bottom - RESOLUTION <= TRIM_LOW - 1))
    return heights, bounded


def at_trims(estimate, trims, chosen):
    """The estimate of each slicer at its own trim, [delay code, slicer]."""
    trims = list(trims)
    return np.stack([estimate[:, slicer, trims.index(trim)] for slicer, trim in enumerate(chosen)], axis=1)


def longest_run(closed):
    """First and last index of the longest run of open entries, the first of equals; None if every one is
    closed."""
    closed = np.asarray(closed, dtype=bool)
    runs = [open_run(closed, index) for index in range(len(closed)) if not closed[index]]
    if not runs:
        return None
    return max(runs, key=lambda run: (run[1] - run[0], -run[0]))


def span_mv(log_ber, trims, level, trim_lsb_mv):
    """Span of the longest run of trims at which the estimate lies at or below a BER level, in mV."""
    found = longest_run(np.asarray(log_ber) > level)
    if found is None:
        return 0.0
    return float((trims[found[1]] - trims[found[0]]) * trim_lsb_mv)


def widest_ps(times, log_ber, level):
    """Width of the longest run of delay codes at which the estimate lies at or below a BER level, each end
    halfway to the next code, in ps; and whether an end lies at the end of the delay range."""
    found = longest_run(np.asarray(log_ber) > level)
    if found is None:
        return 0.0, False
    return eye_width_ps(times, np.asarray(log_ber) > level, found[0])


# The model's statistical eye at the scan's codes

def noise_assumed(parameters):
    """The noise that the bit-by-bit model puts on the lane, which the estimate assumes too."""
    return {"input_ua_rms": parameters.tia_noise_rms * 1e6, "bandwidth_ghz": 12.0, "jitter_ps_rms": JITTER * 1e12,
            "slicer_mv_rms": parameters.slicer_noise * 1e3}


def statistical_eye(parameters, codes, conditions, trims=range(TRIM_LOW, TRIM_HIGH + 1), delays=range(DELAY_CODES),
                    jitter=JITTER, cursors=CURSORS):
    """log10 of the estimated BER of each slicer at each delay code and trim code, [delay, slicer, trim].

    This is the statistical eye of the model's BER estimate, taken at every code: the decision at the LA's input
    an LA group delay before the slicer samples, against the slicer's threshold referred there, with the ISI of
    random data, the TIA's measured noise (white to 12 GHz, as the bit-by-bit model draws it) through the chain
    and the slicer's own, and Gaussian clock jitter averaged over the sampling instant."""
    from scipy.special import ndtr

    from model.eye import EyeError, chain_noise, isi_distribution, la_gain, la_group_delay, la_input_pulse, \
        la_input_threshold
    from model.lane import clock_phases
    from model.run import flat_density
    from model.stimulus import DATA_START, UI

    if conditions["offsets"] or conditions["data_phase_ui"]:
        raise ScanError("the statistical eye is drawn for a lane with no offsets set and the lane's own data phase")
    time, pulse, baseline = la_input_pulse(parameters, codes, conditions["swing_uapp"], conditions["mean_ua"],
                                           cursors)
    sigma = math.hypot(chain_noise(parameters, codes["ctle"], flat_density(parameters.tia_noise_rms),
                                   at_la_input=True),
                       parameters.slicer_noise / la_gain(parameters))
    level = float(baseline[-1])
    lead = la_group_delay(parameters)
    nodes, weights = np.polynomial.hermite_e.hermegauss(9)
    weights = weights / np.sqrt(2 * np.pi)
    trims = list(trims)

    # slicer thresholds referred to the LA's input; one the LA never reaches leaves a decision that never changes
    thresholds = np.empty((2, len(trims)))
    for slicer, name in enumerate(SLICERS):
        for column, trim in enumerate(trims):
            at_slicer = training.slicer_threshold_mv(parameters, {**codes, f"trim_{name}": trim}, conditions, name)
            try:
                thresholds[slicer, column] = la_input_threshold(parameters, at_slicer / 1e3)
            except EyeError:
                thresholds[slicer, column] = np.inf if at_slicer > 0 else -np.inf

    result = np.empty((len(delays), 2, len(trims)))
    for row, delay in enumerate(delays):
        for slicer, edge in enumerate(clock_phases(parameters, delay)):
            # the bit that an instant decides is the one whose pulse is largest there
            instant = (edge + parameters.aperture - lead - DATA_START) % UI
            candidates = instant + UI * np.arange(0, 24)
            phase = float(candidates[np.argmax(np.interp(candidates, time, pulse))])
            rate = np.zeros(len(trims))
            for node, weight in zip(nodes, weights):
                samples = np.interp(phase + jitter * node + UI * np.arange(-8, cursors), time, pulse, left=0.0)
                grid, chance = isi_distribution(np.delete(samples, 8), sigma * SPACING_SHARE)
                keep = chance > NEGLIGIBLE
                grid, chance = grid[keep] + level, chance[keep]
                limit = thresholds[slicer][:, None]
                ones = ndtr((limit - grid[None, :] - samples[8]) / sigma) @ chance
                zeros = ndtr((grid[None, :] - limit) / sigma) @ chance
                rate += weight * 0.5 * (ones + zeros)
            result[row, slicer] = np.log10(np.maximum(rate, 1e-300))
    return result


# Plots

def plot_contour(output, times, top, bottom, estimate, offsets, corner, noise, run):
    """Each slicer's error-free thresholds from the scan, beside the estimate's BER contours; offsets holds each
    slicer's thresholds at the estimate's trims, in mV from its trained one."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    colours = dict(zip(sorted(CONTOUR_LEVELS), ["tab:red", "tab:orange", "tab:green"]))
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 4.0), sharey=True)
    for slicer, axis in enumerate(axes):
        x = times[:, slicer]
        order = np.argsort(offsets[slicer])
        axis.fill_between(x, bottom[:, slicer], top[:, slicer], step="mid", color="tab:blue", alpha=0.25,
                          linewidth=0)
        axis.plot(x, top[:, slicer], ".", color="tab:blue", markersize=2)
        axis.plot(x, bottom[:, slicer], ".", color="tab:blue", markersize=2)
        reached = [level for level in sorted(CONTOUR_LEVELS) if estimate[:, slicer].min() < level]
        if reached:
            axis.contour(x, np.asarray(offsets[slicer])[order], estimate[:, slicer, order].T, levels=reached,
                         colors=[colours[level] for level in reached], linewidths=0.8)
        axis.axhline(0, color="grey", linewidth=0.4)
        axis.axvline(0, color="grey", linewidth=0.4)
        axis.set_title(f"slicer {SLICER_LABELS[SLICERS[slicer]]}", fontsize=9)
        axis.set_xlabel("sampling instant from the trained one (ps)")
    axes[0].set_ylabel("threshold from the trained one (mV)")
    reached = [level for level in CONTOUR_LEVELS if estimate.min() < level]
    handles = [Line2D([], [], color="tab:blue", alpha=0.4, linewidth=6, label=f"scan, error-free in {WINDOW_BITS} "
                      "bits")]
    handles += [Line2D([], [], color=colours[level], linewidth=0.8,
                       label=f"estimate, 1e{level}" + ("" if level in reached else ", not reached"))
                for level in sorted(CONTOUR_LEVELS, reverse=True)]
    figure.legend(handles=handles, fontsize=6, loc="lower center", ncol=4, bbox_to_anchor=(0.5, 0.08))
    figure.suptitle(f"Margin scan at {corner}: the logic on the lane model, and the model's BER estimate", fontsize=9)
    figure.text(0.01, 0.045, "estimate assumes " + noise_text(noise), fontsize=6)
    finish(figure, output, run, bottom=0.15)


def plot_bathtub(output, times, ratios, estimate_row, corner, noise, run):
    """Each slicer's error ratio at the trained trims over the delay code, beside the estimate there."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    floor = 1.0 / WINDOW_BITS
    for slicer, colour in ((0, "tab:blue"), (1, "tab:purple")):
        label = SLICER_LABELS[SLICERS[slicer]]
        x = times[:, slicer]
        counted = ratios[:, slicer] > 0
        axis.semilogy(x[counted], ratios[counted, slicer], "o", color=colour, markersize=3,
                      label=f"scan, slicer {label}")
        axis.semilogy(x[~counted], np.full((~counted).sum(), floor), "v", color=colour, markersize=3,
                      markerfacecolor="none", label=f"scan, slicer {label}: no error in {WINDOW_BITS} bits")
        axis.semilogy(x, 10.0 ** np.maximum(estimate_row[:, slicer], -16), "-", color=colour, linewidth=0.8,
                      label=f"estimate, slicer {label}")
    axis.set_ylim(1e-16, 1)
    axis.set_xlabel("sampling instant from the trained one (ps)")
    axis.set_ylabel("error ratio at the trained trim")
    axis.set_title(f"Bathtub at zero offset, {corner}", fontsize=9)
    axis.legend(fontsize=5, loc="lower left", ncol=2)
    axis.grid(True, which="major", linewidth=0.3)
    figure.text(0.01, 0.045, "estimate assumes " + noise_text(noise), fontsize=6)
    finish(figure, output, run)


def noise_text(noise):
    return (f"the TIA's measured noise of {noise['input_ua_rms']:.2f} uArms white to {noise['bandwidth_ghz']:g} GHz, "
            f"{noise['slicer_mv_rms']:.2f} mV rms at the slicer and {noise['jitter_ps_rms']:g} ps rms of clock jitter")


def finish(figure, output, run, bottom=0.07):
    figure.text(0.01, 0.01, f"generated by benches/scan.py from {run}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, bottom, 1, 0.95))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, dpi=90)
    size = os.path.getsize(output)
    print(f"scan: wrote {output}, {size / 1024:.0f} kB")
    if size > 100 * 1024:
        raise ScanError(f"{output} takes {size} bytes, more than 100 kB")


# The run

def follow(log, stop):
    """Print the progress lines of a cocotb log as they are written."""
    position = 0
    while True:
        # read once more after the run has ended, for its last lines
        ended = stop.wait(2)
        if os.path.isfile(log):
            with open(log, errors="replace") as handle:
                handle.seek(position)
                text = handle.read()
                position = handle.tell()
            for found in re.findall(r"\bscan: .*", text):
                print(found, flush=True)
        if ended:
            return


def scan_logic(parameter_path, condition_path, folder):
    """Train the logic on the model and run its scan in Icarus; return the training result and the scan's raw
    record path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "training_result.json"
    scan_path = folder / "scan_result.json"
    for path in (result_path, scan_path):
        if path.exists():
            path.unlink()
    runner = training.build_logic(folder / "logic_build")
    print("scan: training and scanning in Icarus, which takes several minutes", flush=True)
    log = folder / "scan.log"
    stop = threading.Event()
    follower = threading.Thread(target=follow, args=(str(log), stop), daemon=True)
    follower.start()
    try:
        _, tests, failed = training.run_cocotb(runner, folder / "logic_build", "scan_run", log, {
            "KAURI_PARAMETERS": str(parameter_path), "KAURI_CONDITIONS": str(condition_path),
            "KAURI_RESULT": str(result_path), "KAURI_SCAN_RESULT": str(scan_path)})
    finally:
        stop.set()
        follower.join()
    if tests != 1 or failed:
        raise ScanError(f"the scan run gave {tests} tests and {failed} failures; see {log}")
    return training.read_result(result_path), scan_path


def bench_training(model_folder):
    """The model bench's training: its parameters, conditions and result; raise unless it ended done."""
    folder = Path(model_folder) / "training"
    parameter_path, condition_path = folder / "parameters.json", folder / "conditions.json"
    for path in (parameter_path, condition_path):
        if not path.is_file():
            raise ScanError(f"missing {path}: run the model bench first")
    result = training.read_result(folder / "training_result.json")
    if result["status"] != training.DONE:
        raise ScanError(f"the model bench's training ended in status {result['status']} ({result['status_name']}) "
                        f"in step {result['step_name']}, so there is nothing to scan")
    return parameter_path, condition_path, result


def bench_cpu_seconds(model_folder):
    """The CPU time that the model bench printed."""
    log = Path(model_folder) / "command.log"
    if not log.is_file():
        raise ScanError(f"missing {log}")
    found = re.findall(r"^cpu_s = ([0-9.eE+-]+)\s*$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ScanError(f"{log} gives its CPU time {len(found)} times")
    return float(found[0])


def commit():
    """The commit of the tree, and whether it has uncommitted changes."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ScanError(f"cannot read the commit: {error}") from error
    return head, bool(changes)


def model_edge_rates(parameters, codes, conditions, scan, windows=EDGE_WINDOWS):
    """Error ratio of the bit-by-bit model's own words with each slicer's trim at its upper edge and at its lower
    edge from the scan, at the trained delay code, [edge, slicer]."""
    delay = scan["delay"]
    rates = np.zeros((2, 2))
    for row, edges in enumerate((scan["upper"][delay], scan["lower"][delay])):
        model = training.model_for(parameters, {**codes, "trim_even": int(edges[0]), "trim_odd": int(edges[1])},
                                   conditions, seed=conditions["seed"] + 300)
        for _ in range(SETTLE_WINDOWS):
            training.model_window_errors(model)
        counts = np.zeros(2)
        for _ in range(windows):
            counts += training.model_window_errors(model)
        rates[row] = counts / (windows * WINDOW_BITS)
    return rates


def measure(parameters, scan, estimate, trims, edge_rates):
    """The scan's and the estimate's figures at the trained codes, for each slicer."""
    lsb = parameters.trim_lsb * 1e3
    delay = scan["delay"]
    times = sampling_times_ps(parameters, delay)
    heights, bounded = eye_height_mv(scan, lsb)
    at_trim = at_trims(estimate, trims, scan["trims"])
    figures = {}
    for slicer, name in enumerate(SLICERS):
        width, open_end = eye_width_ps(times[:, slicer], scan["errors"][:, slicer] > 0, delay)
        trim = scan["trims"][slicer]
        upper, lower = scan["upper"][delay, slicer], scan["lower"][delay, slicer]
        figure = {
            "width_ps": width, "width_at_range_end": open_end,
            "height_mv": heights[slicer], "height_at_trim_end": bounded[slicer],
            "centre_mv": float(threshold_offsets_mv((upper + lower) / 2, trim, lsb)),
            "errors_at_trained_codes": int(scan["errors"][delay, slicer]),
            "estimate_log10_ber": float(at_trim[delay, slicer]),
            "estimate_best_log10_ber": float(estimate[:, slicer].min()),
            "model_rate_upper_edge": float(edge_rates[0, slicer]),
            "model_rate_lower_edge": float(edge_rates[1, slicer]),
            "estimate_log10_upper_edge": float(estimate[delay, slicer, trims.index(upper)]),
            "estimate_log10_lower_edge": float(estimate[delay, slicer, trims.index(lower)]),
        }
        for level in CONTOUR_LEVELS:
            figure[f"estimate_width_ps_{-level}"] = widest_ps(times[:, slicer], at_trim[:, slicer], level)[0]
            figure[f"estimate_height_mv_{-level}"] = span_mv(estimate[delay, slicer], trims, level, lsb)
        figures[name] = figure
    return times, figures


def results_section(record):
    """The doc's section on one corner's run."""
    figures = record["figures"]
    changed = " with uncommitted changes" if record["uncommitted"] else ""
    codes = record["codes"]

    def pair(key, form, flag=None):
        cells = []
        for name in SLICERS:
            text = form.format(figures[name][key])
            if flag and figures[name][flag]:
                text = f"at least {text}"
            cells.append(text)
        return " | ".join(cells)

    def levels(key, form):
        return " | ".join(" / ".join(form.format(figures[name][f"{key}_{-level}"]) for level in CONTOUR_LEVELS)
                          for name in SLICERS)

    noise = record["noise"]
    corner = record["corner"]
    contour = " / ".join(f"1e{level}" for level in CONTOUR_LEVELS)
    lines = [
        f"### {corner}",
        "",
        f"`make scan SCAN_CORNER={corner}` ran on {record['date']} at commit {record['commit']}{changed}. The model "
        f"bench measured the blocks at {corner} and fitted the model, and the logic trained on it in "
        f"{record['train_time_us']:.1f} us to CTLE code {codes['ctle']}, delay code {codes['delay']} and trims "
        f"{codes['trim_even']} and {codes['trim_odd']}, at {record['conditions']['swing_uapp']:g} uApp on a "
        f"{record['conditions']['mean_ua']:g} uA mean. The scan then ended done after about "
        f"{record['scan_us']:.0f} us of clk500 time, in windows of {WINDOW_WORDS} words ({WINDOW_BITS} bits a "
        f"slicer), and the lane received {record['words']} d16 words in all, training included. The run took "
        f"{record['cpu_minutes']:.1f} CPU-minutes, {record['bench_cpu_minutes']:.1f} in the model bench and "
        f"{record['scan_cpu_minutes']:.1f} in the scan's own training, scan, estimate and check, which took "
        f"{record['scan_wall_minutes']:.1f} minutes of wall time.",
        "",
        "| figure | unit | slicer E | slicer O |",
        "|---|---|---|---|",
        f"| eye width at the trained trim, scan | ps | {pair('width_ps', '{:.1f}', 'width_at_range_end')} |",
        f"| eye height at the trained delay code, scan | mV | {pair('height_mv', '{:.1f}', 'height_at_trim_end')} |",
        f"| centre of that height less the trained threshold, scan | mV | {pair('centre_mv', '{:+.1f}')} |",
        f"| errors at the trained codes, scan | bits of {WINDOW_BITS} | {pair('errors_at_trained_codes', '{}')} |",
        f"| widest eye at the trained trim, estimate at {contour} | ps | {levels('estimate_width_ps', '{:.1f}')} |",
        f"| tallest eye at the trained delay code, estimate at {contour} | mV | "
        f"{levels('estimate_height_mv', '{:.1f}')} |",
        f"| BER estimate at the trained codes | log10 | {pair('estimate_log10_ber', '{:.1f}')} |",
        f"| lowest BER estimate at any delay code and trim | log10 | {pair('estimate_best_log10_ber', '{:.1f}')} |",
        f"| error ratio of the model's own words at the scan's upper trim edge | | "
        f"{pair('model_rate_upper_edge', '{:.1e}')} |",
        f"| BER estimate there | log10 | {pair('estimate_log10_upper_edge', '{:.1f}')} |",
        f"| error ratio of the model's own words at the scan's lower trim edge | | "
        f"{pair('model_rate_lower_edge', '{:.1e}')} |",
        f"| BER estimate there | log10 | {pair('estimate_log10_lower_edge', '{:.1f}')} |",
        "",
        f"The estimate assumes {noise_text(noise)}, as the bit-by-bit model that the logic scanned does. The error "
        f"ratios at the edges count the bit-by-bit model's own words at the trained delay code over "
        f"{EDGE_WINDOWS} windows ({EDGE_WINDOWS * WINDOW_BITS} bits a slicer) after {SETTLE_WINDOWS} of settling. "
        f"One step of the trim is {record['trim_lsb_mv']:.3f} mV and one step of the delay line "
        f"{record['delay_step_ps']:.3f} ps on average, both from the model's fit at {corner}.",
        "",
        f"![Margin scan at {corner}](plots/scan_contour_{corner}.png)",
        f"![Bathtub at zero offset at {corner}](plots/scan_bathtub_{corner}.png)",
    ]
    return "\n".join(lines)


def write_doc(doc, record):
    """Put the corner's section between the results markers of the doc, keeping the other corners' sections."""
    try:
        content = Path(doc).read_text()
    except OSError as error:
        raise ScanError(f"cannot read {doc}: {error}") from error
    if content.count(RESULTS_BEGIN) != 1 or content.count(RESULTS_END) != 1:
        raise ScanError(f"{doc} needs one pair of scan results markers")
    head, rest = content.split(RESULTS_BEGIN, 1)
    body, tail = rest.split(RESULTS_END, 1)
    sections = {}
    for part in re.split(r"^(?=### )", body.strip(), flags=re.MULTILINE):
        found = re.match(r"### (\S+)", part)
        if found:
            sections[found.group(1)] = part.strip()
    sections[record["corner"]] = results_section(record)
    order = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    names = sorted(sections, key=lambda name: (order.index(name) if name in order else len(order), name))
    Path(doc).write_text(head + RESULTS_BEGIN + "\n\n" + "\n\n".join(sections[name] for name in names) + "\n\n"
                         + RESULTS_END + tail)
    print(f"scan: wrote the {record['corner']} section of {doc}")


def main():
    parser = argparse.ArgumentParser(description="Train the logic on the lane model, run its margin scan and draw "
                                                 "the eye's contour and bathtub.")
    parser.add_argument("model_folder", help="the folder of a model bench run, holding training/ and command.log")
    parser.add_argument("--corner", required=True, help="the corner of that run")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"), help="folder for the PNG plots")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "scan.md"), help="the doc whose results to write")
    arguments = parser.parse_args()
    began, began_cpu = time.time(), training.cpu_seconds()

    from model.parameters import Parameters
    try:
        model_folder = Path(arguments.model_folder).resolve()
        print(f"scan: reading the model bench's run in {model_folder}", flush=True)
        parameter_path, condition_path, bench = bench_training(model_folder)
        parameters = Parameters.from_json(parameter_path)
        with open(condition_path) as handle:
            conditions = training.merged_conditions(json.load(handle))
        result, scan_path = scan_logic(parameter_path, condition_path, model_folder / "scan")
        if result["status"] != training.DONE:
            raise ScanError(f"training ended in status {result['status']} ({result['status_name']}) in step "
                            f"{result['step_name']}, before the scan")
        codes = result["codes"]
        print(f"scan: training ended done in {result['train_time_us']:.2f} us at {codes}", flush=True)
        if codes != bench["codes"]:
            print(f"scan: note: the model bench's training found {bench['codes']}", flush=True)
        scan = read_scan(scan_path, codes)
        print(f"scan: the scan ended done after about {scan['scan_us']:.0f} us", flush=True)

        print(f"scan: the model's statistical eye at {DELAY_CODES} delay codes and {TRIM_HIGH - TRIM_LOW + 1} trims",
              flush=True)
        trims = list(range(TRIM_LOW, TRIM_HIGH + 1))
        estimate = statistical_eye(parameters, codes, conditions, trims)
        print("scan: the model's own error ratio at the scan's edges", flush=True)
        edge_rates = model_edge_rates(parameters, codes, conditions, scan)
        times, figures = measure(parameters, scan, estimate, trims, edge_rates)
        lsb = parameters.trim_lsb * 1e3
        top, bottom = contour_mv(scan, lsb)
        noise = noise_assumed(parameters)
        head, uncommitted = commit()
        run = f"{model_folder.relative_to(ROOT) if model_folder.is_relative_to(ROOT) else model_folder}, " \
              f"commit {head}{'+' if uncommitted else ''}"
        plots = Path(arguments.plots)
        print("scan: drawing the contour and the bathtub", flush=True)
        plot_contour(plots / f"scan_contour_{arguments.corner}.png", times, top, bottom, estimate,
                     [threshold_offsets_mv(trims, trim, lsb) for trim in scan["trims"]], arguments.corner, noise,
                     run)
        plot_bathtub(plots / f"scan_bathtub_{arguments.corner}.png", times, bathtub(scan["errors"]),
                     at_trims(estimate, trims, scan["trims"]), arguments.corner, noise, run)

        bench_cpu = bench_cpu_seconds(model_folder)
        scan_cpu = training.cpu_seconds() - began_cpu
        record = {
            "corner": arguments.corner, "commit": head, "uncommitted": uncommitted,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "codes": codes, "conditions": conditions, "train_time_us": result["train_time_us"],
            "scan_us": scan["scan_us"], "words": scan["words"], "figures": figures, "noise": noise,
            "trim_lsb_mv": lsb, "delay_step_ps": float(np.mean(np.diff(times[:, 0]))),
            "bench_cpu_minutes": bench_cpu / 60, "scan_cpu_minutes": scan_cpu / 60,
            "cpu_minutes": (bench_cpu + scan_cpu) / 60, "scan_wall_minutes": (time.time() - began) / 60,
            "scan": {key: np.asarray(scan[key]).tolist() for key in ("upper", "lower", "errors")},
        }
        with open(model_folder / "scan" / "scan_figures.json", "w") as handle:
            json.dump(record, handle, indent=1)
        write_doc(arguments.doc, record)
    except (ScanError, TrainingError, OSError, KeyError, ValueError) as error:
        sys.exit(f"scan: {error}")

    for name in SLICERS:
        figure = figures[name]
        print(f"scan: slicer {SLICER_LABELS[name]}: eye width {figure['width_ps']:.1f} ps at the trained trim, "
              f"height {figure['height_mv']:.1f} mV at the trained delay code; estimate at 1e-3 "
              f"{figure['estimate_width_ps_3']:.1f} ps and {figure['estimate_height_mv_3']:.1f} mV, best "
              f"1e{figure['estimate_best_log10_ber']:.1f}")
    print(f"scan: {record['cpu_minutes']:.1f} CPU-minutes with the model bench")


if __name__ == "__main__":
    main()
