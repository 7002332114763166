"""Demux bench stimulus against its generator and the lane's PRBS7."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import demux_sources  # noqa: E402
import lane  # noqa: E402


def test_demux_prbs7_is_the_lane_sequence_shifted():
    lane_bits = lane.prbs7(127)
    bench_bits = demux_sources.prbs7()
    shifts = [shift for shift in range(127) if lane_bits[shift:] + lane_bits[:shift] == bench_bits]
    assert len(shifts) == 1


def test_demux_deck_sources_match_the_generator():
    with open(os.path.join(ROOT, "benches", "demux.sp")) as handle:
        deck = handle.read()
    for name, text in demux_sources.sources().items():
        match = re.search(rf"^{name} .*?^\+ \)", deck, re.MULTILINE | re.DOTALL)
        assert match, f"{name} is missing from the demux deck"
        assert match.group(0) == text, f"{name} differs from benches/demux_sources.py"


def test_sources_step_at_each_change_of_the_pattern():
    text = demux_sources.source("Vx", "x", "edge", [0, 0, 1, 1, 0], "0", "{vdd}")
    assert text.splitlines()[1] == "+ 0 0 {edge(2)} 0 {edge(2)+tedge} {vdd} {edge(4)} {vdd} {edge(4)+tedge} 0"
