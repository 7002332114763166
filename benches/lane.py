#!/usr/bin/env python3
"""Kauri lane bench."""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BIT_RATE = 16e9
UI = 1.0 / BIT_RATE
PREAMBLE_BITS = 64
PAYLOAD_BITS = 127
TIME_STEP = 1e-12
DATA_START = 0.4e-9
TAIL = 3.6e-9
ZERO_CURRENT = 50e-6
ONE_CURRENT = 250e-6
EDGE = 5e-12

# Codes set by hand until training exists, one set a corner. The CTLE runs at its top code because the detector
# loses 16 dB at 8 GHz. The mean DAC cancels the 150 uA mean photocurrent at the corner's LSB, read from the meandac
# bench. The trims are zero because the lane has no mismatch. The delay code moves the slicer clock to the eye's
# centre, from the sampling offset that a lane run at the corner printed.
CODES = {
    "tt": {"ctle": 15, "meandac": 141, "trim_even": 0, "trim_odd": 0, "delay": 40},
    "ss_cold": {"ctle": 15, "meandac": 149, "trim_even": 0, "trim_odd": 0, "delay": 41},
    "ss_hot": {"ctle": 15, "meandac": 144, "trim_even": 0, "trim_odd": 0, "delay": 25},
    "ff_cold": {"ctle": 15, "meandac": 136, "trim_even": 0, "trim_odd": 0, "delay": 35},
    "ff_hot": {"ctle": 15, "meandac": 132, "trim_even": 0, "trim_odd": 0, "delay": 24},
}

# The d16 lines in age order: the oldest bit first, even (E) and odd (O) bits alternating. The RTL and the model
# use the same map.
WORD_ORDER = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
CAPTURE_EDGE = "fall"

PARENTS = ["analog/ctle.sp", "analog/la.sp", "analog/demux8.sp", "analog/rx_lane.sp"]
BEHAVIOURAL = "benches/behavioural"

ABORT_PATTERNS = [
    r"simulation\(s\) aborted",
    r"[Tt]imestep too small",
    r"doAnalyses",
    r"^\s*Error",
    r"[Ff]atal",
    r"no such vector",
]


class LaneError(Exception):
    """A run that cannot give a figure."""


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


def photocurrent_pwl(bits, start=DATA_START, edge=EDGE):
    """PWL points of the photocurrent for a bit stream."""
    points = [(0.0, ZERO_CURRENT)]
    level = ZERO_CURRENT
    for index, bit in enumerate(bits):
        target = ONE_CURRENT if bit else ZERO_CURRENT
        time = start + index * UI
        if target != level:
            points.append((time, level))
            points.append((time + edge, target))
            level = target
    points.append((start + len(bits) * UI + TAIL, level))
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


# Deck

def write_deck(folder, header, netlist, codes, wireload, behavioural):
    """Write the lane deck and return its path and the list of saved vectors."""
    bits = prbs7(PREAMBLE_BITS + PAYLOAD_BITS)
    stop = DATA_START + len(bits) * UI + TAIL
    pwl = " ".join(f"{t:.6e} {i:.4e}" for t, i in photocurrent_pwl(bits))

    ctle = code_lines("ctle", codes["ctle"], 4)
    meandac = code_lines("meandac", codes["meandac"], 9)
    trim_even = code_lines("trim_even", codes["trim_even"], 8)
    trim_odd = code_lines("trim_odd", codes["trim_odd"], 8)
    delay = thermometer(codes["delay"])

    sources = []
    ports = []
    for prefix, values in (("c", ctle), ("code", meandac), ("trime", trim_even), ("trimo", trim_odd)):
        width = len(values)
        for position, value in enumerate(values):
            node = f"{prefix}{width - 1 - position}"
            sources.append(f"V{node} {node} 0 {{{value}*vdd}}")
            ports.append(node)
    for line, value in enumerate(delay, start=1):
        sources.append(f"Vdly{line} dly{line} 0 {{{value}*vdd}}")
        ports.append(f"dly{line}")

    outputs = [f"d{bit}" for bit in range(16)]
    saved = ["v(xlane.slicep)", "v(xlane.slicen)", "v(xlane.ck)", "v(xlane.ckb)", "v(clk1g)", "i(vdd)"]
    saved += [f"v({node})" for node in outputs]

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
.include {os.path.join(ROOT, 'benches/detector.sp')}

* The gates used as load capacitors leave inner device nodes singular at DC, and the dynamic TSPC nodes are
* bistable, so the operating point converges only with a 1 Gohm shunt on every node. It draws under 1 nA a node.
.option rshunt=1e9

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

* divider reset, released after 200 ps
Vrst rst 0 pulse({{vdd}} 0 200p 10p 10p 1 2)

* codes
{chr(10).join(sources)}

Xlane vdd 0 pad clkinp clkinn iref rst {' '.join(ports)} {' '.join(reversed(outputs))} clk1g clk500 rx_lane

.save {' '.join(saved)}
.tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}
.control
run
wrdata lane_waves.txt {' '.join(saved)}
.endc
.end
"""
    path = os.path.join(folder, "lane.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path, saved, bits, stop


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
    if returncode != 0:
        raise LaneError(f"ngspice exited with code {returncode}")
    for pattern in ABORT_PATTERNS:
        match = re.search(pattern, text, re.MULTILINE)
        if match:
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise LaneError(f"ngspice aborted: {line.strip()}")
    # Gmin stepping, source stepping or the transient start may meet a singular matrix and still finish; a
    # singular matrix after which none of them finished leaves no operating point.
    finished = r"(gmin|source) stepping completed|transient op finished successfully"
    for match in re.finditer(r"singular matrix", text):
        if not re.search(finished, text[match.end():], re.IGNORECASE):
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            raise LaneError(f"ngspice found no operating point: {line.strip()}")
    if "Transient" not in text and "transient" not in text:
        raise LaneError("ngspice log shows no transient analysis")


def read_waves(path, saved, stop):
    """Read the wrdata file into a time vector and a dict of vectors."""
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


# Comparison

def crossings(time, signal, level, edge):
    """Times at which the signal crosses the level on the given edge."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise LaneError(f"unknown edge {edge}")
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_words(time, clock, lines, level, edge=CAPTURE_EDGE):
    """Sample the d16 lines at each capture edge of clk1g; returns one row of bits per word."""
    edges = crossings(time, clock, level, edge)
    if len(edges) == 0:
        raise LaneError("clk1g never toggles")
    words = []
    for moment in edges:
        words.append([1 if np.interp(moment, time, line) > level else 0 for line in lines])
    return words


def received_stream(words, order=WORD_ORDER):
    """Bits in arrival order from the captured words and the age map."""
    if sorted(order) != list(range(len(order))):
        raise LaneError("the word order is not a permutation")
    stream = []
    for word in words:
        if len(word) != len(order):
            raise LaneError("a captured word has the wrong width")
        stream.extend(word[line] for line in order)
    return stream


def compare(sent, received, first=PREAMBLE_BITS):
    """Errors and bits compared over the payload, at the one alignment with the fewest errors."""
    payload = len(sent) - first
    best = None
    for offset in range(-len(received), len(sent)):
        # received bit i stands for sent bit i + offset
        start = first - offset
        stop = len(sent) - offset
        if start < 0 or stop > len(received):
            continue
        errors = sum(1 for i in range(start, stop) if received[i] != sent[i + offset])
        if best is None or errors < best[0]:
            best = (errors, offset)
    if best is None:
        return payload, 0, None
    return best[0], payload, best[1]


# Eye

def eye_profile(time, differential, bits, start, first=PREAMBLE_BITS, span=12, resolution=0.25e-12):
    """Lowest one and highest zero at each sampling phase, over the payload bits."""
    phases = np.arange(0.0, span * UI, resolution)
    payload = np.arange(first, len(bits))
    moments = start + payload[:, None] * UI + phases[None, :]
    if moments.max() > time[-1]:
        raise LaneError("the waveform ends before the eye's last bit")
    values = np.interp(moments, time, differential)
    ones = np.array([bits[k] for k in payload], dtype=bool)
    if ones.all() or (~ones).all():
        raise LaneError("the payload holds only one level")
    lowest_one = values[ones].min(axis=0)
    highest_zero = values[~ones].max(axis=0)
    return phases, lowest_one, highest_zero


def eye_figures(phases, lowest_one, highest_zero):
    """Eye height, width at zero threshold, vertical centre and horizontal centre phase."""
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    height = float(opening[best])
    centre_level = float((lowest_one[best] + highest_zero[best]) / 2)
    step = phases[1] - phases[0]
    limit = int(round(UI / step))
    open_at_zero = (lowest_one > 0) & (highest_zero < 0)
    if not open_at_zero[best] or height <= 0:
        return height, 0.0, centre_level, float(phases[best])
    # the contiguous open region around the best phase, at most one UI long
    left = best
    while left > 0 and open_at_zero[left - 1] and best - left < limit:
        left -= 1
    right = best
    while right < len(phases) - 1 and open_at_zero[right + 1] and right - left < limit:
        right += 1
    width = (right - left + 1) * step / UI
    centre_phase = float((phases[left] + phases[right]) / 2)
    return height, min(width, 1.0), centre_level, centre_phase


def sampling_offset(edges, centre_phase, start):
    """Mean clock edge less the eye's centre, in UI, wrapped to half a UI."""
    if len(edges) == 0:
        raise LaneError("the slicer clock never toggles")
    offsets = ((edges - (start + centre_phase)) / UI + 0.5) % 1.0 - 0.5
    # wrap about the circular mean so that a spread around the half-UI point does not cancel
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets)))
    return float(angle / (2 * np.pi))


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

def measure(time, waves, bits, vdd):
    """Every figure of the lane run."""
    level = vdd / 2
    outputs = [waves[f"v(d{bit})"] for bit in range(16)]
    words = capture_words(time, waves["v(clk1g)"], outputs, level)
    errors, compared, offset = compare(bits, received_stream(words))

    differential = waves["v(xlane.slicep)"] - waves["v(xlane.slicen)"]
    phases, lowest_one, highest_zero = eye_profile(time, differential, bits, DATA_START)
    height, width, centre_level, centre_phase = eye_figures(phases, lowest_one, highest_zero)

    # E samples on CK rising, O on CK falling
    even = sampling_offset(crossings(time, waves["v(xlane.ck)"], level, "rise"), centre_phase, DATA_START)
    odd = sampling_offset(crossings(time, waves["v(xlane.ck)"], level, "fall"), centre_phase, DATA_START)

    window_start = DATA_START + PREAMBLE_BITS * UI
    window_stop = DATA_START + len(bits) * UI
    energy = energy_per_bit(time, waves["i(vdd)"], vdd, window_start, window_stop)
    return {
        "errors": errors,
        "bits": compared,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_centre_mv": centre_level * 1e3,
        "eye_centre_pct": 100.0 * centre_level / height if height > 0 else float("nan"),
        "sampling_offset_ui": worst([even, odd]),
        "energy_pj_per_bit": energy,
    }, (phases, lowest_one, highest_zero)


def main():
    parser = argparse.ArgumentParser(description="Run the Kauri lane at one corner.")
    parser.add_argument("--behavioural", action="store_true", help="use the behavioural reference blocks")
    parser.add_argument("--wireload", type=float, default=1.0, help="wire load factor")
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

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CODES:
        sys.exit(f"lane: no codes for corner '{corner}'")
    codes = CODES[corner]
    print(f"lane: corner {corner}, codes {codes}", file=sys.stderr)
    try:
        deck, saved, bits, stop = write_deck(folder, header, netlist, codes, arguments.wireload,
                                             arguments.behavioural)
        print(f"lane: running {deck}", file=sys.stderr)
        run_ngspice(folder, deck)
        print("lane: reading the waveforms", file=sys.stderr)
        time, waves = read_waves(os.path.join(folder, "lane_waves.txt"), saved, stop)
        figures, profile = measure(time, waves, bits, vdd)
    except LaneError as error:
        sys.exit(f"lane: {error}")

    np.savetxt(os.path.join(folder, "lane_eye.txt"), np.column_stack(profile),
               header="phase_s lowest_one_v highest_zero_v")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["bits"] < PAYLOAD_BITS:
        sys.exit(f"lane: only {figures['bits']} bits compared")


if __name__ == "__main__":
    main()
