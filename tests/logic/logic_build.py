"""Build the logic with Icarus and run one cocotb module against it."""
import os
import sys
from pathlib import Path

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"


def rtl_files():
    """Every SystemVerilog file of the logic, packages first."""
    files = sorted(RTL.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.stem))
    if not files:
        raise FileNotFoundError(f"no SystemVerilog files in {RTL}")
    return files


def run(toplevel, test_module, sources, parameters=None, name=None):
    """Build toplevel from the named rtl files, run test_module, and return (tests, failed)."""
    paths = [RTL / f"{source}.sv" for source in sources]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"missing logic source {path}")
    build_dir = BUILD / (name or toplevel)
    print(f"logic: building {toplevel} in {build_dir}", file=sys.stderr)
    runner = get_runner("icarus")
    runner.build(
        sources=paths,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        parameters=parameters or {},
        timescale=("1ps", "1ps"),
        always=True,
    )
    print(f"logic: running {test_module} on {toplevel}", file=sys.stderr)
    # rewrite the assertions of the tests' own modules only: by default cocotb recompiles every module it imports
    environment = {"PYTHONPATH": os.pathsep.join([str(Path(__file__).parent)] + sys.path),
                   "COCOTB_REWRITE_ASSERTION_FILES": "cocotb_*.py logic_*.py"}
    results = runner.test(
        test_module=test_module,
        hdl_toplevel=toplevel,
        build_dir=build_dir,
        extra_env=environment,
    )
    tests, failed = get_results(Path(results))
    print(f"logic: {toplevel}: {tests - failed} passed, {failed} failed", file=sys.stderr)
    return tests, failed


def check(toplevel, test_module, sources, least_tests, parameters=None, name=None):
    """Run and fail unless at least least_tests cocotb tests ran and none failed."""
    tests, failed = run(toplevel, test_module, sources, parameters, name)
    assert tests >= least_tests, f"{toplevel}: only {tests} cocotb tests ran, expected {least_tests}"
    assert failed == 0, f"{toplevel}: {failed} of {tests} cocotb tests failed"
