#!/usr/bin/env python3
"""Kauri logic bench.

The logic runs in Icarus against the lane model, fitted once to the blocks at tt, in cases that each can fail; then
the reset test of tests/logic runs on the same build. Prints failures, tests and reset_unknown_outputs.
"""
import json
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import training  # noqa: E402
from training import ROOT, TrainingError  # noqa: E402

CHAIN_OFFSET_CASE = ROOT / "tests" / "cases" / "chain_offset_tt.json"
LOGIC_TESTS = ROOT / "tests" / "logic"
# Input offset sigma of a slicer's pair: 25 mV / sqrt(nfin), as the slicer and offset benches draw it
SIGMA_ONE_FIN_MV = 25.0


class LogicError(Exception):
    """A bench that cannot give its figures."""


def slicer_fins(netlist):
    """Fins of the slicer's input device, from the netlist that signoff gives."""
    with open(netlist) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt\s+slicer\b.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise LogicError(f"{netlist} holds no slicer subcircuit")
    fins = re.search(r"^Ninputp\s.*?\bnfin=(\d+)", body.group(0), re.MULTILINE | re.IGNORECASE)
    if not fins:
        raise LogicError(f"the slicer in {netlist} has no input device Ninputp with nfin")
    return int(fins.group(1))


def chain_sigma(path=CHAIN_OFFSET_CASE):
    """Sigma of the chain's offset at the LA's input, from its case file."""
    try:
        with open(path) as handle:
            case = json.load(handle)
        sigma = float(case["la_input_sigma_mv"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LogicError(f"cannot read the chain offset's sigma from {path}: {error}") from error
    if not (math.isfinite(sigma) and sigma > 0):
        raise LogicError(f"{path} gives a sigma of {sigma} mV")
    return sigma


def reset_unknowns(log):
    """The count of unknown outputs that the reset test logged."""
    try:
        with open(log) as handle:
            found = re.findall(r"reset_unknown_outputs = (\d+)", handle.read())
    except OSError as error:
        raise LogicError(f"no reset test log: {error}") from error
    if len(found) != 1:
        raise LogicError(f"the reset test logged its count {len(found)} times; see {log}")
    return int(found[0])


def case_records(path):
    """The verdicts that the cases recorded, one a line."""
    if not os.path.isfile(path):
        return []
    records = []
    with open(path) as handle:
        for line in handle:
            entry = json.loads(line)
            if not isinstance(entry, dict) or not {"case", "passed"} <= set(entry):
                raise LogicError(f"a garbled case record in {path}: {line.strip()}")
            records.append(entry)
    return records


def tally(records, cocotb_cases):
    """Tests and failures: each recorded case, and each cocotb test that failed with no case recorded."""
    tests = len(records)
    failures = sum(not entry["passed"] for entry in records)
    recorded = {entry.get("test") for entry in records}
    for name, passed, _ in cocotb_cases:
        if name not in recorded:
            tests += 1
            failures += not passed
    return tests, failures


def main():
    try:
        folder, header, netlist = training.corner_inputs()
        inputs = {"slicer_fins": slicer_fins(netlist), "chain_sigma_mv": chain_sigma(),
                  "chain_source": str(CHAIN_OFFSET_CASE.relative_to(ROOT))}
        inputs["slicer_sigma_mv"] = SIGMA_ONE_FIN_MV / math.sqrt(inputs["slicer_fins"])
        _, parameters = training.fitted_model(folder, header, netlist, "logic")
    except (LogicError, TrainingError, OSError) as error:
        sys.exit(f"logic: {error}")
    except Exception as error:  # the model's measurement and fit errors
        sys.exit(f"logic: the model could not be made: {error}")

    run = Path(folder).resolve() / "logic"
    run.mkdir(parents=True, exist_ok=True)
    parameter_path = run / "parameters.json"
    parameters.to_json(parameter_path)
    inputs["dac_full_scale_ua"] = float(max(parameters.meandac_current)) * 1e6
    with open(run / "case_inputs.json", "w") as handle:
        json.dump(inputs, handle, indent=1)
    print(f"logic: case inputs {inputs}", file=sys.stderr)
    records_path = run / "cases.jsonl"
    if records_path.exists():
        records_path.unlink()

    try:
        build_dir = run / "logic_build"
        runner = training.build_logic(build_dir)
        environment = {"KAURI_PARAMETERS": str(parameter_path), "KAURI_CASE_INPUTS": str(run / "case_inputs.json"),
                       "KAURI_CASES": str(records_path)}
        print("logic: running the cases against the model", file=sys.stderr)
        results, _, _ = training.run_cocotb(runner, build_dir, "logic_cases", run / "cases.log", environment)
        cocotb_cases = training.case_results(results)
        records = case_records(records_path)

        print("logic: running the reset test", file=sys.stderr)
        reset_results, _, _ = training.run_cocotb(runner, build_dir, "cocotb_reset", run / "reset.log", {},
                                                  extra_path=[LOGIC_TESTS])
        reset_cases = training.case_results(reset_results)
        unknowns = reset_unknowns(run / "reset.log")
    except (LogicError, TrainingError, OSError, ValueError) as error:
        sys.exit(f"logic: {error}")

    tests, failures = tally(records, cocotb_cases)
    tests += len(reset_cases)
    failures += sum(not passed for _, passed, _ in reset_cases)
    for entry in records:
        verdict = "pass" if entry["passed"] else "MISS"
        print(f"logic: {verdict}: {entry['case']}: {entry['message'] or entry['figures']}", file=sys.stderr)
    for name, passed, message in reset_cases:
        print(f"logic: {'pass' if passed else 'MISS'}: reset test {name}: {message or ''}", file=sys.stderr)
    if not reset_cases:
        failures += 1
        tests += 1
    print(f"failures = {failures}")
    print(f"tests = {tests}")
    print(f"reset_unknown_outputs = {unknowns}")
    print(f"cpu_s = {training.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
