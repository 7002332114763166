"""The planted fault whose CTLE search keeps the lock code, caught by the lighter detector's case on a frozen lane.

The case runs alone on a patched copy of the logic, against the lane fitted at tt in CI and kept in tests/cases, so
the test needs no transistor bench and costs one training."""
import json
import math
import os
import shutil
import sys

import pytest

from logic_build import ROOT, RTL

sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import training  # noqa: E402
from detectors import with_detector  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from trained_lane import code_figures  # noqa: E402
from test_logic_fault import apply as apply_patch  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "logic_ctle_keeps_lock.patch"
LANE = ROOT / "tests" / "cases" / "model_tt_parameters.json"
CHANGED = ["ctle_search.sv"]
CASE = "detector_lighter"
LOCK_CODE = 8
LEAST_DISTANCE = 3


def apply(folder, patch=PATCH):
    """Copy rtl/ into folder and apply the keep-lock patch there, as the time-out fault's test does."""
    return apply_patch(folder, patch)


def run_case(folder, rtl):
    """Build the logic in rtl and run the lighter detector's case on the frozen lane; return its one record."""
    from cocotb_tools.runner import get_runner
    sources = sorted(rtl.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.stem))
    build = folder / "build"
    print(f"fault: building the logic of {rtl}", file=sys.stderr)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="rx_logic", build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    records = folder / "cases.jsonl"
    environment = {"KAURI_PARAMETERS": str(LANE), "KAURI_CASE_INPUTS": str(folder / "none.json"),
                   "KAURI_CASES": str(records)}
    print(f"fault: running the case {CASE}", file=sys.stderr)
    try:
        training.run_cocotb(runner, build, "logic_cases", folder / "cases.log", environment, testcase=CASE)
    except (training.TrainingError, SystemExit) as error:
        # a failing case fails its cocotb test too, which the runner raises under pytest; the record below tells it
        # from a crash, which leaves none
        print(f"fault: the cocotb run ended with {error!r}", file=sys.stderr)
    lines = records.read_text().splitlines() if records.is_file() else []
    assert len(lines) == 1, f"the case left {len(lines)} records; see {folder / 'cases.log'}"
    return json.loads(lines[0])


def test_patch_says_it_is_a_deliberate_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"the patch begins: {first}"


def test_patch_changes_only_the_ctle_search(tmp_path):
    copy, code, output = apply(tmp_path)
    assert code == 0, f"the patch does not apply:\n{output}"
    for word in ("offset", "fuzz", "reject"):
        assert word not in output.lower(), f"the patch applies only with a {word}:\n{output}"
    changed = [path.name for path in sorted(copy.glob("*.sv")) if path.read_text() != (RTL / path.name).read_text()]
    assert changed == CHANGED, f"the patch changed {changed}"


def test_the_frozen_lanes_best_code_lies_far_from_the_lock_code():
    parameters = with_detector(Parameters.from_json(LANE), "lighter")
    codes = {"meandac": 158, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": LOCK_CODE,
             "delay": 42}
    openings, figures = code_figures(parameters, codes, 200.0)
    print(f"fault: the frozen lane on the lighter detector: {figures}", file=sys.stderr)
    assert all(math.isfinite(value) or value < 0 for value in openings)
    assert abs(figures["best_ctle_at_1e-12"] - LOCK_CODE) >= LEAST_DISTANCE, \
        f"the best code {figures['best_ctle_at_1e-12']} lies too near the lock code {LOCK_CODE} to catch the patch"


def test_the_lighter_detector_case_catches_the_patch(tmp_path):
    copy, code, output = apply(tmp_path)
    assert code == 0, output
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    record = run_case(tmp_path, copy)
    print(f"fault: the case on the patched logic: {record}", file=sys.stderr)
    assert not record["passed"], f"the case passed on the patched logic: {record}"
    assert f"kept CTLE code {LOCK_CODE} lies" in record["message"], \
        f"the case failed for another reason: {record['message']}"


# A listed miss (signoff/pending, ctle_code_distance): the search's finalists come from the 4e-3 contour, and on
# this lane it keeps code 6 where the model's best at 1e-12 is code 4. strict makes a pass fail, so the mark goes
# when the miss is mended.
@pytest.mark.xfail(strict=True, reason="the logic keeps code 6, two from the model's best code 4 at 1e-12")
def test_the_lighter_detector_case_passes_on_the_logic(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy)
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    record = run_case(tmp_path, copy)
    print(f"fault: the case on the logic as it stands: {record}", file=sys.stderr)
    assert record["passed"], f"the case fails without the patch, so it cannot single the patch out: {record}"
