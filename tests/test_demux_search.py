"""Demux timing bench: its searches and measurements against signals with known answers."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import demux  # noqa: E402

PS = 1e-12


# Walks

def test_ramp_bounds_match_the_deck():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed")
    with open(demux.DECK) as handle:
        deck = handle.read()
    lines = re.findall(r"^\.param (?:step_fast|ramp_a|ramp_peak).*$", deck, re.MULTILINE)
    text = ("ramp\n" + "\n".join(lines) + "\n.csparam first={ramp_start} top={ramp_b} "
            "back={ramp_b+ramp_peak/step_fast} last={ramp_d}\nV1 x 0 1\nR1 x 0 1\n.control\nop\n"
            "echo \"ramp $&first $&top $&back $&last\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True)
    line = next(line for line in result.stdout.splitlines() if line.startswith("ramp "))
    assert [round(float(value)) for value in line.split()[1:]] == [
        demux.RAMP_FIRST, demux.RAMP_TOP, demux.RAMP_BACK, demux.RAMP_LAST]


def walk_case(failing_bits, late, first=10, count=12):
    """A walk over bits 10 to 21 whose even bits move an edge, 5 ps more each, and whose given edges fail."""
    delays = {k: 30 * PS + (k - first) * 5 * PS * (1 if late else -1) for k in range(first, first + count, 2)}
    wrong = {(k if late else k - 1): int(k in failing_bits) for k in range(first, first + count)}
    return range(first, first + count), delays, wrong


@pytest.mark.parametrize("late", [True, False])
def test_walk_edge_keeps_the_last_edge_before_the_first_failure(late):
    bits, delays, wrong = walk_case({16, 17, 18, 20}, late)
    # bit 17 moves no edge, so the failure at bit 16 ends the walk after the pass at bit 14
    assert demux.walk_edge(bits, delays, wrong, late) == (pytest.approx(30 * PS + (20 if late else -20) * PS), 14)


def test_walk_edge_skips_edges_without_a_read():
    bits, delays, wrong = walk_case({16}, True)
    del wrong[14]
    assert demux.walk_edge(bits, delays, wrong, True)[1] == 12


def test_walk_edge_reads_the_bit_before_on_the_early_walk():
    bits, delays, _ = walk_case(set(), False)
    wrong = {k: int(k == 15) for k in range(9, 22)}
    # the early walk blames the edge after the wrong bit, the late walk the wrong bit's own edge
    assert demux.walk_edge(bits, delays, wrong, False)[1] == 14
    wrong = {k: int(k == 16) for k in range(9, 22)}
    assert demux.walk_edge(bits, delays, wrong, True)[1] == 14


def test_walk_edge_fails_at_a_failing_first_edge_and_without_a_failure():
    bits, delays, wrong = walk_case({10}, True)
    with pytest.raises(demux.DemuxError):
        demux.walk_edge(bits, delays, wrong, True)
    bits, delays, wrong = walk_case(set(), True)
    with pytest.raises(demux.DemuxError):
        demux.walk_edge(bits, delays, wrong, True)


# Edges and delays

def square(time, period, delay, vdd=0.7, edge=10 * PS):
    """A clock of the given period, high in the first half, with linear edges centred on its crossings."""
    phase = (time - delay) % period
    ramp = [np.clip((phase - centre + edge / 2) / edge, 0, 1) for centre in (0, period / 2, period)]
    return vdd * np.where(time < delay - edge / 2, 0, ramp[0] - ramp[1] + ramp[2])


def test_crossings_find_both_edges_with_direction():
    time = np.arange(0, 1e-9, 0.1 * PS)
    clock = square(time, 250 * PS, 100 * PS)
    edges, rising = demux.crossings(time, clock, 0.35)
    assert edges[:3] == pytest.approx([100 * PS, 225 * PS, 350 * PS], abs=0.05 * PS)
    assert list(rising[:3]) == [True, False, True]


def test_transition_delays_follow_the_pattern_and_fail_on_a_wrong_one():
    pattern = [k % 2 for k in range(40)]
    clock = np.arange(40) * 125 * PS
    edges = clock[1:] + 27 * PS
    rising = np.array([pattern[k] == 1 for k in range(1, 40)])
    delays = demux.transition_delays(pattern, edges, rising, clock, "data")
    assert delays[1] == pytest.approx(27 * PS) and delays[39] == pytest.approx(27 * PS)
    with pytest.raises(demux.DemuxError):
        demux.transition_delays(pattern, edges, ~rising, clock, "data")
    with pytest.raises(demux.DemuxError):
        demux.transition_delays(pattern, edges[:10], rising[:10], clock, "data")


@pytest.mark.parametrize("early, late", [(12 * PS, 40 * PS), (40 * PS, 12 * PS)])
def test_slack_takes_the_least_setup_and_hold_in_either_order(early, late):
    clock = np.arange(20) * 250 * PS
    data = np.array([5 * 250 * PS + early, 9 * 250 * PS - late, 12 * 250 * PS + 125 * PS])
    setup, hold = demux.slack(data, clock, 1e-9)
    assert setup == pytest.approx(min(late, 250 * PS - early, 125 * PS))
    assert hold == pytest.approx(min(early, 250 * PS - late, 125 * PS))
    with pytest.raises(demux.DemuxError):
        demux.slack(data, clock, 10e-9)


def test_rise_time_of_a_known_edge():
    time = np.arange(0, 4e-9, 0.1 * PS)
    clock = square(time, 125 * PS, 0.0, edge=20 * PS)
    assert demux.rise_time(time, clock, 0.07, 0.63, 2e-9) == pytest.approx(16 * PS, abs=0.2 * PS)


# Words and latency

def test_align_finds_the_even_offset_and_counts_errors():
    even = [int(b) for b in np.random.default_rng(2).integers(0, 2, 96)]
    odd = [int(b) for b in np.random.default_rng(3).integers(0, 2, 96)]
    sent = [bit for pair in zip(even, odd) for bit in pair]
    received = sent[40:168]
    assert demux.align(received, even, odd) == (0, 40)
    received[7] ^= 1
    assert demux.align(received, even, odd) == (1, 40)


def test_level1_errors_read_three_and_two_bits_back():
    step = 0.5 * PS
    time = np.arange(0, 4e-9, step)
    first_rise = demux.TCK0
    clock4 = square(time, 250 * PS, demux.RELEASE + 100 * PS)
    pattern = [int(b) for b in np.random.default_rng(4).integers(0, 2, 40)]
    # each output holds the bit it should hold at every falling edge of clk4
    edges, rising = demux.crossings(time, clock4, 0.35)
    falls = edges[~rising]
    outputs = [np.zeros_like(time), np.zeros_like(time)]
    for moment in falls:
        cycle = int(np.floor((moment - first_rise) / demux.TBIT + 0.5))
        window = (time > moment - 50 * PS) & (time < moment + 50 * PS)
        outputs[0][window] = 0.7 * pattern[cycle - 3]
        outputs[1][window] = 0.7 * pattern[cycle - 2]
    wrong = demux.level1_errors(time, outputs, clock4, 0.35, pattern, first_rise)
    assert len(wrong) > 10 and not any(wrong.values())
    flipped = list(pattern)
    bit = sorted(wrong)[5]
    flipped[bit] ^= 1
    wrong = demux.level1_errors(time, outputs, clock4, 0.35, flipped, first_rise)
    assert [k for k, value in wrong.items() if value] == [bit]


# Margins

def nominal_figures(slow=30 * PS, fast=12 * PS):
    return {"slicer_delay_1mv": slow, "slicer_delay_250mv": fast,
            "slacks": [(50 * PS, 60 * PS), (120 * PS, 110 * PS), (250 * PS, 230 * PS)]}


def walks(latest_e=60 * PS, earliest_e=-35 * PS, latest_o=78 * PS, earliest_o=-27 * PS, setup=10 * PS,
          hold=10 * PS):
    return {"e": ((latest_e, 20), (earliest_e, 60)),
            "o": ((latest_o, 30), (earliest_o, 70)),
            "f": ((-setup, 25), (hold, 65))}


def test_margins_of_known_edges():
    setup, hold, cell_setup, cell_hold = demux.margins(nominal_figures(), walks())
    assert setup["retime"] == pytest.approx(30 * PS)
    assert hold["retime"] == pytest.approx(47 * PS)
    assert setup["level1_o"] == pytest.approx(48 * PS)
    assert hold["level1_o"] == pytest.approx(39 * PS)
    assert setup["level1_e"] == pytest.approx(40 * PS)
    assert hold["level3"] == pytest.approx(220 * PS)
    assert (cell_setup, cell_hold) == (pytest.approx(10 * PS), pytest.approx(10 * PS))


@pytest.mark.parametrize("latest_e, latest_o", [(50 * PS, 70 * PS), (70 * PS, 50 * PS)])
def test_least_margin_is_the_worst_boundary_in_either_order(latest_e, latest_o):
    figures = demux.figures(dict(nominal_figures(), errors=0, bits=128, power_mw=0.1, slicer_errors=0,
                                 data_delay_e=25 * PS, data_delay_o=24 * PS, ck_edge=11 * PS,
                                 latency_slicer_to_d16=500 * PS, latency_d16_to_capture=470 * PS,
                                 divider_errors=0, divider_delays=(18 * PS, 19 * PS),
                                 tree_delays=(35 * PS, 52 * PS)),
                            walks(latest_e=latest_e, latest_o=latest_o))
    assert figures["setup_margin_min_ps"] == pytest.approx(20)
    assert figures["hold_margin_min_ps"] == pytest.approx(39)
    assert (figures["divider_delay_min_ps"], figures["divider_delay_max_ps"]) == (pytest.approx(18), pytest.approx(19))
    assert figures["tree_clock_to_d16_min_ps"] == pytest.approx(35)
    assert figures["tree_clock_to_d16_max_ps"] == pytest.approx(52)


# Clock figures for the logic's constraints

def clock_waves(divider_delay=20 * PS, divider_on_fall=True, tree_delay=40 * PS, tree_on_rise=True):
    """clk1g at 1 GHz, clk500 rising after clk1g falls (or rises), and d16 bits changing after clk1g rises (or falls)."""
    time = np.arange(0, 12e-9, 1 * PS)
    waves = {"v(clk1g)": square(time, 1e-9, 100 * PS)}
    divided_start = 100 * PS + (500 * PS if divider_on_fall else 0) + divider_delay
    waves["v(clk500)"] = square(time, 2e-9, divided_start)
    tree_start = 100 * PS + (0 if tree_on_rise else 500 * PS) + tree_delay
    for bit in range(16):
        # each bit changes at every clk1g period, 1 ps later for each higher bit
        waves[f"v(d{bit})"] = square(time, 2e-9, tree_start + bit * PS)
    return time, waves


def test_divider_delay_of_known_edges():
    time, waves = clock_waves(divider_delay=23 * PS)
    low, high = demux.divider_delays(time, waves, 0.35)
    assert (low, high) == (pytest.approx(23 * PS, abs=0.2 * PS), pytest.approx(23 * PS, abs=0.2 * PS))


def test_divider_on_the_wrong_edge_fails():
    time, waves = clock_waves(divider_delay=23 * PS, divider_on_fall=False)
    with pytest.raises(demux.DemuxError, match="not on that edge"):
        demux.divider_delays(time, waves, 0.35)


def test_tree_delay_spans_the_bits():
    time, waves = clock_waves(tree_delay=40 * PS)
    low, high = demux.tree_delays(time, waves, 0.35)
    assert low == pytest.approx(40 * PS, abs=0.2 * PS)
    assert high == pytest.approx(55 * PS, abs=0.2 * PS)


def test_tree_on_the_wrong_edge_fails():
    time, waves = clock_waves(tree_on_rise=False)
    with pytest.raises(demux.DemuxError, match="past its falling edge"):
        demux.tree_delays(time, waves, 0.35)


def test_tree_that_never_changes_fails():
    time, waves = clock_waves()
    for bit in range(16):
        waves[f"v(d{bit})"] = np.zeros_like(time)
    with pytest.raises(demux.DemuxError, match="only 0 changes"):
        demux.tree_delays(time, waves, 0.35)


# Runs that fail

def test_deck_takes_the_corner_and_the_run_parameters(tmp_path):
    text = demux.deck_text("/corner/header.spice", "/corner/cells.spice", {"sweep": 1, "stop_time": 11.5e-9})
    assert ".include /corner/header.spice\n.include /corner/cells.spice\n" in text
    assert "7nm_TT.pm" not in text and "../analog/slicer.sp" not in text
    assert re.search(r"^\.param sweep=1 ", text, re.MULTILINE)
    assert re.search(r"\bstop_time=1\.15e-08\b", text)
    with pytest.raises(demux.DemuxError):
        demux.deck_text("h", "n", {"no_such_parameter": 1})


def test_check_log_fails_on_an_abort_with_exit_code_zero():
    with open(os.path.join(HERE, "cases", "aborted.log")) as handle:
        text = handle.read()
    with pytest.raises(demux.DemuxError):
        demux.check_log(text, 0)
    with pytest.raises(demux.DemuxError):
        demux.check_log("Circuit: x\nTransient analysis\n", 1)


def test_wire_load_factor_from_the_sign_off(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_WIRELOAD", raising=False)
    assert demux.wire_load() == 1.0
    monkeypatch.setenv("SIGNOFF_WIRELOAD", "2")
    assert demux.wire_load() == 2.0
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    text = demux.deck_text(str(header), str(header), {"wireload": demux.wire_load()})
    assert re.search(r"^\.param wireload=2$", text, re.MULTILINE)
    assert not re.search(r"^\.param wireload=1$", text, re.MULTILINE)


@pytest.mark.parametrize("text", ["two", "0", "-1", ""])
def test_a_garbled_wire_load_factor_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_WIRELOAD", text)
    with pytest.raises(demux.DemuxError):
        demux.wire_load()


# Start of the bench slicers

def trim_start_case(scale=1.0):
    """Trim node voltages with a distinct value at each node."""
    return {node: round(0.01 * (index + 1) * scale, 4) for index, node in enumerate(demux.TRIM_NODES)}


def test_deck_starts_both_bench_slicers_at_the_given_voltages():
    start = trim_start_case()
    text = demux.deck_text("h", "n", {"sweep": 0}, start)
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 2
    for slicer, line in zip(demux.BENCH_SLICERS, lines):
        for node, value in start.items():
            assert f"v({slicer}.{node})={value:.6g}" in line.split()
    # the deck's own values from tt are gone, continuation lines too
    assert "0.450045" not in text and not re.search(r"^\+ v\(xslow\.", text, re.MULTILINE)


def test_deck_keeps_its_own_start_without_one():
    text = demux.deck_text("h", "n", {"sweep": 0})
    assert re.search(r"^\.ic v\(xslow\.dacp\)=0\.450045 ", text, re.MULTILINE)
    assert re.search(r"^\+ v\(xfast\.dacp\)=0\.450045 ", text, re.MULTILINE)


def test_a_start_without_every_trim_node_fails():
    start = trim_start_case()
    del start["laddern6"]
    with pytest.raises(demux.DemuxError):
        demux.deck_text("h", "n", {"sweep": 0}, start)


def operating_point_text(values):
    return "\n".join(f"v(xslicer.{node}) = {value:.10e}" for node, value in values.items()) + "\n"


def test_trim_start_values_read_every_node():
    values = trim_start_case(scale=2.0)
    assert demux.trim_start_values(operating_point_text(values), 0.7) == pytest.approx(values)


@pytest.mark.parametrize("fault", ["missing", "garbled", "above", "below"])
def test_trim_start_values_fail_on_a_missing_garbled_or_impossible_voltage(fault):
    values = trim_start_case()
    text = operating_point_text(values)
    if fault == "missing":
        text = text.replace("v(xslicer.dacn)", "v(xslicer.other)")
    elif fault == "garbled":
        text = text.replace(f"v(xslicer.dacp) = {values['dacp']:.10e}", "v(xslicer.dacp) = 0.4x5")
    else:
        text += f"v(xslicer.ladderp3) = {0.9 if fault == 'above' else -0.2}\n"
        text = text.replace(f"v(xslicer.ladderp3) = {values['ladderp3']:.10e}\n", "")
    with pytest.raises(demux.DemuxError):
        demux.trim_start_values(text, 0.7)


def test_trim_start_deck_holds_one_slicer_with_the_clock_low(tmp_path):
    text = demux.trim_start_deck("/corner/header.spice", "/corner/cells.spice", 2)
    assert ".include /corner/header.spice\n.include /corner/cells.spice\n" in text
    assert re.search(r"^\.param wireload=2$", text, re.MULTILINE)
    assert re.search(r"^Xslicer inp inn 0 q qb( 0){8} supply 0 slicer$", text, re.MULTILINE)
    for node in demux.TRIM_NODES:
        assert f"v(xslicer.{node})" in text


def test_corner_supply_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.param vdd=0.735\n.param rfac=0.8\n")
    assert demux.corner_supply(str(header)) == 0.735
    header.write_text("* no supply\n.param rfac=0.8\n")
    with pytest.raises(demux.DemuxError):
        demux.corner_supply(str(header))
