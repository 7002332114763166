"""The lane's sources and measurements on the behavioural reference blocks."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


# A listed miss (signoff/pending, behavioural_lane): on the parents of the front end for margin the reference's
# sampling instant lies about 0.45 UI from its eye's centre, beyond its delay line's few picoseconds of reach.
# strict makes a pass fail, so the mark goes when the reference is mended.
@pytest.mark.xfail(strict=True, reason="the behavioural reference samples 0.45 UI from its eye's centre")
def test_behavioural_lane_carries_prbs7(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param rfac=1.0\n.param cfac=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no transistor cells\n")
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_VDD": "0.7",
        "SIGNOFF_CORNER": "tt",
        # The behavioural blocks have no model to train on, so the test gives codes that centre their eye
        "LANE_CODES": os.path.join(HERE, "cases", "lane_codes.json"),
    })
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "--behavioural"],
                            env=environment, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["errors"] == 0
    assert values["bits"] == 127
    assert values["eye_height_mv"] > 50
    assert values["eye_width_ui"] > 0.5
