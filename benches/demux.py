#!/usr/bin/env python3
"""Demultiplexer timing bench."""
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [HERE, ROOT]

import demux_sources  # noqa: E402
from model.ngspice_log import ABORT_PATTERNS as NGSPICE_ABORTS, abort_line  # noqa: E402

DECK = os.path.join(HERE, "demux.sp")
LEAVES = ["slicer", "tspc_dff", "tspc_demux2", "tspc_div2"]

TBIT = 125e-12
TCK0 = 300e-12
RELEASE = TCK0 + 3 * TBIT + 20e-12
WORDS = 8
NOMINAL_STOP = 12e-9
# Largest time step. The bench has no delay line, whose edges carry most of the lane's step error: at tt every
# margin moved by at most 0.13 ps from a 1 ps step, under 1 % of the rows' 15 ps.
STEP = 2e-12

# The deck's ramp: the late walk runs from bit 13 to 38, the early walk from bit 52 to 87, and the last early edge
# is read three bits after it
RAMP_FIRST = 12
RAMP_TOP = 38
RAMP_BACK = 52
RAMP_LAST = 87
SWEEP_STOP = TCK0 + (RAMP_LAST + 4) * TBIT

SAVED = (["v(vdd_dut)", "v(ck)", "v(clk4)", "v(clk2)", "v(clk1g)", "v(clk500)", "v(slicer_e)", "v(slicer_o)",
          "v(retimed)", "i(vdut)"]
         + [f"v(xtree_{path}.split{index})" for path in "eo" for index in ("0", "1")]
         + [f"v(xtree_{path}.split{index})" for path in "eo" for index in ("00", "01", "10", "11")]
         + [f"v(d{bit})" for bit in range(16)]
         + ["v(slow_q)", "v(fast_q)", "v(fixture_clk)", "v(fixture_d)", "v(fixture_q0)", "v(fixture_q1)"])

# The bench slicers and the nodes of their trim ladders and gates, which start at their operating point
BENCH_SLICERS = ["xslow", "xfast"]
TRIM_NODES = ["dacp", "dacn"] + [f"ladder{side}{bit}" for side in "pn" for bit in range(7)]
BENCH_COMMON_MODE = 0.45

# Aborts, with an interrupted run
ABORT_PATTERNS = NGSPICE_ABORTS + [r"interrupted"]


class DemuxError(Exception):
    """A run that cannot give a figure."""


# Deck

def deck_text(header, netlist, parameters, start=None):
    """The bench deck at the corner, with the given run parameters in place of the defaults.

    start maps each trim node of the bench slicers to its starting voltage; without it the deck keeps its own.
    """
    with open(DECK) as handle:
        text = handle.read()
    if start is not None:
        text = start_lines_replaced(text, start)
    hand_run = (".param vdd=0.70 rfac=1.0 cfac=1.0\n"
                ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n")
    if hand_run not in text:
        raise DemuxError("the deck's hand-run header is missing")
    text = text.replace(hand_run, f".include {header}\n.include {netlist}\n")
    for leaf in LEAVES:
        line = f".include ../analog/{leaf}.sp\n"
        if line not in text:
            raise DemuxError(f"the deck does not include {leaf}")
        text = text.replace(line, "")
    text = text.replace(".include ../analog/", f".include {os.path.join(ROOT, 'analog')}/")
    for name, value in parameters.items():
        pattern = rf"(^\.param .*\b{name}=)(\S+)"
        if not re.search(pattern, text, re.MULTILINE):
            raise DemuxError(f"the deck has no parameter {name}")
        text = re.sub(pattern, lambda match: f"{match.group(1)}{value:.6g}", text, count=1, flags=re.MULTILINE)
    return text


# Start of the bench slicers

def start_lines_replaced(text, start):
    """The deck with its bench slicers' trim nodes started at the given voltages."""
    missing = [node for node in TRIM_NODES if node not in start]
    if missing:
        raise DemuxError(f"no starting voltage for the trim nodes {', '.join(missing)}")
    pattern = re.compile(r"^\.ic v\(xslow\..*\n(?:\+.*\n)*", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise DemuxError("the deck has no single .ic line of the bench slicers")
    lines = []
    for slicer in BENCH_SLICERS:
        lines.append(".ic " + " ".join(f"v({slicer}.{node})={start[node]:.6g}" for node in TRIM_NODES) + "\n")
    return pattern.sub(lambda match: "".join(lines), text, count=1)


def trim_start_deck(header, netlist, wireload):
    """One bench slicer at its operating point: clock low, trim code 0, inputs at the bench's common mode."""
    nodes = " ".join(f"v(xslicer.{node})" for node in TRIM_NODES)
    return "\n".join([
        "Demux bench slicer trim start",
        f".include {header}",
        f".include {netlist}",
        f".param wireload={wireload:.6g}",
        ".param cw={0.15f*cfac*wireload}",
        f".param vcm={BENCH_COMMON_MODE}",
        "Vsupply supply 0 {vdd}",
        "Vinput source 0 {vcm}",
        "Rinputp source inp {300*rfac}",
        "Rinputn source inn {300*rfac}",
        "Xslicer inp inn 0 q qb 0 0 0 0 0 0 0 0 supply 0 slicer",
        ".control",
        "set num_threads=1",
        "op",
        f"print {nodes}",
        ".endc",
        ".end",
        "",
    ])


def trim_start_values(text, vdd):
    """Voltages of the trim nodes printed by the operating point, each within the supply."""
    values = {}
    for node in TRIM_NODES:
        match = re.search(rf"^v\(xslicer\.{node}\)\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise DemuxError(f"the operating point gives no voltage for {node}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise DemuxError(f"garbled voltage of {node}: {match.group(1)!r}") from None
        if not (np.isfinite(value) and -0.05 * vdd <= value <= 1.05 * vdd):
            raise DemuxError(f"the voltage of {node}, {value:.4g} V, lies outside the supply of {vdd:.4g} V")
        values[node] = value
    return values


def trim_start(folder, header, netlist):
    """The bench slicers' trim nodes at their operating point at the corner and wire load."""
    print("demux: operating point of the bench slicers' trim ladders", file=sys.stderr)
    path = os.path.join(folder, "trim_start.sp")
    with open(path, "w") as handle:
        handle.write(trim_start_deck(header, netlist, wire_load()))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "trim_start.log"), "w") as log:
        log.write(text)
    if result.returncode != 0:
        raise DemuxError(f"the trim start's ngspice exited with code {result.returncode}")
    line = abort_line(text, ABORT_PATTERNS)
    if line:
        raise DemuxError(f"the trim start's ngspice aborted: {line}")
    return trim_start_values(text, corner_supply(header))


def corner_supply(header):
    """The corner's supply voltage from its header."""
    with open(header) as handle:
        match = re.search(r"^\.param vdd=(\S+)", handle.read(), re.MULTILINE)
    if not match:
        raise DemuxError(f"{header} sets no supply voltage")
    return float(match.group(1))


def check_log(text, returncode):
    """Raise on a failed or aborted ngspice run."""
    if returncode != 0:
        raise DemuxError(f"ngspice exited with code {returncode}")
    line = abort_line(text, ABORT_PATTERNS)
    if line:
        raise DemuxError(f"ngspice aborted: {line}")
    if "transient" not in text.lower():
        raise DemuxError("ngspice log shows no transient analysis")


def wire_load():
    """The wire-load factor that a sweep of the sign-off sets, 1 without one."""
    text = os.environ.get("SIGNOFF_WIRELOAD", "1")
    try:
        factor = float(text)
    except ValueError:
        raise DemuxError(f"wire-load factor {text!r} is not a number") from None
    if not factor > 0:
        raise DemuxError(f"wire-load factor {factor} is not positive")
    return factor


def run(folder, header, netlist, name, parameters, start):
    """Run the deck once and return time and the saved vectors."""
    # The deck's own wire-load default follows the header, so set the factor in its place
    parameters = {**parameters, "wireload": wire_load()}
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(header, netlist, parameters, start))
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(log_path) as log:
        check_log(log.read(), os.waitstatus_to_exitcode(status))
    print(f"demux: {name} run took {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes", file=sys.stderr)
    waves = os.path.join(folder, "demux_waves.txt")
    if not os.path.isfile(waves):
        raise DemuxError(f"missing waveform file {waves}")
    try:
        data = np.loadtxt(waves, ndmin=2)
    except ValueError as error:
        raise DemuxError(f"garbled waveform file {waves}: {error}") from error
    os.replace(waves, os.path.join(folder, f"{name}_waves.txt"))
    if data.shape[1] != 2 * len(SAVED) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise DemuxError(f"waveform file of the {name} run has {data.shape} values")
    time = data[:, 0]
    if time[-1] < parameters["stop_time"] * 0.999:
        raise DemuxError(f"the {name} run stopped at {time[-1]:.4g} s")
    return time, {vector: data[:, 2 * index + 1] for index, vector in enumerate(SAVED)}


# Edges

def crossings(time, signal, level):
    """Times at which the signal crosses the level, and whether each crossing rises."""
    above = signal > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def clock_edges(time, clock, level, first):
    """Rising edges of CK from the first pulse on, and the falling edge after each."""
    edges, rising = crossings(time, clock, level)
    keep = edges > first - 10e-12
    edges, rising = edges[keep], rising[keep]
    rises = edges[rising]
    if len(rises) == 0:
        raise DemuxError("CK never rises")
    falls = edges[~rising & (edges > rises[0])]
    return rises, falls


def transition_delays(pattern, edges, rising, clock, name):
    """Delay of each data transition after the clock edge of its bit, by bit; the directions must match."""
    delays = {}
    pointer = 0
    for k in range(1, len(pattern)):
        if pattern[k] == pattern[k - 1] or k >= len(clock):
            continue
        if pointer >= len(edges):
            break
        if bool(rising[pointer]) != bool(pattern[k]):
            raise DemuxError(f"{name} does not carry the pattern at bit {k}")
        delays[k] = edges[pointer] - clock[k]
        pointer += 1
    if pointer < 20:
        raise DemuxError(f"{name} carries only {pointer} transitions")
    return delays


# Nominal run

def slicer_delays(time, waves, level, rises, falls, even, odd):
    """Slowest delay of the slicer at 1 mV after CK rises and fastest at 250 mV after CK falls; wrong decisions."""
    errors = 0
    slowest, fastest = 0.0, None
    slow_edges, _ = crossings(time, waves["v(slow_q)"], level)
    fast_edges, _ = crossings(time, waves["v(fast_q)"], level)
    for k in range(4, len(falls) - 1):
        if k >= len(even) or k >= len(rises):
            break
        if (np.interp(rises[k] + 100e-12, time, waves["v(slow_q)"]) > level) != bool(even[k]):
            errors += 1
        if even[k] != even[k - 1]:
            inside = slow_edges[(slow_edges > rises[k]) & (slow_edges < rises[k] + 100e-12)]
            if len(inside):
                slowest = max(slowest, inside.max() - rises[k])
    for k in range(4, len(falls) - 1):
        if k >= len(odd):
            break
        if (np.interp(falls[k] + 100e-12, time, waves["v(fast_q)"]) > level) != bool(odd[k]):
            errors += 1
        if odd[k] != odd[k - 1]:
            inside = fast_edges[(fast_edges > falls[k]) & (fast_edges < falls[k] + 100e-12)]
            if len(inside):
                fastest = inside.min() - falls[k] if fastest is None else min(fastest, inside.min() - falls[k])
    if slowest == 0.0 or fastest is None:
        raise DemuxError("the slicers showed no delay")
    return slowest, fastest, errors


def divider_errors(time, waves, level):
    """Rising edges of each divider output whose period is off by more than 3 ps, after the trees start."""
    errors = 0
    for name, period in (("v(clk4)", 250e-12), ("v(clk2)", 500e-12), ("v(clk1g)", 1e-9), ("v(clk500)", 2e-9)):
        edges, rising = crossings(time, waves[name], level)
        edges = edges[rising & (edges > RELEASE + 1e-9)]
        if len(edges) < 3:
            raise DemuxError(f"fewer than two periods of {name}")
        errors += int(np.sum(np.abs(np.diff(edges) - period) > 3e-12))
    return errors


def divider_delays(time, waves, level):
    """Least and greatest time from clk1g falling to clk500 rising, once the dividers run."""
    edges, rising = crossings(time, waves["v(clk1g)"], level)
    falls = edges[~rising]
    divided, divided_rising = crossings(time, waves["v(clk500)"], level)
    delays = []
    for rise in divided[divided_rising & (divided > RELEASE + 1e-9)]:
        before = falls[falls < rise]
        if len(before):
            delays.append(rise - before[-1])
    if len(delays) < 3:
        raise DemuxError(f"only {len(delays)} clk500 rising edges after a clk1g falling edge")
    # clk500 toggles on clk1g's falling edge, so a rise a quarter period or more after one follows the other edge
    if max(delays) >= 250e-12:
        raise DemuxError(f"clk500 rises {max(delays) * 1e12:.1f} ps after clk1g falls, not on that edge")
    return min(delays), max(delays)


def tree_delays(time, waves, level):
    """Least and greatest time from clk1g rising to a change of d16, once the trees run."""
    edges, rising = crossings(time, waves["v(clk1g)"], level)
    rises = edges[rising]
    delays = []
    for bit in range(16):
        changes = crossings(time, waves[f"v(d{bit})"], level)[0]
        for change in changes[changes > RELEASE + 1e-9]:
            before = rises[rises < change]
            if len(before):
                delays.append(change - before[-1])
    if len(delays) < 16:
        raise DemuxError(f"only {len(delays)} changes of d16 after a clk1g rising edge")
    # The trees launch on clk1g rising and the logic captures on clk1g falling
    if max(delays) >= 500e-12:
        raise DemuxError(f"d16 changes {max(delays) * 1e12:.1f} ps after clk1g rises, past its falling edge")
    return min(delays), max(delays)


def words(time, waves, level):
    """d16 at each clk1g falling edge after the trees fill, and the capture edges."""
    edges, rising = crossings(time, waves["v(clk1g)"], level)
    capture = edges[~rising & (edges > RELEASE)][2:]
    if len(capture) < WORDS + 1:
        raise DemuxError(f"only {len(capture)} d16 capture edges after reset")
    received = []
    for w in range(WORDS):
        received += [int(np.interp(capture[w + 1], time, waves[f"v(d{bit})"]) > level) for bit in range(16)]
    return received, capture


def align(received, even, odd):
    """The even offset into the bits sent at which the words agree best, and the errors there."""
    sent = [bit for pair in zip(even, odd) for bit in pair]
    best, offset = None, None
    for start in range(0, len(sent) - len(received) + 1, 2):
        wrong = sum(a != b for a, b in zip(received, sent[start:start + len(received)]))
        if best is None or wrong < best:
            best, offset = wrong, start
    if offset is None:
        raise DemuxError("no alignment of the words with the bits sent")
    return best, offset


def latency(time, waves, level, capture, offset, falls, delay_o):
    """Longest time from the newest bit at the slicer to its word at d16, and the least wait to capture."""
    longest, least_wait = 0.0, None
    changes = [crossings(time, waves[f"v(d{bit})"], level)[0] for bit in range(16)]
    for w in range(WORDS):
        newest = (16 * w + offset + 14) // 2
        if newest >= len(falls):
            raise DemuxError("a word's newest bit has no CK edge")
        slicer_time = falls[newest] + delay_o
        valid = capture[w]
        for edges in changes:
            inside = edges[(edges > capture[w]) & (edges < capture[w + 1])]
            if len(inside):
                valid = max(valid, inside.max())
        longest = max(longest, valid - slicer_time)
        wait = capture[w + 1] - valid
        least_wait = wait if least_wait is None else min(least_wait, wait)
    return longest, least_wait


def slack(data_edges, clock, window_start):
    """Least time from a data edge to the next clock edge, and from the clock edge before it, after window_start."""
    setup = hold = None
    for edge in data_edges[data_edges > window_start]:
        after = np.searchsorted(clock, edge)
        if after == 0 or after >= len(clock):
            continue
        setup = clock[after] - edge if setup is None else min(setup, clock[after] - edge)
        hold = edge - clock[after - 1] if hold is None else min(hold, edge - clock[after - 1])
    if setup is None:
        raise DemuxError("no data edge lies between two clock edges")
    return setup, hold


def tree_slacks(time, waves, level):
    """Setup and hold slack at the first level of tree E and at the second and third levels of both trees."""
    window = RELEASE + 2.5e-9
    levels = (("v(clk4)", ["v(retimed)"]),
              ("v(clk2)", [f"v(xtree_{p}.split{i})" for p in "eo" for i in ("0", "1")]),
              ("v(clk1g)", [f"v(xtree_{p}.split{i})" for p in "eo" for i in ("00", "01", "10", "11")]))
    result = []
    for clock_name, nets in levels:
        clock = crossings(time, waves[clock_name], level)[0]
        pairs = [slack(crossings(time, waves[net], level)[0], clock, window) for net in nets]
        result.append((min(p[0] for p in pairs), min(p[1] for p in pairs)))
    return result


def rise_time(time, signal, low, high, after):
    """10 to 90 % time of the first rising edge after a time."""
    start = time > after
    t, v = time[start], signal[start]
    first_low = np.nonzero(v < low)[0]
    if len(first_low) == 0:
        raise DemuxError("CK never falls below 10 %")
    t, v = t[first_low[0]:], v[first_low[0]:]
    edges = []
    for threshold in (low, high):
        index = np.nonzero(v >= threshold)[0]
        if len(index) == 0:
            raise DemuxError("CK never rises past 90 %")
        i = index[0]
        edges.append(t[i - 1] + (threshold - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]))
    return edges[1] - edges[0]


def nominal(folder, header, netlist, start):
    """Figures of the nominal run."""
    print("demux: nominal run, PRBS7 with each slicer output 30 ps after its clock edge", file=sys.stderr)
    time, waves = run(folder, header, netlist, "nominal", {"sweep": 0, "step": STEP, "stop_time": NOMINAL_STOP},
                      start)
    supply = waves["v(vdd_dut)"][-1]
    level = supply / 2
    even, odd, _ = demux_sources.patterns()
    rises, falls = clock_edges(time, waves["v(ck)"], level, TCK0)
    e_edges, e_rising = crossings(time, waves["v(slicer_e)"], level)
    o_edges, o_rising = crossings(time, waves["v(slicer_o)"], level)
    delay_e = np.mean(list(transition_delays(even, e_edges, e_rising, rises, "slicer_e").values()))
    delay_o = np.mean(list(transition_delays(odd, o_edges, o_rising, falls, "slicer_o").values()))
    slowest, fastest, slicer_errors = slicer_delays(time, waves, level, rises, falls, even, odd)
    if slicer_errors:
        raise DemuxError(f"the slicers made {slicer_errors} wrong decisions")
    received, capture = words(time, waves, level)
    errors, offset = align(received, even, odd)
    print(f"demux: {len(received)} bits compared, words start at sent bit {offset}", file=sys.stderr)
    longest, least_wait = latency(time, waves, level, capture, offset, falls, delay_o)
    inside = time >= 4e-9
    power = -np.trapezoid(waves["i(vdut)"][inside], time[inside]) / (time[inside][-1] - time[inside][0]) * supply
    return {
        "errors": errors, "bits": len(received), "power_mw": power * 1e3,
        "slacks": tree_slacks(time, waves, level),
        "slicer_delay_1mv": slowest, "slicer_delay_250mv": fastest, "slicer_errors": slicer_errors,
        "data_delay_e": delay_e, "data_delay_o": delay_o,
        "ck_edge": rise_time(time, waves["v(ck)"], 0.1 * supply, 0.9 * supply, 2e-9),
        "latency_slicer_to_d16": longest, "latency_d16_to_capture": least_wait,
        "divider_errors": divider_errors(time, waves, level),
        "divider_delays": divider_delays(time, waves, level),
        "tree_delays": tree_delays(time, waves, level),
    }


# Sweep run

def level1_errors(time, signals, clock4, level, pattern, first_rise):
    """Wrong bits at the two outputs of a first-level cell, read on clk4 falling: bits three and two CK edges back."""
    edges, rising = crossings(time, clock4, level)
    falls = edges[~rising & (edges > RELEASE)]
    wrong = {}
    for seen, moment in enumerate(falls, start=1):
        cycle = int(np.floor((moment - first_rise) / TBIT + 0.5))
        if seen <= 2 or cycle - 2 >= len(pattern):
            continue
        for output, back in ((signals[0], 3), (signals[1], 2)):
            wrong[cycle - back] = int((np.interp(moment, time, output) > level) != bool(pattern[cycle - back]))
    return wrong


def fixture_errors(time, waves, level, edges, pattern):
    """Wrong bits at the lone cell's outputs, read on its clock falling: bits three and two edges back."""
    wrong = {}
    for n in range(5, len(edges)):
        if n % 2 == 1 and n - 2 < len(pattern):
            for output, back in (("v(fixture_q0)", 3), ("v(fixture_q1)", 2)):
                value = np.interp(edges[n], time, waves[output]) > level
                wrong[n - back] = int(value != bool(pattern[n - back]))
    return wrong


def walk_edge(bits, delays, wrong, late):
    """The delay and bit of the last edge that passes before the first that fails, along a walk.

    Only bits whose edge moved and whose capture was read count. On the late walk an edge fails when its own bit
    is read wrong, on the early walk when the bit before it is.
    """
    passed = None
    for k in bits:
        read = k if late else k - 1
        if k not in delays or read not in wrong:
            continue
        if wrong[read]:
            if passed is None:
                raise DemuxError(f"the walk fails at its first edge, bit {k}")
            return passed
        passed = (delays[k], k)
    raise DemuxError("the walk ends with no failing edge")


def sweep(folder, header, netlist, start):
    """Latest and earliest passing edges of E, O and the lone cell: (delay, bit) for each walk."""
    print("demux: sweep run, every data source walks up to 70 ps late and 91 ps early", file=sys.stderr)
    time, waves = run(folder, header, netlist, "sweep", {"sweep": 1, "step": STEP, "stop_time": SWEEP_STOP},
                      start)
    level = waves["v(vdd_dut)"][-1] / 2
    even, odd, every = demux_sources.patterns()
    rises, falls = clock_edges(time, waves["v(ck)"], level, TCK0)
    fixture_clock, _ = crossings(time, waves["v(fixture_clk)"], level)
    fixture_clock = fixture_clock[fixture_clock > TCK0 - 10e-12]
    sources = {
        "e": (even, "v(slicer_e)", rises,
              level1_errors(time, (waves["v(xtree_e.split0)"], waves["v(xtree_e.split1)"]), waves["v(clk4)"],
                            level, even, rises[0])),
        "o": (odd, "v(slicer_o)", falls,
              level1_errors(time, (waves["v(xtree_o.split0)"], waves["v(xtree_o.split1)"]), waves["v(clk4)"],
                            level, odd, rises[0])),
        "f": (every, "v(fixture_d)", fixture_clock, fixture_errors(time, waves, level, fixture_clock, every)),
    }
    walks = {}
    for source, (pattern, net, clock, wrong) in sources.items():
        edges, rising = crossings(time, waves[net], level)
        delays = transition_delays(pattern, edges, rising, clock, net)
        late = walk_edge(range(RAMP_FIRST + 1, RAMP_TOP + 1), delays, wrong, True)
        early = walk_edge(range(RAMP_BACK, RAMP_LAST + 1), delays, wrong, False)
        if source == "f":
            # the lone cell's setup is read against the clock edge after the data edge
            delay, bit = late
            late = (delay + clock[bit] - clock[bit + 1], bit)
        walks[source] = (late, early)
    return walks


def margins(nominal_figures, walks):
    """Setup and hold margins at the retime and at each tree level, in the order the bench prints them."""
    (latest_e, earliest_e) = (walks["e"][0][0], walks["e"][1][0])
    (latest_o, earliest_o) = (walks["o"][0][0], walks["o"][1][0])
    cell_setup, cell_hold = -walks["f"][0][0], walks["f"][1][0]
    slow, fast = nominal_figures["slicer_delay_1mv"], nominal_figures["slicer_delay_250mv"]
    slacks = nominal_figures["slacks"]
    setup = {"retime": latest_e - slow, "level1_o": latest_o - slow, "level1_e": slacks[0][0] - cell_setup,
             "level2": slacks[1][0] - cell_setup, "level3": slacks[2][0] - cell_setup}
    hold = {"retime": fast - earliest_e, "level1_o": fast - earliest_o, "level1_e": slacks[0][1] - cell_hold,
            "level2": slacks[1][1] - cell_hold, "level3": slacks[2][1] - cell_hold}
    return setup, hold, cell_setup, cell_hold


def figures(nominal_figures, walks):
    """Every printed figure, in ps where timed."""
    setup, hold, cell_setup, cell_hold = margins(nominal_figures, walks)
    ps = 1e12
    result = {
        "errors": nominal_figures["errors"],
        "bits": nominal_figures["bits"],
        "power_mw": nominal_figures["power_mw"],
        "setup_margin_min_ps": min(setup.values()) * ps,
        "hold_margin_min_ps": min(hold.values()) * ps,
    }
    for boundary in ("retime", "level1_o", "level1_e", "level2", "level3"):
        result[f"setup_margin_{boundary}_ps"] = setup[boundary] * ps
        result[f"hold_margin_{boundary}_ps"] = hold[boundary] * ps
    result.update({
        "cell_setup_ps": cell_setup * ps,
        "cell_hold_ps": cell_hold * ps,
        "latest_slicer_e_ps": walks["e"][0][0] * ps,
        "earliest_slicer_e_ps": walks["e"][1][0] * ps,
        "latest_slicer_o_ps": walks["o"][0][0] * ps,
        "earliest_slicer_o_ps": walks["o"][1][0] * ps,
        "slicer_delay_1mv_ps": nominal_figures["slicer_delay_1mv"] * ps,
        "slicer_delay_250mv_ps": nominal_figures["slicer_delay_250mv"] * ps,
        "slicer_errors": nominal_figures["slicer_errors"],
        "data_delay_e_ps": nominal_figures["data_delay_e"] * ps,
        "data_delay_o_ps": nominal_figures["data_delay_o"] * ps,
        "ck_edge_ps": nominal_figures["ck_edge"] * ps,
        "latency_slicer_to_d16_ps": nominal_figures["latency_slicer_to_d16"] * ps,
        "latency_d16_to_capture_ps": nominal_figures["latency_d16_to_capture"] * ps,
        "divider_errors": nominal_figures["divider_errors"],
        "divider_delay_min_ps": nominal_figures["divider_delays"][0] * ps,
        "divider_delay_max_ps": nominal_figures["divider_delays"][1] * ps,
        "tree_clock_to_d16_min_ps": nominal_figures["tree_delays"][0] * ps,
        "tree_clock_to_d16_max_ps": nominal_figures["tree_delays"][1] * ps,
    })
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"demux: {missing} is not set; run the bench through signoff")
    for path in (header, netlist):
        if not os.path.isfile(path):
            sys.exit(f"demux: missing {path}")
    try:
        start = trim_start(folder, header, netlist)
        nominal_figures = nominal(folder, header, netlist, start)
        walks = sweep(folder, header, netlist, start)
        result = figures(nominal_figures, walks)
    except DemuxError as error:
        sys.exit(f"demux: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
