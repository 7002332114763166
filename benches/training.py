#!/usr/bin/env python3
"""Kauri training on the lane model.

train() runs the RTL's training against the bit-by-bit model at one corner's parameters. Run as a script, this is
the `model` bench: it measures the blocks, fits the model, trains, and prints the training time, the trained codes,
the BER estimates and the flatness of the response at the trained CTLE code.
"""
import argparse
import json
import math
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
COCOTB = BENCHES / "cocotb"
RTL = ROOT / "rtl"
for path in (ROOT, BENCHES):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

# Registers of the logic, as the register guide lists them
COMMAND, CHECKER, STATUS, OVERRIDE, SET_A, SET_B = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
CODES_A, CODES_B, ERRORS_EVEN, ERRORS_ODD, WORDS, TRAIN_TIME = 0x18, 0x1C, 0x20, 0x24, 0x28, 0x2C
CTLE_INDEX, CTLE_EDGES, SCAN_INDEX, SCAN_EDGES, SCAN_ERRORS = 0x30, 0x34, 0x38, 0x3C, 0x40

# Training statuses and the step numbers that the status register gives them
STATUS_NAMES = {
    0: "idle", 1: "busy", 2: "done", 3: "no signal", 4: "mean DAC at a rail", 5: "offset at a rail",
    6: "trim at a rail", 7: "no open eye at any code", 8: "lock lost", 9: "time-out of the step",
    10: "time-out of the training",
}
IDLE, BUSY, DONE, NO_SIGNAL, MEAN_RAIL, OFFSET_RAIL, TRIM_RAIL, NO_EYE, LOCK_LOST, STEP_TIMEOUT, TRAIN_TIMEOUT = \
    range(11)
STEP_NAMES = {0: "0", 1: "1", 2: "2", 3: "3", 4: "4", 5: "5", 6: "6", 7: "7", 8: "1b"}

CLK500_NS = 2.0
TRAIN_TIME_BITS = 16
CODE_NAMES = ["meandac", "offset", "autozero", "trim_even", "trim_odd", "ctle", "delay"]
DELAY_LINES = 63

# Stimulus of a training: the rows' 150 uA mean and 200 uApp, PRBS7, the transistor lane's own data phase
CONDITIONS = {
    "mean_ua": 150.0,
    "swing_uapp": 200.0,
    "data_phase_ui": 0.0,
    "pattern": "prbs7",
    "inverted": False,
    "offsets": {},
    "seed": 1,
    "limit_us": 120.0,
    "detector": None,
}
OFFSET_NAMES = ["tia_ua", "ctle1_mv", "la_input_mv", "slicer_even_mv", "slicer_odd_mv"]

# Noise and jitter that the specification's BER row assumes
SPEC_NOISE = 1.5e-6
BER_SWING_UAPP = 100.0
JITTER = 1e-12


class TrainingError(Exception):
    """A training run that gave no readable result."""


# Register fields

def signed(value, bits):
    """Read a two's complement field."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def delay_code(lines):
    """Delay code from the 63 thermometer lines, line 1 in bit 0: the count of high lines, which must be contiguous."""
    lines = int(lines)
    if lines < 0 or lines >> DELAY_LINES:
        raise TrainingError(f"delay lines {lines:#x} do not fit {DELAY_LINES} lines")
    if lines & (lines + 1):
        raise TrainingError(f"delay lines {lines:#x} are not a thermometer code")
    return bin(lines).count("1")


def status_fields(word):
    """Status, the step it names, and the busy flag of the STATUS register."""
    word = int(word)
    status = word & 0xF
    if status not in STATUS_NAMES:
        raise TrainingError(f"STATUS {word:#x} holds the unknown status {status}")
    step = (word >> 4) & 0xF
    if step not in STEP_NAMES:
        raise TrainingError(f"STATUS {word:#x} names the unknown step {step}")
    return status, step, bool((word >> 8) & 1)


def codes_from_registers(codes_a, codes_b):
    """The codes on the lane from CODES_A and CODES_B."""
    codes_a, codes_b = int(codes_a), int(codes_b)
    return {
        "meandac": codes_a & 0x1FF,
        "offset": signed(codes_a >> 16, 8),
        "autozero": (codes_a >> 24) & 1,
        "trim_even": signed(codes_b, 8),
        "trim_odd": signed(codes_b >> 8, 8),
        "ctle": (codes_b >> 16) & 0xF,
        "delay": (codes_b >> 24) & 0x3F,
    }


def training_time_us(status, cycles):
    """Training time from the TRAIN_TIME register, 2 ns a cycle; a training that did not end done has none."""
    cycles = int(cycles)
    if not 0 <= cycles < 1 << TRAIN_TIME_BITS:
        raise TrainingError(f"TRAIN_TIME {cycles} does not fit {TRAIN_TIME_BITS} bits")
    if status != DONE:
        return None
    if cycles == 0:
        raise TrainingError("a training that ended done counted no cycles")
    return cycles * CLK500_NS / 1000.0


def read_result(path):
    """A training's result from the raw registers and ports that the cocotb run wrote; raise on anything missing."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except FileNotFoundError as error:
        raise TrainingError(f"no training result at {path}") from error
    except json.JSONDecodeError as error:
        raise TrainingError(f"the training result {path} is not JSON: {error}") from error
    if not isinstance(raw, dict):
        raise TrainingError(f"the training result {path} is not a record")
    registers = raw.get("registers")
    ports = raw.get("ports")
    if not isinstance(registers, dict) or not isinstance(ports, dict):
        raise TrainingError(f"the training result {path} lacks its registers or ports")
    try:
        status_word = int(registers["status"])
        cycles = int(registers["train_time"])
        codes_a = int(registers["codes_a"])
        codes_b = int(registers["codes_b"])
        lines = int(ports["delay_lines"])
        port_codes = {name: int(ports[name]) for name in CODE_NAMES if name != "delay"}
    except (KeyError, TypeError, ValueError) as error:
        raise TrainingError(f"the training result {path} lacks a field or holds a garbled one: {error}") from error

    status, step, busy = status_fields(status_word)
    if busy or status == BUSY:
        raise TrainingError(f"the training result {path} was read while training ran")
    codes = codes_from_registers(codes_a, codes_b)
    port_codes["delay"] = delay_code(lines)
    port_codes["offset"] = signed(port_codes["offset"], 8)
    port_codes["trim_even"] = signed(port_codes["trim_even"], 8)
    port_codes["trim_odd"] = signed(port_codes["trim_odd"], 8)
    if port_codes != codes:
        raise TrainingError(f"the code registers {codes} differ from the lane's ports {port_codes}")
    trace = raw.get("trace", {"codes": [], "windows": []})
    return {
        "status": status,
        "status_name": STATUS_NAMES[status],
        "step": step,
        "step_name": STEP_NAMES[step],
        "cycles": cycles,
        "train_time_us": training_time_us(status, cycles),
        "codes": codes,
        "trace": trace,
        "words": int(raw.get("words", 0)),
        "ctle_edges": raw.get("ctle_edges", []),
    }


# Logic build and cocotb runs

def rtl_sources():
    """Every SystemVerilog file of the logic, packages first."""
    files = sorted(RTL.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.stem))
    if not files:
        raise TrainingError(f"no SystemVerilog files in {RTL}")
    return files


def build_logic(build_dir):
    """Build rx_logic with Icarus in build_dir and return the runner."""
    from cocotb_tools.runner import get_runner
    build_dir = Path(build_dir)
    print(f"training: building rx_logic in {build_dir}", file=sys.stderr)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="rx_logic", build_dir=build_dir, timescale=("1ps", "1ps"),
                 always=True, log_file=build_dir.parent / f"{build_dir.name}.log")
    return runner


def add_paths(*extra):
    """Put the folders a cocotb run imports from on this process's path, which the runner hands to the simulator."""
    for path in [*extra, COCOTB, BENCHES, ROOT]:
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))


def run_cocotb(runner, build_dir, module, log, environment, testcase=None, extra_path=()):
    """Run one cocotb module on the built logic; return the results file and the (tests, failed) counts."""
    from cocotb_tools.check_results import get_results
    results = Path(log).with_suffix(".xml")
    if results.exists():
        results.unlink()
    add_paths(*extra_path)
    # rewrite the assertions of the test module only: by default cocotb recompiles every module it imports
    environment = {"COCOTB_REWRITE_ASSERTION_FILES": f"{module}.py", **environment}
    try:
        runner.test(test_module=module, hdl_toplevel="rx_logic", build_dir=build_dir, testcase=testcase,
                    extra_env=environment, results_xml=str(results),
                    log_file=log, timescale=("1ps", "1ps"))
    except RuntimeError as error:
        raise TrainingError(f"the simulation of {module} failed: {error}; see {log}") from error
    if not results.is_file():
        raise TrainingError(f"the simulation of {module} left no results; see {log}")
    tests, failed = get_results(results)
    return results, tests, failed


def case_results(results):
    """Each cocotb test's name, whether it passed, and its failure message."""
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or failure.text or "failed").strip()
        cases.append((case.get("name"), message is None, message))
    return cases


def merged_conditions(conditions):
    """The default stimulus with the case's changes, refusing a name the bench does not know."""
    merged = json.loads(json.dumps(CONDITIONS))
    for name, value in (conditions or {}).items():
        if name not in merged:
            raise TrainingError(f"unknown training condition {name}")
        merged[name] = value
    for name in merged["offsets"]:
        if name not in OFFSET_NAMES:
            raise TrainingError(f"unknown offset {name}")
    return merged


def train(parameters, conditions, folder):
    """Train the RTL against the model made from parameters, in folder; return the status, time, codes and trace."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "parameters.json"
    condition_path = folder / "conditions.json"
    result_path = folder / "training_result.json"
    parameters.to_json(parameter_path)
    with open(condition_path, "w") as handle:
        json.dump(merged_conditions(conditions), handle, indent=1)
    if result_path.exists():
        result_path.unlink()

    build_dir = folder / "logic_build"
    runner = build_logic(build_dir)
    print("training: training the logic against the model", file=sys.stderr)
    environment = {"KAURI_PARAMETERS": str(parameter_path), "KAURI_CONDITIONS": str(condition_path),
                   "KAURI_RESULT": str(result_path)}
    _, tests, failed = run_cocotb(runner, build_dir, "training_run", folder / "training.log", environment)
    if tests != 1 or failed:
        raise TrainingError(f"the training run gave {tests} tests and {failed} failures; see {folder / 'training.log'}")
    result = read_result(result_path)
    print(f"training: {result['status_name']} in step {result['step_name']} after "
          f"{result['cycles'] * CLK500_NS / 1000:.2f} us, codes {result['codes']}", file=sys.stderr)
    if result["ctle_edges"]:
        print("training: offset edges of the CTLE search, code: lower to upper: " + ", ".join(
            f"{code}: {lower} to {upper}" for code, (lower, upper) in enumerate(result["ctle_edges"])),
            file=sys.stderr)
    return result


# The model's own eye, the reference that a training is judged against

EYE_FIRST_BIT = 64
EYE_BITS = 127


def pattern_bits(pattern, count):
    from model.stimulus import prbs7, prbs15
    if pattern == "prbs7":
        return prbs7(count)
    if pattern == "prbs15":
        return prbs15(count)
    raise TrainingError(f"unknown pattern {pattern}")


def model_for(parameters, codes, conditions, seed=1):
    """A lane model at the codes, stimulus and offsets of a training's conditions."""
    from model.lane import LaneModel
    model = LaneModel(parameters, seed=seed)
    model.set_codes(**codes)
    model.set_input(mean_ua=conditions["mean_ua"], swing_uapp=conditions["swing_uapp"], light=True,
                    pattern=conditions["pattern"], inverted=bool(conditions["inverted"]),
                    data_phase_ui=conditions["data_phase_ui"])
    model.set_offsets(**conditions["offsets"])
    return model


def eye_at(phases, lowest_one, highest_zero, phase):
    """Lowest one and highest zero at one phase of a profile."""
    return float(np.interp(phase, phases, lowest_one)), float(np.interp(phase, phases, highest_zero))


def reference_eye(parameters, codes, conditions, tap=False, first=EYE_FIRST_BIT):
    """The model's noiseless eye over 127 bits at the codes and stimulus.

    Gives the height and vertical centre at the best phase, and for each slicer its sampling instant less the eye's
    centre at zero threshold (UI), and the lowest one and highest zero at that instant (mV). With tap the eye is the
    LA's input, and each slicer's instant there is an LA group delay before it samples."""
    from model.eye import eye_figures, eye_profile, la_group_delay, wrap
    from model.lane import clock_phases
    from model.stimulus import DATA_START, UI

    last = first + EYE_BITS
    bits = pattern_bits(conditions["pattern"], last + 40)
    start = DATA_START + conditions["data_phase_ui"] * UI
    model = model_for(parameters, codes, conditions)
    # the photocurrent holds its mean before the data, as in the transistor lane
    model.set_input(before_data="mean")
    time, values = model.waveform(bits, start + (last + 14) * UI, tap=tap)
    sent = bits ^ np.uint8(bool(conditions["inverted"]))
    phases, lowest_one, highest_zero = eye_profile(time, values, sent, start, first, last)
    height, width, centre_level, centre_phase = eye_figures(phases, lowest_one, highest_zero)
    eye = {"height_mv": height * 1e3, "width_ui": width, "centre_mv": centre_level * 1e3,
           "profile": (phases, lowest_one, highest_zero)}
    rise, complement = clock_phases(parameters, codes["delay"])
    # at the LA's input, a decision is taken the LA's group delay before the slicer samples
    lead = la_group_delay(parameters) if tap else 0.0
    for slicer, edge in (("even", rise), ("odd", complement)):
        offset = wrap((edge + parameters.aperture - lead - (start + centre_phase)) / UI)
        one, zero = eye_at(phases, lowest_one, highest_zero, centre_phase + offset * UI)
        eye[f"sampling_offset_{slicer}_ui"] = offset
        eye[f"lowest_one_{slicer}_mv"] = one * 1e3
        eye[f"highest_zero_{slicer}_mv"] = zero * 1e3
    return eye


def slicer_contour(parameters, codes, conditions):
    """The model's noiseless eye at the slicer inputs at every delay code: for slicer E and O, the lowest one and
    highest zero (mV) at its sampling instant, one row a delay code."""
    from model.eye import wrap
    from model.lane import clock_phases
    from model.stimulus import DATA_START, UI

    from model.eye import eye_figures
    eye = reference_eye(parameters, codes, conditions)
    phases, lowest_one, highest_zero = eye["profile"]
    # the wrap falls half a UI from the centre of the eye's width, where the eye is closed on either side
    centre = eye_figures(phases, lowest_one, highest_zero)[3]
    start = DATA_START + conditions["data_phase_ui"] * UI
    rows = []
    for delay in range(64):
        rise, complement = clock_phases(parameters, delay)
        row = []
        for edge in (rise, complement):
            offset = wrap((edge + parameters.aperture - (start + centre)) / UI)
            row += [value * 1e3 for value in eye_at(phases, lowest_one, highest_zero, centre + offset * UI)]
        rows.append(row)
    return np.array(rows)


def slicer_errors(bits, pattern, train=254):
    """Errors of slicer E (even bits) and slicer O (odd bits) against a PRBS, aligned as a checker would seed
    itself: at the shift of the pattern that the first train bits match best."""
    if pattern != "prbs7":
        raise TrainingError(f"errors are counted against PRBS7 only, not {pattern}")
    period = pattern_bits(pattern, 127)
    bits = np.asarray(bits, dtype=np.uint8)
    if len(bits) < 2 * train:
        raise TrainingError("too few bits to align a pattern to")
    index = np.arange(len(bits))
    best = min(range(len(period)),
               key=lambda shift: int(np.sum(bits[:train] != period[(index[:train] + shift) % len(period)])))
    wrong = bits[train:] != period[(index[train:] + best) % len(period)]
    return int(wrong[(train % 2)::2].sum()), int(wrong[1 - (train % 2)::2].sum())


def words_to_bits(words):
    """d16 words to bits in time order, bit 0 of each word first."""
    words = np.asarray(words, dtype=np.uint16)
    return ((words[:, None] >> np.arange(16)) & 1).reshape(-1).astype(np.uint8)


def model_window_errors(model, words=256, settle=8):
    """Errors of each slicer in one window of the model's own noisy words after settling: 256 d16 words are the
    4096 bits of one 128-word window, 2048 a slicer."""
    model.next_words(settle)
    return slicer_errors(words_to_bits(model.next_words(words + 16)), model.input["pattern"], train=256)


def slicer_threshold_mv(parameters, codes, conditions, slicer):
    """A slicer's threshold at its trim, with its own offset and any set in the conditions."""
    offset = conditions["offsets"].get(f"slicer_{slicer}_mv", 0.0)
    return (parameters.slicer_offset * 1e3 + offset - codes[f"trim_{slicer}"] * parameters.trim_lsb * 1e3)


def ctle_openings_mv(parameters, codes, conditions):
    """Noiseless eye height at the LA's input at each CTLE code's own best phase, the other codes kept."""
    return [reference_eye(parameters, {**codes, "ctle": code}, conditions, tap=True)["height_mv"]
            for code in range(16)]


# Judging a training against the model's own eye

SAMPLING_LIMIT_UI = 0.1
# A slicer's threshold, referred to the LA's input, may sit this share of the eye's height from its centre
VERTICAL_SHARE = 0.25
# A 128-word window holds each PRBS7 bit about 32 times, so an edge search meets its first error where the weakest
# bit fails with a chance of about 1/64 a time: 2.2 sigma of noise from the noiseless eye
EDGE_Q = 2.2


def noise_at_la_input_mv(parameters, code):
    """rms noise at the LA's input at a CTLE code: the whole chain's measured noise and the slicer's own, referred."""
    from model.eye import la_input_sigma
    return la_input_sigma(parameters, code) * 1e3


def sampling_failures(offsets, limit=SAMPLING_LIMIT_UI):
    """Each slicer whose sampling instant lies further than limit from the eye's centre."""
    return [f"slicer {slicer} samples {offset:+.3f} UI from the model's eye centre, more than {limit} UI"
            for slicer, offset in offsets.items() if not abs(offset) <= limit]


def vertical_share(threshold, lowest_one, highest_zero):
    """A threshold's distance from the centre of an eye, as a share of the eye's height; inf for a closed eye."""
    height = lowest_one - highest_zero
    if height <= 0:
        return math.inf
    return abs(threshold - (lowest_one + highest_zero) / 2) / height


def ctle_choice_failure(kept, effective, tolerance):
    """A failure message if the kept code's noise-reduced opening falls short of the best code's by more than
    tolerance, else None."""
    best = int(np.argmax(effective))
    if not effective[kept] >= effective[best] - tolerance:
        return (f"kept CTLE code {kept} opens {effective[kept]:.2f} mV with noise, code {best} opens "
                f"{effective[best]:.2f} mV, more than {tolerance:.2f} mV apart")
    return None


def judge_training(parameters, codes, conditions):
    """Failures and figures of a training that ended done, against the model's noiseless eye at its codes.

    The sampling instants must lie within 0.1 UI of the eye's centre at the slicer inputs. Each slicer's threshold,
    referred to the LA's input, must lie within a quarter of the eye's height of its centre there. The kept CTLE
    code's eye at the LA's input, at its own best phase and less 2.2 sigma of noise each side, must come within the
    search's resolution (2 offset codes each edge) and one sigma of edge scatter of the best code's."""
    from model.eye import la_input_threshold
    failures, figures = [], {}

    eye = reference_eye(parameters, codes, conditions)
    offsets = {slicer: eye[f"sampling_offset_{slicer}_ui"] for slicer in ("even", "odd")}
    failures += sampling_failures(offsets)
    figures.update({f"sampling_offset_{slicer}_ui": value for slicer, value in offsets.items()})

    la = reference_eye(parameters, codes, conditions, tap=True)
    for slicer in ("even", "odd"):
        threshold = la_input_threshold(parameters, slicer_threshold_mv(parameters, codes, conditions, slicer) / 1e3)
        share = vertical_share(threshold * 1e3, la[f"lowest_one_{slicer}_mv"], la[f"highest_zero_{slicer}_mv"])
        figures[f"vertical_share_{slicer}"] = share
        if not share <= VERTICAL_SHARE:
            failures.append(f"slicer {slicer}'s threshold sits {share:.2f} of the eye's height from its centre at "
                            f"the LA's input, more than {VERTICAL_SHARE}")

    openings = ctle_openings_mv(parameters, codes, conditions)
    effective = [opening - 2 * EDGE_Q * noise_at_la_input_mv(parameters, code) for code, opening
                 in enumerate(openings)]
    kept = codes["ctle"]
    tolerance = 4 * parameters.offset_lsb * 1e3 + noise_at_la_input_mv(parameters, kept)
    failure = ctle_choice_failure(kept, effective, tolerance)
    if failure:
        failures.append(failure)
    figures.update({"kept_ctle": kept, "best_ctle": int(np.argmax(effective)),
                    "kept_opening_mv": effective[kept], "best_opening_mv": max(effective)})
    return failures, figures


# The model bench

def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def corner_inputs():
    """The run folder, corner header and netlist that signoff gives a command bench."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise TrainingError(f"{missing} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise TrainingError(f"missing {path}")
    return folder, header, netlist


def fitted_model(folder, header, netlist, name, wireload=1.0):
    """Measure the blocks at the header's corner, with every wire load times the factor, and fit the model."""
    from model.fit import fit_parameters
    from model.measure import measure_blocks
    from model.run import corner_vdd
    vdd = corner_vdd(header)
    print(f"{name}: measuring the blocks at {vdd:g} V, wire loads times {wireload:g}", file=sys.stderr)
    measurements = measure_blocks(os.path.join(folder, "model"), header, netlist, vdd, wireload)
    print(f"{name}: fitting the model", file=sys.stderr)
    return measurements, fit_parameters(measurements)


def cpu_seconds():
    """CPU time of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Corners at which the model bench also trains on the detector variants of tests/cases/detectors.json
DETECTOR_CORNERS = ("tt", "ff_hot")


def detector_trainings(parameters, folder):
    """Train on each detector variant at this corner; print each result, the count that ended done and the count
    run."""
    from detectors import load_detectors
    names = list(load_detectors())
    done = 0
    for name in names:
        print(f"model: training on the {name} detector", file=sys.stderr)
        result = train(parameters, {"mean_ua": 150.0, "swing_uapp": 200.0, "data_phase_ui": 0.0, "detector": name},
                       os.path.join(folder, f"training_{name}"))
        done += result["status"] == DONE
        time = "" if result["train_time_us"] is None else f" after {result['train_time_us']:.2f} us"
        print(f"model: detector {name}: {result['status_name']} in step {result['step_name']}{time}, codes "
              f"{result['codes']}", file=sys.stderr)
    print_figure("detector_trainings_done", done)
    print_figure("detector_trainings_run", len(names))
    print_figure("detector_trainings_missed", len(names) - done)


def model_bench():
    from model.eye import ber_estimate, flatness
    from model.measure import MeasurementError
    from detectors import DetectorError
    from model.rational import FitError
    from model.run import chain_figures, flat_density, measured_density

    try:
        folder, header, netlist = corner_inputs()
        _, parameters = fitted_model(folder, header, netlist, "model")
        result = train(parameters, {"mean_ua": 150.0, "swing_uapp": 200.0, "data_phase_ui": 0.0},
                       os.path.join(folder, "training"))
    except (TrainingError, MeasurementError, FitError, OSError) as error:
        sys.exit(f"model: {error}")
    if os.environ.get("SIGNOFF_CORNER") in DETECTOR_CORNERS:
        try:
            detector_trainings(parameters, folder)
        except (TrainingError, DetectorError, OSError) as error:
            sys.exit(f"model: {error}")

    # A training that ends in a failing status has no training time and no trained codes. Every simulation ran, so
    # the bench ends normally with no figure for the rows that need one: the design, not the bench, failed.
    if result["train_time_us"] is None:
        print_figure("training_status", result["status"])
        print_figure("training_step", result["step"])
        print(f"model: training ended in status {result['status']} ({result['status_name']}) in step "
              f"{result['step_name']}, so it has no training time", file=sys.stderr)
        print_figure("cpu_s", cpu_seconds())
        return

    codes = result["codes"]
    with open(os.path.join(folder, "trained_codes.json"), "w") as handle:
        json.dump(codes, handle, indent=1)
    print_figure("train_time_us", result["train_time_us"])
    for name in CODE_NAMES:
        print_figure(f"trained_{name}", codes[name])

    print("model: the model's eye at the trained codes", file=sys.stderr)
    eye = reference_eye(parameters, codes, merged_conditions({}))
    print_figure("sampling_offset_even_ui", eye["sampling_offset_even_ui"])
    print_figure("sampling_offset_odd_ui", eye["sampling_offset_odd_ui"])
    print_figure("model_eye_height_mv", eye["height_mv"])

    print("model: BER estimates at 100 uApp", file=sys.stderr)
    print_figure("ber_exponent_100ua", -ber_estimate(parameters, codes, BER_SWING_UAPP, flat_density(SPEC_NOISE),
                                                     JITTER))
    print_figure("ber_exponent_100ua_measured_noise",
                 -ber_estimate(parameters, codes, BER_SWING_UAPP, measured_density(parameters), JITTER))
    print_figure("tia_noise_ua_rms", parameters.tia_noise_rms * 1e6)
    ripple, _, _ = flatness(parameters, codes["ctle"])
    print_figure("flatness_db", ripple)

    print("model: the whole chain's noise, BER estimates and the CTLE code's openings", file=sys.stderr)
    figures, openings = chain_figures(parameters, codes)
    for name, value in figures.items():
        print_figure(name, value)
    print("model: openings at 1e-12 by CTLE code, mV: " + ", ".join(f"{value:.1f}" for value in openings),
          file=sys.stderr)
    print_figure("cpu_s", cpu_seconds())


# Plot of a training

def plot_training(result_path, output):
    """Codes and window error counts against time, from a training's result."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = read_result(result_path)
    samples = result["trace"]["codes"]
    windows = result["trace"]["windows"]
    if not samples or not windows:
        raise TrainingError(f"the training result {result_path} holds no trace")
    origin = samples[0][0]
    time = [(sample[0] - origin) / 1000 for sample in samples]
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for name, index in (("mean DAC - 256", 1), ("offset", 2), ("trim E", 4), ("trim O", 5)):
        values = [sample[index] - (256 if index == 1 else 0) for sample in samples]
        axes[0].step(time, values, where="post", linewidth=0.8, label=name)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=6, ncol=4, loc="upper right")
    axes[1].step(time, [sample[6] for sample in samples], where="post", linewidth=0.8, label="CTLE")
    axes[1].step(time, [sample[7] for sample in samples], where="post", linewidth=0.8, label="delay")
    axes[1].set_ylabel("code")
    axes[1].legend(fontsize=6, ncol=2, loc="upper right")
    window_time = [(window[0] - origin) / 1000 for window in windows]
    axes[2].semilogy(window_time, [1 + window[2] for window in windows], ".", markersize=2, label="slicer E")
    axes[2].semilogy(window_time, [1 + window[3] for window in windows], ".", markersize=2, label="slicer O")
    axes[2].set_ylabel("errors + 1 a window")
    axes[2].set_xlabel("time from the start (us)")
    axes[2].legend(fontsize=6, loc="upper right")
    done = result["train_time_us"]
    axes[0].set_title(f"Training on the model: {result['status_name']}"
                      + (f" in {done:.1f} us" if done is not None else f" in step {result['step_name']}"))
    figure.text(0.01, 0.01, f"generated by benches/training.py from {result_path}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"training: wrote {output}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="The model bench, or a plot of a training it ran.")
    parser.add_argument("--plot", nargs=2, metavar=("RESULT", "PNG"), help="draw a training's trace")
    arguments = parser.parse_args()
    if arguments.plot:
        try:
            plot_training(*arguments.plot)
        except TrainingError as error:
            sys.exit(f"training: {error}")
        return
    model_bench()


if __name__ == "__main__":
    main()
