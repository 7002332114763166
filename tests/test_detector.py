"""Detector model at every corner against its locked rows.

The sign-off tool does not judge the detector rows: the model is a passive channel with no supply, so its deck
never uses vdd, and the tool asks for a reason that the locked rows cannot carry. This test runs the same deck and
post-processor at each corner's rfac and cfac and holds the figures to the locked limits until the tool can.
"""
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LIMITS = os.path.join(ROOT, "signoff", "kauri.limits.toml")
DECK = os.path.join(ROOT, "benches", "detector_response.sp")
ROWS = {"detector_loss_8g": "loss_8g_db", "detector_slope": "slope_db_per_decade",
        "detector_pulse_vs_fft": "pulse_fft_error_pct"}


def limits():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)


CONFIG = limits()
CORNERS = CONFIG["corner"]


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def run_detector(folder, corner):
    """Run the detector deck and its post-processor at one corner's parameters."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    include = os.path.join(ROOT, "benches", "detector.sp")
    assert ".include benches/detector.sp" in lines, "the detector deck no longer includes the model"
    # set the corner's parameters after the title
    parameters = " ".join(f"{name}={value}" for name, value in corner["params"].items())
    body = [lines[0], f".param vdd={corner['vdd']} {parameters}", f".temp {corner['temp']}"]
    body += [f".include {include}" if line == ".include benches/detector.sp" else line for line in lines[1:]]
    deck = folder / "detector.sp"
    deck.write_text("\n".join(body) + "\n")
    print(f"detector: running {corner['name']}")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "aborted" not in log and "Error" not in log, log
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pulse_fft.py")], cwd=folder,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return figures(result.stdout + post.stdout)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_detector_meets_its_rows(tmp_path, corner):
    values = run_detector(tmp_path, corner)
    rows = {row["name"]: row for row in CONFIG["spec"]}
    for row_name, figure in ROWS.items():
        row = rows[row_name]
        assert row["figure"] == f"detector.{figure}"
        assert figure in values, f"{figure} was not printed"
        value = values[figure]
        print(f"detector: {corner['name']} {figure} = {value}")
        if "min" in row:
            assert value >= row["min"], f"{row_name}: {value} below {row['min']}"
        if "max" in row:
            assert value <= row["max"], f"{row_name}: {value} above {row['max']}"


def test_detector_rows_are_read():
    names = {row["name"] for row in CONFIG["spec"]}
    assert set(ROWS) <= names
    assert len(CORNERS) == 5
