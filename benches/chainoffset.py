#!/usr/bin/env python3
"""Kauri chain offset bench.

coverage_margin_mv is the least margin, over seeds 1 to 32, CTLE codes 0, 8 and 15 and both signs, by which the
offset DAC's measured reach at the LA input exceeds the shift that it must make there, which is the offset of every
stage from CTLE1 to the LA referred to the LA input plus half the DC swing at the LA input between a steady one
(250 uA) and a steady zero (50 uA).

The autozero switch leaves part of CTLE1's differential output at CTLE2's input (autozero_leak_pct), and during the
autozero step of training the mean DAC sits at code 256 while light of the mean arrives. The autozero code then also
cancels that share of CTLE1's output, so after training the pad's DAC settles near mean + leak (I(256) - mean), and
the offset code must reach the residual that this leaves at every other CTLE code. The bench finds that autozero
code at each mean from the LA input during autozero at code 256, and counts the shift that the offset code must
make at each code and mean in the coverage and in the half-B currents.
"""
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from model.ngspice_log import ABORT_PATTERNS as NGSPICE_ABORTS, abort_line, lost_operating_point  # noqa: E402

SEEDS = list(range(1, 33))
SIGMA_ONE_FIN = 0.025
CTLE_CODES = [0, 8, 15]
AUTOZERO_CTLE_CODE = 8
STAGES = ["tia", "ctle1", "ctle2", "ctle3", "la1", "la2"]
ONE_UA = 250.0
ZERO_UA = 50.0
MEANS_UA = [100.0, 300.0]
TIA_RANGE_UA = (0.0, 400.0)

# Mean DAC code near 150 uA at its 1.06 uA step; the bench uses the current that it measures.
MEAN_CODE = 141
MEAN_BITS = 9

# Mean DAC code while training zeroes the offset (its step 0), and the least change of CTLE1's differential output
# between the means from which the autozero switch's leak can be taken.
AUTOZERO_MEAN_CODE = 256
LEAK_SPAN_MIN_V = 1e-3

# Photocurrent during autozero, the photocurrent sweep about the mean DAC's 150 uA, and at each mean the test
# current that half B takes beside the mean DAC. The test current covers the mean, the chain's offset and the
# spread of the mean DAC's own gain, which mismatch moves by about 20 % sigma.
AUTOZERO_PHOTO_UA = 150.0
BALANCE_SWEEP_UA = (0.0, 400.0, 50.0)
TRIM_SWEEP_UA = (-400.0, 440.0, 40.0)

# Offset codes of the autozero sweep, where the chains without mismatch take every code, and the unkept points
# between codes -1 and 0 over which the sign bit falls.
SEED_OFFSET_CODES = list(range(-128, 121, 8)) + [127]
NOMINAL_OFFSET_CODES = list(range(-128, 128))
SIGN_RAMP_CODES = [-1.0 + step / 20 for step in range(20)]

# Points over which a shared code line moves from one rail to the other. The kit's devices have no voltage
# limiting, so a CMOS gate whose input jumps far needs gmin stepping, and steps of about 0.1 V can still take
# hundreds of iterations where an inverter trips; steps of vdd/20 take a few.
RAMP_POINTS = 20

PARENTS = {"ctle": "analog/ctle.sp", "la": "analog/la.sp"}
LINES = ["autozero"]

# Aborts, with a missing definition or a wrong parameter
ABORT_PATTERNS = NGSPICE_ABORTS + [
    r"[Uu]nable to find definition",
    r"[Tt]oo (few|many) parameters",
    r"[Uu]ndefined parameter",
]


class ChainError(Exception):
    """A run that cannot give a figure."""


# Netlist

def statements(text):
    """Logical SPICE lines, comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Name to (.subckt line, body lines) for every subcircuit in a netlist."""
    found = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ChainError(f"subcircuit {current} has no .ends")
            current = words[1]
            found[current] = (line, [])
        elif keyword == ".ends":
            if current is None:
                raise ChainError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise ChainError(f"subcircuit {current} has no .ends")
    return found


def fin_count(line):
    """The nfin of a device line."""
    match = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line)
    if not match:
        raise ChainError(f"device without a fin count: {line}")
    return float(match.group(1))


def draw_device(line, rng):
    """A device line with its threshold shift drawn, sigma 25 mV / sqrt(nfin)."""
    if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
        raise ChainError(f"device already carries a threshold shift: {line}")
    shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fin_count(line)))
    return f"{line} delvtrand={shift:.6e}"


def instance_target(line):
    """Index of the subcircuit name among the words of an X line."""
    words = line.split()
    return [index for index, word in enumerate(words) if "=" not in word][-1]


def uniquify(name, suffix, leaves, parents, rng, written):
    """Write a copy of a subcircuit, and of every subcircuit below it, under names of their own.

    Each leaf copy draws its own device thresholds, so every instance differs. Returns the copy's name.
    """
    copy = f"{name}_{suffix}"
    if name in leaves:
        header, body = leaves[name]
        lines = [header.replace(f".subckt {name} ", f".subckt {copy} ", 1)]
        for line in body:
            lines.append(draw_device(line, rng) if line[0] in "Nn" else line)
    elif name in parents:
        header, body = parents[name]
        lines = [header.replace(f".subckt {name} ", f".subckt {copy} ", 1)]
        for line in body:
            if line[0] in "Xx":
                words = line.split()
                index = instance_target(line)
                words[index] = uniquify(words[index], f"{suffix}_{words[0].lower()}", leaves, parents, rng,
                                        written)
                line = " ".join(words)
            lines.append(line)
    else:
        raise ChainError(f"no subcircuit {name} in the netlist or the parents")
    lines.append(f".ends {copy}")
    written.append("\n".join(lines))
    return copy


BLOCKS = ["bias", "tia_half:a", "tia_half:b", "meandac", "ctle", "la"]
NOMINAL = {block: block.partition(":")[0] for block in BLOCKS}


def seed_netlist(seed, leaves, parents):
    """Subcircuit copies for one seed and the names of its top-level blocks.

    The draws come from numpy's generator seeded with the seed number, so a seed is the same chain at every corner.
    """
    rng = np.random.default_rng(seed)
    written = []
    names = {}
    for block in BLOCKS:
        cell, _, tag = block.partition(":")
        names[block] = uniquify(cell, f"s{seed}{tag}", leaves, parents, rng, written)
    return "\n\n".join(written), names


def chain_label(seed, code):
    """Name of one chain: its seed and CTLE code."""
    return f"{seed}c{code}"


def chain_lines(label, names, code):
    """The receiver's front end, CTLE and LA for one chain at a fixed CTLE code, wired as in the lane."""
    n = label
    ctle = " ".join("vdd" if level else "0" for level in reversed(bits(code, 4)))
    offset = " ".join(f"offset{bit}" for bit in range(7, -1, -1))
    mean = " ".join(f"mean{bit}" for bit in range(8, -1, -1))
    lines = [
        f"* chain {n}",
        f"Iref_{n} vdd iref_{n} 20u",
        f"Xbias_{n} iref_{n} vb1_{n} vb2_{n} ibctle1_{n} ibctle2_{n} ibctle3_{n} ibla1_{n} ibla2_{n} ibdac_{n} "
        f"iboffset_{n} vdd 0 {names['bias']}",
        f"Gphoto_{n} pad_{n} 0 photo 0 1e-6",
        f"Xtiaa_{n} pad_{n} tiaa_{n} vb1_{n} vb2_{n} vdd 0 {names['tia_half:a']}",
        f"Xtiab_{n} replica_{n} tiab_{n} vb1_{n} vb2_{n} vdd 0 {names['tia_half:b']} creplica=630f",
        f"Vdacsense_{n} replica_{n} dacout_{n} 0",
        f"Gtrim_{n} replica_{n} 0 trim 0 1e-6",
        f"Xmeandac_{n} dacout_{n} {mean} ibdac_{n} vdd 0 {names['meandac']}",
        f"Xctle_{n} tiaa_{n} tiab_{n} ctlep_{n} ctlen_{n} {ctle} autozero vdd 0 ibctle1_{n} ibctle2_{n} "
        f"ibctle3_{n} {names['ctle']}",
        f"Xla_{n} ctlep_{n} ctlen_{n} slicep_{n} slicen_{n} {offset} vdd 0 ibla1_{n} ibla2_{n} iboffset_{n} "
        f"{names['la']}",
    ]
    for net in ("pad", "replica", "tiaa", "tiab", "ctlep", "ctlen", "slicep", "slicen", "vb1", "vb2", "ibctle1",
                "ibctle2", "ibctle3", "ibla1", "ibla2", "ibdac", "iboffset"):
        lines.append(f"Cw_{net}_{n} {net}_{n} 0 {{cw}}")
    return lines


def stage_vectors(n):
    """Each stage's differential output and the mean DAC current of one chain."""
    return {
        "tia": f"v(tiaa_{n})-v(tiab_{n})",
        "ctle1": f"v(xctle_{n}.stage1p)-v(xctle_{n}.stage1n)",
        "ctle2": f"v(xctle_{n}.stage2p)-v(xctle_{n}.stage2n)",
        "ctle3": f"v(ctlep_{n})-v(ctlen_{n})",
        "la1": f"v(xla_{n}.midp)-v(xla_{n}.midn)",
        "la2": f"v(slicep_{n})-v(slicen_{n})",
        "dac": f"i(vdacsense_{n})",
    }


# Program of the sweep

def bits(value, width):
    """Bits of an unsigned code, least significant first."""
    if not 0 <= value < (1 << width):
        raise ChainError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def mean_levels(code):
    """Levels (0 or 1) of the mean DAC's code lines for one code."""
    return {f"mean{bit}": float(level) for bit, level in enumerate(bits(code, MEAN_BITS))}


def mean_code(point):
    """The mean DAC code that a point's code lines give, each line rounded to a level."""
    return sum(int(round(point[f"mean{bit}"])) << bit for bit in range(MEAN_BITS))


class Program:
    """Points of the sweep: the photocurrent, the test current, the offset code and autozero at each step."""

    def __init__(self, autozero, photo, offset, mean=MEAN_CODE):
        self.points = []
        self.segments = {}
        self.state = {"photo": float(photo), "trim": 0.0, "offset": float(offset), "autozero": float(autozero)}
        self.state.update(mean_levels(mean))

    def ramp(self, points=RAMP_POINTS, autozero=None, photo=None, offset=None, trim=None, mean=None):
        """Move the state to a new one over a few points, every changing line along a straight path."""
        target = dict(self.state)
        for key, value in (("autozero", autozero), ("photo", photo), ("offset", offset), ("trim", trim)):
            if value is not None:
                target[key] = float(value)
        if mean is not None:
            target.update(mean_levels(mean))
        start = dict(self.state)
        for step in range(1, points + 1):
            share = step / points
            self.points.append({key: start[key] + (target[key] - start[key]) * share for key in start})
        self.state = target

    def sweep(self, name, key, values, between=()):
        """Settled points over one quantity, kept as a named segment, with unkept points between some of them."""
        kept = []
        values = [float(value) for value in values]
        for value in sorted(set(values) | set(between), reverse=bool(values[0] > values[-1])):
            self.state = dict(self.state, **{key: float(value)})
            if value in values:
                kept.append(len(self.points))
            self.points.append(dict(self.state))
        self.segments[name] = kept

    def table(self, key):
        """Breakpoints (step, value) of one quantity, with the straight runs between them left out."""
        values = [point[key] for point in self.points]
        kept = [(0, values[0])]
        for k in range(1, len(values) - 1):
            if abs((values[k] - values[k - 1]) - (values[k + 1] - values[k])) > 1e-9:
                kept.append((k, values[k]))
        if len(values) > 1:
            kept.append((len(values) - 1, values[-1]))
        return kept


def source_line(name, node, scale, table):
    """A B source that follows a breakpoint table of the sweep step."""
    pairs = [f"{step}, {value:.6g}" for step, value in table]
    rows = [", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    if len(table) == 1:
        return f"B{name} {node} 0 v={scale}*({table[0][1]:.6g})"
    body = ",\n+ ".join(rows)
    return f"B{name} {node} 0 v={scale}*pwl(v(step),\n+ {body})"


def program_sources(program):
    """B sources for the photocurrent, the offset code and every shared code line."""
    lines = [source_line("photo", "photo", "1", program.table("photo")),
             source_line("trim", "trim", "1", program.table("trim")),
             source_line("offsetvalue", "offsetvalue", "1", program.table("offset"))]
    value = "(v(offsetvalue)+256.25)"
    # The sign bit falls between codes -1 and 0, so that the offset DAC's one inverter never jumps.
    lines.append("Boffset7 offset7 0 v={vdd}*min(max(-v(offsetvalue),0),1)")
    for bit in range(6, -1, -1):
        lines.append(f"Boffset{bit} offset{bit} 0 v={{vdd}}*(floor({value}/{1 << bit})"
                     f"-2*floor({value}/{1 << (bit + 1)}))")
    for line in LINES + [f"mean{bit}" for bit in range(MEAN_BITS)]:
        lines.append(source_line(line, line, "{vdd}", program.table(line)))
    return lines


def chain_program(offset_codes, with_balance):
    """The autozero sweep, the leak points, then photocurrent sweeps at offset code 0 and test-current sweeps at each
    mean."""
    program = Program(autozero=1, photo=AUTOZERO_PHOTO_UA, offset=offset_codes[0])
    program.sweep(("autozero",), "offset", offset_codes, between=SIGN_RAMP_CODES)
    if not with_balance:
        return program
    program.ramp(points=16, offset=0)

    # hold the mean DAC at training's autozero code and take CTLE1's output at each mean, autozero on and off
    program.ramp(mean=AUTOZERO_MEAN_CODE)
    for mean in MEANS_UA:
        program.ramp(points=4, photo=mean)
        program.sweep(("leak", 1, mean), "photo", [mean])
    program.ramp(autozero=0)
    for mean in reversed(MEANS_UA):
        program.ramp(points=4, photo=mean)
        program.sweep(("leak", 0, mean), "photo", [mean])
    program.ramp(mean=MEAN_CODE)

    # sweep the photocurrent at offset code 0 about the mean DAC's 150 uA
    start, stop, step = BALANCE_SWEEP_UA
    program.ramp(points=4, photo=start)
    program.sweep(("balance",), "photo", list(np.arange(start, stop + step / 2, step)))

    # sweep half B's test current at each mean, up and down in turn
    start, stop, step = TRIM_SWEEP_UA
    window = list(np.arange(start, stop + step / 2, step))
    for index, mean in enumerate(reversed(MEANS_UA)):
        values = window if index % 2 == 0 else list(reversed(window))
        program.ramp(points=4, photo=mean, trim=values[0])
        program.sweep(("mean", mean), "trim", values)
    return program


def deck_text(header, cells, netlists, labels, program, waves):
    """The whole deck: cells, one chain a label, the program's sources and one sweep."""
    chains = []
    vectors = []
    for seed, names in labels:
        for code in CTLE_CODES:
            label = chain_label(seed, code)
            chains += chain_lines(label, names, code)
            for key, expression in stage_vectors(label).items():
                vectors.append((f"{key}_{label}", expression))
    control = ["dc vstep 0 {} 1".format(len(program.points) - 1)]
    control += [f"let {name} = {expression}" for name, expression in vectors]
    control.append(f"wrdata {waves} {' '.join(name for name, _ in vectors)}")
    return "\n".join([
        "Kauri chain offset",
        f".include {header}",
        ".param cw={0.15f*cfac}",
        "* A sweep point that fails to converge restarts from gmin stepping, so it gives up after 100 iterations.",
        ".options itl1=500 itl2=100 klu",
        "* Gates used as capacitors leave inner device nodes singular at DC; 1 Gohm on every node draws under 1 nA.",
        ".option rshunt=1e9 vntol=1e-5",
        f".include {cells}",
        *(f".include {os.path.join(ROOT, path)}" for path in PARENTS.values()),
        *netlists,
        "",
        "* supply, sweep step and the program's sources",
        "Vdd vdd 0 {vdd}",
        "Vstep step 0 0",
        *program_sources(program),
        "",
        *chains,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ]), [name for name, _ in vectors]


# Runs

def check_log(text, returncode):
    """Raise on a failed or aborted ngspice run, whatever its exit code."""
    if returncode != 0:
        raise ChainError(f"ngspice exited with code {returncode}")
    line = abort_line(text, ABORT_PATTERNS)
    if line:
        raise ChainError(f"ngspice failed: {line}")
    line = lost_operating_point(text)
    if line:
        raise ChainError(f"ngspice found no operating point: {line}")


def run_ngspice(folder, name, deck):
    """Run one deck in the folder and return its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    check_log(text, result.returncode)
    return text


def read_waves(path, names, points):
    """A wrdata file as a dict of vectors, checked against the program's length."""
    if not os.path.isfile(path):
        raise ChainError(f"missing sweep file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChainError(f"garbled sweep file {path}: {error}") from error
    if data.shape != (points, 2 * len(names)):
        raise ChainError(f"sweep file {path} holds {data.shape} values, expected ({points}, {2 * len(names)})")
    if not np.all(np.isfinite(data)):
        raise ChainError(f"sweep file {path} holds non-finite values")
    if not np.allclose(data[:, 0], np.arange(points)):
        raise ChainError(f"sweep file {path} does not step 0 to {points - 1}")
    return {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def segment(program, waves, key, label, vector):
    """The swept quantity and one vector of one chain over a named segment, in increasing order."""
    if key not in program.segments:
        raise ChainError(f"the program has no segment {key}")
    kept = program.segments[key]
    quantity = {"autozero": "offset", "balance": "photo", "mean": "trim", "leak": "photo"}[key[0]]
    x = np.array([program.points[index][quantity] for index in kept])
    y = waves[f"{vector}_{label}"][kept]
    order = np.argsort(x)
    return x[order], y[order]


# Measurements

def zero_crossing(x, y):
    """The x at which y first changes sign, by linear interpolation; x must increase."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise ChainError("a crossing needs two equal vectors of at least two points")
    if np.any(np.diff(x) <= 0):
        raise ChainError("a crossing needs an increasing sweep")
    if y[0] == 0.0:
        return float(x[0])
    sign = np.sign(y)
    change = np.nonzero(sign[1:] * sign[:-1] <= 0)[0]
    if len(change) == 0:
        raise ChainError(f"no zero crossing from {x[0]:g} to {x[-1]:g} ({y[0]:.4g} to {y[-1]:.4g})")
    k = change[0]
    return float(x[k] + (x[k + 1] - x[k]) * (0.0 - y[k]) / (y[k + 1] - y[k]))


def interpolate(x, y, at):
    """y at a point inside an increasing sweep."""
    x = np.asarray(x, dtype=float)
    if not x[0] <= at <= x[-1]:
        raise ChainError(f"{at:g} lies outside the sweep from {x[0]:g} to {x[-1]:g}")
    return float(np.interp(at, x, y))


def inverse(x, y, level):
    """The x at which a monotonic y reaches a level."""
    return zero_crossing(x, np.asarray(y, dtype=float) - level)


def la_thresholds(la_input_v, la1_v, la2_v):
    """The LA input (V) at which each LA stage's output crosses zero, from a sweep that drives the LA input."""
    index = np.arange(len(la_input_v))
    thresholds = {}
    for stage, output in (("la1", la1_v), ("la2", la2_v)):
        try:
            thresholds[stage] = interpolate(index, la_input_v, zero_crossing(index, output))
        except ChainError as error:
            raise ChainError(f"the {stage} output stays between {1e3 * np.min(output):.4g} and "
                             f"{1e3 * np.max(output):.4g} mV while the offset DAC moves the LA input from "
                             f"{1e3 * la_input_v[0]:.4g} to {1e3 * la_input_v[-1]:.4g} mV") from error
    return thresholds


def slope(x, y, at):
    """dy/dx over the sweep interval that holds a point."""
    x = np.asarray(x, dtype=float)
    if not x[0] <= at <= x[-1]:
        raise ChainError(f"{at:g} lies outside the sweep from {x[0]:g} to {x[-1]:g}")
    k = min(int(np.searchsorted(x, at, side="right")) - 1, len(x) - 2)
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def stage_offsets(photo_ua, outputs, dac_ua, thresholds):
    """Each stage's offset referred to the pad (uA), and the photocurrent that balances the TIA.

    With the TIA balanced, each stage's output, over its gain from the pad, is the photocurrent that would zero it;
    a stage's offset is that less the same for the stage before it, and the TIA's is its balance less the mean DAC
    current. A positive offset needs more light. The LA stages limit, so their outputs are taken as the LA input
    less each stage's threshold, over the LA input's gain.
    """
    balance = zero_crossing(photo_ua, outputs["tia"])
    offsets = {"tia": balance - interpolate(photo_ua, dac_ua, balance)}
    before = 0.0
    for stage in STAGES[1:]:
        output = outputs["ctle3"] if stage in thresholds else outputs[stage]
        level = interpolate(photo_ua, output, balance) - thresholds.get(stage, 0.0)
        gain = slope(photo_ua, output, balance)
        if gain <= 0:
            raise ChainError(f"the {stage} output does not rise with the photocurrent")
        referred = -level / gain
        offsets[stage] = referred - before
        before = referred
    return offsets, balance


def la_input_need(photo_ua, la_input_v, balance, threshold_v):
    """Shift at the LA input (V) that cancels CTLE1 to the LA: the LA's threshold less the LA input at balance."""
    return threshold_v - interpolate(photo_ua, la_input_v, balance)


def half_swing(photo_ua, la_input_v, one=ONE_UA, zero=ZERO_UA):
    """Half the DC difference at the LA input between a steady one and a steady zero (V)."""
    return abs(interpolate(photo_ua, la_input_v, one) - interpolate(photo_ua, la_input_v, zero)) / 2.0


def autozero_code(codes, la_output):
    """The offset code nearest the LA output's zero crossing."""
    return int(np.clip(np.rint(zero_crossing(codes, la_output)), -128, 127))


def dac_reach(codes, la_input_v):
    """Full scale of each sign at the LA input (V) from code 0, and the least step a code between sweep points."""
    codes = np.asarray(codes, dtype=float)
    if codes[0] != -128 or codes[-1] != 127 or 0 not in codes or np.any(np.diff(codes) <= 0):
        raise ChainError("the offset code sweep must rise from -128 to 127 through 0")
    zero = la_input_v[int(np.nonzero(codes == 0)[0][0])]
    steps = np.diff(la_input_v) / np.diff(codes)
    positive = la_input_v[-1] - zero
    negative = zero - la_input_v[0]
    return {"positive": float(positive), "negative": float(negative), "lsb": float((positive + negative) / 255.0),
            "step_min": float(steps.min()), "step_max": float(steps.max())}


def coverage_margins(reach_positive, reach_negative, need, half):
    """Margin of each sign: the DAC must reach need + half upwards and need - half downwards."""
    return reach_positive - (need + half), reach_negative - (half - need)


def pad_dac_need(trim_ua, la_input_v, dac_ua, threshold_v, shift_v):
    """Current that half B must take to balance the chain, with the offset DAC's shift applied.

    Half B takes the mean DAC's current and a swept test current. The offset DAC adds shift_v at the LA input, so
    the chain balances where the LA input, swept at offset code 0, reaches the LA's threshold less that shift.
    """
    balance = inverse(trim_ua, la_input_v, threshold_v - shift_v)
    return balance + interpolate(trim_ua, dac_ua, balance)


def autozero_leak(on_low_v, on_high_v, off_low_v, off_high_v):
    """Share of CTLE1's differential output that the autozero switch leaves at CTLE2's input.

    CTLE1's output is taken at two means with autozero on and off; the ratio of its changes leaves out the offsets.
    """
    span = off_high_v - off_low_v
    if not abs(span) >= LEAK_SPAN_MIN_V:
        raise ChainError(f"CTLE1's output moves {1e3 * span:.4g} mV between the means, too little to take the leak")
    return (on_high_v - on_low_v) / span


def leak_autozero_code(codes, la_input_v, la_input_autozero_v, threshold_v):
    """The offset code that autozero finds when the LA input sits at la_input_autozero_v at offset code 0.

    The offset DAC's transfer, measured in the autozero sweep, is moved to start there, and the nearest code to the
    LA's threshold is kept.
    """
    codes = np.asarray(codes, dtype=float)
    la_input_v = np.asarray(la_input_v, dtype=float)
    moved = la_input_v - interpolate(codes, la_input_v, 0.0) + la_input_autozero_v
    try:
        crossing = inverse(codes, moved, threshold_v)
    except ChainError as error:
        raise ChainError(f"autozero finds no offset code for an LA input of {1e3 * la_input_autozero_v:.4g} mV: "
                         f"{error}") from error
    return int(np.clip(np.rint(crossing), -128, 127))


def trained_need(trim_ua, la_input_v, dac_ua, threshold_v, half_b_ua):
    """Shift at the LA input (V) that the offset code must make once half B takes half_b_ua: the LA's threshold less
    the LA input at offset code 0 with that current."""
    current = np.asarray(trim_ua, dtype=float) + np.asarray(dac_ua, dtype=float)
    if np.any(np.diff(current) <= 0):
        raise ChainError("half B's current does not rise with the test current")
    return threshold_v - interpolate(current, la_input_v, half_b_ua)


def spread(values):
    """Sample sigma and the value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ChainError("a spread needs at least two values")
    return float(np.std(values, ddof=1)), float(values[np.argmax(np.abs(values))])


# Bench

def measure(program, waves, seed):
    """Every figure of one seed at every CTLE code."""
    found = {}
    for code in CTLE_CODES:
        try:
            found[code] = measure_code(program, waves, seed, code)
        except ChainError as error:
            raise ChainError(f"CTLE code {code}: {error}") from error

    # take the autozero switch's leak from CTLE1's output at both means, autozero on and off
    low, high = min(MEANS_UA), max(MEANS_UA)
    for code in CTLE_CODES:
        label = chain_label(seed, code)
        level = {(state, mean): segment(program, waves, ("leak", state, mean), label, "ctle1")[1][0]
                 for state in (0, 1) for mean in MEANS_UA}
        try:
            found[code]["leak"] = autozero_leak(level[(1, low)], level[(1, high)], level[(0, low)], level[(0, high)])
        except ChainError as error:
            raise ChainError(f"CTLE code {code}: {error}") from error
        found[code]["la_input_autozero"] = {
            mean: segment(program, waves, ("leak", 1, mean), label, "ctle3")[1][0] for mean in MEANS_UA}

    # find the offset code that autozero settles at for each mean, with the mean DAC at its autozero code
    zeroing = found[AUTOZERO_CTLE_CODE]
    codes, la_input = zeroing["autozero_sweep"]
    zeroed = {mean: leak_autozero_code(codes, la_input, zeroing["la_input_autozero"][mean], zeroing["threshold"])
              for mean in MEANS_UA}

    # take the current that half B needs after autozero, and the shift that the offset code must then make
    # The test-current sweeps run at offset code 0, and the autozero code's shift is added at the LA input. The mean
    # DAC is trained at the code that training zeroes at, and every other code keeps its current.
    for code in CTLE_CODES:
        codes, la_input = found[code]["autozero_sweep"]
        found[code]["zeroed"] = zeroed
        found[code]["pad"] = {}
        for mean in MEANS_UA:
            shift = interpolate(codes, la_input, zeroed[mean]) - interpolate(codes, la_input, 0)
            trim, dac, la_input_mean = mean_sweep(program, waves, seed, code, mean)
            found[code]["pad"][mean] = pad_dac_need(trim, la_input_mean, dac, found[code]["threshold"], shift)
    for code in CTLE_CODES:
        found[code]["trained_need"] = {}
        for mean in MEANS_UA:
            trim, dac, la_input_mean = mean_sweep(program, waves, seed, code, mean)
            found[code]["trained_need"][mean] = trained_need(trim, la_input_mean, dac, found[code]["threshold"],
                                                             found[AUTOZERO_CTLE_CODE]["pad"][mean])
    return found


def mean_sweep(program, waves, seed, code, mean):
    """Test current (uA), mean DAC current (uA) and LA input (V) over the sweep at one mean."""
    label = chain_label(seed, code)
    trim, dac = segment(program, waves, ("mean", mean), label, "dac")
    _, la_input = segment(program, waves, ("mean", mean), label, "ctle3")
    return trim, dac * 1e6, la_input


def measure_code(program, waves, seed, code):
    """The figures of one seed at one CTLE code that need no other code."""
    label = chain_label(seed, code)
    codes, la_input = segment(program, waves, ("autozero",), label, "ctle3")
    _, la_first = segment(program, waves, ("autozero",), label, "la1")
    _, la_output = segment(program, waves, ("autozero",), label, "la2")
    thresholds = la_thresholds(la_input, la_first, la_output)
    photo, dac = segment(program, waves, ("balance",), label, "dac")
    outputs = {stage: segment(program, waves, ("balance",), label, stage)[1] for stage in STAGES}
    offsets, balance = stage_offsets(photo, outputs, dac * 1e6, thresholds)
    return {
        "reach": dac_reach(codes, la_input),
        "autozero_code": autozero_code(codes, la_output),
        "offsets": offsets,
        "total": sum(offsets.values()),
        "need": la_input_need(photo, outputs["ctle3"], balance, thresholds["la2"]),
        "half": half_swing(photo, outputs["ctle3"]),
        "threshold": thresholds["la2"],
        "autozero_sweep": (codes, la_input),
    }


def cells_and_parents(cells):
    """Leaf subcircuits of the netlist and the parents that wire them."""
    with open(cells) as handle:
        leaves = subcircuits(handle.read())
    parents = {}
    for name, path in PARENTS.items():
        with open(os.path.join(ROOT, path)) as handle:
            parents.update(subcircuits(handle.read()))
    return leaves, parents


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"chainoffset: {missing} is not set; run the bench through signoff")
    for path in (header, cells):
        if not os.path.isfile(path):
            sys.exit(f"chainoffset: missing {path}")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        leaves, parents = cells_and_parents(cells)

        # sweep the offset DAC alone at every code, on the chain without mismatch
        print(f"chainoffset: corner {corner}, offset DAC at every code without mismatch", file=sys.stderr)
        nominal = chain_program(NOMINAL_OFFSET_CODES, with_balance=False)
        deck, names = deck_text(header, cells, [], [("0", NOMINAL)], nominal, "nominal_waves.txt")
        run_ngspice(folder, "chainoffset_nominal", deck)
        waves = read_waves(os.path.join(folder, "nominal_waves.txt"), names, len(nominal.points))
        transfer = {code: dac_reach(*segment(nominal, waves, ("autozero",), chain_label("0", code), "ctle3"))
                    for code in CTLE_CODES}

        # walk the program on each seed's chains, one deck a seed
        # One deck a seed keeps the matrix small, so that gmin stepping for one chain never costs every chain's time.
        program = chain_program(SEED_OFFSET_CODES, with_balance=True)
        print(f"chainoffset: seeds {SEEDS[0]} to {SEEDS[-1]}, {len(program.points)} points each", file=sys.stderr)
        results = {}
        failures = []
        for seed in SEEDS:
            text, blocks = seed_netlist(seed, leaves, parents)
            deck, names = deck_text(header, cells, [text], [(str(seed), blocks)], program, f"seed{seed}_waves.txt")
            run_ngspice(folder, f"chainoffset_seed{seed}", deck)
            waves = read_waves(os.path.join(folder, f"seed{seed}_waves.txt"), names, len(program.points))
            # A seed whose chain cannot be balanced is a miss of the coverage, not a reason to hide the others.
            try:
                results[seed] = measure(program, waves, str(seed))
                print(f"chainoffset: seed {seed} done", file=sys.stderr)
            except ChainError as error:
                failures.append(f"seed {seed}, {error}")
                print(f"chainoffset: seed {seed} cannot be measured: {error}", file=sys.stderr)
        seeds = [seed for seed in SEEDS if seed in results]
        if len(seeds) < 2:
            raise ChainError(f"only {len(seeds)} seeds could be measured")
    except ChainError as error:
        sys.exit(f"chainoffset: {error}")

    figures = []

    # report each stage at the pad
    for code in CTLE_CODES:
        for stage in STAGES:
            sigma, worst = spread([results[s][code]["offsets"][stage] for s in seeds])
            figures += [(f"{stage}_c{code}_sigma_ua", sigma), (f"{stage}_c{code}_worst_ua", worst)]
        sigma, worst = spread([results[s][code]["total"] for s in seeds])
        figures += [(f"chain_c{code}_sigma_ua", sigma), (f"chain_c{code}_worst_ua", worst)]
        sigma, worst = spread([results[s][code]["need"] * 1e3 for s in seeds])
        figures += [(f"la_input_need_c{code}_sigma_mv", sigma), (f"la_input_need_c{code}_worst_mv", worst)]
        figures.append((f"half_swing_c{code}_min_mv", min(results[s][code]["half"] for s in seeds) * 1e3))

    # report the offset code that autozero finds
    for code in CTLE_CODES:
        values = [results[s][code]["autozero_code"] for s in seeds]
        figures += [(f"offset_code_c{code}_s{s}", value) for s, value in zip(seeds, values)]
        sigma, worst = spread(values)
        figures += [(f"offset_code_c{code}_sigma", sigma), (f"offset_code_c{code}_worst", worst)]

    # report the autozero switch's leak and the shift that the offset code must make after training
    leaks = [results[s][AUTOZERO_CTLE_CODE]["leak"] * 100 for s in seeds]
    figures += [("autozero_leak_pct", float(np.mean(leaks))), ("autozero_leak_min_pct", min(leaks)),
                ("autozero_leak_max_pct", max(leaks))]
    for mean in MEANS_UA:
        sigma, worst = spread([results[s][AUTOZERO_CTLE_CODE]["zeroed"][mean] for s in seeds])
        figures += [(f"offset_code_m{mean:g}_sigma", sigma), (f"offset_code_m{mean:g}_worst", worst)]
        for code in CTLE_CODES:
            sigma, worst = spread([results[s][code]["trained_need"][mean] * 1e3 for s in seeds])
            figures += [(f"trained_need_m{mean:g}_c{code}_sigma_mv", sigma),
                        (f"trained_need_m{mean:g}_c{code}_worst_mv", worst)]

    # report the mean DAC current after autozero and the TIA halves' range
    low, high = TIA_RANGE_UA
    every = []
    for mean in MEANS_UA:
        for code in CTLE_CODES:
            values = [results[s][code]["pad"][mean] for s in seeds]
            every += values
            figures += [(f"pad_dac_m{mean:g}_c{code}_s{s}_ua", value) for s, value in zip(seeds, values)]
    figures += [("pad_dac_min_ua", min(every)), ("pad_dac_max_ua", max(every))]
    figures.append(("tia_b_margin_min_ua", min(min(value - low, high - value) for value in every)))

    # report the offset DAC at the LA input
    for code in CTLE_CODES:
        figures += [(f"dac_lsb_c{code}_mv", transfer[code]["lsb"] * 1e3),
                    (f"dac_full_scale_positive_c{code}_mv", transfer[code]["positive"] * 1e3),
                    (f"dac_full_scale_negative_c{code}_mv", transfer[code]["negative"] * 1e3),
                    (f"dac_step_min_c{code}_mv", transfer[code]["step_min"] * 1e3),
                    (f"dac_step_max_c{code}_mv", transfer[code]["step_max"] * 1e3)]
    figures += [("dac_lsb_mv", float(np.mean([transfer[c]["lsb"] for c in CTLE_CODES])) * 1e3),
                ("dac_full_scale_positive_mv", min(transfer[c]["positive"] for c in CTLE_CODES) * 1e3),
                ("dac_full_scale_negative_mv", min(transfer[c]["negative"] for c in CTLE_CODES) * 1e3),
                ("dac_step_min_mv", min(transfer[c]["step_min"] for c in CTLE_CODES) * 1e3),
                ("dac_step_max_mv", max(transfer[c]["step_max"] for c in CTLE_CODES) * 1e3),
                ("dac_step_min_seeds_mv", min(results[s][c]["reach"]["step_min"] for s in seeds
                                              for c in CTLE_CODES) * 1e3)]

    # take the coverage margin
    margins = []
    for seed in seeds:
        for code in CTLE_CODES:
            entry = results[seed][code]
            for need in [entry["need"]] + [entry["trained_need"][mean] for mean in MEANS_UA]:
                margins += coverage_margins(entry["reach"]["positive"], entry["reach"]["negative"], need,
                                            entry["half"])
    figures += [("seeds", len(seeds)), ("seeds_failed", len(failures))]
    if not failures:
        figures.append(("coverage_margin_mv", min(margins) * 1e3))

    # Print the run's CPU time with every ngspice run it waited for
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.append(("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime))
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if failures:
        sys.exit("chainoffset: no coverage margin, because these seeds cannot be measured: " + "; ".join(failures))


if __name__ == "__main__":
    main()
