#!/usr/bin/env python3
"""Kauri lane bench."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# The transistors' eye is measured as the model's, so that the two compare like for like
from model.eye import EyeError, eye_figures, eye_profile  # noqa: E402
from model.ngspice_log import ABORT_PATTERNS, abort_line, lost_operating_point  # noqa: E402

BIT_RATE = 16e9
UI = 1.0 / BIT_RATE
WORD_BITS = 32
PREAMBLE_BITS = 32
PAYLOAD_BITS = 127
DATA_START = 0.4e-9
ZERO_CURRENT = 50e-6
ONE_CURRENT = 250e-6
EDGE = 5e-12

# The photocurrent holds its mean until the data start, so the operating point is that of the settled stream and a
# short preamble settles the CTLE's low-frequency zero: at tt, 47 bits of preamble from the mean gave the eye of 79
# bits from the mean to four digits, while 79 bits from the zero level still moved the eye's centre by 0.5 ps. The
# payload is the 127 bits that end on the first word boundary at or after bit 159, so the preamble holds 32 to 63
# bits of the one PRBS7 stream. The photocurrent carries PRBS7 past the latest such boundary.
EARLIEST_END = PREAMBLE_BITS + PAYLOAD_BITS
LATEST_END = EARLIEST_END + WORD_BITS - 1
STIMULUS_BITS = LATEST_END + 16

# Time steps: the lane's own, and the reference that `make lane-step` compares a longer candidate step with. The
# delay line's edges carry most of the step's error: at 2 ps the slicer clock came 0.6 ps later than at 1 ps, 10 %
# of the sampling offset's limit, and at 1.25 ps 0.14 ps at the fast corners, 2.2 % against the 2 % allowed, for
# about a tenth less CPU time. So the lane runs at the reference step.
TIME_STEP = 1e-12
# shunt on every node, and the firmer one of a second start
SHUNT = 1e9
RETRY_SHUNT = 1e8
REFERENCE_STEP = 1e-12
CANDIDATE_STEP = 1.25e-12

# The run stops when the logic flags the word that ends the payload. A lane that never registers that word (errors
# in it, or a latency past the row's 6 ns) runs on to this long after the latest possible end, and fails.
FALLBACK_RUN = 7e-9
# The flag reaches the analog side through a slow bridge edge, so the run stops 50 ps after the word registers
FLAG_EDGE = 100e-12
# Bridges and the co-simulation each delay by 1 ps, so that the latency holds no bridge delay (review R5)
BRIDGE_DELAY = 1e-12
# The register's output is read this long after each clk500 edge
WORD_SETTLE = 30e-12

CODE_NAMES = ["ctle", "meandac", "offset", "autozero", "trim_even", "trim_odd", "delay"]
CODES_FILE = "lane_codes.json"

PARENTS = ["analog/ctle.sp", "analog/la.sp", "analog/demux8.sp", "analog/rx_lane.sp"]
BEHAVIOURAL = "benches/behavioural"
LOGIC = ["benches/lane_logic.sv", "rtl/rx_deser2.sv"]

# Vectors the run writes, in this order
SAVED = (["v(xlane.slicep)", "v(xlane.slicen)", "v(xlane.ck)", "v(xlane.ckb)", "v(clk500)", "i(vdd)"]
         + [f"v(word{bit})" for bit in range(WORD_BITS)])

# The LA's input (CTLE3's output, with the offset DAC on it), written to a file of its own as one difference
LA_INPUT_NODES = ["v(xlane.ctlep)", "v(xlane.ctlen)"]
LA_INPUT = "v(xlane.ctlep)-v(xlane.ctlen)"
LA_INPUT_FILE = "lane_la_input.txt"

# The pause that the stop on the logic's flag asks for. ngspice reports it with the last message of the run, which may
# be an earlier time point's non-convergence that a smaller step has since cured.
FLAG_PAUSE = (r"condition met: stop\s+when v\(last_word\)[^\n]*\n\s*doAnalyses: [^\n]*\n\s*"
              r"(run|tran) simulation interrupted")


class LaneError(Exception):
    """A run that cannot give a figure."""


class OperatingPointError(LaneError):
    """A run whose transient found no operating point."""


# Stimulus

def prbs7(count, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, as a list of bits."""
    if not 0 < seed < 128:
        raise LaneError("PRBS7 seed must be 1 to 127")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def photocurrent_pwl(bits, stop, start=DATA_START, edge=EDGE):
    """PWL points of the photocurrent for a bit stream, from the mean level, held after the last bit until the stop
    time."""
    mean = (ZERO_CURRENT + ONE_CURRENT) / 2
    points = [(0.0, mean)]
    level = mean
    for index, bit in enumerate(bits):
        target = ONE_CURRENT if bit else ZERO_CURRENT
        time = start + index * UI
        if target != level:
            points.append((time, level))
            points.append((time + edge, target))
            level = target
    points.append((max(stop, start + len(bits) * UI), level))
    return points


def code_lines(name, value, width):
    """Bits of a code, most significant first."""
    if value < 0:
        value += 1 << width
    if not 0 <= value < (1 << width):
        raise LaneError(f"code {name} = {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def thermometer(value, lines=63):
    """Thermometer lines dly1 .. dly63 for a delay code."""
    if not 0 <= value <= lines:
        raise LaneError(f"delay code {value} is outside 0 to {lines}")
    return [1 if line <= value else 0 for line in range(1, lines + 1)]


def read_codes(path):
    """Codes from a JSON file that a lane run wrote."""
    try:
        with open(path) as handle:
            codes = json.load(handle)
    except (OSError, ValueError) as error:
        raise LaneError(f"cannot read codes from {path}: {error}") from error
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise LaneError(f"codes in {path} lack {', '.join(missing)}")
    return codes


def write_codes(path, codes):
    """Keep the codes a run used beside its waveforms."""
    with open(path, "w") as handle:
        json.dump(codes, handle, indent=1, sort_keys=True)


def word_value(bits):
    """A word's value with its oldest bit as bit 0."""
    if len(bits) != WORD_BITS:
        raise LaneError(f"a word needs {WORD_BITS} bits, not {len(bits)}")
    return sum(bit << position for position, bit in enumerate(bits))


def last_words(bits):
    """The 32 words that may end the payload, one for each phase of the word boundary."""
    if len(bits) < LATEST_END:
        raise LaneError(f"the stimulus holds {len(bits)} bits, fewer than the latest payload end {LATEST_END}")
    return [word_value(bits[end - WORD_BITS:end]) for end in range(EARLIEST_END, LATEST_END + 1)]


# Logic

def compile_logic(folder, words):
    """Compile the lane's logic for d_cosim, with the words that end the payload."""
    if shutil.which("iverilog") is None:
        raise LaneError("iverilog is not installed")
    packed = sum(word << (WORD_BITS * index) for index, word in enumerate(words))
    width = WORD_BITS * len(words)
    output = os.path.join(folder, "lane_logic.vvp")
    command = ["iverilog", "-g2012", "-s", "lane_logic", "-P", f"lane_logic.LastWords={width}'h{packed:x}",
               "-o", output] + [os.path.join(ROOT, path) for path in LOGIC]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(output):
        raise LaneError(f"iverilog failed: {result.stderr.strip()}")
    return output


def logic_lines(vdd):
    """The logic in the deck: bridges in, rx_deser2 through d_cosim, bridges out."""
    inputs = ["clk1g", "clk500", "rst_n", "armed"] + [f"d{bit}" for bit in reversed(range(16))]
    outputs = [f"word{bit}" for bit in reversed(range(WORD_BITS))]
    digital_in = " ".join(f"{node}_d" for node in inputs)
    digital_out = " ".join(f"{node}_d" for node in outputs)
    return f"""* logic through d_cosim, every bridge and the co-simulation at 1 ps
Alogic_in [{' '.join(inputs)}] [{digital_in}] to_logic
.model to_logic adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g}
+ rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}
Alogic [{digital_in}] [{digital_out} last_word_d] null lane_logic
.model lane_logic d_cosim simulation="ivlng" sim_args=["./lane_logic.vvp"] delay={BRIDGE_DELAY:.3g}
Alogic_out [{digital_out}] [{' '.join(outputs)}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd:.6g} t_rise={BRIDGE_DELAY:.3g} t_fall={BRIDGE_DELAY:.3g}
Alogic_flag [last_word_d] [last_word] flag_to_analog
.model flag_to_analog dac_bridge out_low=0 out_high={vdd:.6g} t_rise={FLAG_EDGE:.3g} t_fall={FLAG_EDGE:.3g}"""


# Deck

def write_deck(folder, header, netlist, codes, vdd, wireload=1.0, behavioural=False, step=TIME_STEP,
               shunt=SHUNT, detector=None):
    """Write the lane deck and its logic; return the deck's path, the bits sent and the latest stop time."""
    if not wireload > 0:
        raise LaneError(f"wire-load factor {wireload} is not positive")
    bits = prbs7(STIMULUS_BITS)
    armed = DATA_START + (EARLIEST_END - 1) * UI
    fallback = DATA_START + LATEST_END * UI + FALLBACK_RUN
    pwl = " ".join(f"{t:.6e} {i:.4e}" for t, i in photocurrent_pwl(bits, fallback))
    compile_logic(folder, last_words(bits))

    ctle = code_lines("ctle", codes["ctle"], 4)
    meandac = code_lines("meandac", codes["meandac"], 9)
    trim_even = code_lines("trim_even", codes["trim_even"], 8)
    trim_odd = code_lines("trim_odd", codes["trim_odd"], 8)
    offset = code_lines("offset", codes["offset"], 8)
    delay = thermometer(codes["delay"])
    if codes["autozero"] not in (0, 1, False, True):
        raise LaneError(f"autozero = {codes['autozero']} is not a bit")

    sources = []
    ports = []
    for prefix, values in (("c", ctle), ("code", meandac), ("trime", trim_even), ("trimo", trim_odd),
                           ("offset", offset)):
        width = len(values)
        for position, value in enumerate(values):
            node = f"{prefix}{width - 1 - position}"
            sources.append(f"V{node} {node} 0 {{{value}*vdd}}")
            ports.append(node)
    sources.append(f"Vautozero autozero 0 {{{int(codes['autozero'])}*vdd}}")
    ports.append("autozero")
    for line, value in enumerate(delay, start=1):
        sources.append(f"Vdly{line} dly{line} 0 {{{value}*vdd}}")
        ports.append(f"dly{line}")

    outputs = [f"d{bit}" for bit in reversed(range(16))]

    if behavioural:
        cells = [os.path.join(ROOT, BEHAVIOURAL, name) for name in sorted(os.listdir(os.path.join(ROOT, BEHAVIOURAL)))
                 if name.endswith(".sp")]
    else:
        cells = [netlist]
    includes = "\n".join(f".include {path}" for path in cells)
    parents = "\n".join(f".include {os.path.join(ROOT, path)}" for path in PARENTS)

    deck = f"""Kauri lane
.include {header}
.param cw={{0.15f*cfac*{wireload}}}
{includes}
{parents}
.include {detector or os.path.join(ROOT, 'benches/detector.sp')}

* The gates used as load capacitors leave inner device nodes singular at DC, and the dynamic TSPC nodes are
* bistable, so the operating point converges only with a 1 Gohm shunt on every node. It draws under 1 nA a node.
.option rshunt={shunt:.3g}
.option klu

* supply
Vdd vdd 0 {{vdd}}

* photocurrent into the detector
Iphoto 0 photo pwl({pwl})
Xdetector photo pad detector
Cw_pad pad 0 {{cw}}

* 8 GHz clock through 50 ohm a side
Vclockp clocksourcep 0 pulse({{vdd/2-0.15}} {{vdd/2+0.15}} 0 15p 15p 47.5p 125p)
Vclockn clocksourcen 0 pulse({{vdd/2+0.15}} {{vdd/2-0.15}} 0 15p 15p 47.5p 125p)
Rclockp clocksourcep clkinp 50
Rclockn clocksourcen clkinn 50
Cw_clkinp clkinp 0 {{cw}}
Cw_clkinn clkinn 0 {{cw}}

* bias reference
Iref vdd iref 20u

* divider reset and logic reset, released after 200 ps
Vrst rst 0 pulse({{vdd}} 0 200p 10p 10p 1 2)
Vrst_n rst_n 0 pulse(0 {{vdd}} 200p 10p 10p 1 2)

* The logic looks for the payload's last word once the payload's earliest last bit has started
Varmed armed 0 pwl(0 0 {armed:.6e} 0 {armed + 10e-12:.6e} {{vdd}})

* codes
{chr(10).join(sources)}

Xlane vdd 0 pad clkinp clkinn iref rst {' '.join(ports)} {' '.join(outputs)} clk1g clk500 rx_lane

{logic_lines(vdd)}

.save {' '.join(SAVED)} {' '.join(LA_INPUT_NODES)} v(last_word)
.tran {step:.3g} {fallback:.6g} 0 {step:.3g}
.control
set xtrtol=7
stop when v(last_word) > {vdd / 2:.6g}
run
wrdata lane_waves.txt {' '.join(SAVED)}
wrdata {LA_INPUT_FILE} {LA_INPUT}
.endc
.end
"""
    path = os.path.join(folder, "lane.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, bits, fallback


def run_ngspice(folder, deck):
    """Run ngspice on the deck and fail on any abort, whatever its exit code."""
    log_path = os.path.join(folder, "lane.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    check_log(text, result.returncode)
    return text


def check_log(text, returncode):
    """Raise on a failed or aborted ngspice run."""
    # the stop on the logic's flag pauses the analysis, which is no abort
    text = re.sub(FLAG_PAUSE, "condition met: stop on the last word", text)
    # a lost operating point ends the run with exit code 1 and an abort, so it is told apart first
    line = lost_operating_point(text)
    if line:
        raise OperatingPointError(f"ngspice found no operating point: {line}")
    if returncode != 0:
        raise LaneError(f"ngspice exited with code {returncode}")
    line = abort_line(text, ABORT_PATTERNS)
    if line:
        raise LaneError(f"ngspice aborted: {line}")
    if "Transient" not in text and "transient" not in text:
        raise LaneError("ngspice log shows no transient analysis")


def read_waves(path, saved, stop):
    """Read the wrdata file into a time vector and a dict of vectors; the run must reach the given time."""
    if not os.path.isfile(path):
        raise LaneError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LaneError(f"garbled waveform file {path}: {error}") from error
    if data.shape[1] != 2 * len(saved) or data.shape[0] < 100:
        raise LaneError(f"waveform file {path} has {data.shape} values, expected {2 * len(saved)} columns")
    if not np.all(np.isfinite(data)):
        raise LaneError(f"waveform file {path} holds non-finite values")
    time = data[:, 0]
    if time[-1] < stop * 0.999:
        raise LaneError(f"transient stopped at {time[-1]:.4g} s of {stop:.4g} s")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(saved)}


# Words

def crossings(time, signal, level, edge):
    """Times at which the signal crosses the level on the given edge ("rise", "fall" or "both")."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise LaneError(f"unknown edge {edge}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def registered_words(time, clock, lines, level, settle=WORD_SETTLE):
    """Each word at the register's output after a clk500 rising edge: (clock edge, output time, bits).

    The output time is the first crossing of a word line after the edge, or None when no line changed.
    """
    if len(lines) != WORD_BITS:
        raise LaneError(f"the register has {len(lines)} lines, not {WORD_BITS}")
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges + settle <= time[-1]]
    if len(edges) == 0:
        raise LaneError("clk500 never registers a word")
    changes = [crossings(time, line, level, "both") for line in lines]
    words = []
    for moment in edges:
        bits = [1 if np.interp(moment + settle, time, line) > level else 0 for line in lines]
        inside = [t for times in changes for t in times[(times >= moment - settle) & (times <= moment + settle)]]
        words.append((moment, min(inside) if inside else None, bits))
    return words


def received_stream(words):
    """Bits in arrival order from the registered words, bit 0 of each the oldest."""
    stream = []
    for word in words:
        if len(word) != WORD_BITS:
            raise LaneError("a registered word has the wrong width")
        stream.extend(word)
    return stream


def compare(sent, received, first=PREAMBLE_BITS, payload=PAYLOAD_BITS, word=WORD_BITS):
    """Errors over the payload at the one alignment with the fewest errors.

    At alignment offset, received bit i stands for sent bit i + offset, so word boundaries fall at sent bits that
    equal the offset modulo the word. The payload is the bits that end on the first boundary at or after
    first + payload. Returns errors, bits compared, offset and the payload's end (None, None without a full payload).
    """
    best = None
    for offset in range(-len(received), len(sent)):
        end = first + payload + (offset - first - payload) % word
        start = end - payload
        if end > len(sent) or start - offset < 0 or end - offset > len(received):
            continue
        errors = sum(1 for i in range(start, end) if received[i - offset] != sent[i])
        if best is None or errors < best[0]:
            best = (errors, offset, end)
    if best is None:
        return payload, 0, None, None
    return best[0], payload, best[1], best[2]


def latency(words, offset, end, payload=PAYLOAD_BITS, start=DATA_START):
    """Worst time from the start of a payload word's last bit in the photocurrent to that word at the output."""
    if offset is None:
        raise LaneError("no alignment holds the whole payload")
    if (end - offset) % WORD_BITS:
        raise LaneError("the payload does not end on a word boundary")
    first_word = (end - payload - offset) // WORD_BITS
    last_word = (end - offset) // WORD_BITS - 1
    if first_word < 0 or last_word >= len(words):
        raise LaneError("the registered words do not hold the whole payload")
    delays = []
    for index in range(first_word, last_word + 1):
        output = words[index][1]
        if output is None:
            raise LaneError(f"word {index} left the register's output unchanged, so its time cannot be read")
        last_bit = WORD_BITS * index + WORD_BITS - 1 + offset
        delays.append(output - (start + last_bit * UI))
    return max(delays)


def register_delay(words, offset, end, payload=PAYLOAD_BITS):
    """Worst time from a clk500 edge to its payload word at the output, through the bridges and d_cosim."""
    first_word = (end - payload - offset) // WORD_BITS
    last_word = (end - offset) // WORD_BITS - 1
    delays = [words[index][1] - words[index][0] for index in range(first_word, last_word + 1)
              if words[index][1] is not None]
    if not delays:
        raise LaneError("no payload word reached the register's output")
    return max(delays)


# Eye

def sampling_offset(edges, centre_phase, start):
    """Mean clock edge less the eye's centre, in UI, wrapped to half a UI."""
    if len(edges) == 0:
        raise LaneError("the slicer clock never toggles")
    offsets = ((edges - (start + centre_phase)) / UI + 0.5) % 1.0 - 0.5
    # wrap about the circular mean so that a spread around the half-UI point does not cancel
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets)))
    return float(angle / (2 * np.pi))


def slicer_offsets(time, ck, ckb, level, aperture, centre_phase, start=DATA_START):
    """Sampling instants of slicers E and O less the eye's centre, and the worse bare clock crossing, in UI."""
    # E samples on CK rising and O on CKB rising, each an aperture delay after its crossing
    even_edges = crossings(time, ck, level, "rise")
    odd_edges = crossings(time, ckb, level, "rise")
    even = sampling_offset(even_edges + aperture, centre_phase, start)
    odd = sampling_offset(odd_edges + aperture, centre_phase, start)
    edge = worst([sampling_offset(even_edges, centre_phase, start), sampling_offset(odd_edges, centre_phase, start)])
    return even, odd, edge


def worst(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


# Energy

def energy_per_bit(time, supply_current, vdd, start, stop):
    """Mean supply power over a window divided by the bit rate, in pJ."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise LaneError("the energy window holds too few points")
    power = -vdd * np.trapezoid(supply_current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if power <= 0:
        raise LaneError(f"the supply delivers no power ({power:.3g} W)")
    return power / BIT_RATE * 1e12


# Bench

def measure(time, waves, bits, vdd, aperture=0.0):
    """Every figure of the lane run; aperture is the slicer's sampling instant less its clock crossing."""
    level = vdd / 2
    lines = [waves[f"v(word{bit})"] for bit in range(WORD_BITS)]
    words = registered_words(time, waves["v(clk500)"], lines, level)
    errors, compared, offset, end = compare(bits, received_stream([bits for _, _, bits in words]))
    if end is None:
        raise LaneError("the registered words hold no whole payload: the run stopped early or the words are wrong")

    differential = waves["v(xlane.slicep)"] - waves["v(xlane.slicen)"]
    try:
        phases, lowest_one, highest_zero = eye_profile(time, differential, bits, DATA_START, end - PAYLOAD_BITS,
                                                       end)
    except EyeError as error:
        raise LaneError(str(error)) from error
    height, width, centre_level, centre_phase = eye_figures(phases, lowest_one, highest_zero)

    even, odd, edge = slicer_offsets(time, waves["v(xlane.ck)"], waves["v(xlane.ckb)"], level, aperture,
                                     centre_phase)

    window_start = DATA_START + (end - PAYLOAD_BITS) * UI
    window_stop = DATA_START + end * UI
    energy = energy_per_bit(time, waves["i(vdd)"], vdd, window_start, window_stop)
    return {
        "errors": errors,
        "bits": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_centre_mv": centre_level * 1e3,
        "eye_centre_pct": 100.0 * centre_level / height if height > 0 else float("nan"),
        "sampling_offset_ui": worst([even, odd]),
        "clock_edge_offset_ui": edge,
        "energy_pj_per_bit": energy,
        "latency_ns": latency(words, offset, end) * 1e9,
        "register_delay_ps": register_delay(words, offset, end) * 1e12,
        "payload_end_bit": end,
    }, (phases, lowest_one, highest_zero)


def la_input_eye(time, differential, bits, end, payload=PAYLOAD_BITS):
    """Eye height at the LA's input over the payload that ends at bit end, measured as the slicer eye is, in mV."""
    try:
        phases, lowest_one, highest_zero = eye_profile(time, differential, bits, DATA_START, end - payload, end)
    except EyeError as error:
        raise LaneError(f"LA input: {error}") from error
    height, _, _, _ = eye_figures(phases, lowest_one, highest_zero)
    return height * 1e3


def read_la_input(folder, stop):
    """The LA input's waveform that the run wrote: times and the one difference vector."""
    time, waves = read_waves(os.path.join(folder, LA_INPUT_FILE), [LA_INPUT], stop)
    return time, waves[LA_INPUT]


def run_lane(folder, header, netlist, vdd, codes, wireload=1.0, behavioural=False, step=TIME_STEP, aperture=0.0,
             detector=None):
    """Run the transistor lane on the given codes and return its figures and eye profile."""
    print(f"lane: codes {codes}, step {step * 1e12:.3g} ps", file=sys.stderr)
    deck, bits, _ = write_deck(folder, header, netlist, codes, vdd, wireload, behavioural, step,
                               detector=detector)
    print(f"lane: running {deck}", file=sys.stderr)
    try:
        run_ngspice(folder, deck)
    except OperatingPointError as error:
        # Every gmin and source stepping can fail at some codes with the 1 Gohm shunt; 100 Mohm holds the floating
        # nodes firmer and still draws under 10 nA a node, a time constant of 100 ns on a 1 fF node.
        print(f"lane: {error}; running again with a {RETRY_SHUNT:.3g} ohm shunt on every node", file=sys.stderr)
        deck, bits, _ = write_deck(folder, header, netlist, codes, vdd, wireload, behavioural, step, RETRY_SHUNT,
                                   detector)
        run_ngspice(folder, deck)
        print("lane_operating_point_retries = 1")
    print("lane: reading the waveforms", file=sys.stderr)
    # the run reaches at least the earliest payload end; measure() checks that the payload's last word registered
    time, waves = read_waves(os.path.join(folder, "lane_waves.txt"), SAVED, DATA_START + EARLIEST_END * UI)
    figures, profile = measure(time, waves, bits, vdd, aperture)
    print("lane: the eye at the LA's input", file=sys.stderr)
    time, differential = read_la_input(folder, DATA_START + EARLIEST_END * UI)
    figures["la_input_eye_height_mv"] = la_input_eye(time, differential, bits, figures["payload_end_bit"])
    return figures, profile


def trained_codes(folder, header, netlist, wireload=1.0, detector=None):
    """Measure the blocks, fit the model and train the logic on it; return the codes and what the model says."""
    from training import CONDITIONS, TrainingError, fitted_model, train
    from model.measure import MeasurementError
    from model.rational import FitError
    try:
        _, parameters = fitted_model(folder, header, netlist, "lane", wireload)
        if detector:
            from detectors import DetectorError, with_detector
            try:
                parameters = with_detector(parameters, detector)
            except DetectorError as error:
                raise LaneError(str(error)) from error
        result = train(parameters, CONDITIONS, os.path.join(folder, "training"))
    except (TrainingError, MeasurementError, FitError, OSError) as error:
        raise LaneError(str(error)) from error
    if result["train_time_us"] is None:
        print(f"training_status = {result['status']}")
        raise LaneError(f"training ended in status {result['status']} ({result['status_name']}) in step "
                        f"{result['step_name']}, so the lane has no trained codes")
    codes = dict(result["codes"])
    codes["aperture_ps"] = parameters.aperture * 1e12
    return codes, parameters, result["train_time_us"]


def model_eye_error(parameters, codes, end, height_mv):
    """The model's eye height at the slicer inputs against the transistors', same codes, same bits, in per cent."""
    from training import merged_conditions, reference_eye
    model_codes = {name: codes[name] for name in CODE_NAMES}
    eye = reference_eye(parameters, model_codes, merged_conditions({}), first=end - PAYLOAD_BITS)
    if height_mv <= 0:
        raise LaneError(f"the transistor eye is closed ({height_mv:.3g} mV), so the model cannot be compared")
    return eye["height_mv"], 100.0 * abs(eye["height_mv"] - height_mv) / height_mv


def model_la_input_error(parameters, codes, end, height_mv):
    """The model's eye height at the LA's input against the transistors', same codes, same bits; the error is
    signed, in per cent."""
    from training import merged_conditions, reference_eye
    model_codes = {name: codes[name] for name in CODE_NAMES}
    eye = reference_eye(parameters, model_codes, merged_conditions({}), tap=True, first=end - PAYLOAD_BITS)
    return eye["height_mv"], signed_error_pct(eye["height_mv"], height_mv)


def signed_error_pct(model_mv, lane_mv):
    """The model's figure less the transistors', as a share of the transistors'."""
    if not lane_mv > 0:
        raise LaneError(f"the transistor eye at the LA's input is closed ({lane_mv:.3g} mV), so the model cannot be "
                        "compared")
    return 100.0 * (model_mv - lane_mv) / lane_mv


def main():
    parser = argparse.ArgumentParser(description="Run the Kauri lane at one corner.")
    parser.add_argument("--behavioural", action="store_true", help="use the behavioural reference blocks")
    parser.add_argument("--wireload", type=float, default=1.0, help="wire load factor")
    parser.add_argument("--detector", help="a detector variant of tests/cases/detectors.json in place of the "
                        "specification's, for the model's training and the lane alike")
    arguments = parser.parse_args()

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run the lane through signoff")
    for path in (header, netlist):
        if not os.path.isfile(path):
            sys.exit(f"lane: missing {path}")

    # `make lane-step` reruns a lane at another step on the codes that a first run trained and wrote
    step = float(os.environ.get("LANE_STEP", TIME_STEP))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"lane: corner {corner}", file=sys.stderr)
    parameters = None
    detector = None
    try:
        if arguments.detector:
            from detectors import DetectorError, detector_subckt
            detector = os.path.join(folder, "detector_variant.sp")
            print(f"lane: detector {arguments.detector}", file=sys.stderr)
            try:
                text = detector_subckt(arguments.detector)
            except DetectorError as error:
                raise LaneError(str(error)) from error
            with open(detector, "w") as handle:
                handle.write(text)
        if "LANE_CODES" in os.environ:
            codes = read_codes(os.environ["LANE_CODES"])
        elif arguments.behavioural:
            raise LaneError("the behavioural blocks have no model to train on; give their codes in LANE_CODES")
        else:
            codes, parameters, train_time = trained_codes(folder, header, netlist, arguments.wireload,
                                                          arguments.detector)
            print(f"train_time_us = {train_time:.6g}")
        write_codes(os.path.join(folder, CODES_FILE), codes)
        figures, profile = run_lane(folder, header, netlist, vdd, codes, arguments.wireload, arguments.behavioural,
                                    step, codes.get("aperture_ps", 0.0) * 1e-12, detector)
        if parameters is not None:
            print("lane: the model's eye at the same codes", file=sys.stderr)
            figures["model_eye_height_mv"], figures["model_eye_error_pct"] = model_eye_error(
                parameters, codes, figures["payload_end_bit"], figures["eye_height_mv"])
            print("lane: the model's eye at the LA's input", file=sys.stderr)
            figures["model_la_input_eye_height_mv"], figures["model_la_input_error_pct"] = model_la_input_error(
                parameters, codes, figures["payload_end_bit"], figures["la_input_eye_height_mv"])
    except LaneError as error:
        sys.exit(f"lane: {error}")

    np.savetxt(os.path.join(folder, "lane_eye.txt"), np.column_stack(profile),
               header="phase_s lowest_one_v highest_zero_v")
    with open(os.path.join(folder, "lane_figures.json"), "w") as handle:
        json.dump(figures, handle, indent=1, sort_keys=True)
    for name in CODE_NAMES:
        print(f"trained_{name} = {int(codes[name])}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # Print the run's CPU time, with the block measurements, the training and ngspice
    from training import cpu_seconds
    print(f"cpu_s = {cpu_seconds():.1f}")
    if figures["bits"] < PAYLOAD_BITS:
        sys.exit(f"lane: only {figures['bits']} bits compared")


if __name__ == "__main__":
    main()
