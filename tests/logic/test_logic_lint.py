"""Yosys (read_slang) and Verilator read every logic file and the top with no error and no warning."""
import shutil
import subprocess
import sys

from logic_build import ROOT, rtl_files

TOP = "rx_logic"


def run(command):
    print(f"lint: {' '.join(command[:3])} ...", file=sys.stderr)
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not installed"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def test_every_file_is_read():
    names = {path.stem for path in rtl_files()}
    assert TOP in names and "rx_deser2" in names, f"logic files: {sorted(names)}"
    for path in rtl_files():
        text = path.read_text()
        if path.stem.endswith("_pkg"):
            assert f"package {path.stem};" in text and "module " not in text, f"{path.name} is not one package"
            continue
        assert f"module {path.stem}" in text, f"{path.name} does not hold module {path.stem}"
        assert text.count("endmodule") == 1, f"{path.name} holds more than one module"


def test_yosys_slang():
    files = [str(path) for path in rtl_files()]
    script = (f"read_slang {' '.join(files)} --top {TOP} --keep-hierarchy; hierarchy -check -top {TOP}; "
              "proc; check -assert; ls")
    code, output = run(["yosys", "-p", script])
    warnings = [line for line in output.splitlines() if "warning" in line.lower() and "0 warnings" not in line]
    assert code == 0, f"yosys failed:\n{output[-3000:]}"
    assert "0 errors, 0 warnings" in output, f"read_slang did not report a clean build:\n{output[-3000:]}"
    assert "Found and reported 0 problems" in output, f"yosys check found problems:\n{output[-3000:]}"
    assert not warnings, "yosys warnings:\n" + "\n".join(warnings)
    listed = output[output.rindex("modules:"):]
    for module in {path.stem for path in rtl_files() if not path.stem.endswith("_pkg")}:
        assert f"  {module}$" in listed or f"  {module}\n" in listed, f"{module} is not in the hierarchy of {TOP}"


def test_verilator_lint():
    files = [str(path) for path in rtl_files()]
    code, output = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP] + files)
    problems = [line for line in output.splitlines() if line.startswith("%")]
    assert code == 0 and not problems, "verilator:\n" + "\n".join(problems or [output[-3000:]])
