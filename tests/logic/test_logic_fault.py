"""The planted logic fault applies cleanly to a copy of the logic, changes only its own file and still lints."""
import shutil
import subprocess
import sys

import pytest

from logic_build import ROOT, RTL

PATCH = ROOT / "tests" / "faults" / "logic_ctle_timeout.patch"
CHANGED = ["rx_ctrl.sv"]


def apply(folder, patch):
    """Copy rtl/ into folder and apply the patch there as signoff does, from the project's root with -p1."""
    copy = folder / "rtl"
    shutil.copytree(RTL, copy)
    print(f"fault: applying {patch.name} to a copy of rtl/ in {folder}", file=sys.stderr)
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    return copy, result.returncode, result.stdout + result.stderr


def test_patch_says_it_is_a_deliberate_test_bug():
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"the patch begins: {first}"


def test_patch_applies_cleanly_to_a_copy(tmp_path):
    copy, code, output = apply(tmp_path, PATCH)
    assert code == 0, f"the patch does not apply:\n{output}"
    for word in ("offset", "fuzz", "reject"):
        assert word not in output.lower(), f"the patch applies only with a {word}:\n{output}"
    changed = [path.name for path in sorted(copy.glob("*.sv")) if path.read_text() != (RTL / path.name).read_text()]
    assert changed == CHANGED, f"the patch changed {changed}"


def test_patched_logic_still_lints(tmp_path):
    copy, code, output = apply(tmp_path, PATCH)
    assert code == 0, output
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    order = sorted(copy.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.stem))
    files = [str(path) for path in order]
    print("fault: linting the patched copy with Verilator", file=sys.stderr)
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic"] + files,
                            capture_output=True, text=True, timeout=600)
    problems = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("%")]
    assert result.returncode == 0 and not problems, "the patched logic does not lint:\n" + "\n".join(problems)


def test_a_patch_that_does_not_fit_is_refused(tmp_path):
    lines = PATCH.read_text().splitlines(keepends=True)
    removed = next(index for index, line in enumerate(lines) if line.startswith("-") and not line.startswith("---"))
    lines[removed] = lines[removed].rstrip("\n") + " // not in the logic\n"
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("".join(lines))
    folder = tmp_path / "copy"
    folder.mkdir()
    _, code, output = apply(folder, garbled)
    assert code != 0, f"a patch whose line is not in the logic applied:\n{output}"
